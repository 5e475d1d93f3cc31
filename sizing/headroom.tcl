namespace eval sizing {
    # line regulation from 4.0 V
    variable headroom_limit 4.0
    variable headroom_band 0.01

    # supply sweep, V
    variable supply_end 1.0
    variable supply_step 0.01
}

# lowest supply of unbroken band
proc sizing::least_voltage {volts currents} {
    variable headroom_band
    variable supply
    if {[llength $volts] != [llength $currents]} {
        error "sizing: [llength $volts] supply voltages for [llength $currents] currents"
    }
    if {[llength $volts] < 2} {
        error "sizing: a supply sweep of [llength $volts] points cannot give a least voltage"
    }
    set points {}
    foreach volt $volts current $currents {
        lappend points [list $volt $current]
    }
    set points [lsort -real -decreasing -index 0 $points]

    # nominal and lower points
    set nominal {}
    set below {}
    foreach point $points {
        lassign $point volt current
        if {abs($volt - $supply) <= 1e-6} {
            set nominal $current
        } elseif {$volt < $supply} {
            lappend below $point
        }
    }
    if {$nominal eq ""} {
        error "sizing: the supply sweep has no point at $supply V"
    }
    if {$nominal <= 0} {
        error "sizing: the core is off at $supply V (I_t = $nominal A)"
    }

    # Widen the band by 1e-9 of itself, because binary rounding would put out
    # a point that lies exactly on its edge in decimal.
    set least $supply
    foreach point $below {
        lassign $point volt current
        if {abs($current - $nominal) > $headroom_band * $nominal * (1 + 1e-9)} {
            return $least
        }
        set least [expr {double($volt)}]
    }
    error "sizing: I_t stays within [expr {$headroom_band * 100}] % of its value at $supply V\
        down to [lindex $points end 0] V, the end of the sweep, so its least voltage is not found"
}

# Sweep down from the nominal supply to follow the conducting state that the
# nodesets give its first point.
proc sizing::measure_least_voltage {folder design} {
    variable supply
    variable supply_end
    variable supply_step
    run $folder "reference core over its supply" [core_bench $design] \
        [list "option temp=27" "dc vdd $supply $supply_end -$supply_step" \
            "let it = -i(vdd)" "wrdata supply.txt it"]
    return [read_least_voltage [file join $folder supply.txt]]
}

proc sizing::read_least_voltage {path} {
    set table [read_table $path]
    return [least_voltage [column $table v-sweep] [column $table it]]
}

proc sizing::within_headroom {volts} {
    variable headroom_limit
    return [expr {$volts <= $headroom_limit}]
}
