source [file join [file dirname [info script]] design.tcl]

# WORST SLACK OF EVERY OUTPUT
foreach port [all_outputs] {
  foreach end [find_timing_paths -to $port -group_path_count 1 -endpoint_path_count 1] {
    puts "halo endpoint [get_full_name $port] [format %.9g [get_property $end slack]]"
  }
}
