source [file join [file dirname [info script]] design.tcl]

# WORST PATH TO EACH CHOSEN ENDPOINT
foreach port $halo(endpoints) {
  puts "halo path $port"
  report_checks -to [get_ports $port] -group_path_count 1 -endpoint_path_count 1 -format full \
    -fields {slew cap input_pins} -digits 6
  puts "halo end"
}
