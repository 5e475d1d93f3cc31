source [file join [file dirname [info script]] common.tcl]

set good [case_params good_res]
proc with {key value} {
    set params $::good
    foreach length {W ring} {
        dict set params $length [slabias::um [dict get $params $length]]
    }
    dict set params $key $value
    return [dict remove $params name]
}

test res-params-good {a good array dict reads} -body {
    list [dict get $good type] [dict get $good W] [dict get $good squares] [dict get $good segments]
} -result {high_po 690 5 3}

test res-params-type {an unknown resistor type is refused} -body {
    refusal {slabias::check r1 [with type nokit_po]}
} -result {slabias: cell r1: key type: 'nokit_po' is not one of xhigh_po, high_po, generic_nd, generic_nd__hv}

test res-params-width {res_high_po comes in fixed widths only} -body {
    refusal {slabias::check r1 [with W 1.0]}
} -result {slabias: cell r1: key W: high_po comes in widths of 0.350, 0.690, 1.410, 2.850, 5.730 um, not 1.000 um}

test res-params-width-xhigh {res_xhigh_po refuses a width between two of its own} -body {
    set params [with W 0.7]
    dict set params type xhigh_po
    refusal {slabias::check r1 $params}
} -result {slabias: cell r1: key W: xhigh_po comes in widths of 0.350, 0.690, 1.410, 2.850, 5.730 um, not 0.700 um}

test res-params-nd-width {res_generic_nd takes any width from 0.42 um, and refuses one grid step under} -body {
    set params [with W 0.415]
    dict set params type generic_nd
    dict set params squares 10
    set refused [refusal {slabias::check r1 $params}]
    dict set params W 0.42
    list $refused [dict get [slabias::check r1 $params] W]
} -result {{slabias: cell r1: key W: 0.415 um is under the least 0.420 um of generic_nd} 420}

test res-params-nd-hv-width {res_generic_nd__hv takes any width from 0.42 um, and refuses one grid step under} -body {
    set params [with W 0.415]
    dict set params type generic_nd__hv
    dict set params squares 10
    set refused [refusal {slabias::check r1 $params}]
    dict set params W 0.42
    list $refused [dict get [slabias::check r1 $params] W]
} -result {{slabias: cell r1: key W: 0.415 um is under the least 0.420 um of generic_nd__hv} 420}

test res-params-nd-hv-short {an HV diffusion segment under 2.1 um is refused} -body {
    set params [with squares 4.99]
    dict set params type generic_nd__hv
    dict set params W 0.42
    refusal {slabias::check r1 $params}
} -result {slabias: cell r1: key squares: 4.99 squares of 0.420 um give a length off the 5 nm grid}

test res-params-nd-hv-least {an HV diffusion segment of 2.1 um is taken, one of 2.095 um refused} -body {
    set params [with squares 5]
    dict set params type generic_nd__hv
    dict set params W 0.42
    set taken [slabias::segment_length [slabias::check r1 $params]]
    dict set params W 0.419
    list $taken [refusal {slabias::check r1 $params}]
} -result {2100 {slabias: cell r1: key W: 0.419 um is off the 5 nm grid}}

test res-params-grid {squares that put the length off the 5 nm grid are refused} -body {
    refusal {slabias::check r1 [with squares 5.001]}
} -result {slabias: cell r1: key squares: 5.001 squares of 0.690 um give a length off the 5 nm grid}

test res-params-short {a diffusion segment under 2.1 um is refused} -body {
    set params [with squares 3]
    dict set params type generic_nd
    dict set params W 0.69
    refusal {slabias::check r1 $params}
} -result {slabias: cell r1: key squares: a segment of 2.070 um is under the least 2.100 um of generic_nd}

test res-params-squares-word {squares must be a positive number} -body {
    refusal {slabias::check r1 [with squares ten]}
} -result {slabias: cell r1: key squares: 'ten' is not a positive number}

test res-params-ports {an array takes three ports} -body {
    refusal {slabias::check r1 [with ports {p n}]}
} -result {slabias: cell r1: key ports: resistor_array takes 3 port names, not 2}

# res_high_po 1.41 um wide and 14.1 um long at 30 C, the card's reference:
# weff = 1.409, head = 345.8312 / (1.409 + 0.1558) = 221.007,
# body = 325 * (14.1 + 0.247) / 1.409 = 3309.280, so 3530.286 ohms
test res-value-hand {the formula equals the hand calculation of a res_high_po segment} -body {
    format %.3f [slabias::segment_value high_po 1.41 14.1 30]
} -result 3530.286

