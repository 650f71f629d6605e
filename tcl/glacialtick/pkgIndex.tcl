package ifneeded glacialtick 0.1 [list source [file join $dir glacialtick.tcl]]
