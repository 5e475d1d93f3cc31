namespace eval slabias {
    # resistor types, widths in nm; a diffusion type names its heads' layers
    variable resistor_types {
        xhigh_po {layer uhrpoly model sky130_fd_pr__res_xhigh_po widths {350 690 1410 2850 5730}}
        high_po {layer xhrpoly model sky130_fd_pr__res_high_po widths {350 690 1410 2850 5730}}
        generic_nd {layer rdn model sky130_fd_pr__res_generic_nd widths {} head ndiff contact ndc}
        generic_nd__hv {layer mvrdn model sky130_fd_pr__res_generic_nd__hv widths {} head mvndiff contact mvndc}
    }

    # Magic measures a poly body 0.16 um shorter than the model's l, and its
    # contact head (xpc) runs 2.16 um past each end of the body
    variable poly_length_delta 160
    variable poly_head 2160
    variable poly_spacing 480

    # a diffusion head holds its contact 0.37 um from the body
    variable diff_head 535
    variable diff_spacing 440

    # least model length in nm
    variable resistor_least_length {xhigh_po 500 high_po 500 generic_nd 2100 generic_nd__hv 2100}

    # model cards at the typical corner, lengths in um, each part with tc1
    # and tc2 about the reference in C
    # weff is w + dw, less the crowding coefficient times the amount by
    # which w falls short of the crowding width
    # the diffusion card narrows each edge by -sw_activecd - nfom_dw / 2,
    # which widens the body by 0.017 um in all
    variable resistor_cards {
        xhigh_po {
            reference 25.0 dw -0.056 crowding {0.0672 0.69} heads 2
            head {ohms 188.2 dw 1.41 tc1 -4.3e-4 tc2 -1.3e-5}
            body {sheet 2000.0 dl -0.0592 tc1 -2.47e-3 tc2 2.7e-6}
        }
        high_po {
            reference 30.0 dw -0.001 crowding {0.0672 0.69} heads 1
            head {ohms 345.8312 dw 0.1558 tc1 0.0 tc2 0.0}
            body {sheet 325.0 dl 0.247 tc1 0.514e-3 tc2 0.122e-5}
        }
        generic_nd {
            reference 30.0 dw 0.017 crowding {0.0 0.0} heads 0
            head {ohms 0.0 dw 0.0 tc1 0.0 tc2 0.0}
            body {sheet 120.0 dl 0.0 tc1 1.422e-3 tc2 6.569e-7}
        }
        generic_nd__hv {
            reference 30.0 dw 0.017 crowding {0.0 0.0} heads 0
            head {ohms 0.0 dw 0.0 tc1 0.0 tc2 0.0}
            body {sheet 114.0 dl 0.0 tc1 1.405e-3 tc2 4.233e-7}
        }
    }
}

proc slabias::diffusion {type} {
    variable resistor_types
    return [dict exists $resistor_types $type contact]
}

# model length in nm
proc slabias::segment_length {params} {
    return [expr {round([dict get $params squares] * [dict get $params W])}]
}

# {model sizes} pair
proc slabias::resistor_instance {params} {
    variable resistor_types
    set type [dict get $params type]
    set W [dict get $params W]
    set l [segment_length $params]
    set model [dict get $resistor_types $type model]
    if {[diffusion $type]} {
        return [list $model "w=[um $W] l=[um $l]"]
    }
    set code [string map {. p} [format %.2f [expr {$W / 1000.0}]]]
    return [list ${model}_$code "l=[um $l]"]
}

# card scaled to width w
proc slabias::resistor_card {type w} {
    variable resistor_cards
    if {![dict exists $resistor_cards $type]} {
        error "slabias: no resistor type $type"
    }
    set card [dict get $resistor_cards $type]
    lassign [dict get $card crowding] crowding crowded
    set weff [expr {$w + [dict get $card dw] - $crowding * max($crowded - $w, 0)}]
    set head [dict get $card head]
    dict set head ohms [expr {[dict get $head ohms] / ($weff + [dict get $head dw])}]
    return [dict create reference [dict get $card reference] weff $weff heads [dict get $card heads] \
        head [dict remove $head dw] body [dict get $card body]]
}

proc slabias::temperature_factor {part dt} {
    return [expr {1 + [dict get $part tc1] * $dt + [dict get $part tc2] * $dt * $dt}]
}

# w and l in um
proc slabias::segment_value {type w l {temp 27}} {
    set card [resistor_card $type $w]
    set dt [expr {$temp - [dict get $card reference]}]
    set head [expr {[dict get $card head ohms] * [temperature_factor [dict get $card head] $dt]}]
    set body [dict get $card body]
    set body [expr {[dict get $body sheet] * ($l + [dict get $body dl]) / [dict get $card weff] \
        * [temperature_factor $body $dt]}]
    return [expr {[dict get $card heads] * $head + $body}]
}

