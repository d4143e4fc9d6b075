package ifneeded gyre 0.1 [list source [file join $dir gyre.tcl]]
