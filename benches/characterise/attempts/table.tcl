set here [file dirname [file normalize [info script]]]
source [file join $here attempt.tcl]
source [file join $root benches corner_table.tcl]
package require json

namespace eval table {
    variable headroom_aim 3.3
    variable five_corners {tt ss ff sf fs}
    variable temperatures {0 27 100}
    # the solver's sweep and signoff's temp bench at tt must agree this well
    variable it_tolerance 1e-3
    variable variation_tolerance 0.005
}

# a plain decimal number, which nan and inf are not
proc table::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# cell and segments, squares and type of each resistor instance named
# by the pattern
proc table::resistors {folder pattern} {
    set attempt [attempt::read_attempt [file join $folder candidate.attempt]]
    set circuits [attempt::subcircuits [slabias::read_text [file join $folder tcrs.spice] "candidate netlist"]]
    if {![dict exists $circuits tcrs]} {
        error "table: $folder/tcrs.spice holds no subcircuit tcrs"
    }
    set parts {}
    foreach line [dict get $circuits tcrs] {
        if {![regexp -nocase "^$pattern\\S*\\s" $line]} continue
        set cell [lindex [regexp -all -inline {\S+} $line] end]
        set overrides {}
        if {[dict exists $attempt cells $cell]} {
            set overrides [dict get $attempt cells $cell]
        }
        set params [attempt::cell_params [file join $::root cells] $cell $overrides]
        lappend parts [format "%d x %g sq %s %g um" [dict get $params segments] [dict get $params squares] \
            [dict get $params type] [expr {[dict get $params W] / 1000.0}]]
    }
    if {![llength $parts]} {
        error "table: the candidate in $folder places no resistor $pattern"
    }
    return [join $parts " + "]
}

# row to {where value} pairs of values.csv, in file order
proc table::read_values {path} {
    set records [corner_table::csv_records [slabias::read_text $path "values file"] $path]
    set header [lindex $records 0 1]
    if {$header ne {row where value unit netlist}} {
        error "table: $path has the header '$header'"
    }
    set values [dict create]
    foreach record [lrange $records 1 end] {
        lassign $record line fields
        if {$fields eq {{}}} continue
        if {[llength $fields] != 5} {
            error "table: $path line $line has [llength $fields] fields, not 5"
        }
        lassign $fields row where value
        if {![number $value]} {
            error "table: $path line $line: '$value' is no number"
        }
        dict lappend values $row [list $where $value]
    }
    return $values
}

proc table::row_values {values row} {
    if {![dict exists $values $row]} {
        error "table: the values hold no row $row"
    }
    return [dict get $values $row]
}

# greatest or least pair, the first of equals
proc table::extreme {pairs sense} {
    set best {}
    foreach pair $pairs {
        set value [lindex $pair 1]
        if {$best eq ""
                || ($sense eq "greatest" && $value > [lindex $best 1])
                || ($sense eq "least" && $value < [lindex $best 1])} {
            set best $pair
        }
    }
    if {$best eq ""} {
        error "table: no value to pick the $sense from"
    }
    return $best
}

proc table::at_corner {pairs corner} {
    foreach pair $pairs {
        if {[lindex $pair 0] eq $corner} {
            return [lindex $pair 1]
        }
    }
    error "table: no value at $corner"
}

# least voltage at every point of the line row, from the figures that its
# post script printed
proc table::least_voltages {folder points} {
    set pairs {}
    foreach point $points {
        if {![regexp {^(\S+) temp=(-?[0-9.]+)$} $point -> corner temp]} {
            error "table: the line row's point '$point' names no corner and temperature"
        }
        set path [file join $folder spec line ${corner}_temp_$temp post.log]
        set text [slabias::read_text $path "line post log"]
        if {![regexp -line {^vmin_v = (\S+)$} $text -> value] || ![number $value]} {
            error "table: $path gives no least voltage"
        }
        lappend pairs [list $point $value]
    }
    return $pairs
}

# greatest started-state current of the start-up stack at 3.2, 4.0 and
# 5.0 V, from the printed figures of every point
proc table::stack_current {path points} {
    set pairs {}
    set seen 0
    foreach line [split [slabias::read_text $path "stack current run"] \n] {
        if {![regexp {^startup_current (\S+) temp=([-0-9.]+): (.*)$} $line -> corner temp text]} continue
        incr seen
        set figures [dict create]
        foreach pair [split $text ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value] || ![number $value]} {
                error "table: $path: '[string trim $pair]' at $corner temp=$temp is no figure"
            }
            dict set figures $name $value
        }
        foreach volts {3v2 4v0 5v0} {
            if {![dict exists $figures residual_${volts}_na]} {
                error "table: $path gives no residual_${volts}_na at $corner temp=$temp"
            }
            lappend pairs [list "$corner temp=[format %g $temp], [string map {v .} $volts] V" \
                [dict get $figures residual_${volts}_na]]
        }
    }
    if {$seen != [llength $points]} {
        error "table: $path gives the stack current at $seen points, not [llength $points]"
    }
    return [extreme $pairs greatest]
}

