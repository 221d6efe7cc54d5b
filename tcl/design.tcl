# DESIGN AND CONSTRAINTS
read_liberty $halo(lib)
read_verilog $halo(netlist)
link_design $halo(top)
if {[catch {read_sdc $halo(sdc)} message]} {
  puts "halo sdc [string map {\n { }} $message]"
  exit 1
}
