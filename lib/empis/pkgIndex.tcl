package ifneeded empis 0.1 [list apply {{dir} {
    foreach name {kit jobs sweep table size predict figures cli} {
        source [file join $dir $name.tcl]
    }
    package provide empis 0.1
}} $dir]
