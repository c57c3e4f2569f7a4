package ifneeded molar 1.0 [list source [file join $dir molar.tcl]]
