namespace eval sizing {
    # supply and target, V and A
    variable supply 5.0
    variable target_current 10e-6

    # longest chain segment, um
    variable segment_max 20.0
}

# {count l}, l in um
proc sizing::chain_segments {type W value} {
    variable segment_max
    set w [expr {$W / 1000.0}]
    set offset [slabias::segment_value $type $w 0.0]
    set ohms_per_micron [expr {[slabias::segment_value $type $w 1.0] - $offset}]
    set count [expr {max(1, int(ceil($value / ($offset + $ohms_per_micron * $segment_max))))}]
    return [list $count [chain_length $type $W $value $count]]
}

# segment length in um, on the 5 nm grid
proc sizing::chain_length {type W value count} {
    set w [expr {$W / 1000.0}]
    set offset [slabias::segment_value $type $w 0.0]
    set ohms_per_micron [expr {[slabias::segment_value $type $w 1.0] - $offset}]
    set l [expr {round((($value / $count - $offset) / $ohms_per_micron) * 200) / 200.0}]
    set least [expr {[dict get $slabias::resistor_least_length $type] / 1000.0}]
    if {$l < $least} {
        error "sizing: [format %.4g $value] ohm of $type in $count segments is under the least length"
    }
    return $l
}

# segment length from the parameter NAME_l
proc sizing::chain_lines {name from to sub resistor count card} {
    lassign $resistor type W value
    set lines {}
    set w [expr {$W / 1000.0}]
    set params [dict create type $type W $W squares 10]
    set model [lindex [slabias::resistor_instance $params] 0]
    for {set index 1} {$index <= $count} {incr index} {
        set a [expr {$index == 1 ? $from : "${name}_$index"}]
        set b [expr {$index == $count ? $to : "${name}_[expr {$index + 1}]"}]
        if {$card && $type eq "xhigh_po"} {
            lappend lines {*}[card_lines $name$index $a $b $w ${name}_l]
        } elseif {$type eq "generic_nd"} {
            lappend lines "X$name$index $a $b $sub $model w=[format %.3f $w] l={${name}_l}"
        } else {
            lappend lines "X$name$index $a $b $sub $model l={${name}_l}"
        }
    }
    return $lines
}

# A res_xhigh_po segment as two plain resistors with the card's head and
# body coefficients, for the study's analysis only. ngspice takes tc1 and
# tc2 about its own 27 C, so both are moved there from the card's reference.
proc sizing::card_lines {name a b w length} {
    set card [slabias::resistor_card xhigh_po $w]
    set shift [expr {27.0 - [dict get $card reference]}]
    set body [dict get $card body]
    set head [expr {[dict get $card heads] * [dict get $card head ohms]}]
    set lines {}
    foreach {part value from to} [list \
            head $head $a ${name}_mid \
            body "[dict get $body sheet] * ($length + ([dict get $body dl])) / [dict get $card weff]" ${name}_mid $b] {
        set tc1 [dict get $card $part tc1]
        set tc2 [dict get $card $part tc2]
        set scale [expr {1 + $tc1 * $shift + $tc2 * $shift * $shift}]
        lappend lines [format "R%s_%s %s %s r={%s * %.9g} tc1=%.6g tc2=%.6g" $name $part $from $to \
            $value $scale [expr {($tc1 + 2 * $tc2 * $shift) / $scale}] [expr {$tc2 / $scale}]]
    }
    return $lines
}

# One instance a finger, because the kit's models are binned by the width of
# a finger and one instance of the whole width would take another bin.
proc sizing::device_line {name d g s b device size} {
    lassign $size W L
    set model [dict get $slabias::models $device]
    set lines [list "X$name $d $g $s $b $model w=$W l=$L"]
    for {set finger 2} {$finger <= [fingers $size]} {incr finger} {
        lappend lines "X${name}_$finger $d $g $s $b $model w=$W l=$L"
    }
    return [join $lines \n]
}

proc sizing::fingers {size} {
    if {[llength $size] < 3} {
        return 1
    }
    set count [lindex $size 2]
    if {![string is integer -strict $count] || $count < 1} {
        error "sizing: '$count' in the size '$size' is no count of fingers"
    }
    return $count
}

proc sizing::total_width {size} {
    return [expr {[lindex $size 0] * [fingers $size]}]
}

