source [file join [file dirname [info script]] common.tcl]
source [file join $root sizing sizing.tcl]
source [file join $root tests ideal_core.tcl]

proc within {a b tolerance} {
    expr {abs($a / $b - 1) <= $tolerance}
}

# like cases 6 and 15
set normal {
    form normal law square vt 0.70 alpha -1.442e-3 beta1 9.3e-6 exponent_n -1.5608
    beta3 9.9e-6 exponent_p -1.2441 sigma 1.0
    r1 {262e3 5.34e-4 1.158e-6} rw {59.7e3 1.41e-3 6.4e-7}
}
set reverse {
    form reverse law square vt 0.70 alpha -1.442e-3 beta1 6.0e-6 exponent_n -1.5608
    beta3 1.17e-5 exponent_p -1.2441 sigma 0.25
    r1 {328e3 5.34e-4 1.158e-6} rw {61.5e3 1.41e-3 6.4e-7}
}
# IC3 0.5 and IC4 16
set weak {
    form normal law ekv vt 0.70 alpha -1.442e-3 beta1 1.0e-6 exponent_n -1.5608
    is3 2.14e-6 is4 0.556e-6 exponent_p -1.2441
    r1 {160e3 5.34e-4 1.158e-6} rw {205e3 5.34e-4 1.158e-6}
}

proc ideal_law {core} {
    set k [ideal::coefficients $core]
    set kelvins [expr {$ideal::t0 + $ideal::kelvin}]
    if {[dict get $core law] eq "square"} {
        return [dict create kind square form [dict get $core form] sigma [dict get $core sigma] \
            beta3 [dict create value [dict get $core beta3] k [dict get $k k_mu_p] kk [dict get $k kk_mu_p]]]
    }
    set exponent [expr {[dict get $core exponent_p] + 2}]
    set law [dict create kind ekv form [dict get $core form] offset {value 0 d 0 dd 0}]
    foreach name {is3 is4} {
        dict set law $name [dict create value [dict get $core $name] k [expr {$exponent / $kelvins}] \
            kk [expr {-$exponent / ($kelvins * $kelvins)}]]
    }
    return $law
}

proc ideal_model {core} {
    set op [ideal::solve $core 50.0]
    set k [ideal::coefficients $core]
    set rw [dict create k [dict get $k k_rw] kk [dict get $k kk_rw]]
    set mirror [sizing::mirror_coefficients [ideal_law $core] $rw [dict get $op m] [dict get $op it]]
    return [dict create op $op k $k mirror $mirror]
}

proc model_slope {core {coupled 1}} {
    set model [ideal_model $core]
    set op [dict get $model op]
    set k [dict get $model k]
    set mirror [dict get $model mirror]
    set c [expr {$coupled ? [dict get $mirror c] : 0.0}]
    return [expr {[dict get $op it] * [sizing::k_it [dict get $op m] [dict get $k vt] [dict get $op vr1] \
        [dict get $k k_mu_n] [dict get $k k_vt] [dict get $k k_r1] [dict get $mirror k_m] $c]}]
}

proc with_r1 {core r1} {
    dict set core r1 [lreplace [dict get $core r1] 0 0 $r1]
    return $core
}

proc r1_gap {core r1} {
    set core [with_r1 $core $r1]
    set model [ideal_model $core]
    set op [dict get $model op]
    set k [dict get $model k]
    set wanted [sizing::r1_first_order [dict get $op m] [dict get $op it] [dict get $k vt] [dict get $k k_mu_n] \
        [dict get $k k_vt] [dict get $k k_r1] [dict get $model mirror k_m]]
    return [expr {log($wanted / $r1)}]
}

