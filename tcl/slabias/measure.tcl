# mirror lines of a bench log: "mirror CELL DRAWN MEASURED"
proc slabias::mirror_records {log} {
    set records {}
    foreach line [split $log \n] {
        if {![string match "mirror *" [string trim $line]]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "slabias: garbled mirror line '[string trim $line]'"
        }
        lassign $fields - cell drawn measured
        if {![finite $drawn] || $drawn <= 0 || ![finite $measured]} {
            error "slabias: garbled mirror line '[string trim $line]'"
        }
        if {[dict exists $records $cell]} {
            error "slabias: mirror $cell is reported twice"
        }
        dict set records $cell [list $drawn $measured]
    }
    return $records
}

# worst |measured - drawn| / drawn in percent over the cells that must be there
proc slabias::ratio_error_pct {records cells} {
    if {[llength $cells] == 0} {
        error "slabias: no mirror cells named"
    }
    set worst {}
    foreach cell $cells {
        if {![dict exists $records $cell]} {
            error "slabias: no ratio for mirror $cell"
        }
        lassign [dict get $records $cell] drawn measured
        set error [expr {abs($measured - $drawn) / $drawn * 100.0}]
        if {$worst eq {} || $error > $worst} {
            set worst $error
        }
    }
    return [format %.6g $worst]
}

proc slabias::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {$value == $value && abs($value) < 1e300}]
}
