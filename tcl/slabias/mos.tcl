namespace eval slabias {
    # contact to gate, and the source or drain strip between two gates
    variable gate_contact 75
    variable strip 320
    variable track_pitch 600
}

# unit order of a common-centroid row: a pair is ABBA repeated, a ratio
# mirror puts its input units symmetrically among the output units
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
    set halfInputs [expr {$units / 2}]
    set left [lrepeat $half b]
    # spread the inputs of one half evenly, nearest the centre first
    for {set i 0} {$i < $halfInputs} {incr i} {
        lset left [expr {$half - 1 - int(($i + 0.5) * $half / double($halfInputs) - 0.5)}] a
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

# one device with sources at both ends of an even count; an odd count ends
# on a drain, and the dummy there is an off device
proc slabias::device_row {params} {
    lassign [dict get $params ports] portD portG portS portBody
    set dummies [dict get $params dummies]
    set fingers [dict get $params fingers]

    set strips [lrepeat [expr {$dummies + 1}] $portS]
    set gates [lrepeat $dummies [list dummy $portS $portS $portS end]]
    for {set i 0} {$i < $fingers} {incr i} {
        lappend gates [list a $portD $portG $portS bus]
        lappend strips [expr {$i % 2 == 0 ? $portD : $portS}]
    }

    set off [row_off_net $params $portS $portBody]
    lappend gates [list dummy [lindex $strips end] $off $off end]
    lappend gates {*}[lrepeat [expr {$dummies - 1}] [list dummy $off $off $off end]]
    lappend strips {*}[lrepeat $dummies $off]
    return [row_layout $params $strips $gates [list $portS $portD]]
}

# gate and outer strip of the dummy at the drain end; a pfet source need not
# be the highest net, so its dummy is held off by the body
proc slabias::row_off_net {params source body} {
    if {[dict get $params fingers] % 2 == 0 || [dict get $params device] eq "nfet"} {
        return $source
    }
    return $body
}

# ratio mirror with a source for each device: the input units in the middle,
# half of the output units on each side, and an off finger gated by the body
# between the groups, so that no strip is shared by the two sources
proc slabias::mirror_split {params} {
    lassign [dict get $params ports] portA portB portG portSA portSB portBody
    set dummies [dict get $params dummies]
    set units [expr {[dict get $params fingers] / 2}]
    set side [expr {$units * [dict get $params m] / 2}]

    set strips [lrepeat [expr {$dummies + 1}] $portSB]
    set gates [lrepeat $dummies [list dummy $portSB $portSB $portSB end]]
    set groups [list [list b $side $portB $portSB] [list a $units $portA $portSA] \
        [list b $side $portB $portSB]]
    foreach group $groups index {0 1 2} {
        lassign $group role count drain source
        if {$index > 0} {
            lappend gates [list dummy $portSB $portBody $portSA ring]
            lappend strips $source
        }
        for {set i 0} {$i < $count} {incr i} {
            lappend gates [list $role $drain $portG $source bus] [list $role $drain $portG $source bus]
            lappend strips $drain $source
        }
    }
    lappend gates {*}[lrepeat $dummies [list dummy $portSB $portSB $portSB end]]
    lappend strips {*}[lrepeat $dummies $portSB]
    return [row_layout $params $strips $gates [list $portSB $portSA $portA $portB]]
}

# one row of fingers; each unit is two fingers around its own drain, units
# share their sources, and dummies tied to the source close both ends
proc slabias::mos_row {params sequence ratio} {
    lassign [dict get $params ports] portA portB portG portS
    set dummies [dict get $params dummies]

    set strips [lrepeat [expr {$dummies + 1}] $portS]
    set gates [lrepeat $dummies [list dummy $portS $portS $portS end]]
    foreach unit $sequence {
        set drain [expr {$unit eq "a" ? $portA : $portB}]
        lappend gates [list $unit $drain $portG $portS bus] [list $unit $drain $portG $portS bus]
        lappend strips $drain $portS
    }
    lappend gates {*}[lrepeat $dummies [list dummy $portS $portS $portS end]]
    lappend strips {*}[lrepeat $dummies $portS]

    set layout [row_layout $params $strips $gates [list $portS $portA $portB]]
    dict set layout sequence $sequence
    dict set layout ratio $ratio
    return $layout
}

# a row from the net of each strip, left to right, and of each gate its role,
# drain, gate net, source and route: bus (the gate bus below the row), end
# (the outer strip at its end) or ring (a contact above the row strapped up
# to the guard ring); a strip on the body is strapped to the ring, and every
# other strip goes to its net's metal2 track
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
    set gateLayer [dict get $layers $device gate]
    set contact [dict get $layers $device contact]
    set ringType [expr {$device eq "nfet" ? "p" : "n"}]
    set nGates [llength $gates]

    # plan against strips
    if {[llength $strips] != $nGates + 1} {
        error "slabias: cell $name: $nGates gates need [expr {$nGates + 1}] strips, not [llength $strips]"
    }
    set busNets {}
    foreach entry $gates left [lrange $strips 0 end-1] right [lrange $strips 1 end] i [lsearch -all $gates *] {
        lassign $entry role drain gate source route
        if {[lsort [list $drain $source]] ne [lsort [list $left $right]]} {
            error "slabias: cell $name: gate $i lies between $left and $right, not $drain and $source"
        }
        switch -- $route {
            bus {lappend busNets $gate}
            end {
                set outer [lindex $strips [expr {$i < $nGates / 2 ? 0 : $nGates}]]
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
    set busNets [lsort -unique $busNets]
    if {[llength $busNets] != 1} {
        error "slabias: cell $name: the gate bus would join [llength $busNets] nets"
    }
    set portG [lindex $busNets 0]
    foreach net $strips {
        if {$net ni $tracks && $net ne $body} {
            error "slabias: cell $name: strip net $net has no track"
        }
    }

    set layout [layout_new $name]
    dict set layout ports $ports

    set pitch [expr {$L + $strip}]
    # an L of an odd number of grid steps would put the gate contacts off grid
    set half [expr {$L / 10 * 5}]
    set length [expr {$nGates * $pitch + $strip}]
    rect layout $diff 0 0 $length $W

    # tracks above the row, one per net
    set trackY {}
    foreach net $tracks k [lsearch -all $tracks *] {
        dict set trackY $net [expr {$W + 500 + $k * $track_pitch}]
    }

    # source and drain strips: contacts, local interconnect and a metal1
    # column up to the strip's own track
    set columns {}
    set toRing {}
    for {set j 0} {$j <= $nGates} {incr j} {
        set x [expr {$j * $pitch + $gate_contact}]
        set cx [expr {$x + 85}]
        lappend columns $cx
        set net [lindex $strips $j]
        rect layout $contact $x 60 [expr {$x + 170}] [expr {$W - 60}]
        rect layout mcon $x 60 [expr {$x + 170}] [expr {$W - 60}]
        set liBottom [expr {$j == 0 || $j == $nGates ? -500 : -20}]
        rect layout locali $x $liBottom [expr {$x + 170}] [expr {$W + 20}]
        if {[dict exists $trackY $net]} {
            set y [dict get $trackY $net]
            rect layout metal1 [expr {$cx - 130}] 0 [expr {$cx + 130}] [expr {$y + 160}]
            via1 layout $cx $y
        } else {
            lappend toRing [list $cx 0]
        }
    }
    foreach net $tracks {
        set y [dict get $trackY $net]
        rect layout metal2 [expr {[lindex $columns 0] - 160}] [expr {$y - 150}] \
            [expr {[lindex $columns end] + 160}] [expr {$y + 150}]
        label layout $net metal2 [expr {[lindex $columns 0] - 150}] [expr {$y - 100}] \
            [expr {[lindex $columns 0] + 50}] [expr {$y + 100}]
    }

    # gates: real ones join the poly bus below the row, end dummies turn down
    # to the outer strip, and the rest rise above the row, clear of the bus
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
                set outer [expr {$i < $nGates / 2 ? 0 : $nGates}]
                set ox [expr {[lindex $columns $outer] - 85}]
                rect layout locali [expr {min($ox, $gcx)}] -500 [expr {max($ox + 170, $gcx)}] -330
            }
            ring {
                rect layout poly $gx -130 [expr {$gx + $L}] [expr {$W + 550}]
                rect layout pc [expr {$gcx - 85}] [expr {$W + 300}] [expr {$gcx + 85}] [expr {$W + 470}]
                rect layout mcon [expr {$gcx - 85}] [expr {$W + 300}] [expr {$gcx + 85}] [expr {$W + 470}]
                rect layout locali [expr {$gcx - 85}] [expr {$W + 220}] [expr {$gcx + 85}] [expr {$W + 550}]
                lappend toRing [list $gcx [expr {$W + 240}]]
            }
        }
        rect layout $gateLayer $gx 0 [expr {$gx + $L}] $W
        dict lappend layout devices [dict create role $role model [dict get $models $device] \
            d $drain g $gate s $source b $body W $W L $L gate [list $gx 0 [expr {$gx + $L}] $W]]
    }

    # gate bus with contacts under every real gate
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
    set firstC [expr {$first + $half}]
    set lastC [expr {$last - $L + $half}]
    rect layout metal1 [expr {$firstC - 160}] -695 [expr {$lastC + 160}] -435
    rect layout metal2 [expr {$firstC - 160}] -715 [expr {$lastC + 160}] -415
    label layout $portG metal2 [expr {$firstC - 150}] -665 [expr {$firstC + 50}] -465

    # guard ring, straps up to it, and its port
    set inner [grow [bbox $layout] 500]
    set outer [ring layout $ringType $inner [dict get $params ring]]
    lassign $outer ox1 oy1 ox2 oy2
    set tap [dict get $params ring]
    foreach point $toRing {
        lassign $point cx y
        rect layout metal1 [expr {$cx - 130}] $y [expr {$cx + 130}] $oy2
    }
    label layout $body metal1 [expr {$ox1 + $tap + 200}] $oy1 \
        [expr {$ox1 + $tap + 400}] [expr {$oy1 + $tap}]
    set_abox layout $ringType
    return $layout
}
