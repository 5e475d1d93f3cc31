namespace eval slabias {
    # extraction scale and unit
    variable ext_scale 500000
    variable ext_unit 5
    variable centroid_tolerance 5
}

# sizes and boxes in nm
proc slabias::ext_devices {ext} {
    variable ext_scale
    variable ext_unit
    set scale [dict get $ext scale]
    if {[llength $scale] != 3 || [lindex $scale 2] != $ext_scale} {
        error "slabias: extraction scale '$scale' is not the 5 nm grid (distance scale $ext_scale)"
    }

    set devices {}
    foreach line [dict get $ext devices] {
        if {[lindex $line 0] ne "device"} {
            error "slabias: unparsed device record '$line'"
        }
        lassign [lrange $line 1 6] kind model x1 y1 x2 y2
        foreach value [list $x1 $y1 $x2 $y2] {
            if {![string is integer -strict $value]} {
                error "slabias: unparsed device record '$line'"
            }
        }

        # parameters, substrate, then terminals
        set sizes {}
        set index 7
        while {$index < [llength $line] && [regexp {^(\w+)=(.*)$} [lindex $line $index] -> key value]} {
            dict set sizes $key $value
            incr index
        }
        set terminals [lrange $line [expr {$index + 1}] end]
        if {$index >= [llength $line] || [llength $terminals] < 6 || [llength $terminals] % 3 != 0} {
            error "slabias: unparsed device record '$line'"
        }
        foreach key {l w} {
            if {![dict exists $sizes $key] || ![string is integer -strict [dict get $sizes $key]]} {
                error "slabias: device record without $key: '$line'"
            }
        }
        set l [expr {[dict get $sizes l] * $ext_unit}]
        set w [expr {[dict get $sizes w] * $ext_unit}]
        set nets {}
        foreach {net length attributes} [lrange $terminals 3 end] {
            lappend nets $net
        }

        # Magic gives only the gate's lower left corner, so the gate is taken
        # with its length along x, as every generator here draws it
        set gx [expr {$x1 * $ext_unit}]
        set gy [expr {$y1 * $ext_unit}]
        lappend devices [dict create model $model gate [lindex $terminals 0] nets $nets \
            l $l w $w box [list $gx $gy [expr {$gx + $l}] [expr {$gy + $w}]]]
    }
    return $devices
}

# groups by matched diffusion net
proc slabias::centroid_check {ext matched {size {}}} {
    variable centroid_tolerance
    set devices [ext_devices $ext]
    if {[llength $devices] == 0} {
        return [dict create verdict fail reason "the extraction holds no device"]
    }

    set points {}
    foreach name $matched {
        dict set points $name {}
    }
    foreach device $devices {
        set hits {}
        foreach name $matched {
            if {$name in [dict get $device nets]} {
                lappend hits $name
            }
        }
        lassign [dict get $device box] x1 y1 x2 y2
        set where "([um $x1], [um $y1]) um"
        if {[llength $hits] > 1} {
            return [dict create verdict fail reason "device at $where joins [join $hits { and }]"]
        }
        if {[llength $hits] == 0} continue
        if {$size ne {} && [list [dict get $device w] [dict get $device l]] ne $size} {
            return [dict create verdict fail reason \
                "device at $where is [um [dict get $device w]]/[um [dict get $device l]] um, not [um [lindex $size 0]]/[um [lindex $size 1]] um"]
        }
        dict lappend points [lindex $hits 0] [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }

    set groups {}
    foreach name $matched {
        set list [dict get $points $name]
        if {[llength $list] == 0} {
            return [dict create verdict fail reason "no device on matched net $name"]
        }
        set sx 0.0
        set sy 0.0
        foreach point $list {
            set sx [expr {$sx + [lindex $point 0]}]
            set sy [expr {$sy + [lindex $point 1]}]
        }
        dict set groups $name [list [llength $list] [expr {$sx / [llength $list]}] [expr {$sy / [llength $list]}]]
    }

    set offset 0.0
    set names [dict keys $groups]
    for {set i 0} {$i < [llength $names]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $names]} {incr j} {
            lassign [dict get $groups [lindex $names $i]] - xa ya
            lassign [dict get $groups [lindex $names $j]] - xb yb
            set distance [expr {hypot($xa - $xb, $ya - $yb)}]
            if {$distance > $offset} {
                set offset $distance
            }
        }
    }
    set verdict [expr {$offset <= $centroid_tolerance + 1e-9 ? "pass" : "fail"}]
    set reason ""
    if {$verdict eq "fail"} {
        set reason "centroids [format %.1f $offset] nm apart, more than $centroid_tolerance nm"
    }
    return [dict create verdict $verdict groups $groups offset $offset reason $reason]
}

# reason first on a failure
proc slabias::centroid_text {result} {
    set parts {}
    if {[dict get $result verdict] ne "pass"} {
        lappend parts [dict get $result reason]
    }
    if {[dict exists $result groups]} {
        dict for {name group} [dict get $result groups] {
            lassign $group count x y
            lappend parts [format "%s %d fingers at (%.4f, %.4f) um" $name $count [expr {$x / 1000.0}] [expr {$y / 1000.0}]]
        }
        lappend parts [format "offset %.1f nm" [dict get $result offset]]
    }
    return [join $parts {, }]
}
