namespace eval sizing {
    # fitted resistor coefficients must lie this close to the card's
    variable card_limit 0.05

    # the reference's starting design, which relation (16) then completes
    variable reference {
        form normal m1 {0.42 3} m2 {10 2} m3 {2 8} m4 {2 8}
        r1 {high_po 690 230e3} rw {generic_nd 1000 60e3}
        r1_min 50e3 rw_min 10e3
    }

    # the Wilson-Widlar rows of the paper's Table 1, for comparison only
    variable paper_rows {
        {8 PTC 175 R3 PTC 60 12 0.31}
        {9 ZTC 90 R3 PTC 45 5 0.47}
        {10 NTC 82 R2 NTC 18.8 2.8 0.21}
    }
}

# fitted coefficients against the card: {verdict text}; res_xhigh_po is the
# kit and simulator defect of the design review's first finding
proc sizing::card_verdict {type fit} {
    variable card_limit
    set simulated [dict get $fit simulated]
    set card [dict get $fit card]
    set worst 0.0
    foreach key {k kk} {
        set worst [expr {max($worst, [disagreement [dict get $simulated $key] [dict get $card $key]])}]
    }
    set text [format "%-11s k_R %10.4g /K (card %10.4g), k_RR %10.4g /K2 (card %10.4g), off by %.1f %%" \
        $type [dict get $simulated k] [dict get $card k] [dict get $simulated kk] [dict get $card kk] \
        [expr {$worst * 100}]]
    if {$worst <= $card_limit} {
        return [list pass $text]
    }
    if {$type eq "xhigh_po"} {
        return [list defect "$text: kit and simulator defect, ngspice applies no temperature coefficient to its body"]
    }
    return [list fail $text]
}

proc sizing::reference {folder} {
    variable reference
    variable slope_factors
    variable slope_limit
    set failed 0

    puts "resistor coefficients at 50 C, one segment over 0 to 100 C"
    set resistors [resistor_fits [file join $folder resistors] {xhigh_po high_po generic_nd}]
    dict for {type fit} $resistors {
        lassign [card_verdict $type $fit] verdict text
        puts "  $verdict: $text"
        if {$verdict eq "fail"} {
            incr failed
        }
    }

    set first [first_order [file join $folder first] $reference]
    set design [dict get $first design]
    set result [dict get $first result]
    set devices [dict get $result devices]
    set m1 [dict get $devices m1]
    puts "first-order design after [dict get $first steps] steps"
    puts [format "  M1 %s um: V_T %.4f V, k_VTn %.4g /K, k_mu_n %.4g /K, fitted over V_GS %s V at V_DS %s V" \
        [join [dict get $design m1] /] [dict get $m1 vt] [dict get $m1 k_vt] [dict get $m1 k_mu] \
        [join [dict get $m1 window] { to }] [dict get $m1 vds]]
    foreach name {m3 m4} {
        set fit [dict get $devices $name]
        puts [format "  %s %s um: k_mu_p %.4g /K, fitted over V_SG %s V" [string toupper $name] \
            [join [dict get $design $name] /] [dict get $fit k_mu] [join [dict get $fit window] { to }]]
    }
    set mirror [dict get $result mirror]
    puts [format "  m %.3f, sigma %.3f, k_m %.4g /K, k_mm %.4g /K2" [dict get $result m] [sigma $design] \
        [dict get $mirror k_m] [dict get $mirror k_mm]]
    puts [format "  R1 %.1f kOhm of %s, %s %.1f kOhm of %s" [expr {[lindex [dict get $design r1] 2] / 1e3}] \
        [lindex [dict get $design r1] 0] [expr {[dict get $design form] eq "normal" ? "R3" : "R2"}] \
        [expr {[lindex [dict get $design rw] 2] / 1e3}] [lindex [dict get $design rw] 0]]

    set path [file join $folder core.spice]
    set handle [open $path w]
    puts $handle [core_netlist $design]
    close $handle
    puts "  netlist $path"

    puts "slope dI_t/dT at 50 C, model against simulation"
    set rows [slope_check [file join $folder slope] $design [concat 1.0 $slope_factors]]
    foreach row $rows {
        set factor [dict get $row factor]
        set line [format "  R1 x %-4s I_t %6.3f uA  model %8.3f nA/K  simulated %8.3f nA/K" $factor \
            [expr {[dict get $row it] * 1e6}] [expr {[dict get $row predicted] * 1e9}] \
            [expr {[dict get $row simulated] * 1e9}]]
        if {$factor == 1.0} {
            puts "$line  (compensated point, reported only)"
            continue
        }
        if {[agrees [dict get $row predicted] [dict get $row simulated] $slope_limit]} {
            puts [format "%s  pass, %.1f %% apart" $line [expr {[dict get $row disagreement] * 100}]]
        } else {
            puts [format "%s  FAIL, %.1f %% apart, more than %.0f %%" $line \
                [expr {[dict get $row disagreement] * 100}] [expr {$slope_limit * 100}]]
            incr failed
        }
    }
    puts "sizing reference: [expr {$failed ? "FAIL" : "pass"}]"
    return [expr {$failed > 0}]
}

