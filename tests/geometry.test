# unit orders and drawn rows of the mirror cells: counts, nets and centroids
source [file join [file dirname [info script]] common.tcl]

# mean position of each letter in a unit order, as {a b}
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

# gate centres of the drawn devices, by role, in nm: {role {x y} ...}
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
        lassign [dict get $params ports] portA portB portG portS
        set bad {}
        foreach device [dict get $layout devices] {
            set role [dict get $device role]
            set want [dict get [dict create a [list $portA $portG $portS] \
                b [list $portB $portG $portS] dummy [list $portS $portS $portS]] $role]
            set have [list [dict get $device d] [dict get $device g] [dict get $device s]]
            if {$have ne $want} {
                lappend bad "$role: $have"
            }
        }
        set bad
    } -result {}
}

cleanupTests
