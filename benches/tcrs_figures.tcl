namespace eval tcrs {
    # a ratio over a non-positive reference reads 1e6 and fails every row
    variable unmeasured 1e6

    variable band 0.01
    variable settle_end 50e-6
    variable started_floor 6e-6
    variable held_start_us 10.0
    variable hold_tolerance 0.01
}

# last exit from the band
proc tcrs::settle_time {times currents} {
    variable band
    variable settle_end
    variable started_floor
    set final [slabias::value_at $times $currents $settle_end]
    if {$final < $started_floor} {
        return $settle_end
    }
    return [slabias::band_exit $times $currents $final $band]
}

proc tcrs::spread_pct {values reference} {
    variable unmeasured
    if {$reference <= 0} {
        return $unmeasured
    }
    set values [lsort -real $values]
    return [expr {([lindex $values end] - [lindex $values 0]) / $reference * 100.0}]
}

proc tcrs::change_pct {reference other} {
    variable unmeasured
    if {$reference <= 0} {
        return $unmeasured
    }
    return [expr {abs($reference - $other) / $reference * 100.0}]
}

proc tcrs::ppm_per_volt {reference other volts} {
    variable unmeasured
    if {$reference <= 0} {
        return $unmeasured
    }
    return [expr {abs($reference - $other) / $reference / $volts * 1e6}]
}

proc tcrs::format_figures {pairs} {
    set figures [dict create]
    foreach {name value} $pairs {
        dict set figures $name [format %.6g $value]
    }
    return $figures
}

# temperature sweep in C
proc tcrs::temp_figures {temps currents} {
    set nominal [slabias::value_at $temps $currents 27.0]
    set sorted [lsort -real $currents]
    return [format_figures [list \
        it27_ua [expr {$nominal * 1e6}] \
        it_var_pct [spread_pct $currents $nominal] \
        it_max_ua [expr {[lindex $sorted end] * 1e6}] \
        it_min_ua [expr {[lindex $sorted 0] * 1e6}]]]
}

# voltage across the cell
proc tcrs::line_figures {volts currents} {
    variable band
    set high 5.0
    set low 4.0
    set top [slabias::value_at $volts $currents $high]
    return [format_figures [list \
        line_ppm_v [ppm_per_volt $top [slabias::value_at $volts $currents $low] [expr {$high - $low}]] \
        low_supply_pct [change_pct $top [slabias::value_at $volts $currents 3.6]] \
        vmin_v [slabias::band_exit $volts $currents $top $band]]]
}

# supply-to-vp series source
proc tcrs::load_figures {volts currents} {
    set span 1.5
    set unloaded [slabias::value_at $volts $currents 0.0]
    return [format_figures [list \
        load_ppm_v [ppm_per_volt $unloaded [slabias::value_at $volts $currents $span] $span]]]
}

# 1 when ngspice fell back to its transient operating point, which drops the
# .ic holds, or when uic skipped the operating point
proc tcrs::op_fallback {path} {
    set text [slabias::read_text $path "ngspice log"]
    set finished [regexp -all -line {^No\. of Data Rows : [0-9]+\s*$} $text]
    if {$finished != 1} {
        error "tcrs: ngspice log $path shows $finished finished transients, not 1"
    }
    return [regexp -line {Transient op (started|finished|failed)|Operating point simulation skipped} $text]
}

# ramp run and held-off run
proc tcrs::startup_figures {times ramp held node_a node_c vdd fallback} {
    variable settle_end
    variable started_floor
    variable held_start_us
    variable hold_tolerance
    set ramp_us [expr {[settle_time $times $ramp] * 1e6}]
    set held_us [expr {[settle_time $times $held] * 1e6}]
    set settle [expr {max($ramp_us, $held_start_us + $held_us)}]
    set start_a [slabias::value_at $times $node_a 0.0]
    set start_c [slabias::value_at $times $node_c 0.0]

    # not started
    foreach currents [list $ramp $held] {
        if {[slabias::value_at $times $currents $settle_end] < $started_floor} {
            set settle [expr {$settle_end * 1e6}]
        }
    }

    # holds lost
    if {$fallback || abs($start_a) > $hold_tolerance || abs($start_c - $vdd) > $hold_tolerance} {
        set settle [expr {$settle_end * 1e6}]
    }
    return [format_figures [list \
        settle_us $settle \
        settle_ramp_us $ramp_us \
        settle_held_us $held_us \
        it_final_ua [expr {[slabias::value_at $times $held $settle_end] * 1e6}] \
        held_a0_v $start_a \
        held_c0_v $start_c \
        held_fallback [expr {$fallback ? 1 : 0}]]]
}
