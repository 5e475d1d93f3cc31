namespace eval sizing {
    variable types {xhigh_po high_po generic_nd}
    variable widths {xhigh_po 1410 high_po 690 generic_nd 1000}

    # The reverse form starts from 4:1, because R2 pulls m down.
    variable case_devices {
        normal {m1 {0.42 3} m2 {10 2} m3 {2 8} m4 {2 8}}
        reverse {m1 {0.42 3} m2 {10 2} m3 {2 8} m4 {8 8}}
    }
    # {low high guess} in ohms
    variable search {normal {10e3 400e3 60e3} reverse {500 150e3 20e3}}
    variable scan_points 9
    variable scan_rounds 3
}

# 18 cases, then card runs
proc sizing::study_cases {} {
    variable types
    set cases {}
    set number 0
    foreach form {normal reverse} {
        foreach r1 $types {
            foreach rw $types {
                lappend cases [dict create number [incr number] form $form r1 $r1 rw $rw card 0]
            }
        }
    }
    foreach case $cases {
        if {"xhigh_po" in [list [dict get $case r1] [dict get $case rw]]} {
            dict set case card 1
            lappend cases $case
        }
    }
    return $cases
}

proc sizing::case_name {case} {
    return [format "case%02d%s" [dict get $case number] [expr {[dict get $case card] ? "_card" : ""}]]
}

proc sizing::case_design {case} {
    variable case_devices
    variable widths
    variable search
    set form [dict get $case form]
    lassign [dict get $search $form] low high guess
    set design [dict merge [dict create form $form card [dict get $case card]] \
        [dict get $case_devices $form]]
    dict set design r1 [list [dict get $case r1] [dict get $widths [dict get $case r1]] 230e3]
    dict set design rw [list [dict get $case rw] [dict get $widths [dict get $case rw]] $guess]

    # at least one shortest segment
    set type [dict get $case rw]
    set least [slabias::segment_value $type [expr {[dict get $widths $type] / 1000.0}] \
        [expr {[dict get $slabias::resistor_least_length $type] / 1000.0}]]
    set low [expr {max($low, $least)}]
    dict set design r1_min 50e3
    dict set design r1_max 600e3
    dict set design rw_min $low
    return $design
}

# {r1 residual} or empty
proc sizing::candidates_r1 {folder design fit values} {
    set variants [lmap value $values {dict create rw $value r1 [lindex [dict get $design r1] 2]}]
    set ops [simulate $folder $design $variants]
    set m1 [dict get $fit devices m1]
    set chains [dict get $fit chains]
    set candidates {}
    foreach op $ops {
        set m [expr {[dict get $op i2] / [dict get $op i1]}]
        set status [catch {
            set mirror [mirror_coefficients [dict get $fit law] [dict get $chains rw] $m [dict get $op it]]
            set r1 [r1_of $m1 $chains $m [dict get $fit it] [dict get $mirror k_m]]
        } message]
        if {$status} {
            if {![string match "sizing: relation (16)*" $message] && ![string match "sizing: the * law puts no drop*" $message]} {
                error $message
            }
            lappend candidates {}
            continue
        }
        set residual [second_order_residual $m [dict get $m1 k_mu] [dict get $m1 kk_mu] [dict get $m1 k_vt] \
            [dict get $m1 kk_vt] [dict get $chains r1 k] [dict get $chains r1 kk] [dict get $mirror k_m] \
            [dict get $mirror k_mm]]
        lappend candidates [list $r1 $residual]
    }
    return $candidates
}

proc sizing::scan {folder design fit values} {
    set candidates [candidates_r1 [file join $folder m] $design $fit $values]
    set kept {}
    set variants {}
    foreach value $values candidate $candidates {
        lassign $candidate r1 residual
        if {$r1 eq "" || $r1 > [dict get $design r1_max]} continue
        lappend kept [list $value $r1 $residual]
        lappend variants [dict create rw $value r1 $r1]
    }
    if {![llength $variants]} {
        return {}
    }
    set rows {}
    foreach candidate $kept op [simulate [file join $folder t] $design $variants] {
        lassign $candidate value r1 residual
        lappend rows [dict create rw $value r1 $r1 residual $residual op $op]
    }
    return $rows
}

# crossing nearest the searched value
proc sizing::sign_change_rw {pairs searched} {
    foreach pair $pairs {
        if {[llength $pair] != 2 || ![slabias::finite [lindex $pair 0]] || ![slabias::finite [lindex $pair 1]]} {
            error "sizing: '$pair' is no candidate value of R and its quantity"
        }
    }
    set points [lsort -real -index 0 $pairs]
    set best {}
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a first_rw first_value
        lassign $b second_rw second_value
        if {$first_rw == $second_rw || ($first_value > 0) == ($second_value > 0)} continue
        set x [expr {log($first_rw) + (log($second_rw) - log($first_rw)) * $first_value \
            / ($first_value - $second_value)}]
        set rw [expr {exp($x)}]
        if {$best eq "" || abs(log($rw / $searched)) < abs(log($best / $searched))} {
            set best $rw
        }
    }
    return $best
}

