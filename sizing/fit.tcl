namespace eval sizing {
    # coefficients are taken at t0 from the points of the sweeps within span
    # of it; a parabola over the whole range misses the mobility's curvature
    # and put k_I of M1 6e-5 /K off
    variable t0 50.0
    variable span 20.0
    variable resistor_temps {0 10 20 30 40 50 60 70 80 90 100}
    variable mos_temps {0 10 20 30 40 50 60 70 80 90 100}
    variable models {
        nfet sky130_fd_pr__nfet_g5v0d10v5
        pfet sky130_fd_pr__pfet_g5v0d10v5
    }
}

# least-squares polynomial of degree 1 or 2: {c0 c1 c2} of y = c0 + c1 x + c2 x^2
proc sizing::polyfit {xs ys degree} {
    set n [expr {$degree + 1}]
    if {[llength $xs] != [llength $ys] || [llength $xs] < $n} {
        error "sizing: a fit of degree $degree needs at least $n points, not [llength $xs]"
    }
    set matrix {}
    for {set row 0} {$row < $n} {incr row} {
        set line {}
        for {set col 0} {$col < $n} {incr col} {
            set sum 0.0
            foreach x $xs {
                set sum [expr {$sum + pow($x, $row + $col)}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach x $xs y $ys {
            set sum [expr {$sum + $y * pow($x, $row)}]
        }
        lappend line $sum
        lappend matrix $line
    }

    # elimination with partial pivoting
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $col]) < 1e-300} {
            error "sizing: the fit is singular"
        }
        set swap [lindex $matrix $col]
        lset matrix $col [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row 0} {$row < $n} {incr row} {
            if {$row == $col} continue
            set factor [expr {[lindex $matrix $row $col] / [lindex $matrix $col $col]}]
            for {set k $col} {$k <= $n} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $col $k]}]
            }
        }
    }
    set result {}
    for {set row 0} {$row < $n} {incr row} {
        lappend result [expr {[lindex $matrix $row $n] / [lindex $matrix $row $row]}]
    }
    if {$degree == 1} {
        lappend result 0.0
    }
    return $result
}

# first and second-order coefficients of a quantity sampled over temperature:
# k = (1/X) dX/dT and kk = dk/dT at t0
proc sizing::coefficients {temps values} {
    variable t0
    variable span
    set xs {}
    set ys {}
    foreach t $temps value $values {
        if {abs($t - $t0) <= $span} {
            lappend xs [expr {$t - $t0}]
            lappend ys $value
        }
    }
    lassign [polyfit $xs $ys 2] c0 c1 c2
    if {$c0 == 0} {
        error "sizing: the quantity is zero at $t0 C"
    }
    return [dict create value $c0 k [expr {$c1 / $c0}] \
        kk [expr {(2 * $c2 * $c0 - $c1 * $c1) / ($c0 * $c0)}]]
}

# one segment of a resistor type over temperature, in ngspice and by the
# card's equations
proc sizing::resistor_coefficients {folder type W squares} {
    variable resistor_temps
    set params [dict create type $type W $W squares $squares]
    lassign [slabias::resistor_instance $params] model sizes
    set first [lindex $resistor_temps 0]
    set last [lindex $resistor_temps end]
    set step [expr {[lindex $resistor_temps 1] - $first}]
    run $folder "one $type segment over temperature" \
        [join [list "V1 a 0 0.1" "X1 a 0 0 $model $sizes"] \n] \
        [list "dc temp $first $last $step" "let r = -0.1 / i(v1)" "wrdata r.txt r"]
    set table [read_table [file join $folder r.txt]]
    set temps [column $table temp-sweep]
    set simulated [coefficients $temps [column $table r]]

    set w [expr {$W / 1000.0}]
    set l [expr {[slabias::segment_length $params] / 1000.0}]
    set card [coefficients $resistor_temps \
        [lmap t $resistor_temps {slabias::segment_value $type $w $l $t}]]
    return [dict create simulated $simulated card $card]
}

# Square-law fits of MOS devices at their own size and bias, all in one run:
# sqrt(I_D) against V_GS over vgs +- window at each temperature gives the
# slope s, with beta = 2 s^2 (so k_mu = 2 dln s/dT), and the threshold where
# the line crosses zero. specs holds {name device W L vds vgs window} each.
proc sizing::mos_fits {folder specs} {
    variable models
    variable mos_temps
    set body {}
    set sweeps {}
    foreach spec $specs {
        lassign $spec name device W L vds vgs window
        set model [dict get $models $device]
        set low [format %.4f [expr {$vgs - $window}]]
        set high [format %.4f [expr {$vgs + $window}]]
        if {$device eq "nfet"} {
            lappend body "Vd_$name d_$name 0 $vds" "Vg_$name g_$name 0 $low" \
                "X$name d_$name g_$name 0 0 $model w=$W l=$L"
        } else {
            # source and body at 5 V, so the sweep is of the source-gate voltage
            lappend body "Vs_$name s_$name 0 5" "Vd_$name s_$name d_$name $vds" \
                "Vg_$name s_$name g_$name $low" "X$name d_$name g_$name s_$name s_$name $model w=$W l=$L"
        }
        lappend sweeps $name $low $high
    }
    set control {}
    foreach t $mos_temps {
        lappend control "option temp=$t"
        foreach {name low high} $sweeps {
            lappend control "dc vg_$name $low $high 0.01" "let id = -i(vd_$name)" "wrdata ${name}_$t.txt id"
        }
    }
    run $folder "square-law sweeps" [join $body \n] $control

    set fits {}
    foreach spec $specs {
        lassign $spec name device W L vds vgs window
        set slopes {}
        set thresholds {}
        foreach t $mos_temps {
            set table [read_table [file join $folder ${name}_$t.txt]]
            set roots {}
            foreach id [column $table id] {
                if {$id <= 0} {
                    error "sizing: current $id of $name at $t C is not positive"
                }
                lappend roots [expr {sqrt($id)}]
            }
            lassign [polyfit [column $table v-sweep] $roots 1] c0 c1
            lappend slopes $c1
            lappend thresholds [expr {-$c0 / $c1}]
        }
        set slope [coefficients $mos_temps $slopes]
        set vt [coefficients $mos_temps $thresholds]
        dict set fits $name [dict create vt [dict get $vt value] k_vt [dict get $vt k] kk_vt [dict get $vt kk] \
            beta [expr {2 * pow([dict get $slope value], 2)}] k_mu [expr {2 * [dict get $slope k]}] \
            kk_mu [expr {2 * [dict get $slope kk]}] \
            window [list [format %.4f [expr {$vgs - $window}]] [format %.4f [expr {$vgs + $window}]]] vds $vds]
    }
    return $fits
}
