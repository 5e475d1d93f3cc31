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

# one row of fingers; each unit is two fingers around its own drain, units
# share their sources, and dummies tied to the source close both ends
proc slabias::mos_row {params sequence ratio} {
    variable layers
    variable models
    variable gate_contact
    variable strip
    variable track_pitch

    set device [dict get $params device]
    set W [dict get $params W]
    set L [dict get $params L]
    set dummies [dict get $params dummies]
    lassign [dict get $params ports] portA portB portG portS portBody
    set body $portBody
    set diff [dict get $layers $device diff]
    set gateLayer [dict get $layers $device gate]
    set contact [dict get $layers $device contact]
    set ringType [expr {$device eq "nfet" ? "p" : "n"}]

    set layout [layout_new [dict get $params name]]
    dict set layout ports [dict get $params ports]
    dict set layout sequence $sequence
    dict set layout ratio $ratio

    # gates and the net of each strip between them
    set gates {}
    set strips [lrepeat [expr {$dummies + 1}] $portS]
    for {set i 0} {$i < $dummies} {incr i} {lappend gates dummy}
    foreach unit $sequence {
        lappend gates $unit $unit
        lappend strips [expr {$unit eq "a" ? $portA : $portB}] $portS
    }
    for {set i 0} {$i < $dummies} {incr i} {
        lappend gates dummy
        lappend strips $portS
    }

    set pitch [expr {$L + $strip}]
    set nGates [llength $gates]
    set length [expr {$nGates * $pitch + $strip}]
    rect layout $diff 0 0 $length $W

    # tracks above the row, one per net
    set tracks [list $portS $portA $portB]
    set trackY {}
    foreach net $tracks k {0 1 2} {
        dict set trackY $net [expr {$W + 500 + $k * $track_pitch}]
    }

    # source and drain strips: contacts, local interconnect and a metal1
    # column up to the strip's own track
    set columns {}
    for {set j 0} {$j <= $nGates} {incr j} {
        set x [expr {$j * $pitch + $gate_contact}]
        set cx [expr {$x + 85}]
        lappend columns $cx
        set net [lindex $strips $j]
        rect layout $contact $x 60 [expr {$x + 170}] [expr {$W - 60}]
        rect layout mcon $x 60 [expr {$x + 170}] [expr {$W - 60}]
        set liBottom [expr {$j == 0 || $j == $nGates ? -500 : -20}]
        rect layout locali $x $liBottom [expr {$x + 170}] [expr {$W + 20}]
        set y [dict get $trackY $net]
        rect layout metal1 [expr {$cx - 130}] 0 [expr {$cx + 130}] [expr {$y + 160}]
        via1 layout $cx $y
    }
    foreach net $tracks {
        set y [dict get $trackY $net]
        rect layout metal2 [expr {[lindex $columns 0] - 160}] [expr {$y - 150}] \
            [expr {[lindex $columns end] + 160}] [expr {$y + 150}]
        label layout $net metal2 [expr {[lindex $columns 0] - 150}] [expr {$y - 100}] \
            [expr {[lindex $columns 0] + 50}] [expr {$y + 100}]
    }

    # gates: real ones join the poly bus below the row, dummies turn down to
    # a contact tied to the outer source strip
    set real {}
    for {set i 0} {$i < $nGates} {incr i} {
        set gx [expr {$strip + $i * $pitch}]
        set gcx [expr {$gx + $L / 2}]
        set role [lindex $gates $i]
        set left [lindex $strips $i]
        set right [lindex $strips [expr {$i + 1}]]
        if {$role eq "dummy"} {
            rect layout poly $gx -580 [expr {$gx + $L}] [expr {$W + 130}]
            rect layout pc [expr {$gcx - 85}] -500 [expr {$gcx + 85}] -330
            rect layout locali [expr {$gcx - 85}] -580 [expr {$gcx + 85}] -250
            set outer [expr {$i < $dummies ? 0 : $nGates}]
            set ox [expr {[lindex $columns $outer] - 85}]
            rect layout locali [expr {min($ox, $gcx)}] -500 [expr {max($ox + 170, $gcx)}] -330
            set drain $left
            set source $right
            set gate $portS
        } else {
            rect layout poly $gx -400 [expr {$gx + $L}] [expr {$W + 130}]
            lappend real $gcx
            # the drain is the strip that is not the shared source
            if {$left eq $portS} {
                set drain $right
                set source $left
            } else {
                set drain $left
                set source $right
            }
            set gate $portG
        }
        rect layout $gateLayer $gx 0 [expr {$gx + $L}] $W
        dict lappend layout devices [dict create role $role model [dict get $models $device] \
            d $drain g $gate s $source b $body W $W L $L gate [list $gx 0 [expr {$gx + $L}] $W]]
    }

    # gate bus with contacts under every real gate
    set first [lindex $real 0]
    set last [lindex $real end]
    rect layout poly [expr {$first - $L / 2}] -730 [expr {$last + $L - $L / 2}] -400
    rect layout locali [expr {$first - 85}] -730 [expr {$last + 85}] -400
    foreach gcx $real {
        rect layout pc [expr {$gcx - 85}] -650 [expr {$gcx + 85}] -480
        rect layout mcon [expr {$gcx - 85}] -650 [expr {$gcx + 85}] -480
        via1 layout $gcx -565
    }
    rect layout metal1 [expr {$first - 160}] -695 [expr {$last + 160}] -435
    rect layout metal2 [expr {$first - 160}] -715 [expr {$last + 160}] -415
    label layout $portG metal2 [expr {$first - 150}] -665 [expr {$first + 50}] -465

    # guard ring and its port
    set inner [grow [bbox $layout] 500]
    set outer [ring layout $ringType $inner [dict get $params ring]]
    lassign $outer ox1 oy1 ox2 oy2
    set tap [dict get $params ring]
    label layout $body metal1 [expr {$ox1 + $tap + 200}] $oy1 \
        [expr {$ox1 + $tap + 400}] [expr {$oy1 + $tap}]
    set_abox layout $ringType
    return $layout
}
