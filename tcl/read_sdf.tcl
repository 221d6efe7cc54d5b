# A FRESH SESSION READS THE SDF BACK
read_liberty $halo(lib)
read_verilog $halo(netlist)
link_design $halo(top)
read_sdf $halo(sdf)
report_annotated_delay -report_unannotated
