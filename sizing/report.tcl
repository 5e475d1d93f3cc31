namespace eval sizing {
    # the Wilson-Widlar rows of the paper's Table 1, for comparison only
    variable paper_rows {
        {8 PTC 175 R3 PTC 60 12 0.31}
        {9 ZTC 90 R3 PTC 45 5 0.47}
        {10 NTC 82 R2 NTC 18.8 2.8 0.21}
    }
}

proc sizing::find_case {name} {
    foreach case [study_cases] {
        if {[case_name $case] eq $name} {
            return $case
        }
    }
    error "sizing: no study case $name"
}

# One case into FOLDER/NAME.result, written whole or not at all. Returns the
# case's row and its verdict line. A case without a design still writes its
# result, so the study can report it.
proc sizing::study_case {name folder} {
    set case [find_case $name]
    set work [file join $folder $name]
    if {[catch {run_case $work $case} result]} {
        if {![string match "sizing: relation (16)*" $result] && ![string match "sizing: no design*" $result] \
                && ![string match "sizing: no mirror law*" $result]} {
            error $result
        }
        set result [dict merge $case [dict create failed $result]]
    }
    set handle [open [file join $folder $name.result.new] w]
    puts $handle $result
    close $handle
    file rename -force [file join $folder $name.result.new] [file join $folder $name.result]
    return [list [case_row $result] "sizing case $name: [case_assertion $result]"]
}

# A case passes when it has a design whose variation is below that of its
# plain mirror. Returns the verdict, pass or FAIL, with its figures or its
# reason.
proc sizing::case_assertion {result} {
    if {[catch {dict size $result}]} {
        return "FAIL, the result is garbled"
    }
    if {[dict exists $result failed]} {
        return "FAIL, no design: [dict get $result failed]"
    }
    foreach key {variation plain} {
        if {![dict exists $result $key]} {
            return "FAIL, the result has no $key"
        }
        set value [dict get $result $key]
        if {![slabias::finite $value] || $value < 0} {
            return "FAIL, the $key '$value' is no variation in percent"
        }
    }
    set variation [dict get $result variation]
    set plain [dict get $result plain]
    if {$variation < $plain} {
        return [format "pass, variation %.6g %% below the plain mirror's %.6g %%" $variation $plain]
    }
    return [format "FAIL, variation %.6g %% not below the plain mirror's %.6g %%" $variation $plain]
}

proc sizing::type_label {type card} {
    return [expr {$type eq "xhigh_po" && $card ? "xhigh_po (card)" : $type}]
}

proc sizing::verdict {result} {
    set text [expr {[dict get $result second_order] ? "second order" : "first order only"}]
    if {![dict get $result headroom]} {
        append text ", out of headroom"
    }
    foreach {key label} {margin "" plain_margin " without R2 or R3"} {
        lassign [dict get $result $key] device margin
        if {$margin < 0} {
            append text ", [string toupper $device] in triode$label"
        }
    }
    return $text
}

# the device nearest its triode edge at 5 V and 27 C, and its margin
proc sizing::margin_text {margin} {
    lassign $margin device volts
    return [format "%s %.2f" [string toupper $device] $volts]
}

# one line of the table
# R2 or R3 in kOhm where relation (17) holds, or where the simulated
# curvature at 50 C vanishes, or none in the range searched
proc sizing::crossing_text {result key} {
    set value [dict get $result $key]
    if {$value eq ""} {
        return none
    }
    return [format %.2f [expr {$value / 1e3}]]
}

proc sizing::case_row {result} {
    set card [dict get $result card]
    set head [format "%2d %-7s R1 %-15s %-2s %-15s" [dict get $result number] [dict get $result form] \
        [type_label [dict get $result r1] $card] [expr {[dict get $result form] eq "normal" ? "R3" : "R2"}] \
        [type_label [dict get $result rw] $card]]
    if {[dict exists $result failed]} {
        return "$head  no design: [dict get $result failed]"
    }
    return [format "%s  %-6s  R1 %7.1f k  R %7.2f k  (17) %7s k  curvature %7s k  m %5.2f  I_t %6.2f uA  var %6.3f %% from %4.2f V  plain %6.3f %% from %4.2f V, W4 %.3f um  %s" \
        $head [dict get $result law] [expr {[dict get $result r1_ohm] / 1e3}] [expr {[dict get $result rw_ohm] / 1e3}] \
        [crossing_text $result relation17_ohm] [crossing_text $result curvature_ohm] [dict get $result m] \
        [expr {[dict get $result it27] * 1e6}] [dict get $result variation] [dict get $result least_volts] \
        [dict get $result plain] [dict get $result plain_least_volts] [dict get $result plain_w4] [verdict $result]]
}

namespace eval sizing {
    # keys of a case's result, and of one without a design
    variable result_keys {number form r1 rw card law r1_ohm rw_ohm relation17_ohm curvature_ohm m it27
        variation plain second_order least_volts headroom margin plain_least_volts plain_margin plain_w4}
    variable failed_keys {number form r1 rw card failed}

    # lines around the generated table in the study's document
    variable generated_begin ".. generated by sizing/main.tcl report from the results of make study; not for editing"
    variable generated_end ".. end of the generated table"
}

# a case's result file as a dict; a garbled or incomplete one fails
proc sizing::read_result {path} {
    variable result_keys
    variable failed_keys
    set result [string trim [slabias::read_text $path "result file"]]
    if {[catch {dict size $result}] || ![dict exists $result number]} {
        error "sizing: garbled result $path"
    }
    foreach key [expr {[dict exists $result failed] ? $failed_keys : $result_keys}] {
        if {![dict exists $result $key]} {
            error "sizing: result $path has no $key"
        }
    }
    return $result
}

