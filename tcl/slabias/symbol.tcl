namespace eval slabias {
    # pin places by generator, in port order, for an n-channel cell; a
    # p-channel cell is drawn upside down, with its sources at the top
    variable symbol_pins {
        device_row {{20 -40} {-40 0} {20 40} {40 0}}
        mirror_pair {{-40 -60} {40 -60} {-80 0} {0 60} {80 0}}
        mirror_ratio {{-40 -60} {40 -60} {-80 0} {0 60} {80 0}}
        mirror_split {{-40 -60} {40 -60} {-80 0} {-40 60} {40 60} {80 0}}
        resistor_array {{0 -60} {0 60} {40 0}}
        guard_ring {{-40 0}}
        tap_strip {{-40 0}}
    }
}

# device glyph of a row: drain and source leads, channel, gate plate
proc slabias::row_glyph {flip} {
    set lines {}
    foreach {x1 y1 x2 y2} {
        20 -40 20 -20  0 -20 20 -20  20 40 20 20  0 20 20 20
        0 -30 0 30  -10 -20 -10 20  -40 0 -10 0  0 0 40 0
    } {
        lappend lines "L 4 $x1 [expr {$flip * $y1}] $x2 [expr {$flip * $y2}] {}"
    }
    return $lines
}

# box with a lead out to every pin
proc slabias::box_glyph {pins half_width half_height} {
    set lines [list "P 4 5 -$half_width -$half_height $half_width -$half_height $half_width $half_height\
        -$half_width $half_height -$half_width -$half_height {}"]
    foreach pin $pins {
        lassign $pin x y
        if {abs($x) > $half_width} {
            set edge [expr {$x < 0 ? -$half_width : $half_width}]
            lappend lines "L 4 $x $y $edge $y {}"
        } elseif {abs($y) > $half_height} {
            set edge [expr {$y < 0 ? -$half_height : $half_height}]
            lappend lines "L 4 $x $y $x $edge {}"
        }
    }
    return $lines
}

proc slabias::symbol {params} {
    variable symbol_pins
    set name [dict get $params name]
    set generator [dict get $params generator]
    if {![takes $generator ports] || ![dict exists $symbol_pins $generator]} {
        fail $name "no symbol for generator $generator"
    }
    set ports [dict get $params ports]
    set flip [expr {[takes $generator device] && [dict get $params device] eq "pfet" ? -1 : 1}]
    set pins [lmap pin [dict get $symbol_pins $generator] {
        lassign $pin x y
        list $x [expr {$flip * $y}]
    }]

    # spice_primitive keeps xschem from writing an empty .subckt for the
    # cell, which would clash with the one in build/spice
    set lines [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" \
        "K {type=subcircuit" {format="@name @pinlist @symname"} {template="name=x1"} \
        "spice_primitive=true" "}" "V {}" "S {}" "E {}"]

    switch -- [family $generator] {
        mos {
            if {$generator eq "device_row"} {
                lappend lines {*}[row_glyph $flip]
            } else {
                lappend lines {*}[box_glyph $pins 60 40]
            }
            set detail "[dict get $params device] [dict get $params fingers] x [um [dict get $params W]]/[um [dict get $params L]]"
            if {[takes $generator series] && [dict get $params series] > 1} {
                append detail ", [dict get $params series] in series"
            }
        }
        resistor {
            lappend lines {*}[box_glyph $pins 10 40] "L 4 10 0 40 0 {}"
            set detail "[dict get $params type] [dict get $params segments] x [dict get $params squares] sq"
        }
        default {
            lappend lines {*}[box_glyph $pins 20 10]
            set detail [dict get $params type]
        }
    }
    lappend lines "T {$name} 45 -35 0 0 0.25 0.25 {}" "T {@name} 45 -20 0 0 0.2 0.2 {}" \
        "T {$detail} 45 20 0 0 0.15 0.15 {}"

    # pins in @pinlist order
    foreach port $ports pin $pins {
        lassign $pin x y
        lappend lines "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$port dir=inout}" \
            "T {$port} [expr {$x + 4}] [expr {$y - 12}] 0 0 0.15 0.15 {}"
    }
    return [join $lines \n]
}
