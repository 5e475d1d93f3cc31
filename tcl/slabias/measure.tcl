# dict of values by cell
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

proc slabias::mirror_records {log} {
    return [bench_records $log mirror 1]
}

# output units per input
proc slabias::drawn_ratio {params} {
    set generator [dict get $params generator]
    if {![takes $generator matched]} {
        fail [dict get $params name] "a $generator is not a mirror"
    }
    if {[takes $generator m]} {
        return [dict get $params m]
    }
    return 1
}

# pairs: cell to {expected measured}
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

proc slabias::ratio_error_pct {records params} {
    set pairs {}
    dict for {cell values} $records {
        if {[dict exists $params $cell]} {
            dict set pairs $cell [list [drawn_ratio [dict get $params $cell]] [lindex $values 0]]
        }
    }
    return [worst_error_pct $pairs [dict keys $params] mirror]
}

proc slabias::value_error_pct {records params temp} {
    set pairs {}
    dict for {cell values} $records {
        if {[dict exists $params $cell]} {
            dict set pairs $cell [list [resistor_value [dict get $params $cell] $temp] [lindex $values 0]]
        }
    }
    return [worst_error_pct $pairs [dict keys $params] resistor]
}

# the digits are spelled out because string is double also takes hex, spaces,
# nan and inf, and \d takes the digits of every script
proc slabias::finite {value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return 0
    }
    return [expr {abs(double($value)) < 1e300}]
}
