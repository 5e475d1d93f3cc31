source [file join [file dirname [info script]] common.tcl]

set ring_cases [file join $cases ring]
set work [file join $root build test ring]
set case_gds [file join $work cases]
set check [file join $root checks ring.py]
file delete -force $work
file mkdir $work

proc python {args} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set, and the ring check needs a Python with klayout"
    }
    exec $::env(PYTHON_EXE) {*}$args 2>@1
}

# {status output}
proc run_check {args} {
    set status [catch {python $::check {*}$args} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# verdict after "ring CELL: "
proc verdict {dir cell} {
    lassign [run_check $dir $cell] status output
    foreach line [split $output \n] {
        if {[string match "ring $cell: *" $line]} {
            return [string range $line [string length "ring $cell: "] end]
        }
    }
    error "no verdict on $cell (exit $status): $output"
}

proc counts {text} {
    if {[regexp {^pass, (\d+) closed loops, (\d+) devices inside$} $text -> loops devices]} {
        return [list $loops $devices]
    }
    return $text
}

# boxes or points in nm
proc found {text kind} {
    set number {(-?[0-9.]+)}
    set phrase [dict get {gap gap device device loop loop open {open tap} joint {corner joint}} $kind]
    if {$kind eq "joint"} {
        set pattern "$phrase at \\($number, $number\\) um"
    } else {
        set pattern "$phrase at \\($number, $number\\)-\\($number, $number\\) um"
    }
    set result {}
    foreach {match x1 y1 x2 y2} [regexp -all -inline $pattern $text] {
        if {$kind eq "joint"} {
            set values [list $x1 $y1]
        } else {
            set values [list $x1 $y1 $x2 $y2]
        }
        lappend result [lmap value $values {expr {round($value * 1000)}}]
    }
    return $result
}

# near-tap records in nm
proc near_tap {text} {
    set number {(-?[0-9.]+)}
    set pattern "device at \\($number, $number\\)-\\($number, $number\\) um $number um from tap,"
    append pattern " less than the $number um of (\[^ ,\]+)"
    set result {}
    foreach {match x1 y1 x2 y2 distance limit rule} [regexp -all -inline $pattern $text] {
        set values [lmap value [list $x1 $y1 $x2 $y2 $distance $limit] {expr {round($value * 1000)}}]
        lappend result [linsert $values end $rule]
    }
    return $result
}

# only near-tap devices named
proc near_only {text} {
    list [string match "FAIL, device at *" $text] [regexp -all {device at} $text] [near_tap $text]
}

proc near_expected {case} {
    set near [expected $case near]
    list 1 [llength $near] $near
}

# a case's expect lines
proc expected {case kind} {
    set handle [open [file join $::ring_cases $case.txt] r]
    set text [read $handle]
    close $handle
    set result {}
    foreach line [split $text \n] {
        if {[regexp "^# expect $kind (.*)\$" $line -> values]} {
            lappend result $values
        }
    }
    return $result
}

set generated [expr {![catch {
    python [file join $ring_cases to_gds.py] $case_gds {*}[lsort [glob -directory $ring_cases *.txt]]
} generate_log]}]

proc case_verdict {case} {
    if {!$::generated} {
        error "case GDS not written: $::generate_log"
    }
    return [verdict $::case_gds $case]
}

# written cases

test ring-good {a closed ring with a contact and two gates inside passes with the counts of the case} -body {
    counts [case_verdict good]
} -result [lindex [expected good pass] 0]

test ring-gap-tap {a 5 nm break in the tap is no closed ring, and the break is named} -body {
    set text [case_verdict gap_tap]
    list [string match "FAIL, no closed ring, open tap at *" $text] [found $text gap]
} -result [list 1 [expected gap_tap gap]]

test ring-gap-li {a 5 nm break in the li alone is no closed ring, and the break is named} -body {
    set text [case_verdict gap_li]
    list [string match "FAIL, no closed ring, open tap at *" $text] [found $text gap]
} -result [list 1 [expected gap_li gap]]

test ring-gap-twice {a ring broken on two sides names both breaks} -body {
    set text [case_verdict gap_twice]
    list [string match "FAIL, no closed ring, *" $text] [found $text gap]
} -result [list 1 [expected gap_twice gap]]

test ring-corner-joint {sides that meet at one corner point are not a closed ring} -body {
    set text [case_verdict corner_touch]
    list [string match "FAIL, no closed ring, *" $text] [found $text joint]
} -result [list 1 [expected corner_touch joint]]

test ring-gate-over-edge {a gate reaching 5 nm into the ring is outside} -body {
    set text [case_verdict gate_over_edge]
    list [string match "FAIL, device at * outside every ring" $text] [found $text device]
} -result [list 1 [expected gate_over_edge device]]

test ring-gate-outside {a gate beside the ring is outside} -body {
    set text [case_verdict gate_outside]
    list [string match "FAIL, device at * outside every ring" $text] [found $text device]
} -result [list 1 [expected gate_outside device]]

# a gate on the inner edge has no area outside the hole, so it counts as
# inside and fails on its distance from the tap alone
test ring-gate-on-edge {gates whose edges touch the inner edge of the ring are inside it and too near the tap} -body {
    near_only [case_verdict gate_on_edge]
} -result [near_expected gate_on_edge]

test ring-resistor-inside {a poly resistor body inside the ring is a device inside} -body {
    counts [case_verdict res_inside]
} -result [lindex [expected res_inside pass] 0]

test ring-resistor-outside {a diffusion resistor body beside the ring is outside} -body {
    set text [case_verdict res_outside]
    list [string match "FAIL, device at * outside every ring" $text] [found $text device]
} -result [list 1 [expected res_outside device]]

# distance from the tap

test ring-gate-near-tap {a gate 0.265 um from the tap fails diff/tap.3} -body {
    near_only [case_verdict gate_near_tap]
} -result [near_expected gate_near_tap]

test ring-gate-at-limit {a gate 0.27 um from the tap passes} -body {
    counts [case_verdict gate_at_limit]
} -result [lindex [expected gate_at_limit pass] 0]

test ring-poly-res-near-tap {a poly resistor body 0.475 um from the tap fails poly.9} -body {
    near_only [case_verdict poly_res_near_tap]
} -result [near_expected poly_res_near_tap]

test ring-poly-res-at-limit {a poly resistor body 0.48 um from the tap passes} -body {
    counts [case_verdict poly_res_at_limit]
} -result [lindex [expected poly_res_at_limit pass] 0]

test ring-diff-res-near-tap {a diffusion resistor body 0.265 um from the tap fails diff/tap.3} -body {
    near_only [case_verdict diff_res_near_tap]
} -result [near_expected diff_res_near_tap]

test ring-diff-res-at-limit {a diffusion resistor body 0.27 um from the tap passes} -body {
    counts [case_verdict diff_res_at_limit]
} -result [lindex [expected diff_res_at_limit pass] 0]

# a device pushed into the ring lies in the hole of a loop that is still
# closed, because Magic cuts the tap back around it
test ring-res-in-notch {a poly resistor body in a notch of the tap fails poly.9} -body {
    near_only [case_verdict res_in_notch]
} -result [near_expected res_in_notch]

test ring-gate-in-notch {a gate in a notch of the tap fails diff/tap.3, and the gates clear of the tap are not named} -body {
    near_only [case_verdict gate_in_notch]
} -result [near_expected gate_in_notch]

test ring-res-across-ring {a diffusion resistor across the ring, which opens it, is named outside} -body {
    set text [case_verdict res_across_ring]
    list [string match "FAIL, no closed ring, open tap at *" $text] [found $text open] [found $text device]
} -result [list 1 [expected res_across_ring open] [expected res_across_ring device]]

foreach case {two_rings_ab two_rings_ba} {
    test ring-[string map {_ -} $case] "$case: the gate of the open ring and its break are found" -body {
        set text [case_verdict $case]
        list [string match "FAIL, device at *" $text] [found $text device] [found $text gap]
    } -result [list 1 [expected $case device] [expected $case gap]]
}

test ring-gates-only {gates with no ring fail} -body {
    case_verdict gates_only
} -result {FAIL, no closed ring, no tap strapped by li}

test ring-tap-without-li {a tap ring strapped by li on one side is open} -body {
    set text [case_verdict tap_without_li]
    list [string match "FAIL, no closed ring, *" $text] [found $text open]
} -result [list 1 [expected tap_without_li open]]

test ring-no-licon {a closed ring without a contact fails} -body {
    set text [case_verdict no_licon]
    list [string match "FAIL, loop at * holds no contact" $text] [found $text loop]
} -result [list 1 [expected no_licon loop]]

# unusable GDS inputs

set bad [file join $work bad]
file mkdir $bad
set handle [open [file join $bad garbled.gds] w]
puts $handle "HEADER 600\nBGNLIB\nthis is text, not a stream"
close $handle
set handle [open [file join $bad truncated.gds] wb]
puts -nonewline $handle [binary format H* 000600020258000a]
close $handle
if {$generated} {
    file copy -force [file join $case_gds good.gds] [file join $bad renamed.gds]
}

test ring-missing {a missing GDS fails} -body {
    verdict $bad absent
} -match glob -result {FAIL, no GDS *absent.gds}

test ring-garbled {a text file named .gds fails} -body {
    verdict $bad garbled
} -match glob -result {FAIL, *garbled.gds is not a GDS file}

test ring-truncated {a GDS cut short after its header fails} -body {
    verdict $bad truncated
} -match glob -result {FAIL, cannot read *truncated.gds: *}

test ring-other-top {a GDS whose top cell has another name fails} -body {
    verdict $bad renamed
} -match glob -result {FAIL, no top cell renamed in *renamed.gds (top cells: good)}

test ring-case-unparsed {the case writer refuses a line it cannot read} -body {
    set path [file join $bad unparsed.txt]
    set handle [open $path w]
    puts $handle "65/44 0 0 100"
    close $handle
    refusal {python [file join $ring_cases to_gds.py] $bad $path}
} -match glob -result {to_gds: *unparsed.txt line 1: unparsed '65/44 0 0 100'*}

# exit status

test ring-exit-pass {the script exits 0 when every cell passes} -body {
    lindex [run_check $case_gds good gate_at_limit] 0
} -result 0

test ring-exit-fail {the script exits 1 when one cell fails, and judges every cell} -body {
    lassign [run_check $case_gds gap_tap good] status output
    list $status [regexp -all -line {^ring \S+: } $output]
} -result {1 2}

test ring-exit-usage {the script exits 2 without arguments} -body {
    lindex [run_check] 0
} -result 2

test ring-exit-no-cell {the script exits 2 with a folder and no cell} -body {
    lindex [run_check $case_gds] 0
} -result 2

# project cells through Magic

# loops and devices as drawn
proc drawn_counts {params} {
    set layout [slabias::generate $params]
    switch -- [slabias::family [dict get $params generator]] {
        abutment {
            set loops 0
            set devices 0
            foreach instance [dict get $layout instances] {
                set child [lindex $instance 0]
                lassign [drawn_counts [dict get $layout children $child params]] child_loops child_devices
                incr loops $child_loops
                incr devices $child_devices
            }
            return [list $loops $devices]
        }
        tap {
            return {0 0}
        }
        default {
            return [list 1 [llength [dict get $layout devices]]]
        }
    }
}

set ringed {}
set strips {}
foreach path [lsort [glob -directory [file join $root cells] *.dict]] {
    set params [slabias::read_dict $path]
    if {[slabias::family [dict get $params generator]] eq "tap"} {
        lappend strips [dict get $params name]
    } else {
        lappend ringed [dict get $params name]
    }
}

set cell_gds [file join $work cells]
set magic [list magic -dnull -noconsole -rcfile \
    [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
set env(SLABIAS_CELLS) [concat $ringed $strips]
set env(SLABIAS_MAG) [file join $root build mag]
set env(SLABIAS_GDS) $cell_gds
set written [expr {![catch {exec {*}$magic [file join $root checks cell_views.tcl] 2>@1} write_log]}]

set cell_verdicts {}
set cell_output ""
if {$written && ![catch {run_check $cell_gds {*}$ringed {*}$strips} cell_output]} {
    set cell_output [lindex $cell_output 1]
    foreach line [split $cell_output \n] {
        if {[regexp {^ring (\S+): (.*)$} $line -> cell text]} {
            dict set cell_verdicts $cell $text
        }
    }
}

proc cell_verdict {cell} {
    if {!$::written} {
        error "GDS not written: $::write_log"
    }
    if {![dict exists $::cell_verdicts $cell]} {
        error "no verdict on $cell: $::cell_output"
    }
    return [dict get $::cell_verdicts $cell]
}

test ring-cells-found {the project has ring-bearing cells and tap strips to check} -body {
    list [llength $ringed] [llength $strips]
} -result {39 4}

foreach cell $ringed {
    test ring-cell-$cell "$cell passes with the loops and devices it is drawn with" -body {
        counts [cell_verdict $cell]
    } -result [drawn_counts [project_params $cell]]
}

foreach cell $strips {
    test ring-cell-$cell "the tap strip $cell is no closed ring" -body {
        cell_verdict $cell
    } -match glob -result {FAIL, no closed ring, open tap at *}
}

# devices moved by patch

proc moved_verdict {patch cell} {
    set copy [file join $::work moves $patch]
    file mkdir $copy
    foreach folder {tcl cells layout checks} {
        file copy [file join $::root $folder] $copy
    }
    exec patch -p1 -s -d $copy -i [file join $::cases ring_moves $patch.patch] 2>@1
    exec env SLABIAS_CELL=$cell SLABIAS_BUILD=[file join $copy build] \
        {*}$::magic [file join $copy layout build_cell.tcl] 2>@1
    exec env SLABIAS_CELLS=$cell SLABIAS_MAG=[file join $copy build mag] SLABIAS_GDS=[file join $copy gds] \
        {*}$::magic [file join $copy checks cell_views.tcl] 2>@1
    return [verdict [file join $copy gds] $cell]
}

# centred in the moved dummy
proc in_moved_dummy {boxes cell shift} {
    set layout [slabias::generate [project_params $cell]]
    lassign [dict get [lindex [dict get $layout devices] end] box] x1 y1 x2 y2
    set inside [lmap box $boxes {
        lassign $box bx1 by1 bx2 by2
        set cx [expr {($bx1 + $bx2) / 2.0 - $shift}]
        set cy [expr {($by1 + $by2) / 2.0}]
        expr {$cx > $x1 && $cx < $x2 && $cy > $y1 && $cy < $y2}
    }]
    return [expr {[llength $inside] > 0 && 0 ni $inside}]
}

test ring-move-res-high-in-tap {the right dummy of res_high_4x10 moved 0.7 um into the tap fails poly.9} -body {
    set text [moved_verdict res_high_dummy_in_tap res_high_4x10]
    list [string match "FAIL, device at *" $text] [regexp -all {device at} $text] \
        [lmap near [near_tap $text] {lrange $near 4 end}] [in_moved_dummy [found $text device] res_high_4x10 700]
} -result {1 1 {{0 480 poly.9}} 1}

test ring-move-res-nd-in-tap {the right dummy of res_nd_4x20 moved 1.2 um into the tap fails diff/tap.3} -body {
    set text [moved_verdict res_nd_dummy_in_tap res_nd_4x20]
    list [string match "FAIL, device at *" $text] [regexp -all {device at} $text] \
        [lmap near [near_tap $text] {lrange $near 4 end}] [in_moved_dummy [found $text device] res_nd_4x20 1200]
} -result {1 1 {{0 270 diff/tap.3}} 1}

test ring-move-res-high-across {the right dummy of res_high_4x10 moved 1.5 um across the ring is named outside} -body {
    set text [moved_verdict res_high_dummy_across_ring res_high_4x10]
    list [string match "FAIL, no closed ring, open tap at *" $text] \
        [expr {[regexp -all {device at} $text] == [regexp -all {outside every ring} $text]}] \
        [in_moved_dummy [found $text device] res_high_4x10 1500]
} -result {1 1 1}

cleanupTests
