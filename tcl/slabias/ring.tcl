proc slabias::guard_ring {params} {
    set type [dict get $params type]
    set tap [dict get $params ring]
    set body [lindex [dict get $params ports] 0]
    set layout [layout_new [dict get $params name]]
    dict set layout ports [dict get $params ports]

    set inner [list 0 0 [dict get $params width] [dict get $params height]]
    lassign [ring layout $type $inner $tap] ox1 oy1 ox2 oy2
    label layout $body metal1 [expr {$ox1 + $tap + 200}] $oy1 [expr {$ox1 + $tap + 400}] [expr {$oy1 + $tap}]
    set_abox layout $type
    return $layout
}

proc slabias::tap_strip {params} {
    variable layers
    variable well_surround
    set type [dict get $params type]
    set tap [dict get $params ring]
    set length [dict get $params length]
    set body [lindex [dict get $params ports] 0]
    set layout [layout_new [dict get $params name]]
    dict set layout ports [dict get $params ports]

    set cy [expr {$tap / 2 - 85}]
    rect layout [dict get $layers $type tap] 0 0 $length $tap
    rect layout locali 0 0 $length $tap
    rect layout metal1 0 0 $length $tap
    rect layout [dict get $layers $type contact] 170 $cy [expr {$length - 170}] [expr {$cy + 170}]
    rect layout mcon 170 $cy [expr {$length - 170}] [expr {$cy + 170}]
    if {$type eq "n"} {
        rect layout nwell {*}[grow [list 0 0 $length $tap] $well_surround]
    }
    label layout $body metal1 200 0 400 $tap
    set_abox layout $type
    return $layout
}
