namespace eval sizing {
    # fit windows each way, V
    variable window 0.1
    variable ekv_window 0.02

    # width in nm and squares
    variable fit_segment {xhigh_po {1410 10} high_po {690 29} generic_nd {1000 20} generic_nd__hv {420 102.25}}

    # Half steps of M1's length close in slowly where relation (16) moves R1
    # little (case 7).
    variable iterations 16

    # model length range, um
    variable shortest 0.5
    variable longest 20.0
}

proc sizing::resistor_fits {folder types} {
    variable fit_segment
    set fits {}
    foreach type [lsort -unique $types] {
        lassign [dict get $fit_segment $type] W squares
        dict set fits $type [resistor_coefficients [file join $folder res_$type] $type $W $squares]
    }
    return $fits
}

# Fit each part of a chain on one of its own segments, because the heads
# of res_high_po carry no temperature coefficient and dilute the body's.
proc sizing::chain_fits {folder design} {
    set card [expr {[dict exists $design card] && [dict get $design card]}]
    set fits {}
    foreach chain {r1 rw} {
        set parts [chain_parts $design $chain]
        set fitted {}
        set index 0
        foreach part $parts {param length} [chain_lengths $design $chain] {
            set type [dict get $part type]
            set W [dict get $part W]
            set name [part_name $chain [incr index] [llength $parts]]
            set fit [resistor_coefficients [file join $folder $name] $type $W [expr {$length * 1000.0 / $W}]]
            set coefficients [dict get $fit [expr {$card && $type eq "xhigh_po" ? "card" : "simulated"}]]
            dict set coefficients value [expr {[dict get $part segments] * [dict get $coefficients value]}]
            lappend fitted $coefficients
        }
        dict set fits $chain [series_coefficients $fitted]
    }
    return $fits
}

# R = sum R_i, so k_R = sum R_i k_i / R and, with R_i'' = R_i (k_ii + k_i^2),
# k_RR = sum R_i'' / R - k_R^2
proc sizing::series_coefficients {parts} {
    if {![llength $parts]} {
        error "sizing: a chain of no parts has no coefficients"
    }
    set total 0.0
    set first 0.0
    set second 0.0
    foreach part $parts {
        set value [dict get $part value]
        set k [dict get $part k]
        set total [expr {$total + $value}]
        set first [expr {$first + $value * $k}]
        set second [expr {$second + $value * ([dict get $part kk] + $k * $k)}]
    }
    if {$total <= 0} {
        error "sizing: a chain of [format %.4g $total] ohm has no coefficients"
    }
    set k [expr {$first / $total}]
    return [dict create value $total k $k kk [expr {$second / $total - $k * $k}]]
}

proc sizing::device_fits {folder design op} {
    variable window
    variable ekv_window
    variable supply

    # Widlar device source at vs
    set normal [expr {[dict get $design form] eq "normal"}]
    set source4 [expr {$normal ? $supply : [dict get $op vs]}]
    set source3 [expr {$normal ? [dict get $op vs] : $supply}]
    set vsg [expr {$source4 - [dict get $op vc]}]
    set size1 [dict get $design m1]
    set size3 [dict get $design m3]
    set size4 [dict get $design m4]
    set specs [list \
        [list m1 nfet {*}[lrange $size1 0 1] [format %.4f [dict get $op va]] [dict get $op vb] $window \
            [fingers $size1]] \
        [list m4 pfet {*}[lrange $size4 0 1] [format %.4f $vsg] $vsg $window [fingers $size4]] \
        [list m3 pfet {*}[lrange $size3 0 1] [format %.4f [expr {$source3 - [dict get $op va]}]] \
            [expr {$source3 - [dict get $op vc]}] $window [fingers $size3]]]
    set fits [mos_fits [file join $folder square] $specs]

    set ekv [ekv_fits [file join $folder ekv] [list \
        [list m4 {*}[lrange $size4 0 1] [tracked_bias $op m4 $normal] $ekv_window [fingers $size4]] \
        [list m3 {*}[lrange $size3 0 1] [tracked_bias $op m3 $normal] $ekv_window [fingers $size3]]]]
    foreach name {m3 m4} {
        dict set fits $name is [dict get $ekv $name is]
        dict set fits $name vp [dict get $ekv $name vp]
    }
    set m3 [dict get $fits m3]
    set m4 [dict get $fits m4]
    return [dict merge $fits [dict create \
        k_mu_p [expr {([dict get $m3 k_mu] + [dict get $m4 k_mu]) / 2}] \
        kk_mu_p [expr {([dict get $m3 kk_mu] + [dict get $m4 kk_mu]) / 2}]]]
}

