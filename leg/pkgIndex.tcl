package ifneeded leg 0.1 [list source [file join $dir leg.tcl]]
