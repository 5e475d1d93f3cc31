set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require slabias
source [file join $root benches curvature.tcl]
source [file join $root benches characterise candidate.tcl]

namespace eval solve {
    variable usage "usage: tclsh benches/characterise/solve.tcl NETLIST FOLDER OUT"
    variable vertex_c 50.0
    variable current_ua 10.0
    variable config benches/characterise/designs.toml

    # a segment's length lies on the 5 nm grid
    variable steps {0.25 0.5 1.0}
    variable grid_nm 5
    variable passes 8
    variable probe 0.05

    # half a square of a 0.69 um segment moves the vertex by up to 0.7 C,
    # about what the present design is off (49.4 C, 9.975 uA)
    variable vertex_tolerance 0.7
    variable current_tolerance 0.003
}

proc solve::step {width} {
    variable steps
    variable grid_nm
    foreach step $steps {
        set count [expr {$step * $width / $grid_nm}]
        if {abs($count - round($count)) < 1e-6} {
            return $step
        }
    }
    error "solve: no step of squares keeps a segment of $width nm on the grid"
}

# {squares width_nm} of every tcrs_r1_* and tcrs_r3_* dict of the folder
proc solve::read_squares {folder} {
    set squares [dict create]
    foreach path [lsort [glob -nocomplain -directory $folder tcrs_r1_*.dict tcrs_r3_*.dict]] {
        set name [file rootname [file tail $path]]
        set params [slabias::read_dict $path]
        if {![dict exists $params squares] || ![dict exists $params W]} {
            error "solve: $path gives no squares or no W"
        }
        dict set squares $name [list [dict get $params squares] [dict get $params W]]
    }
    foreach resistor {r1 r3} {
        if {[llength [dict keys $squares tcrs_${resistor}_*]] == 0} {
            error "solve: $folder holds no tcrs_${resistor}_*.dict"
        }
    }
    return $squares
}

# R1's parts scaled by r1, R3's by r3, each on its own grid step
proc solve::scaled {squares r1 r3} {
    dict map {name value} $squares {
        lassign $value count width
        set scale [expr {[string match tcrs_r1_* $name] ? $r1 : $r3}]
        set step [step $width]
        expr {round($count * $scale / $step) * $step}
    }
}

proc solve::write_folder {folder squares out} {
    file delete -force $out
    file mkdir $out
    foreach path [glob -directory $folder *.dict *.spice] {
        set name [file rootname [file tail $path]]
        set text [slabias::read_text $path "candidate file"]
        if {[dict exists $squares $name]} {
            set count [regsub -line {^squares\s+\S+\s*$} $text "squares [dict get $squares $name]" text]
            if {$count != 1} {
                error "solve: $path gives squares on $count lines"
            }
        }
        set handle [open [file join $out [file tail $path]] w]
        puts -nonewline $handle $text
        close $handle
    }
}

# {it27_ua vertex_c curvature_ppm_k2 variation_pct} at tt without samples
proc solve::simulate {netlist folder squares out} {
    variable config
    write_folder $folder $squares $out/cells
    candidate::write $netlist $out/cells $out/tcrs.spice
    set log $out/sim.log
    # a missed row exits 1 as a failed run does, and is expected before the
    # solution, so only a run without a figure or a failure with no missed
    # row stops the solver
    set status [catch {exec signoff sim $config temp --corner tt --samples 0 \
            -D netlist=$out/tcrs.spice --schematic -j 1 --out $out/run > $log 2>@1} message]
    set text [slabias::read_text $log "signoff sim log"]
    if {[regexp -line {^row .*, not measured} $text] || ($status && ![regexp -line {^row .*, missed on } $text])} {
        error "solve: signoff sim failed, see $log: $message"
    }
    set waveform [slabias::read_waveform $out/run/spec/temp/tt/temp.dat $curvature::columns]
    set temps [dict get $waveform temp-sweep]
    set currents [dict get $waveform i(vit)]
    set figures [curvature::figures $temps $currents]
    dict set figures it27_ua [expr {[slabias::value_at $temps $currents 27.0] * 1e6}]
    return $figures
}

proc solve::run {netlist folder out} {
    variable vertex_c
    variable current_ua
    variable passes
    variable probe
    variable vertex_tolerance
    variable current_tolerance
    set squares [read_squares $folder]
    set r1 1.0
    set r3 1.0
    file mkdir $out
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set here [simulate $netlist $folder [scaled $squares $r1 $r3] $out/pass$pass]
        set current [dict get $here it27_ua]
        set vertex [dict get $here vertex_c]
        puts [format "pass %d: R1 x %.4f, R3 x %.4f, I_t %.4f uA, vertex %.2f C, variation %s %%" \
            $pass $r1 $r3 $current $vertex [dict get $here variation_pct]]
        if {abs($current / $current_ua - 1.0) < $current_tolerance && abs($vertex - $vertex_c) < $vertex_tolerance} {
            puts "solved: [scaled $squares $r1 $r3]"
            puts "figures: $here"
            return [scaled $squares $r1 $r3]
        }

        # Newton step on ln I_t and the vertex against ln R1 and ln R3
        set columns {}
        foreach {d1 d3} [list $probe 0.0 0.0 $probe] {
            set moved [simulate $netlist $folder \
                [scaled $squares [expr {$r1 * exp($d1)}] [expr {$r3 * exp($d3)}]] $out/pass${pass}_[llength $columns]]
            lappend columns [list \
                [expr {(log([dict get $moved it27_ua]) - log($current)) / $probe}] \
                [expr {([dict get $moved vertex_c] - $vertex) / $probe}]]
        }
        lassign $columns first second
        lassign $first a c
        lassign $second b d
        set want_current [expr {log($current_ua) - log($current)}]
        set want_vertex [expr {$vertex_c - $vertex}]
        set whole [expr {$a * $d - $b * $c}]
        if {$whole == 0} {
            error "solve: R1 and R3 do not move I_t and the vertex apart"
        }
        set r1 [expr {$r1 * exp(($want_current * $d - $b * $want_vertex) / $whole)}]
        set r3 [expr {$r3 * exp(($a * $want_vertex - $c * $want_current) / $whole)}]
    }
    error "solve: no solution within $passes passes"
}

if {[info script] eq $::argv0} {
    if {[llength $::argv] != 3} {
        puts stderr $solve::usage
        exit 1
    }
    if {[catch {solve::run {*}$::argv} message]} {
        puts stderr $message
        exit 1
    }
}
