source [file join [file dirname [info script]] design.tcl]

# LOAD CELLS
# Cells on a path net off the path, each load pin with the path pin of its net. Their other inputs take the
# constant that the netlist or the SDC gives them, else low as write_path_spice ties them, and are read before the
# case analysis below. write_path_spice writes no load cell on the start net, and ties low the second pin of a load
# cell on two path nets.
set path_pins [concat $halo(start) $halo(through) $halo(end)]
set loads {}
set still {}
set nets {}
foreach pin $halo(through) {
  set net [get_full_name [get_nets -of_objects [get_pins $pin]]]
  if {![info exists path_pin($net)]} {
    lappend nets $net
    set path_pin($net) $pin
  }
}
foreach net $nets {
  foreach load [get_pins -quiet -of_objects [get_nets $net] -filter "direction == input"] {
    set name [get_full_name $load]
    if {[string first / $name] < 0 || [lsearch -exact $path_pins $name] >= 0} {
      continue
    }
    set instance [get_full_name [get_cells -of_objects $load]]
    if {[lsearch -exact $halo(instances) $instance] >= 0} {
      continue
    }
    puts "halo load_pin $name $path_pin($net)"
    if {[lsearch -exact $loads $instance] < 0} {
      lappend loads $instance
    }
    foreach other [get_pins -of_objects [get_cells $instance] -filter "direction == input"] {
      set other_name [get_full_name $other]
      set other_net [get_nets -quiet -of_objects $other]
      if {$other_net != "" && [info exists path_pin([get_full_name $other_net])]} {
        continue
      }
      if {[lsearch -exact $still $other_name] < 0} {
        set level [sta::pin_sim_logic_value $other]
        if {$level != 1} {
          set level 0
        }
        lappend still $other_name $level
        puts "halo still $other_name $level"
      }
    }
  }
}
foreach instance $loads {
  puts "halo load $instance [get_property [get_cells $instance] ref_name]"
}

# SIDE PINS HELD
foreach {pin level} $halo(held) {
  set_case_analysis $level [get_pins $pin]
}

# BOTH START EDGES THROUGH THE SAME PINS
set through {}
set through_names {}
foreach pin $halo(through) {
  lappend through -through [get_pins $pin]
  lappend through_names -through $pin
}
foreach edge {rise fall} {
  set args [concat -${edge}_from [get_ports $halo(start)] $through -to [get_ports $halo(end)]]
  puts "halo held $edge"
  report_checks {*}$args -group_path_count 1 -endpoint_path_count 1 -format full -fields {slew cap input_pins} \
    -digits 6
  puts "halo end"
  write_path_spice -path_args [concat -${edge}_from $halo(start) $through_names -to $halo(end)] \
    -spice_file $halo(spice)_$edge -lib_subckt_file $halo(ports) -model_file $halo(models) \
    -power VDD -ground VSS -simulator ngspice
}

# STAGE DELAYS
foreach {from to} $halo(through) {
  puts "halo dcalc $from $to"
  report_dcalc -from [get_pins $from] -to [get_pins $to] -digits 6
  puts "halo end"
}

# PORT LOADS
# Pin and wire capacitance that the SDC sets on each output port of a path net, in farads.
foreach net $nets {
  foreach port [get_ports -quiet -of_objects [get_nets $net]] {
    if {[get_property $port direction] == "output"} {
      puts "halo port [get_full_name $port] [sta::port_ext_pin_cap $port max] [sta::port_ext_wire_cap $port max]"
    }
  }
}

# POWER
# Only the path switches, once each way in a period, and every pin that the deck holds stays at its level.
# An input with no activity is still, so every other net is still by propagation.
set clock [lindex [all_clocks] 0]
puts "halo period [get_property $clock period]"
set_power_activity -input -activity 0 -duty 0
set_power_activity -input_ports [get_ports $halo(start)] -activity 2 -duty 0.5 -clock $clock
foreach pin $halo(switching) {
  set_power_activity -pins [get_pins $pin] -activity 2 -duty 0.5 -clock $clock
}
foreach {pin level} [concat $halo(held) $still] {
  set_power_activity -pins [get_pins $pin] -activity 0 -duty $level
}
puts "halo power"
report_power -instances [get_cells [concat $halo(instances) $loads]] -digits 9
puts "halo end"
