source [file join [file dirname [info script]] design.tcl]

# WORST PATHS TO EVERY OUTPUT
# OpenSTA lists a path once for each timing group along it, so the same pins can come back several times.
foreach port [all_outputs] {
  foreach end [find_timing_paths -to $port -group_path_count $halo(count) -endpoint_path_count $halo(count) \
                 -unique_paths_to_endpoint] {
    set pins {}
    foreach point [get_property $end points] {
      lappend pins [get_full_name [get_property $point pin]]
    }
    puts "halo candidate [get_full_name $port] [format %.9g [get_property $end slack]] [join $pins { }]"
  }
}
