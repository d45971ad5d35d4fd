package ifneeded asaro 0.1 [list apply {{dir} {
    foreach file {kit limits sizes circuit schematic benches ngspice gmid pairs bipolar models fit sensitivity spots refit report mc400 sizing} {
        source [file join $dir $file.tcl]
    }
    package provide asaro 0.1
}} $dir]
