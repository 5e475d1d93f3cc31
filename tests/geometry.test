source [file join [file dirname [info script]] common.tcl]

# {a b} mean positions
proc order_centroids {sequence} {
    set sums {a 0.0 b 0.0}
    set counts {a 0 b 0}
    foreach unit $sequence i [lsearch -all $sequence *] {
        dict incr counts $unit
        dict set sums $unit [expr {[dict get $sums $unit] + $i}]
    }
    list [expr {[dict get $sums a] / [dict get $counts a]}] \
        [expr {[dict get $sums b] / [dict get $counts b]}]
}

proc count {list item} {
    llength [lsearch -all -exact $list $item]
}

# role centres in nm
proc gate_centroids {layout} {
    set sums {}
    foreach device [dict get $layout devices] {
        lassign [dict get $device gate] x1 y1 x2 y2
        set role [dict get $device role]
        if {$role eq "dummy"} continue
        dict lappend sums $role [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    set result {}
    foreach role [lsort [dict keys $sums]] {
        set sx 0.0
        set sy 0.0
        foreach point [dict get $sums $role] {
            lassign $point x y
            set sx [expr {$sx + $x}]
            set sy [expr {$sy + $y}]
        }
        set n [llength [dict get $sums $role]]
        lappend result $role [list [expr {$sx / $n}] [expr {$sy / $n}]]
    }
    return $result
}

test order-pair {two pair units make ABBA} -body {
    slabias::pair_sequence 2
} -result {a b b a}

test order-pair-four {four pair units make ABBAABBA} -body {
    slabias::pair_sequence 4
} -result {a b b a a b b a}

test order-ratio-one {one input unit sits in the middle of four output units} -body {
    slabias::ratio_sequence 1 4
} -result {b b a b b}

test order-ratio-all {every ratio order up to 6 input units and m = 6 keeps its counts, its mirror symmetry and one centroid} -body {
    set bad {}
    for {set units 1} {$units <= 6} {incr units} {
        for {set m 1} {$m <= 6} {incr m} {
            if {$units % 2 == 1 && $m % 2 == 1} continue
            set sequence [slabias::ratio_sequence $units $m]
            if {[count $sequence a] != $units || [count $sequence b] != $units * $m} {
                lappend bad "$units:$m counts"
            }
            if {$sequence ne [lreverse $sequence]} {
                lappend bad "$units:$m not symmetric"
            }
            lassign [order_centroids $sequence] ca cb
            if {abs($ca - $cb) > 1e-9} {
                lappend bad "$units:$m centroids $ca $cb"
            }
        }
    }
    set bad
} -result {}

test order-centroid-helper {the test's centroid helper tells an off-centre order} -body {
    order_centroids {a b b b}
} -result {0.0 2.0}

foreach cell {nmos_pair pmos_pair nmos_ratio4 pmos_ratio4} {
    set params [project_params $cell]
    set layout [slabias::generate $params]
    set fingers [dict get $params fingers]
    set m [expr {[dict exists $params m] ? [dict get $params m] : 1}]
    set roles {}
    foreach device [dict get $layout devices] {
        lappend roles [dict get $device role]
    }

    test row-counts-$cell "$cell draws its fingers, m times as many output fingers, and a dummy at each end" -body {
        list [count $roles a] [count $roles b] [count $roles dummy] \
            [lindex $roles 0] [lindex $roles end]
    } -result [list $fingers [expr {$fingers * $m}] [expr {2 * [dict get $params dummies]}] dummy dummy]

    test row-centroid-$cell "the input and output fingers of $cell share one centroid" -body {
        set centroids [gate_centroids $layout]
        lassign [dict get $centroids a] ax ay
        lassign [dict get $centroids b] bx by
        list [expr {abs($ax - $bx)}] [expr {abs($ay - $by)}]
    } -result {0.0 0.0}

    test row-nets-$cell "each finger of $cell sits between its drain and the source" -body {
        lassign [dict get $params ports] drain_a drain_b gate source
        set bad {}
        foreach device [dict get $layout devices] {
            set role [dict get $device role]
            set want [dict get [dict create a [list $drain_a $gate $source] \
                b [list $drain_b $gate $source] dummy [list $source $source $source]] $role]
            set have [list [dict get $device d] [dict get $device g] [dict get $device s]]
            if {$have ne $want} {
                lappend bad "$role: $have"
            }
        }
        set bad
    } -result {}
}

# project cell or case dict
proc row_params {cell} {
    if {[file exists [file join $::root cells $cell.dict]]} {
        return [project_params $cell]
    }
    return [case_params $cell]
}

# {role count ...} runs
proc runs {layout} {
    set result {}
    foreach device [dict get $layout devices] {
        set role [dict get $device role]
        if {[llength $result] && [lindex $result end-1] eq $role} {
            lset result end [expr {[lindex $result end] + 1}]
        } else {
            lappend result $role 1
        }
    }
    return $result
}

proc terminals {device} {
    list [dict get $device d] [dict get $device g] [dict get $device s]
}

# first dummy after the fingers
foreach {cell ends} {
    tcrs_m1 {d s s} tcrs_m2 {s s s}
    good_row {d s s} good_row_even {s s s} good_row_single {d w w}
    tcrs_m2_nvt {s b s} native_row3 {d b d} good_native_even {s b s}
} {
    set params [row_params $cell]
    set layout [slabias::generate $params]
    set fingers [dict get $params fingers]
    set dummies [dict get $params dummies]

    test row-runs-$cell "$cell draws its fingers between its dummies" -body {
        runs $layout
    } -result [list dummy $dummies a $fingers dummy $dummies]

    test row-ends-$cell "the dummy beside the last finger of $cell is $ends" -body {
        terminals [lindex [dict get $layout devices] [expr {$dummies + $fingers}]]
    } -result $ends

    test row-fingers-$cell "every finger of $cell sits between d and s with its gate on g" -body {
        lsort -unique [lmap device [dict get $layout devices] {
            if {[dict get $device role] eq "dummy"} continue
            terminals $device
        }]
    } -result {{d g s}}
}

# a native finger conducts at V_GS = 0
foreach {cell dummies} {
    tcrs_m2_nvt {{s b s}} native_row3 {{d b d} {s b s}} good_native_even {{s b s}}
} {
    test row-native-dummies-$cell "every dummy of $cell is gated by the body and sits on one net" -body {
        lsort -unique [lmap device [dict get [slabias::generate [row_params $cell]] devices] {
            if {[dict get $device role] ne "dummy"} continue
            terminals $device
        }]
    } -result $dummies
}

test row-native-model {a native row draws the kit's native device on its own gate layer} -body {
    set layout [slabias::generate [project_params tcrs_m2_nvt]]
    list [lsort -unique [lmap device [dict get $layout devices] {dict get $device model}]] \
        [lsort -unique [lmap shape [dict get $layout rects] {
            if {[lindex $shape 0] ni {mvnfet mvnnfet}} continue
            lindex $shape 0
        }]]
} -result {sky130_fd_pr__nfet_05v0_nvt mvnnfet}

foreach {cell order fingers} {
    tcrs_m34 {dummy 1 b 8 dummy 1 a 4 dummy 1 b 8 dummy 1} {4 16}
    good_split {dummy 1 b 6 dummy 1 a 4 dummy 1 b 6 dummy 1} {4 12}
} {
    set params [row_params $cell]
    set layout [slabias::generate $params]

    test split-runs-$cell "$cell puts its input in the middle and half of its output on each side" -body {
        runs $layout
    } -result $order

    test split-centroid-$cell "the input and output fingers of $cell share one centroid" -body {
        set centroids [gate_centroids $layout]
        lassign [dict get $centroids a] ax ay
        lassign [dict get $centroids b] bx by
        list [expr {abs($ax - $bx)}] [expr {abs($ay - $by)}]
    } -result {0.0 0.0}

    test split-sources-$cell "only the off fingers of $cell, gated by the body, lie between sin and sout" -body {
        set seen {}
        foreach device [dict get $layout devices] {
            dict incr seen "[dict get $device role] [terminals $device]"
        }
        lsort -stride 2 $seen
    } -result [list {a din g sin} [lindex $fingers 0] {b dout g sout} [lindex $fingers 1] \
        {dummy sout b sin} 2 {dummy sout sout sout} 2]
}

# 24 gates at a pitch of 4.32 um from x = 0.32 um, input gates 10 to 13 and
# output gates 1 to 8 and 15 to 22, both at a mean index of 11.5, so
# x = 0.32 + 11.5 * 4.32 + 2 = 52.0 um and y = 8 um
test split-centroid-hand {the centroid of tcrs_m34 equals the hand calculation} -body {
    gate_centroids [slabias::generate [project_params tcrs_m34]]
} -result {a {52000.0 8000.0} b {52000.0 8000.0}}

# plans a row cannot draw
set row_case [case_params good_row]

test row-plan-strips {a plan with a strip too few fails} -body {
    refusal {slabias::row_layout $row_case {s d} {{a d g s bus} {a d g s bus}} {s d}}
} -result {slabias: cell good_row: 2 gates need 3 strips, not 2}

test row-plan-between {a gate whose terminals are not the strips beside it fails} -body {
    refusal {slabias::row_layout $row_case {s d s} {{a d g s bus} {a d g x bus}} {s d}}
} -result {slabias: cell good_row: gate 1 lies between d and s, not d and x}

test row-plan-bus {a gate bus that would join two nets fails} -body {
    refusal {slabias::row_layout $row_case {s d s} {{a d g s bus} {a d h s bus}} {s d}}
} -result {slabias: cell good_row: the gate bus would join 2 nets}

test row-plan-end {an end dummy whose gate is not on its outer strip fails} -body {
    refusal {slabias::row_layout $row_case {s d s s} {{a d g s bus} {a d g s bus} {dummy s d s end}} {s d}}
} -result {slabias: cell good_row: gate 2 on d cannot reach the outer strip on s}

test row-plan-ring {a gate strapped to the ring on another net than the body fails} -body {
    refusal {slabias::row_layout $row_case {s d s} {{a d g s bus} {dummy d s s ring}} {s d}}
} -result {slabias: cell good_row: gate 1 on s cannot reach the ring on b}

test row-plan-track {a strip off the body without a track fails} -body {
    refusal {slabias::row_layout $row_case {s d s} {{a d g s bus} {a d g s bus}} {s}}
} -result {slabias: cell good_row: strip net d has no track}

# segments in series under one gate
set series_layout [slabias::generate [case_params good_series]]

test series-runs {a series row draws its segments between its dummies} -body {
    runs $series_layout
} -result {dummy 2 a 3 dummy 2}

test series-order {the segments run from the source to the drain, joined by inner nets} -body {
    lmap device [dict get $series_layout devices] {terminals $device}
} -result {{s s s} {s s s} {j2 g s} {j1 g j2} {d g j1} {d s s} {s s s}}

# strips at a pitch of L + 0.32 um from x = 0.075 um, the inner ones being 3 and 4
test series-inner-strips {the inner strips carry a diffusion contact and local interconnect only} -body {
    set pitch 1320
    set found {}
    foreach strip {2 3 4 5} {
        set x [expr {$strip * $pitch + 75}]
        set layers {}
        foreach shape [dict get $series_layout rects] {
            lassign $shape layer x1 y1 x2 y2
            if {$x1 <= $x + 85 && $x2 >= $x + 85 && $y1 < 420 && $y2 > 0} {
                lappend layers $layer
            }
        }
        lappend found $strip [lsort -unique $layers]
    }
    set found
} -result {2 {locali mcon metal1 mvndc mvndiff} 3 {locali mvndc mvndiff} 4 {locali mvndc mvndiff} 5 {locali mcon metal1 mvndc mvndiff}}

test series-reference-stack {each start-up diode of the reference is 0.42/80 um as four 20 um segments, d at the drain end} -body {
    set layout [slabias::generate [project_params tcrs_su]]
    list [runs $layout] [lmap device [dict get $layout devices] {terminals $device}] \
        [lsort -unique [lmap device [dict get $layout devices] {list [dict get $device W] [dict get $device L]}]]
} -result {{dummy 1 a 4 dummy 1} {{s s s} {j3 g s} {j2 g j3} {j1 g j2} {d g j1} {d s s}} {{420 20000}}}

test series-one-bus {every segment of a series row has its gate on the bus} -body {
    lsort -unique [lmap device [dict get $series_layout devices] {
        if {[dict get $device role] eq "dummy"} continue
        dict get $device g
    }]
} -result g

test row-plan-inner {a plan with an inner net between two gates draws without a track for it} -body {
    dict get [slabias::row_layout $row_case {s j1 d} {{a j1 g s bus} {a d g j1 bus}} {s d}] ports
} -result {d g s b}

test row-plan-inner-port {an inner net without a track that is also a port fails} -body {
    set params $row_case
    dict set params ports {d j1 s b}
    refusal {slabias::row_layout $params {s j1 d} {{a j1 j1 s bus} {a d j1 j1 bus}} {s d}}
} -result {slabias: cell good_row: inner net j1 is also a port}

test row-plan-inner-twice {an inner net on two strips fails} -body {
    refusal {slabias::row_layout $row_case {s j1 d j1} {{a j1 g s bus} {a d g j1 bus} {a d g j1 bus}} {s d}}
} -result {slabias: cell good_row: inner net j1 lies on more than one strip}

test row-plan-inner-name {a strip net not named as an inner net still needs a track} -body {
    refusal {slabias::row_layout $row_case {s k1 d} {{a k1 g s bus} {a d g k1 bus}} {s d}}
} -result {slabias: cell good_row: strip net k1 has no track}

test row-plan-inner-zero {j0 is not an inner net} -body {
    refusal {slabias::row_layout $row_case {s j0 d} {{a j0 g s bus} {a d g j0 bus}} {s d}}
} -result {slabias: cell good_row: strip net j0 has no track}

cleanupTests
