package ifneeded alcorn 0.1 [list source [file join $dir alcorn.tcl]]