# narrowing log scans
proc sizing::search_rw {folder design fit} {
    variable search
    variable scan_points
    variable scan_rounds
    lassign [dict get $search [dict get $design form]] low high
    set low [expr {max($low, [dict get $design rw_min])}]
    set floor $low
    set ceiling $high
    set best {}
    set all {}
    for {set round 1} {$round <= $scan_rounds} {incr round} {
        set ratio [expr {pow($high / $low, 1.0 / ($scan_points - 1))}]
        set values {}
        for {set i 0} {$i < $scan_points} {incr i} {
            lappend values [expr {$low * pow($ratio, $i)}]
        }
        lappend all {*}[scan [file join $folder scan_$round] $design $fit $values]
        if {![llength $all]} {
            error "sizing: relation (16) gives no usable R1 over the whole range of [lindex [dict get $design rw] 0]"
        }
        set best [least_variation $all]
        set low [expr {max($floor, [dict get $best rw] / $ratio)}]
        set high [expr {min($ceiling, [dict get $best rw] * $ratio)}]
    }
    return [dict create best $best all $all]
}

proc sizing::least_variation {rows} {
    if {![llength $rows]} {
        error "sizing: no candidate to choose from"
    }
    set best [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[dict get $row op variation] < [dict get $best op variation]} {
            set best $row
        }
    }
    return $best
}

# {maxima minima} strictly inside
proc sizing::extrema {values} {
    set maxima 0
    set minima 0
    for {set i 1} {$i < [llength $values] - 1} {incr i} {
        set previous [lindex $values [expr {$i - 1}]]
        set here [lindex $values $i]
        set next [lindex $values [expr {$i + 1}]]
        if {$here > $previous && $here > $next} {
            incr maxima
        }
        if {$here < $previous && $here < $next} {
            incr minima
        }
    }
    return [list $maxima $minima]
}

proc sizing::second_order {its variation plain} {
    lassign [extrema $its] maxima minima
    return [expr {$maxima > 0 && $minima > 0 && $variation <= $plain / 3.0}]
}

# Resize M4 to sigma = 1/m, because shorting R2 or R3 alone keeps the drawn
# sigma, and at sigma = 4 the normal form balances only near 9 V.
proc sizing::plain_design {design m} {
    lassign [dict get $design m3] W3 L3
    set L4 [lindex [dict get $design m4] 1]
    dict set design m4 [list [expr {round($m * $W3 * $L4 / $L3 * 200) / 200.0}] $L4]
    dict set design rw_zero 1
    return $design
}

proc sizing::plain_mirror {folder design fit m} {
    set design [plain_design $design $m]

    # R1 at k_m = 0
    lassign [dict get $design r1] type W
    set r1 [r1_of [dict get $fit devices m1] [dict get $fit chains] $m [dict get $fit it] 0.0]
    dict set design r1 [list $type $W $r1]

    set op [lindex [simulate [file join $folder t] $design] 0]
    set least [measure_least_voltage [file join $folder supply] $design]
    return [dict merge $op [dict create w4 [lindex [dict get $design m4] 0] r1 $r1 \
        m [expr {[dict get $op i2] / [dict get $op i1]}] least_volts $least]]
}

proc sizing::run_case {folder case} {
    variable target_current
    set design [case_design $case]
    set first [first_order [file join $folder first] $design]
    set design [dict get $first design]
    set result [dict get $first result]
    set fit [dict create devices [dict get $result devices] chains [dict get $result chains] \
        law [dict get $result law] it $target_current]
    set found [search_rw [file join $folder search] $design $fit]
    set best [dict get $found best]
    set op [dict get $best op]
    set m [expr {[dict get $op i2] / [dict get $op i1]}]

    # best design over its supply
    set sized $design
    foreach chain {r1 rw} {
        lassign [dict get $design $chain] type W
        dict set sized $chain [list $type $W [dict get $best $chain]]
    }
    set least [measure_least_voltage [file join $folder supply] $sized]

    set plain [plain_mirror [file join $folder plain] $design $fit $m]
    return [dict merge $case [dict create \
        r1_ohm [dict get $best r1] rw_ohm [dict get $best rw] \
        m $m it27 [dict get $op it27] \
        variation [dict get $op variation] plain [dict get $plain variation] \
        extrema [extrema [dict get $op its]] \
        second_order [second_order [dict get $op its] [dict get $op variation] [dict get $plain variation]] \
        least_volts $least headroom [within_headroom $least] \
        margin [least_margin [dict get $op at27 margins]] \
        plain_margin [least_margin [dict get $plain at27 margins]] \
        relation17_ohm [sign_change_rw [lmap row [dict get $found all] {list [dict get $row rw] [dict get $row residual]}] \
            [dict get $best rw]] \
        curvature_ohm [sign_change_rw [lmap row [dict get $found all] {list [dict get $row rw] [dict get $row op curvature]}] \
            [dict get $best rw]] \
        law [dict get $result law kind] \
        candidates [lmap row [dict get $found all] {list [dict get $row rw] [dict get $row r1] [dict get $row residual] \
            [dict get $row op curvature] [dict get $row op variation]}] \
        plain_least_volts [dict get $plain least_volts] plain_w4 [dict get $plain w4] \
        plain_r1_ohm [dict get $plain r1] plain_m [dict get $plain m] \
        m1 [dict get $design m1] its [dict get $op its]]]
}