# series segments, no dummies
proc slabias::resistor_value {params {temp 27}} {
    set w [expr {[dict get $params W] / 1000.0}]
    set l [expr {[segment_length $params] / 1000.0}]
    set segment [segment_value [dict get $params type] $w $l $temp]
    return [expr {[dict get $params segments] * $segment}]
}

# serpentine of vertical segments
proc slabias::resistor_array {params} {
    variable resistor_types
    variable poly_length_delta
    variable poly_head
    variable poly_spacing
    variable diff_head
    variable diff_spacing

    set type [dict get $params type]
    set W [dict get $params W]
    set count [dict get $params segments]
    lassign [dict get $params ports] first_port last_port body_port
    set layer [dict get $resistor_types $type layer]

    set diffusion [diffusion $type]
    if {$diffusion} {
        set body [segment_length $params]
        set head $diff_head
        set pitch [expr {$W + $diff_spacing}]
    } else {
        set body [expr {[segment_length $params] - $poly_length_delta}]
        set head $poly_head
        set pitch [expr {$W + $poly_spacing}]
    }

    set layout [layout_new [dict get $params name]]
    dict set layout ports [dict get $params ports]

    # metal1 pads over head contacts
    set mcon_bottom [list [expr {-$head + 100}] [expr {-$head + 100 + min(600, $head - 280)}]]
    set mcon_top [list [expr {$body + $head - 100 - min(600, $head - 280)}] [expr {$body + $head - 100}]]
    set pads {}
    for {set index -1} {$index <= $count} {incr index} {
        set x [expr {($index + 1) * $pitch}]
        set role [expr {$index < 0 || $index == $count ? "dummy" : "segment"}]
        rect layout $layer $x 0 [expr {$x + $W}] $body
        if {$diffusion} {
            set head_layer [dict get $resistor_types $type head]
            set contact [dict get $resistor_types $type contact]
            foreach {y1 y2} [list [expr {-$head}] 0 $body [expr {$body + $head}]] {
                rect layout $head_layer $x $y1 [expr {$x + $W}] $y2
                rect layout locali $x $y1 [expr {$x + $W}] $y2
            }
            set cx1 [expr {$x + 60}]
            set cx2 [expr {$x + $W - 60}]
            rect layout $contact $cx1 [expr {-$head + 80}] $cx2 [expr {-$head + 250}]
            rect layout $contact $cx1 [expr {$body + $head - 250}] $cx2 [expr {$body + $head - 80}]
        } else {
            foreach {y1 y2} [list [expr {-$head}] 0 $body [expr {$body + $head}]] {
                rect layout xpc $x $y1 [expr {$x + $W}] $y2
                rect layout locali $x $y1 [expr {$x + $W}] $y2
            }
        }

        # centred mcon, 0.17 um minimum
        set inset [expr {min(90, ($W - 170) / 2)}]
        foreach span [list $mcon_bottom $mcon_top] {
            lassign $span y1 y2
            rect layout mcon [expr {$x + $inset}] $y1 [expr {$x + $W - $inset}] $y2
            dict lappend pads $index [list [expr {$x + $inset - 30}] [expr {$y1 - 60}] \
                [expr {$x + $W - $inset + 30}] [expr {$y2 + 60}]]
        }
        dict lappend layout devices [dict create role $role type $type \
            box [list $x 0 [expr {$x + $W}] $body]]
    }

    # alternate top and bottom joins
    for {set index 0} {$index < $count - 1} {incr index} {
        set end [expr {$index % 2 == 0 ? 1 : 0}]
        lassign [lindex [dict get $pads $index] $end] x1 y1
        lassign [lindex [dict get $pads [expr {$index + 1}]] $end] - - x2 y2
        rect layout metal1 $x1 $y1 $x2 $y2
    }

    # free ends carry the ports
    rect layout metal1 {*}[lindex [dict get $pads 0] 0]
    label layout $first_port metal1 {*}[lindex [dict get $pads 0] 0]
    set last [expr {$count - 1}]
    set end [expr {$last % 2 == 0 ? 1 : 0}]
    rect layout metal1 {*}[lindex [dict get $pads $last] $end]
    label layout $last_port metal1 {*}[lindex [dict get $pads $last] $end]

    # ring, with both heads of each dummy strapped out to it
    set clearance [expr {$diffusion ? 1000 : 600}]
    set inner [grow [bbox $layout] $clearance]
    lassign $inner ix1 iy1 ix2 iy2
    foreach index [list -1 $count] edge [list $ix1 $ix2] {
        foreach pad [dict get $pads $index] {
            lassign $pad x1 y1 x2 y2
            if {$index < 0} {
                rect layout metal1 [expr {$edge - 100}] $y1 $x2 $y2
            } else {
                rect layout metal1 $x1 $y1 [expr {$edge + 100}] $y2
            }
        }
    }
    set tap [dict get $params ring]
    lassign [ring layout p $inner $tap] ox1 oy1 ox2 oy2
    label layout $body_port metal1 [expr {$ox1 + $tap + 200}] $oy1 [expr {$ox1 + $tap + 400}] [expr {$oy1 + $tap}]
    set_abox layout p
    return $layout
}
