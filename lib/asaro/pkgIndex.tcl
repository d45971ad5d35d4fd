package ifneeded asaro 0.1 [list apply {{dir} {
    foreach file {kit limits sizes circuit schematic benches ngspice pairs bipolar models fit report} {
        source [file join $dir $file.tcl]
    }
    package provide asaro 0.1
}} $dir]
