# lines of a bench log of the form "KEYWORD CELL VALUE...", each value a
# finite number; returns a dict of cell to its values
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

# mirror lines: "mirror CELL DRAWN MEASURED", the ratio drawn above zero
proc slabias::mirror_records {log} {
    set records [bench_records $log mirror 2]
    dict for {cell values} $records {
        if {[lindex $values 0] <= 0} {
            error "slabias: garbled mirror line 'mirror $cell $values'"
        }
    }
    return $records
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

proc slabias::ratio_error_pct {records cells} {
    return [worst_error_pct $records $cells mirror]
}

# resistor lines: "resistor CELL OHMS", against the value of each cell's dict
# at the temperature given
proc slabias::value_error_pct {records cells temp} {
    set pairs {}
    dict for {cell values} $records {
        if {$cell in $cells} {
            dict set pairs $cell [list [resistor_value [cell_params $cell] $temp] [lindex $values 0]]
        }
    }
    return [worst_error_pct $pairs $cells resistor]
}

proc slabias::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {$value == $value && abs($value) < 1e300}]
}