# Take secant steps in ln R1, because a fixed-point step diverges where I_t
# falls faster than 1 / R1.
proc first_order_core {core} {
    set a [expr {log([lindex [dict get $core r1] 0])}]
    set b [expr {$a + 0.05}]
    set low_gap [r1_gap $core [expr {exp($a)}]]
    set high_gap [r1_gap $core [expr {exp($b)}]]
    for {set step 0} {$step < 40 && abs($high_gap) > 1e-12} {incr step} {
        set next [expr {$b - $high_gap * ($b - $a) / ($high_gap - $low_gap)}]
        set a $b
        set low_gap $high_gap
        set b $next
        set high_gap [r1_gap $core [expr {exp($b)}]]
    }
    return [with_r1 $core [expr {exp($b)}]]
}

proc scaled_cores {core factors} {
    set compensated [first_order_core $core]
    set r1 [lindex [dict get $compensated r1] 0]
    return [lmap factor $factors {with_r1 $compensated [expr {$factor * $r1}]}]
}

proc slope_errors {core {coupled 1}} {
    lmap scaled [scaled_cores $core {0.8 1.25}] {
        set simulated [lindex [ideal::slopes $scaled] 0]
        format %.4f [expr {[model_slope $scaled $coupled] / $simulated - 1}]
    }
}

# coupled slope
test mirror-slope-normal {the closed slope model meets the ideal normal core within 1 % at 0.8 and 1.25 R1} -body {
    lmap error [slope_errors $normal] {expr {abs($error) <= 0.01}}
} -result {1 1}

test mirror-slope-normal-open {without the coupling of k_m and k_It the normal model is over 10 % high} -body {
    lmap error [slope_errors $normal 0] {expr {$error > 0.10}}
} -result {1 1}

test mirror-slope-reverse {the closed slope model meets the ideal reverse core within 1 % at 0.8 and 1.25 R1} -body {
    lmap error [slope_errors $reverse] {expr {abs($error) <= 0.01}}
} -result {1 1}

test mirror-slope-reverse-open {without the coupling the reverse model is over 20 % low} -body {
    lmap error [slope_errors $reverse 0] {expr {$error < -0.20}}
} -result {1 1}

test mirror-slope-ekv {with the EKV law's numerical k_m and c the model meets an ideal EKV core within 1 %} -body {
    lmap error [slope_errors $weak] {expr {abs($error) <= 0.01}}
} -result {1 1}

test mirror-first-order {at R1 of relation (16) the ideal core's slope vanishes} -body {
    set core [first_order_core $normal]
    set it [dict get [ideal::solve $core 50.0] it]
    expr {abs([lindex [ideal::slopes $core] 0] / $it) < 1e-7}
} -result 1

# closed forms against numerical derivatives
foreach name {normal reverse} {
    test mirror-closed-$name "the $name closed forms of k_m, c and k_mm equal the numerical derivatives" -body {
        set core [set $name]
        set model [ideal_model $core]
        set op [dict get $model op]
        set k [dict get $model k]
        set rw [dict create k [dict get $k k_rw] kk [dict get $k kk_rw]]
        set numeric [sizing::mirror_numeric [ideal_law $core] $rw [dict get $op m] [dict get $op it]]
        lmap key {k_m c k_mm} {within [dict get $numeric $key] [dict get $model mirror $key] 1e-3}
    } -result {1 1 1}
}

# curvature by relation (17)
proc curvature {core {kk_vt {}}} {
    set core [first_order_core $core]
    set model [ideal_model $core]
    set op [dict get $model op]
    set k [dict get $model k]
    set mirror [dict get $model mirror]
    if {$kk_vt eq ""} {
        set kk_vt [dict get $k kk_vt]
    }
    set residual [sizing::second_order_residual [dict get $op m] [dict get $k k_mu_n] [dict get $k kk_mu_n] \
        [dict get $k k_vt] $kk_vt [dict get $k k_r1] [dict get $k kk_r1] [dict get $mirror k_m] [dict get $mirror k_mm]]
    set predicted [expr {[dict get $k vt] * $residual / [sizing::k_it_denominator [dict get $op m] [dict get $k vt] \
        [dict get $op vr1] [dict get $mirror c]]}]
    set simulated [expr {[lindex [ideal::slopes $core] 1] / [dict get $op it]}]
    return [expr {$predicted / $simulated - 1}]
}

