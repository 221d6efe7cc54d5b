# A virtual clock, with input transitions and port loads off the grid of the library
create_clock -name vclk -period 2.0
set_input_delay 0.3 -clock vclk [all_inputs]
set_output_delay 0.2 -clock vclk [all_outputs]
set_input_transition 0.0437 [all_inputs]
set_load 0.0123 [all_outputs]
# b is held high, which the mux2_1 A0 pin of the path from a must agree with
set_case_analysis 1 [get_ports b]
