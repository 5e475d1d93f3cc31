namespace eval probes {
    # a hold that moved further than this was dropped by the solver
    variable hold_tolerance 0.01

    # currents this small carry no sign
    variable current_floor 1e-12

    variable settle_end 50e-6
    variable started_floor 6e-6
}

# ngspice falls back to a transient operating point when the held one fails,
# and that one keeps no .ic
proc probes::fallback {log} {
    return [regexp -line {Transient op (started|finished|failed)} $log]
}

proc probes::check_holds {times node_a node_c supply log} {
    variable hold_tolerance
    if {[fallback $log]} {
        error "probes: the held operating point failed and ngspice dropped the holds"
    }
    if {[lindex $times 0] != 0} {
        error "probes: the waveform does not start at t = 0"
    }
    set held [list a [lindex $node_a 0] 0.0 c [lindex $node_c 0] [lindex $supply 0]]
    foreach {node value wanted} $held {
        if {abs($value - $wanted) > $hold_tolerance} {
            error [format "probes: node %s starts at %.4f V, not at its hold of %.4f V" $node $value $wanted]
        }
    }
}

# a run that stays off reads the end of the run
proc probes::held_off_figures {times currents node_a node_c supply log} {
    variable settle_end
    variable started_floor
    check_holds $times $node_a $node_c $supply $log
    set final [slabias::value_at $times $currents $settle_end]
    set started [expr {$final >= $started_floor}]
    if {$started} {
        set settle [slabias::band_exit $times $currents $final 0.01]
    } else {
        set settle $settle_end
    }
    return [list \
        settle_us [format %.4g [expr {$settle * 1e6}]] \
        started $started \
        it_final_ua [format %.6g [expr {$final * 1e6}]]]
}

# sign changes, each placed by linear interpolation; samples inside the
# floor are skipped, so a crossing that rests near zero counts once
proc probes::zeros {volts currents} {
    variable current_floor
    if {[llength $volts] != [llength $currents] || [llength $volts] < 2} {
        error "probes: the sweep holds fewer than two points"
    }
    set zeros {}
    set last ""
    foreach volt $volts current $currents {
        if {abs($current) <= $current_floor} {
            continue
        }
        if {$last ne "" && ($current > 0) != ([lindex $last 1] > 0)} {
            lassign $last v0 i0
            lappend zeros [expr {$v0 + (0.0 - $i0) / ($current - $i0) * ($volt - $v0)}]
        }
        set last [list $volt $current]
    }
    return $zeros
}

# the last zero is the started state, so its distance from the cell's
# started node A is printed beside the count
proc probes::zero_figures {volts currents started} {
    set zeros [zeros $volts $currents]
    set figures [list zeros [llength $zeros]]
    set index 0
    foreach zero $zeros {
        lappend figures zero[incr index]_v [format %.4f $zero]
    }
    if {[llength $zeros] > 0} {
        lappend figures last_zero_offset_mv [format %.3f [expr {([lindex $zeros end] - $started) * 1e3}]]
    }
    return $figures
}
