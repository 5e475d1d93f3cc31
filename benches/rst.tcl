namespace eval rst {}

# rows as lists of cells, the first the header; an empty cell leaves no
# trailing space
proc rst::list_table {title rows {widths ""}} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1"]
    if {$widths ne ""} {
        lappend lines "   :widths: $widths"
    }
    lappend lines ""
    foreach row $rows {
        lappend lines [string trimright "   * - [lindex $row 0]"]
        foreach cell [lrange $row 1 end] {
            lappend lines [string trimright "     - $cell"]
        }
    }
    return [join $lines \n]
}

# three significant digits, never an exponent
proc rst::digits {value} {
    if {$value == 0} {
        return 0
    }
    set places [expr {max(0, 2 - int(floor(log10(abs($value)))))}]
    return [format %.${places}f $value]
}