proc sizing::aspect {size} {
    return [expr {[total_width $size] / double([lindex $size 1])}]
}

# The count is set by the least value of the chain (r1_min, rw_min), so one
# netlist serves every value above it and a larger value only lengthens the
# segments.
proc sizing::chain_counts {design} {
    set counts {}
    foreach chain {r1 rw} {
        if {[dict exists $design ${chain}_segments]} {
            dict set counts $chain [dict get $design ${chain}_segments]
            continue
        }
        lassign [dict get $design $chain] type W value
        if {[dict exists $design ${chain}_min]} {
            set value [expr {min($value, [dict get $design ${chain}_min])}]
        }
        dict set counts $chain [lindex [chain_segments $type $W $value] 0]
    }
    return $counts
}

# m1 to m4 are {W L ?fingers?} in um with W a finger's, r1 and rw are
# {type W ohms}
proc sizing::core_netlist {design} {
    set card [expr {[dict exists $design card] && [dict get $design card]}]
    set counts [chain_counts $design]
    set lines [list "* generated by the sizing scripts from a design dict; not for editing"]
    foreach chain {r1 rw} {
        lassign [dict get $design $chain] type W value
        lappend lines ".param ${chain}_l=[chain_length $type $W $value [dict get $counts $chain]]"
    }
    lappend lines ".subckt tcrs_core vp vn"
    lappend lines [device_line 1 a1 b vn vn nfet [dict get $design m1]] "Vi1 a a1 0"
    lappend lines [device_line 2 c1 a b vn nfet [dict get $design m2]] "Vi2 c c1 0"
    lappend lines {*}[chain_lines r1 b vn vn [dict get $design r1] [dict get $counts r1] $card]
    set form [dict get $design form]
    if {$form ni {normal reverse}} {
        error "sizing: form '$form' is not normal or reverse"
    }
    set source [expr {$form eq "normal" ? "s3" : "s4"}]
    if {$form eq "normal"} {
        lappend lines [device_line 4 c c vp vp pfet [dict get $design m4]]
        lappend lines [device_line 3 a c s3 vp pfet [dict get $design m3]]
    } else {
        lappend lines [device_line 4 c c s4 vp pfet [dict get $design m4]]
        lappend lines [device_line 3 a c vp vp pfet [dict get $design m3]]
    }
    if {[dict exists $design rw_zero] && [dict get $design rw_zero]} {
        lappend lines "Vrw vp $source 0"
    } else {
        lappend lines {*}[chain_lines rw vp $source vn [dict get $design rw] [dict get $counts rw] $card]
    }
    lappend lines ".ends tcrs_core"
    return [join $lines \n]
}

# nodesets hold the conducting state
proc sizing::core_bench {design} {
    variable supply
    return [join [list [core_netlist $design] "Vdd vp 0 $supply" "Xc vp 0 tcrs_core" \
        ".nodeset v(xc.a)=3 v(xc.b)=1.7 v(xc.c)=4.2"] \n]
}

