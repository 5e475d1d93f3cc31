# Currents and times come in amperes and seconds and leave as uA and us.
namespace eval slabias {
    # a ratio over a reference current that is not positive cannot be
    # measured, and is printed as this value, which fails every row
    variable unmeasured 1e6
}

# dict of each named column as a list; the header must hold exactly the
# names given, the scale first, and the scale must rise
proc slabias::read_waveform {path names} {
    set text [read_text $path "waveform file"]

    set header {}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {$header eq ""} {
            set header $fields
            if {$header ne $names} {
                error "slabias: waveform $path has columns '$header', not '$names'"
            }
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "slabias: waveform $path line $number: garbled '[string trim $line]'"
        }
        foreach value $fields {
            if {![finite $value]} {
                error "slabias: waveform $path line $number: garbled '[string trim $line]'"
            }
        }
        if {[llength $rows] > 0 && [lindex $fields 0] <= [lindex $rows end 0]} {
            error "slabias: waveform $path line $number: the scale does not rise"
        }
        lappend rows $fields
    }
    if {$header eq ""} {
        error "slabias: waveform $path is empty"
    }
    if {[llength $rows] < 2} {
        error "slabias: waveform $path holds fewer than two points"
    }

    set waveform [dict create]
    set index 0
    foreach name $names {
        dict set waveform $name [lmap row $rows {expr {double([lindex $row $index])}}]
        incr index
    }
    return $waveform
}

# ys at x, linear between the samples either side; xs must rise
proc slabias::value_at {xs ys x} {
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$x < $first || $x > $last} {
        error "slabias: [format %g $x] lies outside the sweep from [format %g $first] to [format %g $last]"
    }
    for {set index 1} {$index < [llength $xs]} {incr index} {
        if {[lindex $xs $index] >= $x} break
    }
    set x1 [lindex $xs $index]
    set y1 [lindex $ys $index]
    if {$x == $x1} {
        return $y1
    }
    set x0 [lindex $xs $index-1]
    set y0 [lindex $ys $index-1]
    return [expr {$y0 + ($y1 - $y0) * double($x - $x0) / ($x1 - $x0)}]
}

# last x at which ys lies outside reference * (1 +- fraction), taken where
# the line from that sample to the next crosses the edge it broke; the
# first x when no sample lies outside, the last x when the last one does
proc slabias::band_exit {xs ys reference fraction} {
    set margin [expr {$fraction * abs($reference)}]
    set outside -1
    set index 0
    foreach y $ys {
        if {abs($y - $reference) > $margin} {
            set outside $index
        }
        incr index
    }
    if {$outside < 0} {
        return [lindex $xs 0]
    }
    if {$outside == [llength $xs] - 1} {
        return [lindex $xs end]
    }

    set x0 [lindex $xs $outside]
    set y0 [lindex $ys $outside]
    set x1 [lindex $xs $outside+1]
    set y1 [lindex $ys $outside+1]
    set edge [expr {$y0 > $reference ? $reference + $margin : $reference - $margin}]
    return [expr {$x0 + ($edge - $y0) / double($y1 - $y0) * ($x1 - $x0)}]
}

# last time outside the band about the value at end, or end itself when
# that value lies below floor and the loop has not started
proc slabias::settle_time {times currents end floor fraction} {
    set final [value_at $times $currents $end]
    if {$final < $floor} {
        return $end
    }
    return [band_exit $times $currents $final $fraction]
}

proc slabias::spread_pct {values reference} {
    variable unmeasured
    if {$reference <= 0} {
        return $unmeasured
    }
    set values [lsort -real $values]
    return [expr {([lindex $values end] - [lindex $values 0]) / $reference * 100.0}]
}

proc slabias::change_pct {reference other} {
    variable unmeasured
    if {$reference <= 0} {
        return $unmeasured
    }
    return [expr {abs($reference - $other) / $reference * 100.0}]
}

proc slabias::ppm_per_volt {reference other volts} {
    variable unmeasured
    if {$reference <= 0} {
        return $unmeasured
    }
    return [expr {abs($reference - $other) / $reference / $volts * 1e6}]
}

proc slabias::format_figures {pairs} {
    set figures [dict create]
    foreach {name value} $pairs {
        dict set figures $name [format %.6g $value]
    }
    return $figures
}

# temp: I_t against temperature in C
proc slabias::temp_figures {temps currents} {
    set nominal [value_at $temps $currents 27.0]
    set sorted [lsort -real $currents]
    return [format_figures [list \
        it27_ua [expr {$nominal * 1e6}] \
        it_var_pct [spread_pct $currents $nominal] \
        it_max_ua [expr {[lindex $sorted end] * 1e6}] \
        it_min_ua [expr {[lindex $sorted 0] * 1e6}]]]
}

# line: I_t against the voltage across the cell; the minimum voltage is the
# sweep's start when the current never leaves its band
proc slabias::line_figures {volts currents} {
    set top [value_at $volts $currents 5.0]
    return [format_figures [list \
        line_ppm_v [ppm_per_volt $top [value_at $volts $currents 4.0] 1.0] \
        low_supply_pct [change_pct $top [value_at $volts $currents 3.6]] \
        vmin_v [band_exit $volts $currents $top 0.01]]]
}

# load: I_t against the series source between the supply and vp
proc slabias::load_figures {volts currents} {
    set unloaded [value_at $volts $currents 0.0]
    return [format_figures [list \
        load_ppm_v [ppm_per_volt $unloaded [value_at $volts $currents 1.5] 1.5]]]
}

# startup: I_t of the ramp run and of the held-off run against time; the
# held-off run starts as the ramp ends, at 10 us, and a run that has not
# started by 50 us makes the figure 50
proc slabias::startup_figures {times ramp held} {
    set ramp_us [expr {[settle_time $times $ramp 50e-6 6e-6 0.01] * 1e6}]
    set held_us [expr {[settle_time $times $held 50e-6 6e-6 0.01] * 1e6}]
    set settle [expr {max($ramp_us, 10.0 + $held_us)}]
    foreach currents [list $ramp $held] {
        if {[value_at $times $currents 50e-6] < 6e-6} {
            set settle 50.0
        }
    }
    return [format_figures [list \
        settle_us $settle \
        settle_ramp_us $ramp_us \
        settle_held_us $held_us \
        it_final_ua [expr {[value_at $times $held 50e-6] * 1e6}]]]
}
