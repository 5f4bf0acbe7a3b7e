package ifneeded hantile 0.1 [list source [file join $dir hantile.tcl]]
