package ifneeded slabias 0.1 [list apply {{dir} {
    foreach file {params geometry mos ring resistor spice build measure ext centroid symbol waveform} {
        source [file join $dir $file.tcl]
    }
    package provide slabias 0.1
}} $dir]
