lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require slabias
source [file join [file dirname [file normalize [info script]]] rst.tcl]

namespace eval corner_table {
    variable usage "usage: tclsh benches/corner_table.tcl VALUES.CSV LIMITS.TOML PAGE.RST COMMIT DATE"
    variable table_start ".. corner table start"
    variable table_end ".. corner table end"
    variable header {row where value unit netlist}
    variable netlists {schematic "the schematic" extracted "the extracted netlist"}
    # 3sigma is left out because it gives two values at one place.
    variable statistics {worst mean sigma sigma/mean}
    variable corner_keys {name process res cap hbt}
    variable spec_keys {name min max unit stretch at corners samples statistic}
}

# reading the inputs

# {line fields} records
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

# unused keys are skipped, but a value over two lines is refused as garbled
proc corner_table::read_limits {path} {
    variable corner_keys
    variable spec_keys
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
        if {($kind eq "corner" && $key in $corner_keys) || ($kind eq "spec" && $key in $spec_keys)} {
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

    set corners [dict keys [dict get $limits corners]]
    if {[llength $corners] == 0} {
        error "corner table: $path names no corner"
    }
    dict for {name spec} [dict get $limits specs] {
        foreach corner [dict get $spec corners] {
            if {$corner ni $corners} {
                error "corner table: row $name in $path names the corner $corner, which is not a \[\[corner\]\]"
            }
        }
    }
    return $limits
}

proc corner_table::store_table {limits path kind table} {
    if {$kind ni {corner spec}} {
        return $limits
    }
    if {![dict exists $table name] || [lindex [dict get $table name] 0] ne "string"} {
        error "corner table: a $kind in $path has no name"
    }
    set name [lindex [dict get $table name] 1]
    if {$kind eq "corner"} {
        if {[dict exists $limits corners $name]} {
            error "corner table: $path names the corner $name twice"
        }
        dict set limits corners $name [corner_conditions $path $name $table]
        return $limits
    }
    if {[dict exists $limits specs $name]} {
        error "corner table: $path names the row $name twice"
    }
    dict set limits specs $name [spec_limits $path $table]
    return $limits
}

# typ unless given
proc corner_table::corner_conditions {path name table} {
    set corner [dict create process "" res typ cap typ hbt typ]
    foreach key [dict keys $corner] {
        if {![dict exists $table $key]} {
            continue
        }
        lassign [dict get $table $key] type value
        if {$type ne "string"} {
            error "corner table: the $key of corner $name in $path is not a string"
        }
        dict set corner $key $value
    }
    return $corner
}

# {type value} pair
proc corner_table::toml_value {text} {
    lassign [toml_parse $text] value rest
    if {![regexp {^\s*(#.*)?$} $rest]} {
        error "the value [string trim $text] is not a string, number, boolean, array or inline table"
    }
    return $value
}

# {type value} and rest
proc corner_table::toml_parse {text} {
    set text [string trimleft $text]
    set failed "the value [string trim $text] is not a string, number, boolean, array or inline table"
    if {[regexp {^"((?:[^"\\]|\\.)*)"(.*)$} $text -> body rest]} {
        return [list [list string [subst -nocommands -novariables $body]] $rest]
    }
    if {[regexp {^'([^']*)'(.*)$} $text -> body rest]} {
        return [list [list string $body] $rest]
    }
    if {[regexp {^(true|false)(?![A-Za-z0-9_])(.*)$} $text -> word rest]} {
        return [list [list boolean [expr {$word eq "true"}]] $rest]
    }
    if {[regexp {^([-+]?[0-9][0-9_]*(?:\.[0-9][0-9_]*)?(?:[eE][-+]?[0-9]+)?)(?![A-Za-z0-9_.])(.*)$} $text -> number rest]} {
        return [list [list number [string map {_ {}} $number]] $rest]
    }

    # toml array
    if {[string index $text 0] eq "\["} {
        set items {}
        set rest [string range $text 1 end]
        while {1} {
            set rest [string trimleft $rest]
            if {[string index $rest 0] eq "\]"} {
                return [list [list array $items] [string range $rest 1 end]]
            }
            if {$rest eq ""} {
                error $failed
            }
            lassign [toml_parse $rest] item rest
            lappend items $item
            set rest [string trimleft $rest]
            if {[string index $rest 0] eq ","} {
                set rest [string range $rest 1 end]
            } elseif {[string index $rest 0] ne "\]"} {
                error $failed
            }
        }
    }

    # inline table
    if {[string index $text 0] eq "\{"} {
        set items {}
        set rest [string trimleft [string range $text 1 end]]
        if {[string index $rest 0] eq "\}"} {
            return [list [list table $items] [string range $rest 1 end]]
        }
        while {1} {
            if {![regexp {^\s*([A-Za-z0-9_-]+)\s*=(.*)$} $rest -> key rest] || [dict exists $items $key]} {
                error $failed
            }
            lassign [toml_parse $rest] item rest
            dict set items $key $item
            set rest [string trimleft $rest]
            if {[string index $rest 0] eq "\}"} {
                return [list [list table $items] [string range $rest 1 end]]
            }
            if {[string index $rest 0] ne ","} {
                error $failed
            }
            set rest [string range $rest 1 end]
        }
    }
    error $failed
}

# bounds and places
proc corner_table::spec_limits {path table} {
    variable statistics
    set name [lindex [dict get $table name] 1]
    set spec [dict create name $name unit "" stretch 0 at {} corners {} samples 0 statistic worst]
    foreach {key type} {min number max number unit string stretch boolean statistic string} {
        if {![dict exists $table $key]} {
            continue
        }
        lassign [dict get $table $key] found value
        if {$found ne $type} {
            error "corner table: the $key of row $name in $path is not a $type"
        }
        dict set spec $key $value
    }
    if {![dict exists $spec min] && ![dict exists $spec max]} {
        error "corner table: row $name in $path has neither min nor max"
    }

    if {[dict exists $table samples]} {
        lassign [dict get $table samples] type value
        if {$type ne "number" || ![regexp {^[0-9]+$} $value] || $value < 1} {
            error "corner table: the samples of row $name in $path is not a positive whole number"
        }
        dict set spec samples [scan $value %d]
    }
    if {[dict get $spec statistic] ni $statistics} {
        error "corner table: the statistic of row $name in $path is not one of [join $statistics {, }]"
    }

    if {[dict exists $table corners]} {
        lassign [dict get $table corners] type items
        if {$type ne "array" || [llength $items] == 0} {
            error "corner table: the corners of row $name in $path are not a list of names"
        }
        foreach item $items {
            if {[lindex $item 0] ne "string"} {
                error "corner table: the corners of row $name in $path are not a list of names"
            }
            dict lappend spec corners [lindex $item 1]
        }
    }

    # keys as signoff writes them
    if {[dict exists $table at]} {
        lassign [dict get $table at] type items
        if {$type ne "table"} {
            error "corner table: the at of row $name in $path is not an inline table"
        }
        set at {}
        foreach key [lsort [dict keys $items]] {
            lassign [dict get $items $key] type value
            set values [expr {$type eq "array" ? $value : [list [list $type $value]]}]
            if {[llength $values] == 0} {
                error "corner table: at.$key of row $name in $path holds no value"
            }
            foreach item $values {
                if {[lindex $item 0] ni {number string}} {
                    error "corner table: at.$key of row $name in $path is not a number, a string or a list of them"
                }
                dict lappend at [string tolower $key] [lindex $item 1]
            }
        }
        dict set spec at $at
    }
    return $spec
}

# places and points

# corner or sample, with conditions
proc corner_table::place {where} {
    set pattern {^([A-Za-z0-9_-]+)((?: [A-Za-z_][A-Za-z0-9_]*=[^ ,]+)*)(?: sample ([0-9]+)|, ([^ ,]+) of ([0-9]+) samples)?$}
    if {![regexp $pattern $where -> corner text sample statistic count]} {
        error "the place '$where' is neither a corner with its conditions nor a mismatch sample"
    }
    set conditions {}
    foreach pair [regexp -all -inline {\S+} $text] {
        regexp {^([^=]+)=(.*)$} $pair -> key value
        lappend conditions [string tolower $key] $value
    }
    set kind [expr {$sample ne "" || $statistic ne "" ? "sample" : "corner"}]
    return [dict create kind $kind corner $corner conditions $conditions \
        sample $sample statistic $statistic count $count]
}

# 0, 0.0 and 0e0 alike
proc corner_table::point_key {corner conditions} {
    set parts [list $corner]
    foreach {key value} $conditions {
        if {[slabias::finite $value]} {
            set value [expr {double($value)}]
        }
        lappend parts $key=$value
    }
    return [join $parts " "]
}

# a sampled row runs at the first tt corner with typ passives, as signoff does
proc corner_table::row_corners {limits spec} {
    if {[llength [dict get $spec corners]] > 0} {
        return [dict get $spec corners]
    }
    set corners [dict get $limits corners]
    if {[dict get $spec samples] == 0} {
        return [dict keys $corners]
    }
    dict for {name corner} $corners {
        if {[dict get $corner process] eq "tt" && [dict get $corner res] eq "typ"
                && [dict get $corner cap] eq "typ" && [dict get $corner hbt] eq "typ"} {
            return [list $name]
        }
    }
    return [list [lindex [dict keys $corners] 0]]
}

# point key to place text
proc corner_table::row_points {limits spec} {
    set combinations {{}}
    dict for {key values} [dict get $spec at] {
        set grown {}
        foreach combination $combinations {
            foreach value $values {
                lappend grown [concat $combination [list $key $value]]
            }
        }
        set combinations $grown
    }
    set points {}
    foreach corner [row_corners $limits $spec] {
        foreach conditions $combinations {
            set text [join [concat [list $corner] [lmap {key value} $conditions {string cat $key = $value}]] " "]
            dict set points [point_key $corner $conditions] $text
        }
    }
    return $points
}

# reading the values

# netlist and row values
proc corner_table::read_values {path limits} {
    variable header
    variable netlists
    set records [csv_records [slabias::read_text $path "corner table input"] $path]
    if {[llength $records] == 0 || [lindex $records 0 1] ne $header} {
        error "corner table: $path does not begin with the line [join $header ,]"
    }
    set specs [dict get $limits specs]
    set corners [dict keys [dict get $limits corners]]
    set points {}
    set values {}
    set seen {}
    set counts {}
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
        set spec [dict get $specs $row]
        if {[catch {place $where} place]} {
            error "corner table: $path line $line: $place"
        }
        set corner [dict get $place corner]
        if {$corner ni $corners} {
            error "corner table: $path line $line: the corner $corner is not in the limits file"
        }
        if {![slabias::finite $value]} {
            error "corner table: $path line $line: the value '$value' of $row is not a number"
        }
        if {$unit ne [dict get $spec unit]} {
            error "corner table: $path line $line: the unit '$unit' of $row is not its limit's '[dict get $spec unit]'"
        }
        if {![dict exists $netlists $netlist]} {
            error "corner table: $path line $line: the netlist '$netlist' is neither schematic nor extracted"
        }

        if {![dict exists $points $row]} {
            dict set points $row [row_points $limits $spec]
        }
        set key [point_key $corner [dict get $place conditions]]
        if {![dict exists $points $row $key] || ![sampled $spec $place]} {
            error "corner table: $path line $line: '$where' is not a place of $row in the limits file"
        }
        set repeat [list $key [dict get $place sample]]
        if {[dict exists $seen $row $repeat]} {
            error "corner table: $path line $line: $row at '$where' is given twice"
        }
        dict set seen $row $repeat 1
        dict incr counts [list $row $key]
        dict set found $netlist 1
        dict lappend values $row [list [dict get $place kind] $corner $where $value]
    }
    if {[dict size $found] == 0} {
        error "corner table: $path holds no values"
    }
    if {[dict size $found] > 1} {
        error "corner table: $path mixes values of the schematic and of the extracted netlist"
    }

    set lacking {}
    dict for {row row_points} $points {
        set spec [dict get $specs $row]
        set wanted [expr {[dict get $spec statistic] eq "worst" ? max(1, [dict get $spec samples]) : 1}]
        set missing {}
        dict for {key text} $row_points {
            set count [expr {[dict exists $counts [list $row $key]] ? [dict get $counts [list $row $key]] : 0}]
            if {$count == $wanted} {
                continue
            }
            if {$wanted > 1 && $count > 0} {
                lappend missing "$text ($count of $wanted samples)"
            } else {
                lappend missing $text
            }
        }
        if {[llength $missing] > 0} {
            lappend lacking "$row at [names_text $missing]"
        }
    }
    if {[llength $lacking] > 0} {
        error "corner table: $path lacks values of [join $lacking {, of }]"
    }
    return [dict create netlist [dict keys $found] values $values]
}

# row's sample or statistic
proc corner_table::sampled {spec place} {
    set samples [dict get $spec samples]
    set statistic [dict get $spec statistic]
    if {$samples == 0} {
        return [expr {[dict get $place kind] eq "corner"}]
    }
    if {$statistic eq "worst"} {
        return [expr {[dict get $place sample] ne ""}]
    }
    return [expr {[dict get $place statistic] eq $statistic && [dict get $place count] == $samples}]
}

# judging the rows

# signed distance inside the bound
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

# least margin, first of equals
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

# writing the page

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

# four digits, trailing zeros kept
proc corner_table::figure {value} {
    return [string trimright [format %#.4g $value] .]
}

proc corner_table::names_text {names} {
    if {[llength $names] == 1} {
        return [lindex $names 0]
    }
    return "[join [lrange $names 0 end-1] ", "] and [lindex $names end]"
}

# text between the markers
proc corner_table::block {measured limits commit date} {
    variable netlists
    set corners [dict keys [dict get $limits corners]]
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
        lappend parts [rst::list_table "Worst value at each corner" $corner_rows]
    }
    if {[llength $sample_rows] > 1} {
        lappend parts [rst::list_table "Worst value over the mismatch samples" $sample_rows]
    }
    if {[llength $unmeasured] == 1} {
        lappend parts "The row [lindex $unmeasured 0] is not measured."
    } elseif {[llength $unmeasured] > 1} {
        lappend parts "The rows [names_text $unmeasured] are not measured."
    }
    return [join $parts \n\n]
}

# judge first, then rewrite
proc corner_table::write_page {values_path limits_path page commit date} {
    variable table_start
    variable table_end
    if {[string trim $commit] eq "" || [string trim $date] eq ""} {
        error "corner table: the commit and the date must not be empty"
    }
    set limits [read_limits $limits_path]
    set measured [read_values $values_path $limits]
    set block [block $measured $limits $commit $date]

    slabias::write_between "corner table" "corner table page" $page $table_start $table_end $block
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
