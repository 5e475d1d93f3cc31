source [file join [file dirname [info script]] common.tcl]

proc device_lines {netlist} {
    set lines {}
    foreach line [split $netlist \n] {
        if {[string match X* $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# device lines, name dropped
proc device_keys {netlist} {
    set keys {}
    foreach line [device_lines $netlist] {
        lappend keys [lrange $line 1 end]
    }
    return [lsort $keys]
}

test spice-pair {a pair of 4 fingers and 1 dummy a side writes 4 + 4 devices and 2 shorted dummies} -body {
    set netlist [slabias::netlist [case_params good_pair]]
    set lines [device_lines $netlist]
    list [llength [lsearch -all $lines "* d1 g s b *"]] [llength [lsearch -all $lines "* d2 g s b *"]] \
        [llength [lsearch -all $lines "* s s s b *"]] [llength $lines]
} -result {4 4 2 10}

test spice-pair-sizes {each device carries the drawn model, W and L in um} -body {
    lindex [device_lines [slabias::netlist [case_params good_pair]]] 0
} -result {X1 d1 g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=0.500}

test spice-ratio {a ratio 4 mirror of 2 input fingers writes 8 output fingers} -body {
    set lines [device_lines [slabias::netlist [case_params good_ratio]]]
    list [llength [lsearch -all $lines "* din g s w *"]] [llength [lsearch -all $lines "* dout g s w *"]] \
        [llength [lsearch -all $lines "* s s s w *"]] [lindex [lindex $lines 0] 5]
} -result {2 8 4 sky130_fd_pr__pfet_g5v0d10v5}

test spice-subckt {the subcircuit carries the cell's name and its ports in order} -body {
    set lines [split [slabias::netlist [case_params good_ratio]] \n]
    list [lindex $lines 1] [lindex $lines end]
} -result {{.subckt good_ratio din dout g s w} {.ends good_ratio}}

test spice-ring {a guard ring writes a subcircuit without devices} -body {
    set netlist [slabias::netlist [project_params ring_n_small]]
    list [llength [device_lines $netlist]] [lindex [split $netlist \n] 1]
} -result {0 {.subckt ring_n_small w}}

test spice-no-m {no netlist of the project puts m= on an instance} -body {
    set bad {}
    foreach path [glob -directory [file join $root cells] *.dict] {
        set params [project_params [file rootname [file tail $path]]]
        set netlist [slabias::cell_netlist $params [slabias::generate $params]]
        if {[regexp -nocase {\sm\s*=} $netlist]} {
            lappend bad [dict get $params name]
        }
    }
    set bad
} -result {}

# {terminals count} per device kind
proc terminal_counts {netlist} {
    set counts {}
    foreach line [device_lines $netlist] {
        dict incr counts [lrange $line 1 4]
    }
    return [lsort -index 0 -stride 2 $counts]
}

test spice-row-odd {an nmos row of 3 fingers ends on its drain, whose first dummy is off on the source} -body {
    terminal_counts [slabias::netlist [case_params good_row]]
} -result {{d g s b} 3 {d s s b} 1 {s s s b} 3}

test spice-row-even {a pmos row of 4 fingers has sources at both ends and shorted dummies} -body {
    terminal_counts [slabias::netlist [case_params good_row_even]]
} -result {{d g s w} 4 {s s s w} 2}

test spice-row-single {a single pmos finger holds its drain end's dummies on the well} -body {
    terminal_counts [slabias::netlist [case_params good_row_single]]
} -result {{d g s w} 1 {d w w w} 1 {s s s w} 2 {w w w w} 1}

test spice-row-native-odd {a native row of 3 fingers holds every dummy off by the body, two on s and two on d} -body {
    terminal_counts [slabias::netlist [project_params native_row3]]
} -result {{d b d b} 2 {d g s b} 3 {s b s b} 2}

test spice-row-native-even {a native row of 2 fingers has its dummies on s, gated by the body} -body {
    terminal_counts [slabias::netlist [case_params good_native_even]]
} -result {{d g s b} 2 {s b s b} 4}

test spice-reference-m2-native {the revised M2 is 8 native fingers of 10/1 um} -body {
    set netlist [slabias::netlist [project_params tcrs_m2_nvt]]
    list [terminal_counts $netlist] [lsort -unique [lmap line [device_lines $netlist] {lrange $line 5 end}]]
} -result {{{d g s b} 8 {s b s b} 2} {{sky130_fd_pr__nfet_05v0_nvt w=10.000 l=1.000}}}

test spice-row-subckt {a device row's subcircuit carries its four ports in order} -body {
    lindex [split [slabias::netlist [case_params good_row]] \n] 1
} -result {.subckt good_row d g s b}

test spice-split {a split mirror of 4 input fingers and m = 3 keeps each device on its own source} -body {
    terminal_counts [slabias::netlist [case_params good_split]]
} -result {{din g sin b} 4 {dout g sout b} 12 {sout b sin b} 2 {sout sout sout b} 2}

test spice-split-subckt {a split mirror's subcircuit carries its six ports in order} -body {
    lindex [split [slabias::netlist [case_params good_split]] \n] 1
} -result {.subckt good_split din dout g sin sout b}

test spice-reference-m1 {M1 of the reference is one finger with a shorted dummy and an off one on its drain} -body {
    terminal_counts [slabias::netlist [project_params tcrs_m1]]
} -result {{d g s b} 1 {d s s b} 1 {s s s b} 1}

test spice-reference-su {each start-up diode of the reference is four 0.42/20 um segments from d to s, with a shorted dummy and an off one on d} -body {
    set netlist [slabias::netlist [project_params tcrs_su]]
    list [terminal_counts $netlist] [lsort -unique [lmap line [device_lines $netlist] {lrange $line 5 end}]]
} -result {{{d g j1 b} 1 {d s s b} 1 {j1 g j2 b} 1 {j2 g j3 b} 1 {j3 g s b} 1 {s s s b} 1} {{sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=20.000}}}

test spice-reference-m34 {M3 and M4 of the reference are 16 and 4 fingers of 16/4 um} -body {
    set netlist [slabias::netlist [project_params tcrs_m34]]
    list [terminal_counts $netlist] [lsort -unique [lmap line [device_lines $netlist] {lrange $line 5 end}]]
} -result {{{din g sin b} 4 {dout g sout b} 16 {sout b sin b} 2 {sout sout sout b} 2} {{sky130_fd_pr__pfet_g5v0d10v5 w=16.000 l=4.000}}}

# project cell or case dict
proc row_params {cell} {
    if {[file exists [file join $::root cells $cell.dict]]} {
        return [project_params $cell]
    }
    return [case_params $cell]
}

foreach cell {nmos_pair pmos_pair nmos_ratio4 pmos_ratio4 tcrs_m1 tcrs_m2 tcrs_su tcrs_m34
        tcrs_m2_nvt native_row3 good_row good_row_even good_row_single good_native_even good_split good_series} {
    test spice-layout-$cell "the netlist of $cell holds the devices of its drawn row" -body {
        set params [row_params $cell]
        set drawn {}
        foreach device [dict get [slabias::generate $params] devices] {
            lappend drawn [list [dict get $device d] [dict get $device g] [dict get $device s] \
                [dict get $device b] [dict get $device model] \
                w=[slabias::um [dict get $device W]] l=[slabias::um [dict get $device L]]]
        }
        expr {[lsort $drawn] eq [device_keys [slabias::netlist $params]]}
    } -result 1
}

test spice-series {three segments in series run from d through j1 and j2 to s, with the row's dummies} -body {
    device_lines [slabias::netlist [case_params good_series]]
} -result {{X1 d g j1 b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=1.000} {X2 j1 g j2 b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=1.000} {X3 j2 g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=1.000} {X4 s s s b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=1.000} {X5 s s s b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=1.000} {X6 d s s b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=1.000} {X7 s s s b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=1.000}}

test spice-series-layout-differs {a netlist of segments on other inner nets than the drawn row's does not match it} -body {
    set params [case_params good_series]
    set drawn [lmap device [dict get [slabias::generate $params] devices] {
        list [dict get $device d] [dict get $device g] [dict get $device s]
    }]
    dict set params series 2
    set written [lmap line [device_lines [slabias::netlist $params]] {lrange $line 1 3}]
    expr {[lsort $drawn] eq [lsort $written]}
} -result 0

# the started-state bench reads the stack's current by instance name
proc drain_readings {deck netlist} {
    set found [regexp -all -inline {@m\.xdut\.xsu1\.(x[0-9]+)\.} $deck]
    set read [lsort -unique [lmap {all name} $found {string toupper $name}]]
    set on_drain {}
    foreach line [device_lines $netlist] {
        if {"d" in [list [lindex $line 1] [lindex $line 3]]} {
            lappend on_drain [lindex $line 0]
        }
    }
    list $read [lsort $on_drain]
}

test spice-startup-current-reads {the started-state bench reads exactly the devices of tcrs_su on its drain} -body {
    lassign [drain_readings [read_file [file join $root benches characterise startup_current.sp]] \
        [slabias::netlist [project_params tcrs_su]]] read on_drain
    expr {$read eq $on_drain ? $read : "read $read, on d $on_drain"}
} -result {X1 X6}

test spice-startup-current-reads-stale {a reading of the single-segment cell's dummy is told apart} -body {
    lassign [drain_readings {@m.xdut.xsu1.x1.m[id] + @m.xdut.xsu1.x3.m[id]} \
        [slabias::netlist [project_params tcrs_su]]] read on_drain
    expr {$read eq $on_drain}
} -result 0

test spice-abutment-refused {an abutment has no netlist of its own devices, and the refusal names the cell} -body {
    refusal {slabias::netlist [project_params abut_nmos_pair]}
} -result {slabias: cell abut_nmos_pair: no netlist writer for generator abutment}

test spice-unknown-generator {a generator the package does not have gets no netlist} -body {
    refusal {slabias::netlist {name c1 generator nokit ports {a b}}}
} -result {slabias: cell c1: no netlist writer for generator nokit}

test spice-every-generator {every generator with ports has a netlist writer} -body {
    lmap generator [dict keys $slabias::generators] {
        if {![slabias::takes $generator ports]} continue
        expr {[namespace which -command slabias::${generator}_devices] ne "" ? [continue] : $generator}
    }
} -result {}

test spice-abutment {an abutment netlist holds each child's subcircuit once and an instance per placement} -body {
    set params [project_params abut_nmos_pair]
    set netlist [slabias::cell_netlist $params [slabias::generate $params]]
    list [llength [regexp -all -inline {\n\.subckt nmos_pair } \n$netlist]] \
        [expr {[llength [regexp -all -line -inline {^X.* nmos_pair$} $netlist]] > 0}]
} -result {1 1}

cleanupTests
