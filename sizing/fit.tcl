namespace eval sizing {
    # Fit only within span of t0, because a parabola over the whole range
    # misses the mobility's curvature and puts k_I of M1 6e-5 /K off.
    variable t0 50.0
    variable span 20.0
    variable resistor_temps {0 10 20 30 40 50 60 70 80 90 100}
    variable mos_temps {0 10 20 30 40 50 60 70 80 90 100}
}

# least squares, {c0 c1 c2}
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

proc sizing::derivatives {temps values} {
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
    return [dict create value $c0 d $c1 dd [expr {2 * $c2}]]
}

proc sizing::coefficients {temps values} {
    variable t0
    set fit [derivatives $temps $values]
    set c0 [dict get $fit value]
    set c1 [dict get $fit d]
    if {$c0 == 0} {
        error "sizing: the quantity is zero at $t0 C"
    }
    return [dict create value $c0 k [expr {$c1 / $c0}] \
        kk [expr {([dict get $fit dd] * $c0 - $c1 * $c1) / ($c0 * $c0)}]]
}

# one segment, simulated and card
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

# beta from slope of sqrt(I_D)
proc sizing::mos_fits {folder specs} {
    variable mos_temps
    variable supply
    set body {}
    set sweeps {}
    foreach spec $specs {
        lassign $spec name device W L vds vgs window count
        set size [list $W $L [expr {$count eq "" ? 1 : $count}]]
        set low [format %.4f [expr {$vgs - $window}]]
        set high [format %.4f [expr {$vgs + $window}]]
        if {$device eq "nfet"} {
            lappend body "Vd_$name d_$name 0 $vds" "Vg_$name g_$name 0 $low" \
                [device_line $name d_$name g_$name 0 0 $device $size]
        } else {
            # source and body at supply
            lappend body "Vs_$name s_$name 0 $supply" "Vd_$name s_$name d_$name $vds" \
                "Vg_$name s_$name g_$name $low" [device_line $name d_$name g_$name s_$name s_$name $device $size]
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

# {I_S V_P}. I_S makes ln(exp(sqrt(I_D / I_S)) - 1) fall by 1 / (2 U_T) per
# volt of V_S, as the all-region form has it in saturation, and V_P is where
# that line reaches zero.
proc sizing::ekv_fit {sources currents ut} {
    set low [expr {log([tcl::mathfunc::min {*}$currents]) - 20}]
    set high [expr {log([tcl::mathfunc::max {*}$currents]) + 20}]
    if {[specific_gap $sources $currents $ut $high] <= 0} {
        error "sizing: the current falls faster with the source voltage than any EKV fit allows"
    }
    if {[specific_gap $sources $currents $ut $low] >= 0} {
        error "sizing: no EKV fit below a specific current of [format %.3g [expr {exp($low)}]] A"
    }
    for {set step 0} {$step < 200 && $high - $low > 1e-12} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[specific_gap $sources $currents $ut $middle] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set is [expr {exp(0.5 * ($low + $high))}]
    set sum 0.0
    foreach source $sources current $currents {
        set sum [expr {$sum + $source + 2 * $ut * [ekv_level [expr {$current / $is}]]}]
    }
    return [list $is [expr {$sum / [llength $sources]}]]
}

# zero at the fitted I_S
proc sizing::specific_gap {sources currents ut x} {
    set levels [lmap current $currents {ekv_level [expr {$current / exp($x)}]}]
    lassign [polyfit $sources $levels 1] intercept slope
    return [expr {$slope * 2 * $ut + 1}]
}

# The bias {vg vd vs} below the bulk follows the core over temperature,
# because at a fixed gate voltage a device near weak inversion leaves its
# inversion level and the fit no longer holds.
proc sizing::ekv_fits {folder specs} {
    variable mos_temps
    variable thermal
    variable supply
    set body {}
    foreach spec $specs {
        lassign $spec name W L bias window count
        set size [list $W $L [expr {$count eq "" ? 1 : $count}]]
        lappend body "Vb_$name b_$name 0 $supply" "Vg_$name b_$name g_$name 0" "Vd_$name b_$name d_$name 0" \
            "Vs_$name b_$name s_$name 0" [device_line $name d_$name g_$name s_$name b_$name pfet $size]
    }
    set control {}
    set ranges {}
    foreach t $mos_temps {
        lappend control "option temp=$t"
        foreach spec $specs {
            lassign $spec name W L bias window
            if {![dict exists $bias $t]} {
                error "sizing: no bias of $name at $t C"
            }
            lassign [dict get $bias $t] vg vd vs
            set low [format %.4f [expr {$vs - $window}]]
            set high [format %.4f [expr {$vs + $window}]]
            dict set ranges $name $t [list $low $high]
            lappend control [format "alter vg_%s dc = %.4f" $name $vg] [format "alter vd_%s dc = %.4f" $name $vd] \
                "dc vs_$name $low $high 0.005" "let id = -i(vd_$name)" "wrdata ekv_${name}_$t.txt id"
        }
    }
    run $folder "EKV source sweeps" [join $body \n] $control

    set fits {}
    foreach spec $specs {
        set name [lindex $spec 0]
        set specifics {}
        set pinches {}
        foreach t $mos_temps {
            set table [read_table [file join $folder ekv_${name}_$t.txt]]
            set ids [column $table id]
            foreach id $ids {
                if {$id <= 0} {
                    error "sizing: current $id of $name at $t C is not positive"
                }
            }
            lassign [ekv_fit [column $table v-sweep] $ids [expr {$thermal * ($t + 273.15)}]] is vp
            lappend specifics $is
            lappend pinches $vp
        }
        dict set fits $name [dict create is [coefficients $mos_temps $specifics] \
            vp [derivatives $mos_temps $pinches] window [dict get $ranges $name 50]]
    }
    return $fits
}
