# Relations of "Performances of CMOS Thermal-Compensation Total-Current
# References", sections 2 and 4, with k_X = (1/X) dX/dT and k_XX = dk_X/dT at
# 50 C. The paper takes k_m = c (k_mu_p + 2 k_Rw + k_It) at k_It = 0, and the
# slope model keeps the k_It term because the slope check works away from
# the compensated point.

proc sizing::mirror_root {m sigma} {
    if {$m <= 0 || $sigma <= 0} {
        error "sizing: no mirror at m = $m and sigma = $sigma"
    }
    return [expr {sqrt($sigma * $m)}]
}

# prefactor c and m dc/dm
proc sizing::mirror_prefactor {form m sigma} {
    set s [mirror_root $m $sigma]
    set q [expr {$m / (1.0 + $m)}]
    set p [expr {$m / pow(1.0 + $m, 2)}]
    switch -- $form {
        normal {
            set numerator [expr {$s - 1}]
            set denominator [expr {$s + ($s - 1) * $q}]
        }
        reverse {
            set numerator [expr {1 - $s}]
            set denominator [expr {$s - 2 + (1 - $s) * $q}]
        }
        default {
            error "sizing: form '$form' is not normal or reverse"
        }
    }
    if {$denominator == 0} {
        error "sizing: the $form mirror has no k_m at m = $m and sigma = $sigma"
    }
    set c [expr {$numerator / $denominator}]
    set slope [expr {(0.5 * $s - pow($s - 1, 2) * $p) / pow($denominator, 2)}]
    return [list $c $slope]
}

# Relation (9). The paper's relation (2) for the reverse form holds I_1
# constant, so that form is derived again with I_1 = I_t / (1 + m), which
# adds (1 - s) q to the prefactor.
proc sizing::k_m_form {form m sigma k_mu_p k_rw} {
    lassign [mirror_prefactor $form $m $sigma] c
    return [expr {$c * ($k_mu_p + 2 * $k_rw)}]
}

# Relation (10). The paper prints k_mu_p in the last factor where
# k_mu_pmu_p belongs.
proc sizing::k_mm_form {form m sigma k_mu_p kk_mu_p k_rw kk_rw} {
    lassign [mirror_prefactor $form $m $sigma] c slope
    return [expr {$c * $slope * pow($k_mu_p + 2 * $k_rw, 2) + $c * ($kk_mu_p + 2 * $kk_rw)}]
}

# relation (16)
proc sizing::r1_first_order {m it vtn k_mu_n k_vtn k_r1 k_m} {
    set numerator [expr {$k_mu_n + 2 * $k_vtn + $m / (1.0 + $m) * $k_m}]
    set denominator [expr {$k_mu_n + 2 * $k_r1 + (2.0 + $m) / (1.0 + $m) * $k_m}]
    if {$denominator == 0} {
        error "sizing: relation (16) has a zero denominator"
    }
    set r1 [expr {(1.0 + $m) / $m * $vtn / $it * $numerator / $denominator}]
    if {$r1 <= 0} {
        error "sizing: relation (16) gives R1 = [format %.4g $r1] ohm, which no resistor can be"
    }
    return $r1
}

proc sizing::k_it_denominator {m vtn v_r1 c} {
    set q [expr {$m / (1.0 + $m)}]
    set z [expr {(2.0 + $m) / (1.0 + $m)}]
    set denominator [expr {$v_r1 + $vtn + $c * ($z * $v_r1 - $q * $vtn)}]
    if {$denominator == 0} {
        error "sizing: the slope model has a zero denominator"
    }
    return $denominator
}

# k_m at k_It = 0
proc sizing::k_it {m vtn v_r1 k_mu_n k_vtn k_r1 k_m c} {
    set a [expr {$k_mu_n + 2 * $k_vtn + $m / (1.0 + $m) * $k_m}]
    set b [expr {$k_mu_n + 2 * $k_r1 + (2.0 + $m) / (1.0 + $m) * $k_m}]
    return [expr {($vtn * $a - $v_r1 * $b) / [k_it_denominator $m $vtn $v_r1 $c]}]
}

# Residual of relation (17). The paper prints k_mu_n where k_mu_nmu_n belongs
# and leaves out 2 k_VTnVTn, which is -2 k_VTn^2 for a linear V_T.
proc sizing::second_order_residual {m k_mu_n kk_mu_n k_vtn kk_vtn k_r1 kk_r1 k_m k_mm} {
    set q [expr {$m / (1.0 + $m)}]
    set p [expr {$m / pow(1.0 + $m, 2)}]
    set z [expr {(2.0 + $m) / (1.0 + $m)}]
    set a [expr {$k_mu_n + 2 * $k_vtn + $q * $k_m}]
    set b [expr {$k_mu_n + 2 * $k_r1 + $z * $k_m}]
    if {$b == 0} {
        error "sizing: relation (17) has a zero denominator"
    }
    set inner [expr {-$k_vtn + $k_r1 + $k_m / (1.0 + $m) \
        + ($kk_mu_n + 2 * $kk_r1 - $p * $k_m * $k_m + $z * $k_mm) / $b}]
    return [expr {$kk_mu_n + 2 * $kk_vtn + $p * $k_m * $k_m + $q * $k_mm - $a * $inner}]
}

# k_ItIt by relation (17), where relation (16) holds
proc sizing::k_it_curvature {m vtn v_r1 c residual} {
    return [expr {$vtn * $residual / [k_it_denominator $m $vtn $v_r1 $c]}]
}

# relative to the simulated value
proc sizing::disagreement {predicted simulated} {
    foreach {name value} [list predicted $predicted simulated $simulated] {
        if {![slabias::finite $value]} {
            error "sizing: the $name value '$value' is no finite number"
        }
    }
    if {$simulated == 0} {
        error "sizing: the simulated value is zero"
    }
    return [expr {abs($predicted - $simulated) / abs($simulated)}]
}

proc sizing::agrees {predicted simulated limit} {
    return [expr {[disagreement $predicted $simulated] <= $limit}]
}
