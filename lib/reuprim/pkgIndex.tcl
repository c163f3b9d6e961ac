package ifneeded reuprim 0.1 [list source [file join $dir reuprim.tcl]]
