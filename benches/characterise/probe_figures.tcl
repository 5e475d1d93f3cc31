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
    if {[lindex $times end] < $settle_end * (1 - 1e-9)} {
        error [format "probes: the run ends at %.4g us, short of %.4g us" [expr {[lindex $times end] * 1e6}] [expr {$settle_end * 1e6}]]
    }
    set final [lindex $currents end]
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

namespace eval probes {
    # the sizing run's settle limit
    variable settle_limit 10.0

    # the stack's current is doubled from the least that settles
    variable current_margin 2.0
}

# reading the printout of signoff sim

# one record a run, {bench corner conditions figures}; a run that printed
# an error in place of its figures fails the whole reading
proc probes::sim_records {text} {
    set records {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^(\S+) (\S+) ((?:\S+=\S+ ?)+): (.*)$} $line -> bench corner conditions rest]} {
            continue
        }
        set figures {}
        foreach item [split $rest ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value] || ![slabias::finite $value]} {
                error "probes: $bench at $corner, $conditions: [string trim $rest]"
            }
            dict set figures $name $value
        }
        set where {}
        foreach condition [split $conditions] {
            lassign [split $condition =] name value
            if {![slabias::finite $value]} {
                error "probes: line $number is garbled: '$line'"
            }
            dict set where $name [expr {double($value)}]
        }
        lappend records [list $bench $corner $where $figures]
    }
    if {[llength $records] == 0} {
        error "probes: the printout holds no run"
    }
    return $records
}

# a figure of one run, picked by bench, corner and conditions
proc probes::figure {records bench corner where name} {
    set found {}
    foreach record $records {
        lassign $record run_bench run_corner run_where figures
        if {$run_bench ne $bench || $run_corner ne $corner} continue
        set match 1
        dict for {key value} $where {
            if {![dict exists $run_where $key] || [dict get $run_where $key] != $value} {
                set match 0
            }
        }
        if {$match} {
            lappend found $figures
        }
    }
    set label "$bench at $corner, [join [lmap {key value} $where {string cat $key = $value}]]"
    if {[llength $found] != 1} {
        error "probes: [llength $found] runs of $label, not one"
    }
    if {![dict exists [lindex $found 0] $name]} {
        error "probes: $label printed no $name"
    }
    return [dict get [lindex $found 0] $name]
}

# sizing

# variants are {name current settles}, current a dict and settles a dict by
# corner; the least current that settles everywhere is doubled, and the
# variant of least current above that at every corner is picked
proc probes::sizing_pick {variants} {
    variable settle_limit
    variable current_margin
    set settled {}
    foreach variant $variants {
        lassign $variant name currents settles
        if {[worst [dict values $settles]] <= $settle_limit} {
            lappend settled $variant
        }
    }
    if {[llength $settled] == 0} {
        error "probes: no variant settles within $settle_limit us at every corner"
    }
    set least [least_current $settled]
    lassign $least least_name least_currents
    set doubled {}
    foreach variant $variants {
        lassign $variant name currents
        set enough 1
        dict for {corner current} $least_currents {
            if {![dict exists $currents $corner]} {
                error "probes: variant $name has no current at $corner"
            }
            if {[dict get $currents $corner] < $current_margin * $current} {
                set enough 0
            }
        }
        if {$enough} {
            lappend doubled $variant
        }
    }
    if {[llength $doubled] == 0} {
        error "probes: no variant carries $current_margin times the current of $least_name"
    }
    return [list least $least_name doubled [lindex [least_current $doubled] 0]]
}

# the current is summed over corners to order the variants
proc probes::least_current {variants} {
    set best ""
    foreach variant $variants {
        set sum [tcl::mathop::+ {*}[dict values [lindex $variant 1]]]
        if {$best eq "" || $sum < $best_sum} {
            set best $variant
            set best_sum $sum
        }
    }
    return $best
}

proc probes::worst {values} {
    if {[llength $values] == 0} {
        error "probes: nothing to pick the worst from"
    }
    return [tcl::mathfunc::max {*}$values]
}

# share of I_t in percent, from nA and uA
proc probes::share_pct {residual_na it_ua} {
    if {$it_ua <= 0} {
        error "probes: I_t of $it_ua uA gives no share"
    }
    return [expr {$residual_na / ($it_ua * 1e3) * 100.0}]
}

# a held-off run that stays off prints the end of the run
proc probes::settle_text {settle started} {
    variable settle_end
    if {!$started} {
        if {$settle != $settle_end * 1e6} {
            error "probes: a run that stays off printed settle_us = $settle"
        }
        return "stays off"
    }
    return [format %.2f $settle]
}
