package ifneeded delta 0.1 [list source [file join $dir delta.tcl]]