proc sizing::find_case {name} {
    foreach case [study_cases] {
        if {[case_name $case] eq $name} {
            return $case
        }
    }
    error "sizing: no study case $name"
}

# one case into FOLDER/NAME.result, written whole or not at all
proc sizing::study_case {name folder} {
    set case [find_case $name]
    set work [file join $folder $name]
    if {[catch {run_case $work $case} result]} {
        if {![string match "sizing: relation (16)*" $result] && ![string match "sizing: no design*" $result]} {
            error $result
        }
        set result [dict merge $case [dict create failed $result]]
    }
    set handle [open [file join $folder $name.result.new] w]
    puts $handle $result
    close $handle
    file rename -force [file join $folder $name.result.new] [file join $folder $name.result]
    puts [case_row $result]
    puts "sizing case $name: done"
}

proc sizing::type_label {type card} {
    return [expr {$type eq "xhigh_po" && $card ? "xhigh_po (card)" : $type}]
}

# one line of the table
proc sizing::case_row {result} {
    set card [dict get $result card]
    set head [format "%2d %-7s R1 %-15s %-2s %-15s" [dict get $result number] [dict get $result form] \
        [type_label [dict get $result r1] $card] [expr {[dict get $result form] eq "normal" ? "R3" : "R2"}] \
        [type_label [dict get $result rw] $card]]
    if {[dict exists $result failed]} {
        return "$head  no design: [dict get $result failed]"
    }
    return [format "%s  R1 %7.1f k  R %7.2f k  m %5.2f  I_t %6.2f uA  var %6.3f %%  plain %6.3f %%  %s" $head \
        [expr {[dict get $result r1_ohm] / 1e3}] [expr {[dict get $result rw_ohm] / 1e3}] [dict get $result m] \
        [expr {[dict get $result it27] * 1e6}] [dict get $result variation] [dict get $result plain] \
        [expr {[dict get $result second_order] ? "second order" : "first order only"}]]
}

# the table of every case; a case without its result fails the report
proc sizing::study_report {folder} {
    variable paper_rows
    set results {}
    foreach case [study_cases] {
        set path [file join $folder [case_name $case].result]
        if {![file readable $path]} {
            error "sizing: no result of [case_name $case] in $folder"
        }
        set handle [open $path r]
        set result [string trim [read $handle]]
        close $handle
        if {[catch {dict size $result}] || ![dict exists $result number]} {
            error "sizing: garbled result $path"
        }
        lappend results $result
    }
    foreach result $results {
        puts [case_row $result]
    }
    set handle [open [file join $folder table.rst] w]
    puts $handle [rst_table $results]
    close $handle
    puts "the paper's Table 1, Wilson-Widlar rows, for comparison only:"
    foreach row $paper_rows {
        lassign $row number r1 r1k rw rwType rwk m variation
        puts [format "  row %2d  R1 %s %s k  %s %s %s k  m %s  var %s %%" $number $r1 $r1k $rw $rwType $rwk $m $variation]
    }
    return 0
}

# the table as reStructuredText, for the study's report
proc sizing::rst_table {results} {
    set lines [list ".. list-table:: Cases of the study (I_t over 0 to 100 C at tt)" "   :header-rows: 1" "" \
        "   * - Case" "     - Form" "     - R1" "     - R2 or R3" "     - R1 (kOhm)" "     - R2 or R3 (kOhm)" \
        "     - m" "     - I_t at 27 C (uA)" "     - Variation (%)" "     - Without R2 or R3 (%)" "     - Verdict"]
    foreach result $results {
        set card [dict get $result card]
        lappend lines "   * - [dict get $result number][expr {$card ? " (card)" : ""}]" \
            "     - [dict get $result form]" "     - [type_label [dict get $result r1] $card]" \
            "     - [expr {[dict get $result form] eq "normal" ? "R3" : "R2"}] [type_label [dict get $result rw] $card]"
        if {[dict exists $result failed]} {
            lappend lines "     - " "     - " "     - " "     - " "     - " "     - " \
                "     - [string map {"sizing: " ""} [dict get $result failed]]"
            continue
        }
        lappend lines [format "     - %.1f" [expr {[dict get $result r1_ohm] / 1e3}]] \
            [format "     - %.2f" [expr {[dict get $result rw_ohm] / 1e3}]] \
            [format "     - %.2f" [dict get $result m]] [format "     - %.2f" [expr {[dict get $result it27] * 1e6}]] \
            [format "     - %.3f" [dict get $result variation]] [format "     - %.3f" [dict get $result plain]] \
            "     - [expr {[dict get $result second_order] ? "second order" : "first order only"}]"
    }
    return [join $lines \n]
}
