namespace eval sizing {
    # k/q in V/K
    variable thermal 8.617333262e-5

    variable law_limit 0.05

    # steps, K and ln I_t
    variable step_temp 1.0
    variable step_current 0.01
}

# dt from 50 C
proc sizing::at {quantity dt} {
    if {[dict exists $quantity d]} {
        return [expr {[dict get $quantity value] + [dict get $quantity d] * $dt + 0.5 * [dict get $quantity dd] * $dt * $dt}]
    }
    set k [dict get $quantity k]
    set kk [dict get $quantity kk]
    return [expr {[dict get $quantity value] * (1 + $k * $dt + 0.5 * ($kk + $k * $k) * $dt * $dt)}]
}

proc sizing::thermal_voltage {dt} {
    variable thermal
    variable t0
    return [expr {$thermal * ($t0 + 273.15 + $dt)}]
}

# (V_P - V_S) / (2 U_T)
proc sizing::ekv_level {ic} {
    if {$ic <= 0} {
        error "sizing: inversion coefficient $ic is not positive"
    }
    set root [expr {sqrt($ic)}]
    if {$root > 20} {
        return [expr {$root + log(1 - exp(-$root))}]
    }
    return [expr {log(exp($root) - 1)}]
}

proc sizing::widlar_current {form m i1} {
    return [expr {$form eq "normal" ? $i1 : $m * $i1}]
}

proc sizing::mirror_drop {law m i1 dt} {
    set form [dict get $law form]
    if {$form ni {normal reverse}} {
        error "sizing: form '$form' is not normal or reverse"
    }
    set sign [expr {$form eq "normal" ? 1 : -1}]
    switch -- [dict get $law kind] {
        square {
            set s [mirror_root $m [dict get $law sigma]]
            set beta [at [dict get $law beta3] $dt]
            return [expr {$sign * ($s - 1) * sqrt(2 * $i1 / $beta)}]
        }
        ekv {
            set level3 [ekv_level [expr {$i1 / [at [dict get $law is3] $dt]}]]
            set level4 [ekv_level [expr {$m * $i1 / [at [dict get $law is4] $dt]}]]
            return [expr {$sign * 2 * [thermal_voltage $dt] * ($level4 - $level3) + [at [dict get $law offset] $dt]}]
        }
        default {
            error "sizing: no mirror law '[dict get $law kind]'"
        }
    }
}

proc sizing::mirror_error {law resistor m it dt} {
    set i1 [expr {$it / (1.0 + $m)}]
    set r [at $resistor $dt]
    return [expr {[mirror_drop $law $m $i1 $dt] - $r * [widlar_current [dict get $law form] $m $i1]}]
}

# Grow a bracket from the guess and halve it, because the error is monotonic
# in m (rising in the normal form, falling in the reverse).
proc sizing::mirror_solve {law resistor it dt guess} {
    set sense [expr {[dict get $law form] eq "normal" ? 1 : -1}]
    set low [expr {log($guess)}]
    set high $low
    set grown 0
    while {$sense * [mirror_error $law $resistor [expr {exp($low)}] $it $dt] > 0} {
        set low [expr {$low - 0.5}]
        if {[incr grown] > 60} {
            error "sizing: the mirror has no balance below m = $guess"
        }
    }
    while {$sense * [mirror_error $law $resistor [expr {exp($high)}] $it $dt] < 0} {
        set high [expr {$high + 0.5}]
        if {[incr grown] > 60} {
            error "sizing: the mirror has no balance above m = $guess"
        }
    }
    for {set step 0} {$step < 100 && $high - $low > 1e-14} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {$sense * [mirror_error $law $resistor [expr {exp($middle)}] $it $dt] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {exp(0.5 * ($low + $high))}]
}

# derivatives at constant I_t
proc sizing::mirror_numeric {law rw m it} {
    variable step_temp
    variable step_current
    set i1 [expr {$it / (1.0 + $m)}]
    set drop [mirror_drop $law $m $i1 0.0]
    if {$drop <= 0} {
        error "sizing: the [dict get $law kind] law puts no drop on the Widlar resistor at m = [format %.4g $m]"
    }
    set resistor [dict create value [expr {$drop / [widlar_current [dict get $law form] $m $i1]}] \
        k [dict get $rw k] kk [dict get $rw kk]]
    set h $step_temp
    set centre [expr {log([mirror_solve $law $resistor $it 0.0 $m])}]
    set hot [expr {log([mirror_solve $law $resistor $it $h $m])}]
    set cold [expr {log([mirror_solve $law $resistor $it [expr {-$h}] $m])}]
    set more [expr {log([mirror_solve $law $resistor [expr {$it * exp($step_current)}] 0.0 $m])}]
    set less [expr {log([mirror_solve $law $resistor [expr {$it * exp(-$step_current)}] 0.0 $m])}]
    return [dict create k_m [expr {($hot - $cold) / (2 * $h)}] \
        k_mm [expr {($hot - 2 * $centre + $cold) / ($h * $h)}] \
        c [expr {($more - $less) / (2 * $step_current)}]]
}

# closed forms, square law
proc sizing::mirror_coefficients {law rw m it} {
    if {[dict get $law kind] ne "square"} {
        return [mirror_numeric $law $rw $m $it]
    }
    set form [dict get $law form]
    set sigma [dict get $law sigma]
    set beta [dict get $law beta3]
    lassign [mirror_prefactor $form $m $sigma] c
    set k_rw [dict get $rw k]
    return [dict create c $c k_m [k_m_form $form $m $sigma [dict get $beta k] $k_rw] \
        k_mm [k_mm_form $form $m $sigma [dict get $beta k] [dict get $beta kk] $k_rw [dict get $rw kk]]]
}

# law nearest 27 C drop
proc sizing::choose_law {laws m i1 drop} {
    variable law_limit
    variable t0
    if {![llength $laws]} {
        error "sizing: no mirror law to choose from"
    }
    if {$drop <= 0} {
        error "sizing: the solved core has no drop on its Widlar resistor"
    }
    set best {}
    set errors {}
    foreach law $laws {
        set predicted [mirror_drop $law $m $i1 [expr {27.0 - $t0}]]
        set error [expr {abs($predicted / $drop - 1)}]
        lappend errors [dict get $law kind] $error
        if {$best eq "" || $error < [dict get $best error]} {
            set best [dict merge $law [dict create error $error predicted $predicted simulated $drop]]
        }
    }
    dict set best errors $errors
    if {[dict get $best error] > $law_limit} {
        error [format "sizing: no mirror law gives the drop of %.4f V at 27 C within %.0f %%: %s" $drop \
            [expr {$law_limit * 100}] [join [lmap {kind error} $errors {format "%s %.1f %%" $kind [expr {$error * 100}]}] ", "]]
    }
    return $best
}

proc sizing::law_text {law} {
    return [format "%s law, drop on the Widlar resistor at 27 C %.4f V against %.4f V simulated (%s)" \
        [dict get $law kind] [dict get $law predicted] [dict get $law simulated] \
        [join [lmap {kind error} [dict get $law errors] {format "%s %.1f %%" $kind [expr {$error * 100}]}] ", "]]
}