# {vg vd vs} below supply
proc sizing::tracked_bias {op device normal} {
    variable mos_temps
    variable supply
    set track [dict get $op track]
    set bias {}
    foreach t $mos_temps {
        foreach name {va vc vs} {
            set $name [interpolate [dict get $op temps] [dict get $track $name] $t]
        }
        set widlar [expr {($device eq "m3") == $normal}]
        set source [expr {$widlar ? $vs : $supply}]
        set drain [expr {$device eq "m3" ? $va : $vc}]
        dict set bias $t [list [expr {$supply - $vc}] [expr {$supply - $drain}] [expr {$supply - $source}]]
    }
    return $bias
}

proc sizing::sigma {design} {
    return [expr {[aspect [dict get $design m3]] / [aspect [dict get $design m4]]}]
}

# {square ekv} laws
proc sizing::mirror_laws {design devices} {
    set form [dict get $design form]
    set m3 [dict get $devices m3]
    set square [dict create kind square form $form sigma [sigma $design] beta3 [dict create \
        value [dict get $m3 beta] k [dict get $devices k_mu_p] kk [dict get $devices kk_mu_p]]]
    set m4 [dict get $devices m4]
    lassign [expr {$form eq "normal" ? {m3 m4} : {m4 m3}}] widlar other
    set offset {}
    foreach key {value d dd} {
        dict set offset $key [expr {[dict get $devices $widlar vp $key] - [dict get $devices $other vp $key]}]
    }
    set ekv [dict create kind ekv form $form is3 [dict get $m3 is] is4 [dict get $m4 is] offset $offset]
    return [list $square $ekv]
}

proc sizing::mirror_law {design devices op} {
    variable supply
    set at27 [dict get $op at27]
    set m [expr {[dict get $at27 i2] / [dict get $at27 i1]}]
    return [choose_law [mirror_laws $design $devices] $m [dict get $at27 i1] \
        [expr {$supply - [dict get $at27 vs]}]]
}

proc sizing::r1_of {m1 chains m it k_m} {
    return [r1_first_order $m $it [dict get $m1 vt] [dict get $m1 k_mu] [dict get $m1 k_vt] \
        [dict get $chains r1 k] $k_m]
}

# relation (16) at solved core
proc sizing::relation16 {folder design op it} {
    set devices [device_fits [file join $folder devices] $design $op]
    set chains [chain_fits [file join $folder chains] $design]
    set m [expr {[dict get $op i2] / [dict get $op i1]}]
    set law [mirror_law $design $devices $op]
    set mirror [mirror_coefficients $law [dict get $chains rw] $m [dict get $op it]]
    set r1 [r1_of [dict get $devices m1] $chains $m $it [dict get $mirror k_m]]
    return [dict create r1 $r1 m $m devices $devices chains $chains law $law mirror $mirror]
}

proc sizing::first_order_step {folder design op it} {
    variable shortest
    variable longest
    set result [relation16 $folder $design $op $it]
    set r1 [dict get $result r1]
    set m [dict get $result m]
    set m1 [dict get $result devices m1]

    # L1 for V_GS1 = I_2 R1
    set i1 [expr {$it / (1.0 + $m)}]
    set vgs [expr {$m * $i1 * $r1}]
    lassign [dict get $design m1] W L
    set overdrive [expr {$vgs - [dict get $m1 vt]}]
    if {$overdrive <= 0} {
        error "sizing: no design, relation (16) puts V_GS1 at [format %.3f $vgs] V, under the threshold of M1"
    }
    set length [expr {$L * [dict get $m1 beta] * $overdrive * $overdrive / (2 * $i1)}]

    # Take half a step in the logarithm, because near moderate inversion the
    # square law overshoots and full steps swing about the answer.
    set length [expr {round(sqrt($L * $length) * 200) / 200.0}]
    if {$length > $longest} {
        error "sizing: no design, M1 would need L over the $longest um that the kit's model covers"
    }
    if {$length < $shortest} {
        error "sizing: no design, M1 would need L under the $shortest um that the kit's model covers"
    }
    return [dict merge $result [dict create l1 $length]]
}

proc sizing::first_order {folder design} {
    variable iterations
    variable target_current
    for {set step 1} {$step <= $iterations} {incr step} {
        set op [lindex [simulate [file join $folder core_$step] $design] 0]
        set result [first_order_step [file join $folder fit_$step] $design $op $target_current]
        lassign [dict get $design r1] type W r1
        lassign [dict get $design m1] W1 L1
        dict set design r1 [list $type $W [dict get $result r1]]
        dict set design m1 [list $W1 [dict get $result l1]]
        if {abs([dict get $result r1] / $r1 - 1) < 0.01 && abs([dict get $result l1] / $L1 - 1) < 0.01} {
            return [dict create design $design result $result steps $step]
        }
    }
    error "sizing: R1 and M1 did not settle within $iterations steps"
}
