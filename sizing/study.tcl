namespace eval sizing {
    variable types {xhigh_po high_po generic_nd}
    variable widths {xhigh_po 1410 high_po 690 generic_nd 1000}

    # devices of every case; the normal form mirrors 1:1, the reverse form
    # starts from 4:1 and R2 pulls m down
    variable case_devices {
        normal {m1 {0.42 3} m2 {10 2} m3 {2 8} m4 {2 8}}
        reverse {m1 {0.42 3} m2 {10 2} m3 {2 8} m4 {8 8}}
    }
    # searched range of R3 or R2 in ohms, the first guess, and the scans
    variable search {normal {10e3 400e3 60e3} reverse {500 150e3 20e3}}
    variable scan_points 9
    variable scan_rounds 3
}

# the 18 cases, numbered, and the analysis runs of those with res_xhigh_po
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

    # the least of the range is one segment of the least length at most
    set type [dict get $case rw]
    set least [slabias::segment_value $type [expr {[dict get $widths $type] / 1000.0}] \
        [expr {[dict get $slabias::resistor_least_length $type] / 1000.0}]]
    set low [expr {max($low, $least)}]
    dict set design r1_min 50e3
    dict set design r1_max 600e3
    dict set design rw_min $low
    return $design
}

# R1 by relation (16) for each candidate of R3 or R2: one pass finds m with
# the present R1, the next solves relation (16) at that m
proc sizing::candidates_r1 {folder design fit values} {
    set variants [lmap value $values {dict create rw $value r1 [lindex [dict get $design r1] 2]}]
    set ops [simulate $folder $design $variants]
    set r1s {}
    foreach op $ops {
        set m [expr {[dict get $op i2] / [dict get $op i1]}]
        set mirror [mirror_coefficients $design $m [dict get $fit devices] [dict get $fit chains]]
        if {[catch {r1_of [dict get $fit devices m1] [dict get $fit chains] $m [dict get $fit it] \
                [dict get $mirror k_m]} r1]} {
            # no positive R1 compensates this candidate
            set r1 {}
        }
        lappend r1s $r1
    }
    return $r1s
}

# one scan of candidates: each with its own R1, simulated over temperature
proc sizing::scan {folder design fit values} {
    set r1s [candidates_r1 [file join $folder m] $design $fit $values]
    set kept {}
    set variants {}
    foreach value $values r1 $r1s {
        if {$r1 eq "" || $r1 > [dict get $design r1_max]} continue
        lappend kept [list $value $r1]
        lappend variants [dict create rw $value r1 $r1]
    }
    if {![llength $variants]} {
        return {}
    }
    set rows {}
    foreach pair $kept op [simulate [file join $folder t] $design $variants] {
        lassign $pair value r1
        lappend rows [dict create rw $value r1 $r1 op $op]
    }
    return $rows
}

# Search R3 or R2 for the least variation from 0 to 100 C: a log scan of the
# range, then scans that close in on the best point, a bounded number in all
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

# the candidate of least variation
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

# interior extrema of a curve: {maxima minima} counted strictly inside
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

# second-order compensation: a maximum and a minimum inside the range, and a
# variation of at most a third of that without R2 or R3
proc sizing::second_order {its variation plain} {
    lassign [extrema $its] maxima minima
    return [expr {$maxima > 0 && $minima > 0 && $variation <= $plain / 3.0}]
}

# the core without R2 or R3, R1 by relation (16) at its m
proc sizing::plain_mirror {folder design fit} {
    dict set design rw_zero 1
    set op [lindex [simulate [file join $folder m] $design] 0]
    set m [expr {[dict get $op i2] / [dict get $op i1]}]
    set devices [dict get $fit devices]
    set sigma [sigma $design]
    set k_m [expr {[dict get $design form] eq "normal"
        ? [k_m_normal $m $sigma [dict get $devices k_mu_p] 0.0]
        : [k_m_reverse $m $sigma [dict get $devices k_mu_p] 0.0]}]
    set r1 [r1_of [dict get $devices m1] [dict get $fit chains] $m [dict get $fit it] $k_m]
    return [lindex [simulate [file join $folder t] $design [list [dict create r1 $r1]]] 0]
}

# one case of the study: first-order R1 and M1, then the search
proc sizing::run_case {folder case} {
    set design [case_design $case]
    set first [first_order [file join $folder first] $design]
    set design [dict get $first design]
    set fit [dict create devices [dict get $first result devices] chains [dict get $first result chains] it 10e-6]
    set found [search_rw [file join $folder search] $design $fit]
    set best [dict get $found best]
    set plain [plain_mirror [file join $folder plain] $design $fit]
    set op [dict get $best op]
    return [dict merge $case [dict create \
        r1_ohm [dict get $best r1] rw_ohm [dict get $best rw] \
        m [expr {[dict get $op i2] / [dict get $op i1]}] it27 [dict get $op it27] \
        variation [dict get $op variation] plain [dict get $plain variation] \
        extrema [extrema [dict get $op its]] \
        second_order [second_order [dict get $op its] [dict get $op variation] [dict get $plain variation]] \
        m1 [dict get $design m1] its [dict get $op its]]]
}
