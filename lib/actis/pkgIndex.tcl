package ifneeded actis 0.1 [list source [file join $dir actis.tcl]]
