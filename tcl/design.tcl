# DESIGN AND CONSTRAINTS
read_liberty $halo(lib)
read_verilog $halo(netlist)
link_design $halo(top)
read_sdc $halo(sdc)
