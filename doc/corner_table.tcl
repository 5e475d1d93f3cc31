lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require slabias

namespace eval corner_table {
    variable usage "usage: tclsh doc/corner_table.tcl VALUES.CSV LIMITS.TOML PAGE.RST COMMIT DATE"
    variable table_start ".. corner table start"
    variable table_end ".. corner table end"
    variable header {row where value unit netlist}
    variable netlists {schematic "the schematic" extracted "the extracted netlist"}
}

# A quoted field can hold commas, doubled quotes and line breaks. A stray or
# unclosed quote stops the match, so the record is refused as garbled.
proc corner_table::csv_records {text {name CSV}} {
    set records {}
    set fields {}
    set line 1
    set first 1
    set at 0
    set length [string length $text]
    while {$at < $length} {
        if {![regexp -start $at {\A(?:"((?:[^"]|"")*)"|([^,"\r\n]*))(,|\r?\n|\Z)} $text match quoted plain separator]} {
            error "corner table: $name line $line is garbled"
        }
        if {[string index $match 0] eq "\""} {
            lappend fields [string map {{""} {"}} $quoted]
        } else {
            lappend fields $plain
        }
        incr at [string length $match]
        if {$separator ne ","} {
            lappend records [list $first $fields]
            set fields {}
            set first [expr {$line + [regexp -all {\n} $match]}]
        }
        incr line [regexp -all {\n} $match]
    }
    return $records
}

# Only the corners' names and the rows' name, min, max, unit and stretch are
# read. Any other key's value is passed over unread, but a line that is not
# a table header or a key and value on one line is refused.
proc corner_table::read_limits {path} {
    set limits [dict create corners {} specs {}]
    set kind ""
    set table {}
    set number 0
    foreach line [split [slabias::read_text $path "corner table input"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$} $line -> next]
                || [regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?$} $line -> next]} {
            set limits [store_table $limits $path $kind $table]
            set kind [expr {[string match {\[\[*} $line] ? $next : ""}]
            set table {}
            continue
        }

        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.+)$} $line -> key text]} {
            error "corner table: $path line $number is not a table header or a key and value"
        }
        if {($kind eq "corner" && $key eq "name") || ($kind eq "spec" && $key in {name min max unit stretch})} {
            if {[dict exists $table $key]} {
                error "corner table: $path line $number gives $key twice"
            }
            if {[catch {toml_value $text} value]} {
                error "corner table: $path line $number: $value"
            }
            dict set table $key $value
        }
    }
    set limits [store_table $limits $path $kind $table]
    if {[llength [dict get $limits corners]] == 0} {
        error "corner table: $path names no corner"
    }
    return $limits
}

# the limits with a finished corner or spec table added
proc corner_table::store_table {limits path kind table} {
    if {$kind ni {corner spec}} {
        return $limits
    }
    if {![dict exists $table name] || [lindex [dict get $table name] 0] ne "string"} {
        error "corner table: a $kind in $path has no name"
    }
    set name [lindex [dict get $table name] 1]
    if {$kind eq "corner"} {
        if {$name in [dict get $limits corners]} {
            error "corner table: $path names the corner $name twice"
        }
        dict lappend limits corners $name
        return $limits
    }
    if {[dict exists $limits specs $name]} {
        error "corner table: $path names the row $name twice"
    }
    dict set limits specs $name [spec_limits $path $table]
    return $limits
}

# a value as {type text}, of type string, number or boolean
proc corner_table::toml_value {text} {
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $text -> body]} {
        return [list string [subst -nocommands -novariables $body]]
    }
    if {[regexp {^'([^']*)'\s*(#.*)?$} $text -> body]} {
        return [list string $body]
    }
    regsub {\s*#.*$} $text {} text
    if {$text in {true false}} {
        return [list boolean [expr {$text eq "true"}]]
    }
    if {[regexp {^[-+]?\d[\d_]*(\.\d[\d_]*)?([eE][-+]?\d+)?$} $text]} {
        return [list number [string map {_ {}} $text]]
    }
    error "the value $text is not a string, number or boolean"
}

# the limits of one row as a dict: name, min and max where given, unit, stretch
proc corner_table::spec_limits {path table} {
    set spec [dict create name [lindex [dict get $table name] 1] unit "" stretch 0]
    foreach {key type} {min number max number unit string stretch boolean} {
        if {![dict exists $table $key]} {
            continue
        }
        lassign [dict get $table $key] found value
        if {$found ne $type} {
            error "corner table: the $key of row [dict get $spec name] in $path is not a $type"
        }
        dict set spec $key $value
    }
    if {![dict exists $spec min] && ![dict exists $spec max]} {
        error "corner table: row [dict get $spec name] in $path has neither min nor max"
    }
    return $spec
}

