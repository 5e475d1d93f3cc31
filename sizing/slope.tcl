namespace eval sizing {
    # judged and printed R1 factors
    variable slope_factors {0.8 1.25}
    variable slope_extra {0.6 1.6}
    variable slope_limit 0.20
}

# refit at every scaled R1
proc sizing::slope_check {folder design factors} {
    set r1 [chain_total $design r1]
    set variants [lmap factor $factors {dict create r1 [expr {$factor * $r1}]}]
    set ops [simulate [file join $folder core] $design $variants]
    set rows {}
    foreach factor $factors op $ops {
        set scaled [with_chain $design r1 [expr {$factor * $r1}]]
        set chains [chain_fits [file join $folder chains_$factor] $scaled]
        set devices [device_fits [file join $folder fit_$factor] $scaled $op]
        set m [expr {[dict get $op i2] / [dict get $op i1]}]
        set law [mirror_law $scaled $devices $op]
        set mirror [mirror_coefficients $law [dict get $chains rw] $m [dict get $op it]]
        set m1 [dict get $devices m1]
        set k [k_it $m [dict get $m1 vt] [dict get $op vb] [dict get $m1 k_mu] [dict get $m1 k_vt] \
            [dict get $chains r1 k] [dict get $mirror k_m] [dict get $mirror c]]
        set predicted [expr {[dict get $op it] * $k}]
        lappend rows [dict create factor $factor r1 [expr {$factor * $r1}] it [dict get $op it] m $m \
            predicted $predicted simulated [dict get $op slope] variation [dict get $op variation] \
            law $law k_m [dict get $mirror k_m] c [dict get $mirror c] \
            margin [least_margin [dict get $op at27 margins]] \
            disagreement [disagreement $predicted [dict get $op slope]]]
    }
    return $rows
}
