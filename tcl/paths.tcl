source [file join [file dirname [info script]] design.tcl]

# EACH CHOSEN PATH THROUGH ITS OWN PINS
foreach {name start through end} $halo(paths) {
  set args [list -from [get_ports $start]]
  foreach pin $through {
    lappend args -through [get_pins $pin]
  }
  lappend args -to [get_ports $end]
  puts "halo path $name"
  report_checks {*}$args -group_path_count 1 -endpoint_path_count 1 -format full -fields {slew cap input_pins} \
    -digits 6
  puts "halo end"

  # NET AND CONSTANT OF EVERY PATH PIN AND OF EVERY INPUT OF THE PATH CELLS
  # The constant is the level that the netlist or the SDC gives the pin (X where there is none).
  foreach pin $through {
    set object [get_pins $pin]
    set pins [concat [list $object] [get_pins -of_objects [get_cells -of_objects $object] -filter "direction == input"]]
    foreach each $pins {
      puts "halo net $name [get_full_name $each] [get_full_name [get_nets -of_objects $each]] [sta::pin_sim_logic_value $each]"
    }
  }
}