# A place is a corner with its conditions (tt temp=0), or a corner with a
# mismatch statistic or sample. Returns {kind corner}, kind corner or sample.
proc corner_table::place {where} {
    if {[regexp {^([A-Za-z0-9_]+), sigma/mean( |$)} $where -> corner]} {
        return [list sample $corner]
    }
    if {[regexp {^([A-Za-z0-9_]+) sample \d+((?: [A-Za-z_]+=[^ ,]+)*)$} $where -> corner]} {
        return [list sample $corner]
    }
    if {[regexp {^([A-Za-z0-9_]+)((?: [A-Za-z_]+=[^ ,]+)*)$} $where -> corner]} {
        return [list corner $corner]
    }
    error "the place '$where' is neither a corner with its conditions nor a mismatch sample"
}

# Returns a dict: netlist, and values, a dict from each row to its list of
# {kind corner where value} in the order of the file.
proc corner_table::read_values {path limits} {
    variable header
    variable netlists
    set records [csv_records [slabias::read_text $path "corner table input"] $path]
    if {[llength $records] == 0 || [lindex $records 0 1] ne $header} {
        error "corner table: $path does not begin with the line [join $header ,]"
    }
    set specs [dict get $limits specs]
    set corners [dict get $limits corners]
    set values {}
    set kinds {}
    set seen {}
    set found {}
    foreach record [lrange $records 1 end] {
        lassign $record line fields
        if {[llength $fields] != [llength $header]} {
            error "corner table: $path line $line is garbled, it has [llength $fields] fields, not [llength $header]"
        }
        lassign $fields row where value unit netlist
        if {![dict exists $specs $row]} {
            error "corner table: $path line $line: the row $row is not in the limits file"
        }
        if {[catch {place $where} place]} {
            error "corner table: $path line $line: $place"
        }
        lassign $place kind corner
        if {$corner ni $corners} {
            error "corner table: $path line $line: the corner $corner is not in the limits file"
        }
        if {![slabias::finite $value]} {
            error "corner table: $path line $line: the value '$value' of $row is not a number"
        }
        if {$unit ne [dict get $specs $row unit]} {
            error "corner table: $path line $line: the unit '$unit' of $row is not its limit's '[dict get $specs $row unit]'"
        }
        if {![dict exists $netlists $netlist]} {
            error "corner table: $path line $line: the netlist '$netlist' is neither schematic nor extracted"
        }
        if {[dict exists $seen $row $where]} {
            error "corner table: $path line $line: $row at '$where' is given twice"
        }
        if {[dict exists $kinds $row] && [dict get $kinds $row] ne $kind} {
            error "corner table: $path line $line: $row has values both at corners and over mismatch samples"
        }
        dict set seen $row $where 1
        dict set kinds $row $kind
        dict set found $netlist 1
        dict lappend values $row [list $kind $corner $where $value]
    }
    if {[dict size $found] == 0} {
        error "corner table: $path holds no values"
    }
    if {[dict size $found] > 1} {
        error "corner table: $path mixes values of the schematic and of the extracted netlist"
    }
    return [dict create netlist [dict keys $found] values $values]
}

# judging