# res_generic_nd__hv 0.42 um wide and 42.945 um long, the revised R1's
# segment: weff = 0.42 + 0.017 = 0.437, body = 114 * 42.945 / 0.437 =
# 11203.043 at 30 C; at 27 C times 1 - 3 * 1.405e-3 + 9 * 4.233e-7 =
# 0.9957888, so 11155.865 ohms
test res-value-hand-nd-hv {the formula equals the hand calculation of a res_generic_nd__hv segment at 30 and 27 C} -body {
    list [format %.3f [slabias::segment_value generic_nd__hv 0.42 42.945 30]] \
        [format %.3f [slabias::segment_value generic_nd__hv 0.42 42.945 27]]
} -result {11203.043 11155.865}

test res-value-array {an array is its segments in series, dummies left out} -body {
    set params [project_params res_high_4x10]
    format %.2f [expr {[slabias::resistor_value $params 30] / 4}]
} -result 3530.29

# the shortcut leaves out the heads and the corrections of width and length
test res-value-squares {squares times the card's sheet resistance is 4 % or more under the formula in poly, over it in diffusion} -body {
    set shortfalls {}
    foreach name {res_high_4x10 res_high_r1 res_xhigh_4x10 res_nd_4x20 res_ndhv_4x20} {
        set params [project_params $name]
        set card [slabias::resistor_card [dict get $params type] [expr {[dict get $params W] / 1000.0}]]
        set value [slabias::resistor_value $params [dict get $card reference]]
        set estimate [expr {[dict get $params segments] * [dict get $params squares] * [dict get $card body sheet]}]
        lappend shortfalls $name [format %.2f [expr {(1 - $estimate / $value) * 100}]]
    }
    set shortfalls
} -result {res_high_4x10 7.94 res_high_r1 5.41 res_xhigh_4x10 4.20 res_nd_4x20 -1.70 res_ndhv_4x20 -1.70}

# res_xhigh_po 1.41 um wide, 10 um long, at 25 C: weff = 1.41 - 0.056 =
# 1.354, each head 188.2 / (1.354 + 1.41) = 68.090, the body
# 2000 * 9.9408 / 1.354 = 14683.604, so 14819.784 ohms
test res-card-parts {the card of a segment gives its effective width, heads and body} -body {
    set card [slabias::resistor_card xhigh_po 1.41]
    list [dict get $card reference] [format %.4f [dict get $card weff]] [dict get $card heads] \
        [format %.3f [dict get $card head ohms]] [dict get $card body] \
        [format %.3f [expr {[dict get $card heads] * [dict get $card head ohms] + [dict get $card body sheet] \
            * (10.0 + [dict get $card body dl]) / [dict get $card weff]}]] \
        [format %.3f [slabias::segment_value xhigh_po 1.41 10.0 25]]
} -result {25.0 1.3540 2 68.090 {sheet 2000.0 dl -0.0592 tc1 -2.47e-3 tc2 2.7e-6} 14819.784 14819.784}

test res-card-crowding {poly narrower than 0.69 um loses 0.0672 um per um under it, wider loses none} -body {
    lmap w {0.68 0.69 0.70} {format %.6f [dict get [slabias::resistor_card high_po $w] weff]}
} -result {0.678328 0.689000 0.699000}

test res-card-type {an unknown type has no card} -body {
    refusal {slabias::resistor_card nokit_po 1.41}
} -result {slabias: no resistor type nokit_po}

test res-value-type {an unknown type has no value} -body {
    refusal {slabias::segment_value nokit_po 1.41 14.1}
} -result {slabias: no resistor type nokit_po}

