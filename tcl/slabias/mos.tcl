namespace eval slabias {
    # row spacings in nm
    variable gate_contact 75
    variable strip 320
    variable track_pitch 600
}

# common-centroid unit orders
proc slabias::pair_sequence {units} {
    set sequence {}
    for {set i 0} {$i < $units / 2} {incr i} {
        lappend sequence a b b a
    }
    return $sequence
}

proc slabias::ratio_sequence {units m} {
    set total [expr {$units * (1 + $m)}]
    set half [expr {$total / 2}]
    set half_inputs [expr {$units / 2}]
    set left [lrepeat $half b]
    # inputs spread evenly, centre first
    for {set i 0} {$i < $half_inputs} {incr i} {
        lset left [expr {$half - 1 - int(($i + 0.5) * $half / double($half_inputs) - 0.5)}] a
    }
    set sequence $left
    if {$total % 2 == 1} {
        lappend sequence [expr {$units % 2 == 1 ? "a" : "b"}]
    }
    return [concat $sequence [lreverse $left]]
}

proc slabias::mirror_pair {params} {
    set units [expr {[dict get $params fingers] / 2}]
    return [mos_row $params [pair_sequence $units] 1]
}

proc slabias::mirror_ratio {params} {
    set units [expr {[dict get $params fingers] / 2}]
    set m [dict get $params m]
    return [mos_row $params [ratio_sequence $units $m] $m]
}

proc slabias::device_row {params} {
    lassign [dict get $params ports] drain gate source body
    set dummies [dict get $params dummies]
    set fingers [dict get $params fingers]
    set native [expr {[dict get $params device] eq "native"}]

    set strips [lrepeat [expr {$dummies + 1}] $source]
    if {$native} {
        set gates [lrepeat $dummies [list dummy $source $body $source ring]]
    } else {
        set gates [lrepeat $dummies [list dummy $source $source $source end]]
    }
    if {[dict get $params series] > 1} {
        foreach segment [lreverse [series_segments $params]] {
            lassign $segment top bottom
            lappend gates [list a $top $gate $bottom bus]
            lappend strips $top
        }
    } else {
        for {set i 0} {$i < $fingers} {incr i} {
            lappend gates [list a $drain $gate $source bus]
            lappend strips [expr {$i % 2 == 0 ? $drain : $source}]
        }
    }

    set off [row_off_net $params $source $body]
    if {$native} {
        lappend gates {*}[lrepeat $dummies [list dummy $off $body $off ring]]
    } else {
        lappend gates [list dummy [lindex $strips end] $off $off end]
        lappend gates {*}[lrepeat [expr {$dummies - 1}] [list dummy $off $off $off end]]
    }
    lappend strips {*}[lrepeat $dummies $off]
    return [row_layout $params $strips $gates [list $source $drain]]
}

# {drain source} of each segment from the drain down, joined by inner
# nets j1, j2 and on, as in a resistor array
proc slabias::series_segments {params} {
    lassign [dict get $params ports] drain gate source
    set count [dict get $params series]
    set segments {}
    for {set segment 1} {$segment <= $count} {incr segment} {
        set top [expr {$segment == 1 ? $drain : "j[expr {$segment - 1}]"}]
        set bottom [expr {$segment == $count ? $source : "j$segment"}]
        lappend segments [list $top $bottom]
    }
    return $segments
}

# inner net of a series row, named like a resistor array's
proc slabias::inner_net {net} {
    return [regexp {^j[1-9][0-9]*$} $net]
}

# net of the strips past the drain end: a pfet source need not be the
# highest net, so a pfet off dummy is held off by the body; a native dummy
# conducts at V_GS = 0 and sits wholly on the last finger's net
proc slabias::row_off_net {params source body} {
    set odd [expr {[dict get $params fingers] % 2 == 1}]
    switch -- [dict get $params device] {
        native {return [expr {$odd ? [lindex [dict get $params ports] 0] : $source}]}
        pfet {return [expr {$odd ? $body : $source}]}
        default {return $source}
    }
}

# body-gated fingers split sources
proc slabias::mirror_split {params} {
    lassign [dict get $params ports] drain_in drain_out gate source_in source_out body
    set dummies [dict get $params dummies]
    set units [expr {[dict get $params fingers] / 2}]
    set side [expr {$units * [dict get $params m] / 2}]

    set strips [lrepeat [expr {$dummies + 1}] $source_out]
    set gates [lrepeat $dummies [list dummy $source_out $source_out $source_out end]]
    set groups [list [list b $side $drain_out $source_out] [list a $units $drain_in $source_in] \
        [list b $side $drain_out $source_out]]
    foreach group $groups index {0 1 2} {
        lassign $group role count drain source
        if {$index > 0} {
            lappend gates [list dummy $source_out $body $source_in ring]
            lappend strips $source
        }
        for {set i 0} {$i < $count} {incr i} {
            lappend gates [list $role $drain $gate $source bus] [list $role $drain $gate $source bus]
            lappend strips $drain $source
        }
    }
    lappend gates {*}[lrepeat $dummies [list dummy $source_out $source_out $source_out end]]
    lappend strips {*}[lrepeat $dummies $source_out]
    return [row_layout $params $strips $gates [list $source_out $source_in $drain_in $drain_out]]
}