# a variant is a dict of r1 and rw in ohms
proc sizing::simulate {folder design {variants {{}}}} {
    set saturation [saturation_vectors]
    set counts [chain_counts $design]
    set source [expr {[dict get $design form] eq "normal" ? "s3" : "s4"}]
    set control {}
    set index 0
    foreach variant $variants {
        incr index
        foreach chain {r1 rw} {
            if {[dict exists $variant $chain]} {
                lassign [dict get $design $chain] type W
                set l [chain_length $type $W [dict get $variant $chain] [dict get $counts $chain]]
                lappend control "alterparam ${chain}_l=$l"
            }
        }
        lappend control "reset" "option temp=27" "op" \
            "let i1 = i(v.xc.vi1)" "let i2 = i(v.xc.vi2)" "let vs = v(xc.$source)" "let it = -i(vdd)" \
            {*}[saturation_lines] "wrdata op27_$index.txt i1 i2 vs it $saturation" \
            "option temp=50" "op" \
            "let i1 = i(v.xc.vi1)" "let i2 = i(v.xc.vi2)" "let vb = v(xc.b)" "let va = v(xc.a)" \
            "let vc = v(xc.c)" "let vs = v(xc.$source)" "let it = -i(vdd)" \
            "wrdata op_$index.txt i1 i2 vb va vc vs it" \
            "dc temp 0 100 5" "let it = -i(vdd)" "let va = v(xc.a)" "let vc = v(xc.c)" \
            "let vs = v(xc.$source)" "wrdata temp_$index.txt it va vc vs"
    }
    run $folder "reference core over temperature" [core_bench $design] $control

    set results {}
    for {set i 1} {$i <= $index} {incr i} {
        set op [read_table [file join $folder op_$i.txt]]
        set result [dict create]
        foreach name {i1 i2 vb va vc vs it} {
            dict set result $name [lindex [column $op $name] 0]
        }
        set op27 [read_table [file join $folder op27_$i.txt]]
        dict set result at27 [dict create]
        foreach name {i1 i2 vs it} {
            dict set result at27 $name [lindex [column $op27 $name] 0]
        }
        dict set result at27 margins [saturation_margins $op27]
        set table [read_table [file join $folder temp_$i.txt]]
        set temps [column $table temp-sweep]
        set its [column $table it]
        foreach value $its {
            if {$value <= 1e-9} {
                error "sizing: the core is off at some temperature (I_t = $value A)"
            }
        }
        dict set result temps $temps
        dict set result its $its
        dict set result track [dict create va [column $table va] vc [column $table vc] vs [column $table vs]]
        dict set result variation [variation $temps $its]
        dict set result it27 [interpolate $temps $its 27]
        dict set result slope [slope_at $temps $its 50]
        dict set result curvature [curvature_at $temps $its 50]
        lappend results $result
    }
    return $results
}

namespace eval sizing {
    variable core_devices {m1 {1 nfet} m2 {2 nfet} m3 {3 pfet} m4 {4 pfet}}
}

proc sizing::saturation_lines {} {
    variable core_devices
    set lines {}
    dict for {name device} $core_devices {
        lassign $device index kind
        set instance "@m.xc.x$index.m[dict get $slabias::models $kind]"
        lappend lines "let vds$index = $instance\[vds\]" "let vdsat$index = $instance\[vdsat\]"
    }
    return $lines
}

proc sizing::saturation_vectors {} {
    variable core_devices
    return [join [lmap {name device} $core_devices {set index [lindex $device 0]; list vds$index vdsat$index}]]
}

# abs(V_DS) - abs(V_DSsat)
proc sizing::saturation_margins {table} {
    variable core_devices
    set margins {}
    dict for {name device} $core_devices {
        set index [lindex $device 0]
        dict set margins $name [expr {abs([lindex [column $table vds$index] 0]) \
            - abs([lindex [column $table vdsat$index] 0])}]
    }
    return $margins
}

# {name margin} nearest the triode edge
proc sizing::least_margin {margins} {
    if {![dict size $margins]} {
        error "sizing: no saturation margins"
    }
    set least {}
    dict for {name margin} $margins {
        if {$least eq "" || $margin < [lindex $least 1]} {
            set least [list $name $margin]
        }
    }
    return $least
}

# percent of I_t at 27 C
proc sizing::variation {temps its} {
    set low [tcl::mathfunc::min {*}$its]
    set high [tcl::mathfunc::max {*}$its]
    return [expr {($high - $low) / [interpolate $temps $its 27] * 100.0}]
}

proc sizing::interpolate {xs ys x} {
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] y1 [lrange $ys 0 end-1] y2 [lrange $ys 1 end] {
        if {$x >= $x1 && $x <= $x2} {
            return [expr {$y1 + ($y2 - $y1) * ($x - $x1) / double($x2 - $x1)}]
        }
    }
    error "sizing: $x lies outside the sweep"
}

proc sizing::slope_at {xs ys x} {
    return [lindex [local_parabola $xs $ys $x] 1]
}

proc sizing::curvature_at {xs ys x} {
    lassign [local_parabola $xs $ys $x] c0 c1 c2
    return [expr {2 * $c2 / $c0}]
}

# parabola through the points within 15 of x
proc sizing::local_parabola {xs ys x} {
    set near {}
    set values {}
    foreach xi $xs yi $ys {
        if {abs($xi - $x) <= 15} {
            lappend near [expr {$xi - $x}]
            lappend values $yi
        }
    }
    return [polyfit $near $values 2]
}
