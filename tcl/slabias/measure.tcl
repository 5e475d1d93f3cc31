# bench log lines "KEYWORD CELL VALUE...", by cell
proc slabias::bench_records {log keyword count} {
    set records {}
    foreach line [split $log \n] {
        if {![string match "$keyword *" [string trim $line]]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count + 2} {
            error "slabias: garbled $keyword line '[string trim $line]'"
        }
        set values [lrange $fields 2 end]
        foreach value $values {
            if {![finite $value]} {
                error "slabias: garbled $keyword line '[string trim $line]'"
            }
        }
        set cell [lindex $fields 1]
        if {[dict exists $records $cell]} {
            error "slabias: $keyword $cell is reported twice"
        }
        dict set records $cell $values
    }
    return $records
}

# mirror lines: "mirror CELL MEASURED", the output current over the input
proc slabias::mirror_records {log} {
    return [bench_records $log mirror 1]
}

# output units per input unit, as the dict draws them
proc slabias::drawn_ratio {params} {
    switch -- [dict get $params generator] {
        mirror_pair {return 1}
        mirror_ratio - mirror_split {return [dict get $params m]}
        default {
            fail [dict get $params name] "a [dict get $params generator] is not a mirror"
        }
    }
}

# worst |measured - expected| / expected in percent over the cells that must
# be there; pairs holds {expected measured} for each cell
proc slabias::worst_error_pct {pairs cells what} {
    if {[llength $cells] == 0} {
        error "slabias: no $what cells named"
    }
    set worst {}
    foreach cell $cells {
        if {![dict exists $pairs $cell]} {
            error "slabias: no value for $what $cell"
        }
        lassign [dict get $pairs $cell] expected measured
        if {$expected <= 0} {
            error "slabias: $what $cell expects [format %g $expected], not a positive value"
        }
        set error [expr {abs($measured - $expected) / $expected * 100.0}]
        if {$worst eq {} || $error > $worst} {
            set worst $error
        }
    }
    return [format %.6g $worst]
}

# params holds the dict of each cell that must be there
proc slabias::ratio_error_pct {records params} {
    set pairs {}
    dict for {cell values} $records {
        if {[dict exists $params $cell]} {
            dict set pairs $cell [list [drawn_ratio [dict get $params $cell]] [lindex $values 0]]
        }
    }
    return [worst_error_pct $pairs [dict keys $params] mirror]
}

# resistor lines: "resistor CELL OHMS", against the value of each cell's dict
# at the temperature given
proc slabias::value_error_pct {records params temp} {
    set pairs {}
    dict for {cell values} $records {
        if {[dict exists $params $cell]} {
            dict set pairs $cell [list [resistor_value [dict get $params $cell] $temp] [lindex $values 0]]
        }
    }
    return [worst_error_pct $pairs [dict keys $params] resistor]
}

# a finite decimal number, because string is double also takes hex, spaces,
# nan and inf
proc slabias::finite {value} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
        return 0
    }
    return [expr {abs(double($value)) < 1e300}]
}