proc slabias::mos_row {params sequence ratio} {
    lassign [dict get $params ports] drain_a drain_b gate source
    set dummies [dict get $params dummies]

    set strips [lrepeat [expr {$dummies + 1}] $source]
    set gates [lrepeat $dummies [list dummy $source $source $source end]]
    foreach unit $sequence {
        set drain [expr {$unit eq "a" ? $drain_a : $drain_b}]
        lappend gates [list $unit $drain $gate $source bus] [list $unit $drain $gate $source bus]
        lappend strips $drain $source
    }
    lappend gates {*}[lrepeat $dummies [list dummy $source $source $source end]]
    lappend strips {*}[lrepeat $dummies $source]

    set layout [row_layout $params $strips $gates [list $source $drain_a $drain_b]]
    dict set layout sequence $sequence
    dict set layout ratio $ratio
    return $layout
}

# {role drain gate source route} gates
proc slabias::row_layout {params strips gates tracks} {
    variable layers
    variable models
    variable gate_contact
    variable strip
    variable track_pitch

    set name [dict get $params name]
    set device [dict get $params device]
    set W [dict get $params W]
    set L [dict get $params L]
    set ports [dict get $params ports]
    set body [lindex $ports end]
    set diff [dict get $layers $device diff]
    set gate_layer [dict get $layers $device gate]
    set contact [dict get $layers $device contact]
    set ring_type [dict get $layers $device ring]
    set gate_count [llength $gates]

    # check strips against gates
    if {[llength $strips] != $gate_count + 1} {
        error "slabias: cell $name: $gate_count gates need [expr {$gate_count + 1}] strips, not [llength $strips]"
    }
    set bus_nets {}
    foreach entry $gates left [lrange $strips 0 end-1] right [lrange $strips 1 end] i [lsearch -all $gates *] {
        lassign $entry role drain gate source route
        if {[lsort [list $drain $source]] ne [lsort [list $left $right]]} {
            error "slabias: cell $name: gate $i lies between $left and $right, not $drain and $source"
        }
        switch -- $route {
            bus {lappend bus_nets $gate}
            end {
                set outer [lindex $strips [expr {$i < $gate_count / 2 ? 0 : $gate_count}]]
                if {$gate ne $outer} {
                    error "slabias: cell $name: gate $i on $gate cannot reach the outer strip on $outer"
                }
            }
            ring {
                if {$gate ne $body} {
                    error "slabias: cell $name: gate $i on $gate cannot reach the ring on $body"
                }
            }
            default {error "slabias: cell $name: gate $i has no route '$route'"}
        }
    }
    set bus_nets [lsort -unique $bus_nets]
    if {[llength $bus_nets] != 1} {
        error "slabias: cell $name: the gate bus would join [llength $bus_nets] nets"
    }
    set bus_net [lindex $bus_nets 0]
    set inner_nets {}
    foreach net $strips {
        if {$net in $tracks || $net eq $body} continue
        if {![inner_net $net]} {
            error "slabias: cell $name: strip net $net has no track"
        }
        if {$net in $ports} {
            error "slabias: cell $name: inner net $net is also a port"
        }
        if {$net in $inner_nets} {
            error "slabias: cell $name: inner net $net lies on more than one strip"
        }
        lappend inner_nets $net
    }

    set layout [layout_new $name]
    dict set layout ports $ports

    set pitch [expr {$L + $strip}]
    # an L of an odd number of grid steps would put the gate contacts off grid
    set half [expr {$L / 10 * 5}]
    set length [expr {$gate_count * $pitch + $strip}]
    rect layout $diff 0 0 $length $W

    # tracks above the row
    set track_y {}
    foreach net $tracks k [lsearch -all $tracks *] {
        dict set track_y $net [expr {$W + 500 + $k * $track_pitch}]
    }

    # strip contacts and columns
    set columns {}
    set to_ring {}
    for {set j 0} {$j <= $gate_count} {incr j} {
        set x [expr {$j * $pitch + $gate_contact}]
        set cx [expr {$x + 85}]
        lappend columns $cx
        set net [lindex $strips $j]
        rect layout $contact $x 60 [expr {$x + 170}] [expr {$W - 60}]
        set li_bottom [expr {$j == 0 || $j == $gate_count ? -500 : -20}]
        rect layout locali $x $li_bottom [expr {$x + 170}] [expr {$W + 20}]

        # inner strips stay on local interconnect, joined to nothing
        if {$net in $inner_nets} continue
        rect layout mcon $x 60 [expr {$x + 170}] [expr {$W - 60}]
        if {[dict exists $track_y $net]} {
            set y [dict get $track_y $net]
            rect layout metal1 [expr {$cx - 130}] 0 [expr {$cx + 130}] [expr {$y + 160}]
            via1 layout $cx $y
        } else {
            lappend to_ring [list $cx 0]
        }
    }
    foreach net $tracks {
        set y [dict get $track_y $net]
        rect layout metal2 [expr {[lindex $columns 0] - 160}] [expr {$y - 150}] \
            [expr {[lindex $columns end] + 160}] [expr {$y + 150}]
        label layout $net metal2 [expr {[lindex $columns 0] - 150}] [expr {$y - 100}] \
            [expr {[lindex $columns 0] + 50}] [expr {$y + 100}]
    }

    # gates by route
    set real {}
    foreach entry $gates i [lsearch -all $gates *] {
        lassign $entry role drain gate source route
        set gx [expr {$strip + $i * $pitch}]
        set gcx [expr {$gx + $half}]
        switch -- $route {
            bus {
                rect layout poly $gx -400 [expr {$gx + $L}] [expr {$W + 130}]
                lappend real $gx
            }
            end {
                rect layout poly $gx -580 [expr {$gx + $L}] [expr {$W + 130}]
                rect layout pc [expr {$gcx - 85}] -500 [expr {$gcx + 85}] -330
                rect layout locali [expr {$gcx - 85}] -580 [expr {$gcx + 85}] -250
                set outer [expr {$i < $gate_count / 2 ? 0 : $gate_count}]
                set ox [expr {[lindex $columns $outer] - 85}]
                rect layout locali [expr {min($ox, $gcx)}] -500 [expr {max($ox + 170, $gcx)}] -330
            }
            ring {
                rect layout poly $gx -130 [expr {$gx + $L}] [expr {$W + 550}]
                rect layout pc [expr {$gcx - 85}] [expr {$W + 300}] [expr {$gcx + 85}] [expr {$W + 470}]
                rect layout mcon [expr {$gcx - 85}] [expr {$W + 300}] [expr {$gcx + 85}] [expr {$W + 470}]
                rect layout locali [expr {$gcx - 85}] [expr {$W + 220}] [expr {$gcx + 85}] [expr {$W + 550}]
                lappend to_ring [list $gcx [expr {$W + 240}]]
            }
        }
        rect layout $gate_layer $gx 0 [expr {$gx + $L}] $W
        dict lappend layout devices [dict create role $role model [dict get $models $device] \
            d $drain g $gate s $source b $body W $W L $L gate [list $gx 0 [expr {$gx + $L}] $W]]
    }

    # gate bus and contacts
    set first [lindex $real 0]
    set last [expr {[lindex $real end] + $L}]
    rect layout poly $first -730 $last -400
    rect layout locali [expr {$first + $half - 85}] -730 [expr {$last - $L + $half + 85}] -400
    foreach gx $real {
        set gcx [expr {$gx + $half}]
        rect layout pc [expr {$gcx - 85}] -650 [expr {$gcx + 85}] -480
        rect layout mcon [expr {$gcx - 85}] -650 [expr {$gcx + 85}] -480
        via1 layout $gcx -565
    }
    set first_centre [expr {$first + $half}]
    set last_centre [expr {$last - $L + $half}]
    rect layout metal1 [expr {$first_centre - 160}] -695 [expr {$last_centre + 160}] -435
    rect layout metal2 [expr {$first_centre - 160}] -715 [expr {$last_centre + 160}] -415
    label layout $bus_net metal2 [expr {$first_centre - 150}] -665 [expr {$first_centre + 50}] -465

    # guard ring and straps
    set inner [grow [bbox $layout] 500]
    set outer [ring layout $ring_type $inner [dict get $params ring]]
    lassign $outer ox1 oy1 ox2 oy2
    set tap [dict get $params ring]
    foreach point $to_ring {
        lassign $point cx y
        rect layout metal1 [expr {$cx - 130}] $y [expr {$cx + 130}] $oy2
    }
    label layout $body metal1 [expr {$ox1 + $tap + 200}] $oy1 \
        [expr {$ox1 + $tap + 400}] [expr {$oy1 + $tap}]
    set_abox layout $ring_type
    return $layout
}
