# CELLS AS BLACK BOXES
read_liberty -lib {{ merged }}

# DESIGN
read_verilog {{ design }}
hierarchy -check -top {{ top }}
synth -top {{ top }} -flatten -noabc

# MAPPING
# The default ABC script runs scorr, which warns on every combinational design.
abc -liberty {{ merged }} -script +strash;fraig;dc2;dch,-f;&get,-n;&nf;&put
opt_clean
tee -q -o {{ internal }} select -list t:$* t:$scopeinfo %d
check -assert
stat -liberty {{ merged }}
write_verilog -noattr {{ netlist }}