foreach name {normal reverse} {
    test mirror-curvature-$name "relation (17) gives the curvature of the ideal $name core within 1 %" -body {
        expr {abs([curvature [set $name]]) <= 0.01}
    } -result 1
}

test mirror-curvature-vt {relation (17) as printed, without 2 k_VTnVTn, misses the curvature by over 40 %} -body {
    list [expr {abs([curvature $normal 0.0]) > 0.4}] [expr {abs([curvature $reverse 0.0]) > 0.4}]
} -result {1 1}

# EKV level by hand
test mirror-ekv-level {ln(exp(sqrt(IC)) - 1) at IC 1e-4, 1 and 900} -body {
    # ln(exp(0.01) - 1) = -4.600166, ln(e - 1) = 0.541325, 30 + ln(1 - exp(-30)) = 30
    lmap ic {1e-4 1 900} {format %.6f [sizing::ekv_level $ic]}
} -result {-4.600166 0.541325 30.000000}

test mirror-ekv-level-zero {an inversion coefficient of zero fails} -body {
    refusal {sizing::ekv_level 0}
} -result {sizing: inversion coefficient 0 is not positive}

test mirror-ekv-drop {the EKV drop of the starting point's mirror at 27 C by hand} -body {
    # U_T = 8.617333e-5 * 300.15 = 25.865 mV; IC3 = 0.5 and IC4 = 16:
    # 2 U_T (ln(e^4 - 1) - ln(e^0.707107 - 1)) = 0.051730 * (3.981515 - 0.027726) = 0.204530 V,
    # and the offset 10 mV - 0.1 mV/K * 23 K = 7.7 mV on top
    set flat {k 0 kk 0}
    set law [dict create kind ekv form normal is3 [dict merge $flat {value 2.14e-6}] \
        is4 [dict merge $flat {value 0.535e-6}] offset {value 0.01 d 1e-4 dd 0}]
    format %.5f [sizing::mirror_drop $law 8.0 1.07e-6 -23.0]
} -result 0.21223

test mirror-square-drop {the square-law drop of relation (9)'s mirror by hand} -body {
    # (sqrt(4 * 2.25) - 1) * sqrt(2 * 1e-6 / 2e-5) = 2 * 0.316228
    set law {kind square form normal sigma 4 beta3 {value 2e-5 k 0 kk 0}}
    format %.6f [sizing::mirror_drop $law 2.25 1e-6 0.0]
} -result 0.632456

test mirror-law-kind {a law of no known kind fails} -body {
    refusal {sizing::mirror_drop {kind cubic form normal} 2 1e-6 0.0}
} -result {sizing: no mirror law 'cubic'}

test mirror-law-form {a law of no known form fails} -body {
    refusal {sizing::mirror_drop {kind square form upside sigma 1 beta3 {value 1e-5 k 0 kk 0}} 2 1e-6 0.0}
} -result {sizing: form 'upside' is not normal or reverse}

test mirror-numeric-nodrop {a normal mirror below m = 1 / sigma has no drop to derive from} -body {
    refusal {sizing::mirror_numeric {kind square form normal sigma 1 beta3 {value 1e-5 k 0 kk 0}} {k 1e-3 kk 0} 0.9 10e-6}
} -result {sizing: the square law puts no drop on the Widlar resistor at m = 0.9}

test mirror-solve {the solver recovers the m at which the mirror balances, in either form} -body {
    lmap core [list $normal $reverse] {
        set op [ideal::solve $core 50.0]
        set law [ideal_law $core]
        set k [ideal::coefficients $core]
        set resistor [dict create value [lindex [dict get $core rw] 0] k [dict get $k k_rw] kk [dict get $k kk_rw]]
        within [sizing::mirror_solve $law $resistor [dict get $op it] 0.0 [expr {2 * [dict get $op m]}]] \
            [dict get $op m] 1e-9
    }
} -result {1 1}

# choice of law
set square {kind square form normal sigma 1 beta3 {value 1e-5 k 0 kk 0}}
set ekv {kind ekv form normal is3 {value 2e-6 k 0 kk 0} is4 {value 2e-6 k 0 kk 0} offset {value 0 d 0 dd 0}}
set drop [sizing::mirror_drop $square 1.5 4e-6 -23.0]

