# First-order model of the Wilson-Widlar total-current reference, after
# "Performances of CMOS Thermal-Compensation Total-Current References",
# sections 2 and 4. k_X is (1/X) dX/dT and k_XX is dk_X/dT, both at 50 C.

# k_m of a normal Widlar top mirror, R3 in the source of the output device,
# relation (9)
proc sizing::k_m_normal {m sigma k_mu_p k_r3} {
    set root [expr {sqrt($sigma * $m)}]
    return [expr {($root - 1) / ($root + ($root - 1) * $m / (1.0 + $m)) * ($k_mu_p + 2 * $k_r3)}]
}

# k_m of a reverse Widlar top mirror, R2 in the source of the diode, relation (2)
proc sizing::k_m_reverse {m sigma k_mu_p k_r2} {
    set root [expr {sqrt($sigma * $m)}]
    return [expr {(1 - $root) / ($root - 2) * ($k_mu_p + 2 * $k_r2)}]
}

# k_mm of the normal form, relation (10). The paper prints the last factor as
# (k_mu_p + 2 k_R3R3); the term is of second order, so k_mu_p is taken as
# k_mu_p_mu_p, as relation (6) has it.
proc sizing::k_mm_normal {m sigma k_mu_p kk_mu_p k_r3 kk_r3} {
    set root [expr {sqrt($sigma * $m)}]
    set q [expr {$m / (1.0 + $m)}]
    set denominator [expr {$root + ($root - 1) * $q}]
    set first [expr {($root - 1) * (0.5 * $root - pow($root - 1, 2) * $m / pow(1.0 + $m, 2)) \
        / pow($denominator, 3) * pow($k_mu_p + 2 * $k_r3, 2)}]
    return [expr {$first + ($root - 1) / $denominator * ($kk_mu_p + 2 * $kk_r3)}]
}

# k_mm of the reverse form, relation (6)
proc sizing::k_mm_reverse {m sigma k_mu_p kk_mu_p k_r2 kk_r2} {
    set root [expr {sqrt($sigma * $m)}]
    set first [expr {2 * $root * (1 - $root) / pow($root - 2, 3) * pow(0.5 * $k_mu_p + $k_r2, 2)}]
    return [expr {$first + (1 - $root) / ($root - 2) * ($kk_mu_p + 2 * $kk_r2)}]
}

# R1 of first-order compensation, relation (16)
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

# k_It of the total current, with I_2 R1 the voltage on R1
proc sizing::k_it {m vtn v_r1 k_mu_n k_vtn k_r1 k_m} {
    set a [expr {$k_mu_n + 2 * $k_vtn + $m / (1.0 + $m) * $k_m}]
    set b [expr {$k_mu_n + 2 * $k_r1 + (2.0 + $m) / (1.0 + $m) * $k_m}]
    return [expr {($vtn * $a - $v_r1 * $b) / ($v_r1 + $vtn)}]
}

# residual of the second-order condition, relation (17); zero where it holds.
# The paper prints k_mu_n where a second-order term stands, taken as k_mu_n_mu_n.
proc sizing::second_order_residual {m k_mu_n kk_mu_n k_vtn k_r1 kk_r1 k_m k_mm} {
    set q [expr {$m / (1.0 + $m)}]
    set p [expr {$m / pow(1.0 + $m, 2)}]
    set z [expr {(2.0 + $m) / (1.0 + $m)}]
    set a [expr {$k_mu_n + 2 * $k_vtn + $q * $k_m}]
    set b [expr {$k_mu_n + 2 * $k_r1 + $z * $k_m}]
    set inner [expr {-$k_vtn + $k_r1 + $k_m / (1.0 + $m) \
        + ($kk_mu_n + 2 * $kk_r1 - $p * $k_m * $k_m + $z * $k_mm) / $b}]
    return [expr {$kk_mu_n + $p * $k_m * $k_m + $q * $k_mm - $a * $inner}]
}

# relative disagreement of a predicted and a simulated value
proc sizing::disagreement {predicted simulated} {
    if {$simulated == 0} {
        error "sizing: the simulated value is zero"
    }
    return [expr {abs($predicted - $simulated) / abs($simulated)}]
}

# pass when the two agree within the fraction given
proc sizing::agrees {predicted simulated limit} {
    return [expr {[disagreement $predicted $simulated] <= $limit}]
}
