package ifneeded tapcal 0.1 [list apply {{dir} {
    foreach name {tapcal util kit blocks ngspice devices measure noise size netlist layout check loop} {
        source [file join $dir $name.tcl]
    }
    package provide tapcal 0.1
}} $dir]
