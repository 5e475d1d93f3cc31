namespace eval sizing {
    # supply and target current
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

# length on 5 nm grid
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

# segment lengths from NAME_l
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
        } elseif {[slabias::diffusion $type]} {
            lappend lines "X$name$index $a $b $sub $model w=[format %.3f $w] l={${name}_l}"
        } else {
            lappend lines "X$name$index $a $b $sub $model l={${name}_l}"
        }
    }
    return $lines
}

# Plain resistors with the card's coefficients, for analysis only. tc1 and
# tc2 are moved from the card's reference to 27 C, because ngspice takes
# them about 27 C.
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

# One instance per finger, because the kit's models are binned by the
# width of a finger.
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

# {type W value segments} dicts, from the b or vp end
proc sizing::chain_parts {design chain} {
    if {[dict exists $design ${chain}_parts]} {
        return [dict get $design ${chain}_parts]
    }
    lassign [dict get $design $chain] type W value
    set sized $value
    if {[dict exists $design ${chain}_min]} {
        set sized [expr {min($value, [dict get $design ${chain}_min])}]
    }
    set count [lindex [chain_segments $type $W $sized] 0]
    return [list [dict create type $type W $W value $value segments $count]]
}

proc sizing::chain_total {design chain} {
    set total 0.0
    foreach part [chain_parts $design $chain] {
        set total [expr {$total + [dict get $part value]}]
    }
    return $total
}

# r1, or r1a, r1b and so on
proc sizing::part_name {chain index count} {
    if {$count == 1} {
        return $chain
    }
    if {$index < 1 || $index > 26} {
        error "sizing: a chain holds at most 26 parts, not $count"
    }
    return $chain[string index abcdefghijklmnopqrstuvwxyz [expr {$index - 1}]]
}

# every part scaled to a total of value
proc sizing::with_chain {design chain value} {
    if {![dict exists $design ${chain}_parts]} {
        lassign [dict get $design $chain] type W
        dict set design $chain [list $type $W $value]
        return $design
    }
    set factor [expr {$value / [chain_total $design $chain]}]
    dict set design ${chain}_parts [lmap part [dict get $design ${chain}_parts] {
        dict set part value [expr {[dict get $part value] * $factor}]
    }]
    return $design
}

# {param length} pairs, segment counts kept from the design
proc sizing::chain_lengths {design chain {value ""}} {
    set parts [chain_parts $design $chain]
    set factor [expr {$value eq "" ? 1.0 : $value / [chain_total $design $chain]}]
    set pairs {}
    set index 0
    foreach part $parts {
        set name [part_name $chain [incr index] [llength $parts]]
        lappend pairs ${name}_l [chain_length [dict get $part type] [dict get $part W] \
            [expr {[dict get $part value] * $factor}] [dict get $part segments]]
    }
    return $pairs
}

proc sizing::chain_netlist {design chain from to sub card} {
    set parts [chain_parts $design $chain]
    set count [llength $parts]
    set lines {}
    set index 0
    foreach part $parts {
        incr index
        set name [part_name $chain $index $count]
        set a [expr {$index == 1 ? $from : "${name}_1"}]
        set b [expr {$index == $count ? $to : "[part_name $chain [expr {$index + 1}] $count]_1"}]
        lappend lines {*}[chain_lines $name $a $b $sub \
            [list [dict get $part type] [dict get $part W] [dict get $part value]] [dict get $part segments] $card]
    }
    return $lines
}

proc sizing::device_kind {design name} {
    variable core_devices
    if {[dict exists $design ${name}_device]} {
        return [dict get $design ${name}_device]
    }
    return [lindex [dict get $core_devices $name] 1]
}

# device W per finger, um
proc sizing::core_netlist {design} {
    set card [expr {[dict exists $design card] && [dict get $design card]}]
    set lines [list "* generated by the sizing scripts from a design dict; not for editing"]
    foreach chain {r1 rw} {
        foreach {param length} [chain_lengths $design $chain] {
            lappend lines ".param $param=$length"
        }
    }
    lappend lines ".subckt tcrs_core vp vn"
    lappend lines [device_line 1 a1 b vn vn [device_kind $design m1] [dict get $design m1]] "Vi1 a a1 0"
    lappend lines [device_line 2 c1 a b vn [device_kind $design m2] [dict get $design m2]] "Vi2 c c1 0"
    lappend lines {*}[chain_netlist $design r1 b vn vn $card]
    set form [dict get $design form]
    if {$form ni {normal reverse}} {
        error "sizing: form '$form' is not normal or reverse"
    }
    set source [expr {$form eq "normal" ? "s3" : "s4"}]
    set m3 [device_kind $design m3]
    set m4 [device_kind $design m4]
    if {$form eq "normal"} {
        lappend lines [device_line 4 c c vp vp $m4 [dict get $design m4]]
        lappend lines [device_line 3 a c s3 vp $m3 [dict get $design m3]]
    } else {
        lappend lines [device_line 4 c c s4 vp $m4 [dict get $design m4]]
        lappend lines [device_line 3 a c vp vp $m3 [dict get $design m3]]
    }
    if {[dict exists $design rw_zero] && [dict get $design rw_zero]} {
        lappend lines "Vrw vp $source 0"
    } else {
        lappend lines {*}[chain_netlist $design rw vp $source vn $card]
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

# variants override r1 and rw
proc sizing::simulate {folder design {variants {{}}}} {
    set saturation [saturation_vectors]
    set source [expr {[dict get $design form] eq "normal" ? "s3" : "s4"}]
    set control {}
    set index 0
    foreach variant $variants {
        incr index
        foreach chain {r1 rw} {
            if {[dict exists $variant $chain]} {
                foreach {param length} [chain_lengths $design $chain [dict get $variant $chain]] {
                    lappend control "alterparam $param=$length"
                }
            }
        }
        lappend control "reset" "option temp=27" "op" \
            "let i1 = i(v.xc.vi1)" "let i2 = i(v.xc.vi2)" "let vs = v(xc.$source)" "let it = -i(vdd)" \
            {*}[saturation_lines $design] "wrdata op27_$index.txt i1 i2 vs it $saturation" \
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

proc sizing::saturation_lines {design} {
    variable core_devices
    set lines {}
    dict for {name device} $core_devices {
        set index [lindex $device 0]
        set instance "@m.xc.x$index.m[dict get $slabias::models [device_kind $design $name]]"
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

# {name margin} nearest triode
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

# percent of 27 C value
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

# (1/I) d2I/dT2 at 50 C, one parabola over the whole sweep
proc sizing::sweep_curvature {temps its} {
    variable t0
    lassign [polyfit [lmap t $temps {expr {$t - $t0}}] $its 2] c0 c1 c2
    if {$c0 <= 0} {
        error "sizing: the parabola over the sweep puts I_t at [format %.4g $c0] A at [format %g $t0] C"
    }
    return [expr {2 * $c2 / $c0}]
}

# parabola within 15 of x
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
