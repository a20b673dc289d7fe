package ifneeded lansize::reading 0.1 [list source [file join $dir reading.tcl]]