# binding rows that the schematic does not meet, then stretch rows
proc table::failed_rows {folder} {
    set report [json::json2dict [slabias::read_text [file join $folder report.json] "signoff report"]]
    if {![dict exists $report checks spec items]} {
        error "table: $folder/report.json holds no spec items"
    }
    set failed {}
    set judged 0
    foreach item [dict get $report checks spec items] {
        if {![regexp {^(.+)/schematic$} [dict get $item name] -> row]} continue
        incr judged
        if {[dict get $item status] ne "pass"} {
            lappend failed $row
        }
    }
    if {!$judged} {
        error "table: $folder/report.json judges no row on the schematic"
    }
    foreach note [dict get $report checks spec notes] {
        if {[regexp {^stretch row ([^,]+), (.*)$} $note -> row text] && ![string match "met on the schematic:*" $text]} {
            lappend failed "$row (stretch)"
        }
    }
    return $failed
}

proc table::check_solver {name folder values} {
    variable it_tolerance
    variable variation_tolerance
    set path [file join $folder solved.dict]
    set solved [slabias::read_text $path "solver figures"]
    if {[catch {dict size $solved}] || ![dict exists $solved it_ua] || ![dict exists $solved variation_pct]} {
        error "table: $path holds no solver figures"
    }
    if {[dict get $solved it_ua] eq ""} {
        return
    }
    set it [at_corner [row_values $values it_nominal] tt]
    set variation [at_corner [row_values $values temp_variation] tt]
    if {abs($it / [dict get $solved it_ua] - 1) > $it_tolerance
            || abs($variation - [dict get $solved variation_pct]) > $variation_tolerance} {
        error [format "table: %s: the solver gave %s uA and %s %% at tt, signoff %s uA and %s %%" \
            $name [dict get $solved it_ua] [dict get $solved variation_pct] $it $variation]
    }
}

proc table::figures {name folder} {
    variable five_corners
    variable headroom_aim
    set signoff [file join $folder signoff]
    set values [read_values [file join $signoff spec values.csv]]
    check_solver $name $folder $values

    set nominal [at_corner [row_values $values it_nominal] tt]
    set variation [lmap corner {tt ss ff} {at_corner [row_values $values temp_variation] $corner}]
    set highest [extreme [lmap corner $five_corners {list $corner [at_corner [row_values $values it_highest] $corner]}] greatest]
    set lowest [extreme [lmap corner $five_corners {list $corner [at_corner [row_values $values it_lowest] $corner]}] least]
    set spread [expr {([lindex $highest 1] - [lindex $lowest 1]) / $nominal * 100}]
    set line [row_values $values line_regulation]
    set least [least_voltages $signoff [lmap pair $line {lindex $pair 0}]]
    set over [lmap pair $least {expr {[lindex $pair 1] > $headroom_aim ? [lindex $pair 0] : [continue]}}]
    return [dict create \
        r1 [resistors $folder xr1] \
        r3 [resistors $folder xr3] \
        it $nominal \
        variation $variation \
        spread $spread \
        least [extreme $least greatest] \
        over_aim $over \
        points [llength $least] \
        line [extreme $line greatest] \
        low_supply [extreme [row_values $values low_supply] greatest] \
        startup [extreme [row_values $values startup] greatest] \
        stack [stack_current [file join $folder current.txt] $line] \
        failed [failed_rows $signoff]]
}

proc table::rows {folder names} {
    set rows [list [list Design R1 R3 "I_t tt, 27 C (uA)" "Variation tt / ss / ff (%)" \
        "Five-corner spread (%)" "Least voltage, worst (V)" "Points over 3.3 V" "Line, worst (ppm/V)" \
        "Low supply, worst (%)" "Start-up, worst (us)" "Stack current, worst (nA)" "Rows failed"]]
    foreach name $names {
        set figures [figures $name [file join $folder $name]]
        lassign [dict get $figures least] least_where least_value
        lassign [dict get $figures line] line_where line_value
        lassign [dict get $figures low_supply] low_where low_value
        lassign [dict get $figures startup] startup_where startup_value
        lassign [dict get $figures stack] stack_where stack_value
        set over [llength [dict get $figures over_aim]]
        set failed [dict get $figures failed]
        lappend rows [list $name [dict get $figures r1] [dict get $figures r3] \
            [format %.3f [dict get $figures it]] \
            [join [lmap value [dict get $figures variation] {format %.3f $value}] " / "] \
            [format %.1f [dict get $figures spread]] \
            [format "%.3f (%s)" $least_value $least_where] \
            [expr {$over ? "$over of [dict get $figures points]" : "none"}] \
            [format "%.0f (%s)" $line_value $line_where] \
            [format "%.3f (%s)" $low_value $low_where] \
            [format "%.2f (%s)" $startup_value $startup_where] \
            [format "%.3g (%s)" $stack_value $stack_where] \
            [expr {[llength $failed] ? [join $failed ", "] : "none"}]]
    }
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set status [catch {
        if {[llength $argv] < 2} {
            error "usage: tclsh benches/characterise/attempts/table.tcl FOLDER ATTEMPT..."
        }
        set folder [lindex $argv 0]
        set text [rst::list_table "Attempts toward 0.1 %" [table::rows $folder [lrange $argv 1 end]]]\n
        attempt::write [file join $folder table.rst] $text
        puts -nonewline $text
    } message]
    if {$status} {
        puts stderr $message
        exit 1
    }
}
