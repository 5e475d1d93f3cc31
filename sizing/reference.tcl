namespace eval sizing {
    # fitted resistor coefficients must lie this close to the card's
    variable card_limit 0.05

    # Designs that relation (16) completes and the slope check proves: the
    # sizing's own, with both PMOS devices in strong inversion, and the
    # reference's starting point, whose M3 runs near weak inversion
    variable reference {
        form normal m1 {0.42 3} m2 {10 2} m3 {2 8} m4 {2 8}
        r1 {high_po 690 230e3} rw {generic_nd 1000 60e3}
        r1_min 50e3 rw_min 10e3
    }
    variable starting_point {
        form normal m1 {0.42 6.085} m2 {10 2} m3 {128 4} m4 {32 4}
        r1 {high_po 690 156.5e3} rw {high_po 690 184.1e3}
        r1_min 50e3 rw_min 100e3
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
    variable starting_point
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

    foreach {name design} [list sizing $reference starting_point $starting_point] {
        incr failed [reference_design [file join $folder $name] $name $design]
    }
    puts "sizing reference: [expr {$failed ? "FAIL" : "pass"}]"
    return [expr {$failed > 0}]
}

# one design: relation (16), its netlist and the slope check; returns the
# number of failures
proc sizing::reference_design {folder name design} {
    variable slope_factors
    variable slope_extra
    variable slope_limit
    set failed 0

    set first [first_order [file join $folder first] $design]
    set design [dict get $first design]
    set result [dict get $first result]
    set devices [dict get $result devices]
    set m1 [dict get $devices m1]
    puts "design [string map {_ " "} $name], first order after [dict get $first steps] steps"
    puts [format "  M1 %s um: V_T %.4f V, k_VTn %.4g /K, k_mu_n %.4g /K, fitted over V_GS %s V at V_DS %s V" \
        [join [dict get $design m1] /] [dict get $m1 vt] [dict get $m1 k_vt] [dict get $m1 k_mu] \
        [join [dict get $m1 window] { to }] [dict get $m1 vds]]
    foreach device {m3 m4} {
        set fit [dict get $devices $device]
        puts [format "  %s %s um: k_mu_p %.4g /K over V_SG %s V, EKV I_S %.4g A, k_IS %.4g /K" \
            [string toupper $device] [join [dict get $design $device] /] [dict get $fit k_mu] \
            [join [dict get $fit window] { to }] [dict get $fit is value] [dict get $fit is k]]
    }
    puts "  [law_text [dict get $result law]]"
    set mirror [dict get $result mirror]
    puts [format "  m %.3f, sigma %.3f, k_m %.4g /K, c %.4f, k_mm %.4g /K2" [dict get $result m] [sigma $design] \
        [dict get $mirror k_m] [dict get $mirror c] [dict get $mirror k_mm]]
    puts [format "  R1 %.1f kOhm of %s, %s %.1f kOhm of %s" [expr {[lindex [dict get $design r1] 2] / 1e3}] \
        [lindex [dict get $design r1] 0] [expr {[dict get $design form] eq "normal" ? "R3" : "R2"}] \
        [expr {[lindex [dict get $design rw] 2] / 1e3}] [lindex [dict get $design rw] 0]]

    set path [file join $folder core.spice]
    set handle [open $path w]
    puts $handle [core_netlist $design]
    close $handle
    puts "  netlist $path"

    puts "  slope dI_t/dT at 50 C, model against simulation, with the device nearest its triode edge at 27 C"
    set factors [lsort -real [concat 1.0 $slope_factors $slope_extra]]
    foreach row [slope_check [file join $folder slope] $design $factors] {
        set factor [dict get $row factor]
        set line [format "    R1 x %-4s I_t %6.3f uA  m %5.3f  %-6s %-8s model %8.3f nA/K  simulated %8.3f nA/K" $factor \
            [expr {[dict get $row it] * 1e6}] [dict get $row m] [dict get $row law kind] \
            [margin_text [dict get $row margin]] \
            [expr {[dict get $row predicted] * 1e9}] [expr {[dict get $row simulated] * 1e9}]]
        set apart [format "%.1f %% apart" [expr {[dict get $row disagreement] * 100}]]
        if {$factor == 1.0} {
            puts "$line  (compensated point, reported only)"
        } elseif {$factor ni $slope_factors} {
            puts "$line  $apart, reported only"
        } elseif {[agrees [dict get $row predicted] [dict get $row simulated] $slope_limit]} {
            puts "$line  pass, $apart"
        } else {
            puts [format "%s  FAIL, %s, more than %.0f %%" $line $apart [expr {$slope_limit * 100}]]
            incr failed
        }
    }
    return $failed
}