test mirror-choose {the law nearer the solved core's drop is chosen, in either order} -body {
    list [dict get [sizing::choose_law [list $square $ekv] 1.5 4e-6 $drop] kind] \
        [dict get [sizing::choose_law [list $ekv $square] 1.5 4e-6 $drop] kind]
} -result {square square}

test mirror-choose-limit {a law 4.9 % off the drop passes and one 5.1 % off fails} -body {
    list [dict get [sizing::choose_law [list $square] 1.5 4e-6 [expr {$drop / 1.049}]] kind] \
        [refusal {sizing::choose_law [list $square] 1.5 4e-6 [expr {$drop / 1.051}]}]
} -match glob -result {square {sizing: no mirror law gives the drop of * V at 27 C within 5 %: square 5.1 %}}

test mirror-choose-none {a constructed core 20 % off both laws fails and names both errors} -body {
    refusal {sizing::choose_law [list $square $ekv] 1.5 4e-6 [expr {$drop * 1.25}]}
} -match glob -result {sizing: no mirror law gives the drop of * within 5 %: square 20.0 %, ekv *}

test mirror-choose-ideal {the square law gives the drop of an ideal square-law core at 27 C} -body {
    set op [ideal::solve $normal 27.0]
    set k [ideal::coefficients $normal]
    set law [ideal_law $normal]
    # The law's beta3 is quadratic about 50 C, which leaves 0.03 % against
    # the ideal power law at 27 C.
    set chosen [sizing::choose_law [list $law] [dict get $op m] [dict get $op i1] \
        [expr {[dict get $op i1] * [ideal::resistor [dict get $normal rw] 27.0]}]]
    expr {[dict get $chosen error] < 1e-3}
} -result 1

test mirror-choose-empty {no law to choose from fails} -body {
    refusal {sizing::choose_law {} 1.5 4e-6 0.2}
} -result {sizing: no mirror law to choose from}

test mirror-choose-nodrop {a solved core without a drop on its Widlar resistor fails} -body {
    refusal {sizing::choose_law [list $square] 1.5 4e-6 0.0}
} -result {sizing: the solved core has no drop on its Widlar resistor}

# EKV fit
proc ekv_curve {is vp t} {
    set ut [expr {$sizing::thermal * ($t + 273.15)}]
    set sources {}
    set currents {}
    for {set i -10} {$i <= 10} {incr i} {
        set vs [expr {0.2 + 0.005 * $i}]
        lappend sources $vs
        lappend currents [expr {$is * pow(log(1 + exp(($vp - $vs) / (2 * $ut))), 2)}]
    }
    return [list $sources $currents $ut]
}

test mirror-specific {I_S and V_P of an ideal EKV device are recovered in weak and strong inversion} -body {
    lmap vp {0.15 0.6} {
        lassign [ekv_curve 1.5e-6 $vp 50.0] sources currents ut
        lassign [sizing::ekv_fit $sources $currents $ut] is pinch
        list [within $is 1.5e-6 1e-6] [expr {abs($pinch - $vp) < 1e-6}]
    }
} -result {{1 1} {1 1}}

test mirror-specific-steep {a current that falls faster than in weak inversion has no EKV fit} -body {
    set ut 0.0278
    set sources {0.0 0.01 0.02 0.03}
    set currents [lmap vs $sources {expr {1e-6 * exp(-2 * $vs / $ut)}}]
    refusal {sizing::ekv_fit $sources $currents $ut}
} -result {sizing: the current falls faster with the source voltage than any EKV fit allows}

test mirror-ekv-bias {an EKV fit without the device's bias at a temperature of the sweep fails before any run} -body {
    refusal {sizing::ekv_fits [file join $root build test mirror_bias] [list [list m3 2 8 {50 {1.2 2.2 0.2}} 0.02]]}
} -result {sizing: no bias of m3 at 0 C}

cleanupTests