# The margin of a value is its distance inside the nearer bound, in the row's
# unit, and negative outside it. The worst of several values has the least
# margin. For a row with only a max that is the greatest value, with only a
# min the least, and with both the value farthest outside either bound or,
# when every value is inside, the one nearest to either bound. The first of
# equal values is kept.
proc corner_table::margin {spec value} {
    set margins {}
    if {[dict exists $spec max]} {
        lappend margins [expr {[dict get $spec max] - $value}]
    }
    if {[dict exists $spec min]} {
        lappend margins [expr {$value - [dict get $spec min]}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# the worst of a list of {value where}
proc corner_table::worst {spec pairs} {
    set worst [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        if {[margin $spec [lindex $pair 0]] < [margin $spec [lindex $worst 0]]} {
            set worst $pair
        }
    }
    return $worst
}

proc corner_table::verdict {spec values} {
    set verdict met
    foreach value $values {
        if {[margin $spec $value] < 0} {
            set verdict missed
        }
    }
    if {[dict get $spec stretch]} {
        append verdict " (stretch)"
    }
    return $verdict
}

# writing

proc corner_table::limit_text {spec} {
    set unit [dict get $spec unit]
    if {[dict exists $spec min] && [dict exists $spec max]} {
        set text "[dict get $spec min] to [dict get $spec max]"
    } elseif {[dict exists $spec max]} {
        set text "at most [dict get $spec max]"
    } else {
        set text "at least [dict get $spec min]"
    }
    return [string trim "$text $unit"]
}

# four significant digits, trailing zeros kept and a bare point dropped
proc corner_table::figure {value} {
    return [string trimright [format %#.4g $value] .]
}

proc corner_table::list_table {title rows} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1" ""]
    foreach row $rows {
        lappend lines [string trimright "   * - [lindex $row 0]"]
        foreach cell [lrange $row 1 end] {
            lappend lines [string trimright "     - $cell"]
        }
    }
    return [join $lines \n]
}

proc corner_table::names_text {names} {
    if {[llength $names] == 1} {
        return [lindex $names 0]
    }
    return "[join [lrange $names 0 end-1] ", "] and [lindex $names end]"
}

# the text that goes between the page's markers
proc corner_table::block {measured limits commit date} {
    variable netlists
    set corners [dict get $limits corners]
    set specs [dict get $limits specs]
    set values [dict get $measured values]
    set netlist [dict get $netlists [dict get $measured netlist]]

    set corner_rows [list [concat Row Limit $corners Verdict]]
    set sample_rows [list {Row Limit Worst Where}]
    set unmeasured {}
    dict for {name spec} $specs {
        if {![dict exists $values $name]} {
            lappend unmeasured $name
            continue
        }
        set row [dict get $values $name]
        if {[lindex $row 0 0] eq "sample"} {
            lassign [worst $spec [lmap entry $row {list [lindex $entry 3] [lindex $entry 2]}]] value where
            lappend sample_rows [list $name [limit_text $spec] [figure $value] $where]
            continue
        }
        set cells [list $name [limit_text $spec]]
        set worsts {}
        foreach corner $corners {
            set pairs {}
            foreach entry $row {
                lassign $entry kind at where value
                if {$at eq $corner} {
                    lappend pairs [list $value $where]
                }
            }
            if {[llength $pairs] == 0} {
                lappend cells ""
                continue
            }
            set value [lindex [worst $spec $pairs] 0]
            lappend worsts $value
            lappend cells [figure $value]
        }
        lappend cells [verdict $spec $worsts]
        lappend corner_rows $cells
    }

    set parts [list "Figures of ``signoff run signoff/tcrs.toml`` on $netlist, commit $commit, $date."]
    if {[llength $corner_rows] > 1} {
        lappend parts [list_table "Worst value at each corner" $corner_rows]
    }
    if {[llength $sample_rows] > 1} {
        lappend parts [list_table "Worst value over the mismatch samples" $sample_rows]
    }
    if {[llength $unmeasured] == 1} {
        lappend parts "The row [lindex $unmeasured 0] is not measured."
    } elseif {[llength $unmeasured] > 1} {
        lappend parts "The rows [names_text $unmeasured] are not measured."
    }
    return [join $parts \n\n]
}

# The page is rewritten whole or not at all, and only after every input has
# been read and judged.
proc corner_table::write_page {values_path limits_path page commit date} {
    variable table_start
    variable table_end
    if {[string trim $commit] eq "" || [string trim $date] eq ""} {
        error "corner table: the commit and the date must not be empty"
    }
    set limits [read_limits $limits_path]
    set measured [read_values $values_path $limits]
    set block [block $measured $limits $commit $date]

    set lines [split [slabias::read_text $page "corner table page"] \n]
    set trimmed [lmap line $lines {string trimright $line}]
    set starts [lsearch -all -exact $trimmed $table_start]
    set ends [lsearch -all -exact $trimmed $table_end]
    if {[llength $starts] != 1 || [llength $ends] != 1 || [lindex $ends 0] < [lindex $starts 0]} {
        error "corner table: $page must hold the line '$table_start' once and, after it, the line '$table_end' once"
    }
    set text [join [concat [lrange $lines 0 [lindex $starts 0]] [list "" $block ""] \
        [lrange $lines [lindex $ends 0] end]] \n]
    set handle [open $page.new w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $page.new $page
}

if {[info script] eq $::argv0} {
    if {[llength $::argv] != 5} {
        puts stderr $corner_table::usage
        exit 1
    }
    if {[catch {corner_table::write_page {*}$::argv} message]} {
        puts stderr $message
        exit 1
    }
    puts "corner table written into [lindex $::argv 2]"
}
