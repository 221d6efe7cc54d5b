source [file join [file dirname [info script]] design.tcl]

# DELAYS OF THE WHOLE DESIGN
write_sdf -digits 6 $halo(sdf)
