namespace eval slabias {
    # layers by device and tap, and the tap that rings each device
    variable layers {
        nfet {diff mvndiff gate mvnfet contact mvndc ring p}
        native {diff mvndiff gate mvnnfet contact mvndc ring p}
        pfet {diff mvpdiff gate mvpfet contact mvpdc ring n}
        p {tap mvpsd contact mvpsc well {}}
        n {tap mvnsd contact mvnsc well nwell}
    }
    variable models {
        nfet sky130_fd_pr__nfet_g5v0d10v5
        native sky130_fd_pr__nfet_05v0_nvt
        pfet sky130_fd_pr__pfet_g5v0d10v5
    }

    # well surround and abutment halo
    variable well_surround 330
    variable halo {p 700 n 1000}
}

# layout dict in integer nm
proc slabias::layout_new {name} {
    return [dict create name $name rects {} labels {} devices {} abox {}]
}

proc slabias::rect {layout_var layer x1 y1 x2 y2} {
    upvar 1 $layout_var layout
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "slabias: empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    dict lappend layout rects [list $layer $x1 $y1 $x2 $y2]
}

proc slabias::label {layout_var name layer x1 y1 x2 y2} {
    upvar 1 $layout_var layout
    dict lappend layout labels [list $name $layer $x1 $y1 $x2 $y2]
}

proc slabias::bbox {layout {layers {}}} {
    set box {}
    foreach shape [dict get $layout rects] {
        lassign $shape layer x1 y1 x2 y2
        if {[llength $layers] && $layer ni $layers} continue
        if {$box eq {}} {
            set box [list $x1 $y1 $x2 $y2]
        } else {
            lassign $box a b c d
            set box [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] \
                [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
        }
    }
    return $box
}

proc slabias::grow {box amount} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $amount}] [expr {$y1 - $amount}] \
        [expr {$x2 + $amount}] [expr {$y2 + $amount}]]
}

# minimum via1, 0.26 um square
proc slabias::via1 {layout_var x y} {
    upvar 1 $layout_var layout
    rect layout via1 [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}]
}

# returns the outer box
proc slabias::ring {layout_var type inner tap} {
    upvar 1 $layout_var layout
    variable layers
    variable well_surround
    set tap_layer [dict get $layers $type tap]
    set contact [dict get $layers $type contact]

    lassign $inner ix1 iy1 ix2 iy2
    lassign [grow $inner $tap] ox1 oy1 ox2 oy2
    set sides [list \
        [list $ox1 $oy1 $ox2 $iy1] [list $ox1 $iy2 $ox2 $oy2] \
        [list $ox1 $iy1 $ix1 $iy2] [list $ix2 $iy1 $ox2 $iy2]]
    foreach layer [list $tap_layer locali metal1] {
        foreach side $sides {
            rect layout $layer {*}$side
        }
    }

    # cuts short of the corners
    set half [expr {$tap / 2}]
    set cx1 [expr {$ox1 + $half - 85}]
    set cx2 [expr {$ix2 + $half - 85}]
    set cy1 [expr {$oy1 + $half - 85}]
    set cy2 [expr {$iy2 + $half - 85}]
    foreach layer [list $contact mcon] {
        rect layout $layer [expr {$ix1 + 170}] $cy1 [expr {$ix2 - 170}] [expr {$cy1 + 170}]
        rect layout $layer [expr {$ix1 + 170}] $cy2 [expr {$ix2 - 170}] [expr {$cy2 + 170}]
        rect layout $layer $cx1 [expr {$iy1 + 170}] [expr {$cx1 + 170}] [expr {$iy2 - 170}]
        rect layout $layer $cx2 [expr {$iy1 + 170}] [expr {$cx2 + 170}] [expr {$iy2 - 170}]
    }

    set outer [list $ox1 $oy1 $ox2 $oy2]
    if {$type eq "n"} {
        rect layout nwell {*}[grow $outer $well_surround]
    }
    return $outer
}

proc slabias::set_abox {layout_var type} {
    upvar 1 $layout_var layout
    variable halo
    set box [bbox $layout {nwell mvpsd mvnsd}]
    dict set layout abox [grow $box [dict get $halo $type]]
}