# segments in ngspice
set rundir [file join $root build test resistor]
file delete -force $rundir
file mkdir $rundir
set segments {
    xhigh_po 1410 10
    high_po 690 7
    generic_nd 1000 10
    generic_nd__hv 420 102.25
}
proc simulate {temp} {
    set lines [list "one resistor segment of each type" \
        ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt" ".temp $temp"]
    set index 0
    foreach {type W squares} $::segments {
        incr index
        set params [dict create type $type W $W squares $squares]
        lassign [slabias::resistor_instance $params] model sizes
        lappend lines "V$index a$index 0 0.1" "X$index a$index 0 0 $model $sizes"
    }
    lappend lines ".control" "set num_threads=1" "op"
    for {set i 1} {$i <= $index} {incr i} {
        lappend lines "let r$i = -0.1 / i(v$i)" "echo \"segment $i \$&r$i\""
    }
    lappend lines ".endc" ".end"
    set deck [file join $::rundir segments_$temp.sp]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    set log [exec ngspice -b $deck 2>@1]
    set result {}
    set i 0
    foreach {type W squares} $::segments {
        incr i
        if {![regexp "segment $i (\\S+)" $log -> value] || ![slabias::finite $value]} {
            error "no value of segment $i in $log"
        }
        set formula [slabias::segment_value $type [expr {$W / 1000.0}] [expr {$W * $squares / 1000.0}] $temp]
        dict set result $type [expr {($value - $formula) / $formula * 100}]
    }
    return $result
}
set ran27 [catch {simulate 27} at27]
set ran25 [catch {simulate 25} at25]

test res-ngspice-27 {one segment of each type in ngspice at 27 C is within 0.5 % of the formula} -body {
    if {$ran27} {error $at27}
    set far {}
    dict for {type error} $at27 {
        if {abs($error) > 0.5} {
            lappend far $type [format %.3f $error]
        }
    }
    set far
} -result {}

test res-ngspice-high-po {res_high_po agrees with ngspice within 0.01 % at 27 C} -body {
    if {$ran27} {error $at27}
    expr {abs([dict get $at27 high_po]) < 0.01}
} -result 1

test res-ngspice-xhigh-25 {res_xhigh_po agrees with ngspice within 0.01 % at 25 C, the reference of its card} -body {
    if {$ran25} {error $at25}
    expr {abs([dict get $at25 xhigh_po]) < 0.01}
} -result 1

# ngspice leaves the card's -2470 ppm/K off the res_xhigh_po body, which at
# 27 C puts it 2 K * 0.247 % = 0.494 % over the formula
test res-ngspice-xhigh-27 {ngspice reads res_xhigh_po 0.49 % high at 27 C, with no temperature coefficient on its body} -body {
    if {$ran27} {error $at27}
    format %.2f [dict get $at27 xhigh_po]
} -result 0.49

# ngspice ignores the card's tref = 30 on the diffusion model and takes its
# own 27 C, so at every temperature it reads 3 K * 0.1422 % = 0.427 % high
test res-ngspice-nd {ngspice reads res_generic_nd 0.43 % high, with its temperature reference at 27 C} -body {
    if {$ran27} {error $at27}
    format %.2f [dict get $at27 generic_nd]
} -result 0.43

test res-ngspice-nd-hv {ngspice reads res_generic_nd__hv 0.42 % high, with its temperature reference at 27 C} -body {
    if {$ran27} {error $at27}
    format %.2f [dict get $at27 generic_nd__hv]
} -result 0.42

# drawn serpentine and netlist
set params [project_params res_nd_4x20]
set layout [slabias::generate $params]
set netlist [slabias::netlist $params]

test res-drawn-segments {four segments are drawn between two dummies} -body {
    lmap device [dict get $layout devices] {dict get $device role}
} -result {dummy segment segment segment segment dummy}

test res-drawn-pitch {segments sit at one pitch, 0.44 um apart for diffusion} -body {
    set xs [lmap device [dict get $layout devices] {lindex [dict get $device box] 0}]
    lsort -unique [lmap a [lrange $xs 0 end-1] b [lrange $xs 1 end] {expr {$b - $a}}]
} -result 1440

test res-netlist-chain {the netlist runs p through every segment to n, and shorts the dummies to the ring} -body {
    lmap line [split $netlist \n] {
        if {![string match X* $line]} continue
        lrange $line 1 3
    }
} -result {{p j1 b} {j1 j2 b} {j2 j3 b} {j3 n b} {b b b} {b b b}}

test res-netlist-model {each segment is the kit's subcircuit with the model length} -body {
    lrange [lindex [split $netlist \n] 2] 4 end
} -result {sky130_fd_pr__res_generic_nd w=1.000 l=20.000}

test res-netlist-poly {a poly segment takes the subcircuit of its width and the model length} -body {
    slabias::resistor_instance [project_params res_high_r1]
} -result {sky130_fd_pr__res_high_po_0p69 l=20.010}

test res-netlist-nd-hv {an HV diffusion segment is the kit's HV subcircuit with its width and the model length} -body {
    slabias::resistor_instance [project_params tcrs_r1_ndhv]
} -result {sky130_fd_pr__res_generic_nd__hv {w=0.420 l=42.945}}

test res-drawn-nd-hv {an HV diffusion array draws its bodies in mvrdn and its heads in HV diffusion, with no thin diffusion} -body {
    set layers {}
    foreach shape [dict get [slabias::generate [project_params tcrs_r1_ndhv]] rects] {
        dict incr layers [lindex $shape 0]
    }
    list [dict get $layers mvrdn] [dict get $layers mvndiff] [dict get $layers mvndc] \
        [dict exists $layers ndiff] [dict exists $layers ndc] [dict exists $layers rdn]
} -result {15 30 30 0 0 0}

test res-drawn-ports {p and n are labelled at the free ends of the chain, b on the ring} -body {
    lsort [lmap item [dict get $layout labels] {lindex $item 0}]
} -result {b n p}

cleanupTests
