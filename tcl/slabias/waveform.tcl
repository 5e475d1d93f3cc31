# columns by name
proc slabias::read_waveform {path names} {
    set text [read_text $path "waveform file"]

    set header {}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {$header eq ""} {
            set header $fields
            if {$header ne $names} {
                error "slabias: waveform $path has columns '$header', not '$names'"
            }
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "slabias: waveform $path line $number: garbled '[string trim $line]'"
        }
        foreach value $fields {
            if {![finite $value]} {
                error "slabias: waveform $path line $number: garbled '[string trim $line]'"
            }
        }
        if {[llength $rows] > 0 && [lindex $fields 0] <= [lindex $rows end 0]} {
            error "slabias: waveform $path line $number: the scale does not rise"
        }
        lappend rows $fields
    }
    if {$header eq ""} {
        error "slabias: waveform $path is empty"
    }
    if {[llength $rows] < 2} {
        error "slabias: waveform $path holds fewer than two points"
    }

    set waveform [dict create]
    set index 0
    foreach name $names {
        dict set waveform $name [lmap row $rows {expr {double([lindex $row $index])}}]
        incr index
    }
    return $waveform
}

# linear between samples
proc slabias::value_at {xs ys x} {
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$x < $first || $x > $last} {
        error "slabias: [format %g $x] lies outside the sweep from [format %g $first] to [format %g $last]"
    }
    for {set index 1} {$index < [llength $xs]} {incr index} {
        if {[lindex $xs $index] >= $x} break
    }
    set x1 [lindex $xs $index]
    set y1 [lindex $ys $index]
    if {$x == $x1} {
        return $y1
    }
    set x0 [lindex $xs $index-1]
    set y0 [lindex $ys $index-1]
    return [expr {$y0 + ($y1 - $y0) * double($x - $x0) / ($x1 - $x0)}]
}

# the last sample outside reference +- fraction is followed to the band edge.
# a curve always inside gives the first x, and one ending outside the last x
proc slabias::band_exit {xs ys reference fraction} {
    set margin [expr {$fraction * abs($reference)}]
    set outside -1
    set index 0
    foreach y $ys {
        if {abs($y - $reference) > $margin} {
            set outside $index
        }
        incr index
    }
    if {$outside < 0} {
        return [lindex $xs 0]
    }
    if {$outside == [llength $xs] - 1} {
        return [lindex $xs end]
    }

    set x0 [lindex $xs $outside]
    set y0 [lindex $ys $outside]
    set x1 [lindex $xs $outside+1]
    set y1 [lindex $ys $outside+1]
    set edge [expr {$y0 > $reference ? $reference + $margin : $reference - $margin}]
    return [expr {$x0 + ($edge - $y0) / double($y1 - $y0) * ($x1 - $x0)}]
}
