package ifneeded ludel 0.1 [list apply {{dir} {
    foreach file {ludel files spec draw schematic layout delay bench extract loop loopsim loopbench transitions} {
        source [file join $dir $file.tcl]
    }
    package provide ludel 0.1
}} $dir]