# The table of every case; a case without its result fails the report. With
# a document, the table also replaces the document's generated block.
proc sizing::study_report {folder {document ""}} {
    variable paper_rows
    set results {}
    foreach case [study_cases] {
        set path [file join $folder [case_name $case].result]
        if {![file readable $path]} {
            error "sizing: no result of [case_name $case] in $folder"
        }
        lappend results [read_result $path]
    }
    foreach result $results {
        puts [case_row $result]
    }
    set table [rst_table $results]
    set handle [open [file join $folder table.rst] w]
    puts $handle $table
    close $handle
    if {$document ne ""} {
        write_generated $document [join [list [run_sentence] "" $table] \n]
        puts "table written into $document"
    }
    puts "the paper's Table 1, Wilson-Widlar rows, for comparison only:"
    foreach row $paper_rows {
        lassign $row number r1 r1k rw rwType rwk m variation
        puts [format "  row %2d  R1 %s %s k  %s %s %s k  m %s  var %s %%" $number $r1 $r1k $rw $rwType $rwk $m $variation]
    }
    return 0
}

# the sentences that open the generated block: the run that made the table,
# and what its least voltages mean
proc sizing::run_sentence {} {
    variable root
    variable headroom_band
    variable headroom_limit
    variable supply
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "sizing: the commit of the run is not known: $commit"
    }
    if {[catch {exec git -C $root status --porcelain -- sizing tcl} changes]} {
        error "sizing: the state of the sizing scripts is not known: $changes"
    }
    set sentence "The table below was made by ``make study`` at commit $commit"
    if {[string trim $changes] ne ""} {
        append sentence ", with uncommitted changes to the sizing scripts"
    }
    return [format "%s. The least voltage is the lowest supply at tt and 27 C from which I_t stays within %g %% of\
        its value at %.1f V, and a case whose least voltage is above %.1f V is out of headroom." \
        $sentence [expr {$headroom_band * 100}] $supply $headroom_limit]
}

# Replace the lines between the document's two markers with the block and
# leave every other line as it was. The document is rewritten whole or not
# at all.
proc sizing::write_generated {document block} {
    variable generated_begin
    variable generated_end
    set lines [split [slabias::read_text $document document] \n]
    set begins [lsearch -all -exact [lmap line $lines {string trimright $line}] $generated_begin]
    set ends [lsearch -all -exact [lmap line $lines {string trimright $line}] $generated_end]
    if {[llength $begins] != 1 || [llength $ends] != 1} {
        error "sizing: $document must hold the line '$generated_begin' once and the line\
            '$generated_end' once, to mark where the table goes"
    }
    set begin [lindex $begins 0]
    set end [lindex $ends 0]
    if {$end < $begin} {
        error "sizing: in $document the line '$generated_end' comes before '$generated_begin'"
    }
    set text [join [concat [lrange $lines 0 $begin] [list "" $block ""] [lrange $lines $end end]] \n]
    set handle [open $document.new w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $document.new $document
}

# the table as reStructuredText, for the study's report
proc sizing::rst_table {results} {
    set columns {Case Form R1 "R2 or R3" "Mirror law" "R1 (kOhm)" "R2 or R3 (kOhm)"
        "R2 or R3 by relation (17) (kOhm)" "R2 or R3 of zero curvature (kOhm)" m "I_t at 27 C (uA)" "Variation (%)"
        "Least voltage (V)" "Least saturation margin (V)" "Without R2 or R3 (%)"
        "Least voltage without R2 or R3 (V)" "Least saturation margin without R2 or R3 (V)"
        "W4 without R2 or R3 (um)" Verdict}
    set lines [list ".. list-table:: Cases of the study (I_t over 0 to 100 C at tt)" "   :header-rows: 1" ""]
    lappend lines "   * - [lindex $columns 0]" {*}[lmap column [lrange $columns 1 end] {string cat "     - " $column}]
    foreach result $results {
        set card [dict get $result card]
        lappend lines "   * - [dict get $result number][expr {$card ? " (card)" : ""}]" \
            "     - [dict get $result form]" "     - [type_label [dict get $result r1] $card]" \
            "     - [expr {[dict get $result form] eq "normal" ? "R3" : "R2"}] [type_label [dict get $result rw] $card]"
        if {[dict exists $result failed]} {
            for {set i 5} {$i < [llength $columns]} {incr i} {
                lappend lines "     - "
            }
            lappend lines "     - [string map {"sizing: " ""} [dict get $result failed]]"
            continue
        }
        lappend lines "     - [dict get $result law]" [format "     - %.1f" [expr {[dict get $result r1_ohm] / 1e3}]] \
            [format "     - %.2f" [expr {[dict get $result rw_ohm] / 1e3}]] \
            "     - [crossing_text $result relation17_ohm]" "     - [crossing_text $result curvature_ohm]" \
            [format "     - %.2f" [dict get $result m]] [format "     - %.2f" [expr {[dict get $result it27] * 1e6}]] \
            [format "     - %.3f" [dict get $result variation]] [format "     - %.2f" [dict get $result least_volts]] \
            "     - [margin_text [dict get $result margin]]" \
            [format "     - %.3f" [dict get $result plain]] [format "     - %.2f" [dict get $result plain_least_volts]] \
            "     - [margin_text [dict get $result plain_margin]]" \
            [format "     - %.3f" [dict get $result plain_w4]] "     - [verdict $result]"
    }
    return [join $lines \n]
}
