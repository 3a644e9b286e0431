package ifneeded zosdlab 0.1 [list source [file join $dir zosdlab.tcl]]
