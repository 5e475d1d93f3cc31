source [file join [file dirname [info script]] common.tcl]
source [file join $root benches characterise probe_figures.tcl]
source [file join $root benches characterise startup_tables.tcl]
source [file join $root benches characterise netlists.tcl]

set tables [file join $cases startup_tables]
set work [file join $root build test startup_probes]
set schematic [file join $root build spice tcrs.spice]

testConstraint tcrs_schematic [file exists $schematic]
if {![testConstraint tcrs_schematic]} {
    puts "---- skipped: build/spice/tcrs.spice is absent, so the probes are not simulated"
}

# from us and uA
proc held_off_case {times currents node_a node_c supply {log ""}} {
    probes::held_off_figures [lmap t $times {expr {$t * 1e-6}}] [lmap i $currents {expr {$i * 1e-6}}] \
        $node_a $node_c $supply $log
}

proc flat {count value} {
    lrepeat $count $value
}

# ten samples a microsecond to 50 us
proc exponential_case {tau_us final_ua} {
    set times {}
    set currents {}
    for {set step 0} {$step <= 500} {incr step} {
        set time [expr {$step / 10.0}]
        lappend times $time
        lappend currents [expr {$final_ua * (1.0 - exp(-$time / $tau_us))}]
    }
    held_off_case $times $currents [flat 501 0.0] [flat 501 3.3] [flat 501 3.3]
}

# holds

test holds-within {node A 9.9 mV off its hold is still held} -body {
    dict get [held_off_case {0 25 50} {0 10 10} {0.0099 1 2} {3.3 2 2} {3.3 3.3 3.3}] started
} -result 1

test holds-node-a {node A 10.1 mV off its hold fails} -body {
    refusal {held_off_case {0 25 50} {0 10 10} {0.0101 1 2} {3.3 2 2} {3.3 3.3 3.3}}
} -result {probes: node a starts at 0.0101 V, not at its hold of 0.0000 V}

test holds-node-c {node C 10.1 mV below the supply fails} -body {
    refusal {held_off_case {0 25 50} {0 10 10} {0 1 2} {3.2899 2 2} {3.3 3.3 3.3}}
} -result {probes: node c starts at 3.2899 V, not at its hold of 3.3000 V}

test holds-fallback {a log with the transient operating point fails even where the nodes look held} -body {
    refusal {held_off_case {0 25 50} {0 10 10} {0 1 2} {3.3 2 2} {3.3 3.3 3.3} "Note: Transient op started"}
} -result {probes: the held operating point failed and ngspice dropped the holds}

test holds-late-start {a waveform that does not begin at t = 0 fails} -body {
    refusal {held_off_case {1 25 50} {0 10 10} {0 1 2} {3.3 2 2} {3.3 3.3 3.3}}
} -result {probes: the waveform does not start at t = 0}

# settle

test settle-hand {an exponential of 1 us settles to 1 % at ln(100) us} -body {
    set settle [dict get [exponential_case 1.0 10.0] settle_us]
    expr {abs($settle - log(100.0)) < 0.005}
} -result 1

test settle-floor-below {a run that ends at 5.99 uA stays off and prints 50} -body {
    set figures [exponential_case 1.0 5.99]
    list [dict get $figures started] [dict get $figures settle_us]
} -result {0 50}

test settle-floor-above {a run that ends at 6.01 uA has started} -body {
    dict get [exponential_case 1.0 6.01] started
} -result 1

test settle-short {a run that ends before 50 us fails} -body {
    refusal {held_off_case {0 25 49.9} {0 10 10} {0 1 2} {3.3 2 2} {3.3 3.3 3.3}}
} -result {probes: the run ends at 49.9 us, short of 50 us}

# zeros

proc parabola {first second} {
    set volts {}
    set currents {}
    for {set step 0} {$step <= 220} {incr step} {
        set volt [expr {-0.2 + $step * 0.01}]
        lappend volts $volt
        lappend currents [expr {1e-7 * ($volt - $first) * ($volt - $second)}]
    }
    list $volts $currents
}

# between samples 10 mV apart the zero is placed by a straight line, which
# puts the second root at 1.49 + 0.01 x 0.006909 / 0.009900 = 1.496979 V
test zeros-hand {a parabola with roots at 0.503 and 1.497 V gives both} -body {
    lassign [parabola 0.503 1.497] volts currents
    set figures [probes::zero_figures $volts $currents 1.5]
    list [dict get $figures zeros] [dict get $figures zero1_v] [dict get $figures zero2_v] [dict get $figures last_zero_offset_mv]
} -result {2 0.5030 1.4970 -3.021}

test zeros-none {a current that keeps its sign has no zero and no offset} -body {
    probes::zero_figures {0 1 2} {1e-9 2e-9 1e-9} 2
} -result {zeros 0}

test zeros-floor {samples inside the floor are passed over, so a dip to zero counts once} -body {
    probes::zeros {0 1 2 3} {-1e-9 0.5e-12 -0.5e-12 1e-9}
} -result {1.5}

test zeros-floor-edge {a sample of 1.01 pA keeps its sign and one of 0.99 pA does not} -body {
    set kept [lmap zero [probes::zeros {0 1 2} {-1e-9 1.01e-12 -1e-9}] {format %.4f $zero}]
    list $kept [probes::zeros {0 1 2} {-1e-9 0.99e-12 -1e-9}]
} -result {{0.9990 1.0010} {}}

test zeros-short {a sweep of one point fails} -body {
    refusal {probes::zeros {0} {1e-9}}
} -result {probes: the sweep holds fewer than two points}

test zeros-unequal {a sweep whose columns differ in length fails} -body {
    refusal {probes::zeros {0 1 2} {1e-9 -1e-9}}
} -result {probes: the sweep holds fewer than two points}

# printout of signoff sim

test records-read {a run's figures and conditions are read, other lines skipped} -body {
    probes::sim_records "held_off ss_low_r temp=0.0 vdd=3.3: settle_us=2.5, started=1\nNot a sign-off."
} -result {{held_off ss_low_r {temp 0.0 vdd 3.3} {settle_us 2.5 started 1}}}

test records-error {a run that printed an error in place of figures fails} -body {
    refusal {probes::sim_records "held_off tt temp=0.0 vdd=3.3: the post of bench held_off exited with 1: see post.log"}
} -result {probes: held_off at tt, temp=0.0 vdd=3.3: the post of bench held_off exited with 1: see post.log}

test records-garbled {a figure that is not a number fails} -body {
    refusal {probes::sim_records "held_off tt temp=0.0 vdd=3.3: settle_us=nan, started=1"}
} -result {probes: held_off at tt, temp=0.0 vdd=3.3: settle_us=nan, started=1}

test records-empty {a printout without a run fails} -body {
    refusal {probes::sim_records "SIGNOFF ERROR: no such bench"}
} -result {probes: the printout holds no run}

test figure-missing {a figure that the run did not print fails} -body {
    refusal {probes::figure [probes::sim_records "held_off tt temp=0.0 vdd=3.3: settle_us=2.5"] held_off tt {temp 0.0} started}
} -result {probes: held_off at tt, temp=0.0 printed no started}

test figure-twice {two runs at one point fail} -body {
    refusal {probes::figure [probes::sim_records "held_off tt temp=0.0 vdd=3.3: settle_us=2.5\nheld_off tt temp=0.0 vdd=5.0: settle_us=2.6"] held_off tt {temp 0.0} settle_us}
} -result {probes: 2 runs of held_off at tt, temp=0.0, not one}

test figure-absent {a point that was not run fails} -body {
    refusal {probes::figure [probes::sim_records "held_off tt temp=0.0 vdd=3.3: settle_us=2.5"] held_off tt {temp 100.0} settle_us}
} -result {probes: 0 runs of held_off at tt, temp=100.0, not one}

# sizing pick

proc variant {name tt ss settle_tt settle_ss} {
    list $name [dict create tt $tt ss $ss] [dict create tt $settle_tt ss $settle_ss]
}

test pick-limit {a settle of 10.000 us counts as settled and 10.001 us does not} -body {
    list [probes::sizing_pick [list [variant 20 400 300 3 3] [variant 80 100 75 9 10.000]]] \
        [probes::sizing_pick [list [variant 20 400 300 3 3] [variant 40 200 150 5 5] [variant 80 100 75 9 10.001]]]
} -result {{least 80 doubled 20} {least 40 doubled 20}}

test pick-no-double {where only the strongest variant settles, no variant carries twice its current} -body {
    refusal {probes::sizing_pick [list [variant 20 400 300 3 3] [variant 80 100 75 9 10.001]]}
} -result {probes: no variant carries 2.0 times the current of 20}

test pick-order {the pick does not depend on the order of the variants} -body {
    set variants [list [variant 20 400 300 3 3] [variant 40 200 150 5 5] [variant 80 100 75 8 10] [variant 160 50 37 16 50]]
    list [probes::sizing_pick $variants] [probes::sizing_pick [lreverse $variants]]
} -result {{least 80 doubled 40} {least 80 doubled 40}}

test pick-margin {a variant just short of twice the current at one corner is passed over} -body {
    probes::sizing_pick [list [variant 20 400 300 3 3] [variant 40 200 149.9 5 5] [variant 80 100 75 8 10]]
} -result {least 80 doubled 20}

test pick-none {no variant that settles everywhere fails} -body {
    refusal {probes::sizing_pick [list [variant 80 100 75 8 10.5]]}
} -result {probes: no variant settles within 10.0 us at every corner}

test worst-order {the worst is the greatest value in either order} -body {
    list [probes::worst {3.5 7.25}] [probes::worst {7.25 3.5}]
} -result {7.25 7.25}

test share-hand {0.17373 nA of 7.4333 uA is 0.0023372 % by hand} -body {
    expr {abs([probes::share_pct 0.17373 7.4333] - 0.0023372) < 1e-7}
} -result 1

test share-zero {no share is given of a zero I_t} -body {
    refusal {probes::share_pct 0.1 0}
} -result {probes: I_t of 0 uA gives no share}

test settle-text {a run that stays off reads as such, and one off with another time fails} -body {
    list [probes::settle_text 50 0] [probes::settle_text 3.456 1] [refusal {probes::settle_text 3 0}]
} -result {{stays off} 3.46 {probes: a run that stays off printed settle_us = 3}}

# tables

proc table_copy {name} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy $::tables $folder
    return $folder
}

test tables-write {the case folder gives the four tables and the pick} -body {
    set folder [table_copy whole]
    startup_tables::run $folder [file join $folder limits.toml]
    set text [read_file [file join $folder tables.rst]]
    list [regexp -all {\.\. list-table::} $text] \
        [regexp {0.42/80 um;.*0.42/40 um\.} $text] \
        [regexp {\* - 0.42/160\n     - 50.0\n     - 16.00\n     - 50.00\n     - 50.00} $text] \
        [regexp {\* - ss_low_r\n     - 0.00860\n     - 0.0124\n     - 0.174\n     - 0.0000652\n     - 0.0000932\n     - 0.00130} $text] \
        [regexp {\* - tt\n     - stays off\n     - 21.50} $text]
} -result {4 1 1 1 1}

test tables-missing {a folder without the zero probe's printout fails} -body {
    set folder [table_copy missing]
    file delete [file join $folder zero.txt]
    string match "*no signoff printout*zero.txt*" [refusal {startup_tables::run $folder [file join $folder limits.toml]}]
} -result 1

test tables-garbled {a printout with a failed run fails the tables} -body {
    set folder [table_copy garbled]
    set handle [open [file join $folder bare.txt] a]
    puts $handle "held_off ss_low_r temp=27.0 vdd=9.9: the post of bench held_off exited with 1"
    close $handle
    string match "*bare.txt: probes: held_off at ss_low_r*exited with 1" [refusal {startup_tables::run $folder [file join $folder limits.toml]}]
} -result 1

test tables-corner {a corner of the limits file that no run covers fails} -body {
    set folder [table_copy corner]
    set handle [open [file join $folder limits.toml] a]
    puts $handle "\n\[\[corner\]\]\nname = \"ff\"\nprocess = \"ff\""
    close $handle
    refusal {startup_tables::run $folder [file join $folder limits.toml]}
} -result {probes: 0 runs of startup_current at ff, temp=0.0 vdd=3.3, not one}

test tables-commit {a folder without its commit fails} -body {
    set folder [table_copy commit]
    file delete [file join $folder commit]
    string match "*no commit of the runs*" [refusal {startup_tables::run $folder [file join $folder limits.toml]}]
} -result 1

test corners-order {corners come in the order of the limits file, spec names left out} -body {
    startup_tables::corners [file join $tables limits.toml]
} -result {tt ss_low_r}

test digits-three {three significant digits without an exponent} -body {
    list [rst::digits 0.000065151] [rst::digits 378.04] [rst::digits 1877.5] [rst::digits 0]
} -result {0.0000652 378 1878 0}

# netlist variants

set cell_text ".subckt tcrs vp vn\nxm1 a b vn vn tcrs_m1\nxsu1 c c k1 vn tcrs_su\nxsu2 k1 k1 a vn tcrs_su\n.ends\n.subckt tcrs_su d g s b\nX1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=20.000\nX2 s s s b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=20.000\n.ends tcrs_su"

test variant-loaded {a 50 um diode is three devices of 16.667 um under one gate, with loads on a, c and k1} -body {
    set lines [netlists::variant $cell_text loaded_l50]
    list [lsearch -all -inline -glob $lines cload_*] [lsearch -all -inline -regexp $lines {^X1}]
} -result {{{cload_a a vn 200f} {cload_c c vn 200f} {cload_k1 k1 vn 200f}} {{X1 d g X1_2 b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=16.667} {X1s2 X1_2 g X1_3 b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=16.667} {X1s3 X1_3 g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=16.667}}}

test variant-loaded-series {a diode drawn as four devices in series is replaced whole by the lengthened chain} -body {
    set series [string map {"X1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=20.000" "X1 d g j1 b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=20.000\nX2 j1 g j2 b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=20.000\nX3 j2 g j3 b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=20.000\nX4 j3 g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=20.000" "X2 s s s b" "X5 s s s b"} $cell_text]
    set lines [netlists::variant $series stack_l100]
    lrange $lines [lsearch $lines ".subckt tcrs_su*"] end
} -result {{.subckt tcrs_su d g s b} {X1 d g X1_2 b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=20.000} {X1s2 X1_2 g X1_3 b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=20.000} {X1s3 X1_3 g X1_4 b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=20.000} {X1s4 X1_4 g X1_5 b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=20.000} {X1s5 X1_5 g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=20.000} {X5 s s s b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=20.000} {.ends tcrs_su}}

test variant-loaded-broken-chain {devices on the gate that do not run from d to s fail} -body {
    set broken [string map {"X1 d g s b" "X1 d g j1 b"} $cell_text]
    refusal {netlists::variant $broken stack_l40}
} -result {netlists: the start-up diode's devices on its gate do not form one chain from d to s}

test variant-bare {the bare cell has no stack and no load on the stack's inner node} -body {
    set lines [netlists::variant $cell_text bare]
    list [llength [lsearch -all -regexp $lines {^xsu}]] [lsearch -all -inline -glob $lines cload_*]
} -result {0 {{cload_a a vn 200f} {cload_c c vn 200f}}}

test variant-segments {each diode becomes two tcrs_su in series with both gates on its top, and the loads reach the new nodes} -body {
    set lines [netlists::variant $cell_text loaded_segments_2]
    list [lsearch -all -inline -regexp $lines {^xsu}] [lsearch -all -inline -glob $lines cload_*]
} -result {{{xsu1 c c xsu1_2 vn tcrs_su} {xsu1s2 xsu1_2 c k1 vn tcrs_su} {xsu2 k1 k1 xsu2_2 vn tcrs_su} {xsu2s2 xsu2_2 k1 a vn tcrs_su}} {{cload_a a vn 200f} {cload_c c vn 200f} {cload_xsu1_2 xsu1_2 vn 200f} {cload_k1 k1 vn 200f} {cload_xsu2_2 xsu2_2 vn 200f}}}

test variant-segments-diode {a start-up instance that is not a diode is not segmented} -body {
    refusal {netlists::variant [string map {"xsu1 c c k1" "xsu1 c a k1"} $cell_text] segments_2}
} -result {netlists: start-up instance xsu1 is not a diode of one cell}

test variant-no-stack {a cell without a stack fails} -body {
    refusal {netlists::variant [string map {xsu1 xno1 xsu2 xno2} $cell_text] bare}
} -result {netlists: the cell holds no start-up instance (xsu*)}

test variant-unknown {an unknown variant fails} -body {
    refusal {netlists::variant $cell_text loaded}
} -result {netlists: unknown variant 'loaded'}

# simulated against a second simulation

proc sim_point {config bench corner temp vdd {vars {}}} {
    set out [file join $::work sim_$bench]
    set command [list signoff sim $config $bench --corner $corner --at temp=$temp --at vdd=$vdd \
        --schematic --samples 0 -j 1 --out $out]
    foreach {name value} $vars {
        lappend command -D $name=$value
    }
    set here [pwd]
    cd $::root
    catch {exec {*}$command 2>@1} output
    cd $here
    return [list $out [probes::sim_records $output]]
}

if {[testConstraint tcrs_schematic]} {
    netlists::run $schematic [file join $work netlists] probe
    lassign [netlists::block [read_file $schematic] tcrs] before cell after
    write_text [file join $work netlists floating tcrs.spice] \
        [join [concat $before [netlists::loaded [netlists::without_stack $cell] k1] $after] \n]
}

# with the stack removed and its middle node left on a capacitor alone, the
# held operating point is singular and ngspice drops the holds
test held-off-floating {a netlist with a capacitor-only node fails the held-off run} -constraints tcrs_schematic -body {
    set out [file join $::work sim_held_off]
    set here [pwd]
    cd $::root
    set status [catch {exec signoff sim benches/characterise/variants.toml held_off -D variant=floating \
        -D netlists=[file join build test startup_probes netlists] --corner tt --at temp=0 --at vdd=3.3 \
        --schematic --samples 0 -j 1 --out $out 2>@1} output]
    cd $here
    list $status [regexp {held_off tt temp=0.0 vdd=3.3: the post of bench held_off exited with 1} $output] \
        [string match "probes: *" [string trim [read_file [file join $out spec held_off tt_temp_0.0_vdd_3.3 post.log]]]] \
        [string match "probes: held_off at tt, temp=0.0 vdd=3.3: *ngspice dropped the holds*" [refusal {probes::sim_records $output}]]
} -result {1 1 1 1}

# the core's own zero is where the whole cell rests, and at 0 V on node A
# M1 carries nothing, so M3's drain current is all that flows into node A
test zero-probe-second {at tt, 0 C the core has one zero, within 1 mV of the cell's node A, and M3 alone feeds node A at 0 V} -constraints tcrs_schematic -body {
    lassign [sim_point benches/characterise/zero_probe.toml zero_probe tt 0 3.3 \
        [list netlists [file join build test startup_probes netlists]]] out records
    set where {temp 0.0 vdd 3.3}
    set zeros [probes::figure $records zero_probe tt $where zeros]
    set offset [probes::figure $records zero_probe tt $where last_zero_offset_mv]
    set core [probes::figure $records zero_probe tt $where core_0v_na]
    set m3 [probes::figure $records zero_probe tt $where m3_0v_na]
    list $zeros [expr {abs($offset) < 1.0}] [expr {abs($core / $m3 - 1) < 0.01}] [expr {$core > 50}]
} -result {1 1 1 1}

# the stack alone between the started cell's node C and node A carries what
# the cell's stack does; its drain currents are compared, because the source
# current also holds the drains' junction leakage to the substrate
test residual-second {the started-state current at ff_high_r, 100 C, 5.0 V matches the stack alone between the same nodes within 2 %} -constraints tcrs_schematic -body {
    lassign [sim_point benches/characterise/tcrs.toml startup_current ff_high_r 100 5.0] out records
    set where {temp 100.0 vdd 5.0}
    set residual [probes::figure $records startup_current ff_high_r $where residual_5v0_na]
    set node_c [probes::figure $records startup_current ff_high_r $where node_c_5v0_v]
    set node_a [probes::figure $records startup_current ff_high_r $where node_a_5v0_v]
    lassign [netlists::block [read_file $schematic] tcrs_su] before stack after
    set deck [join [list "stack alone" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice ff" \
        {*}$stack \
        "Vc c 0 $node_c" "Va a 0 $node_a" \
        "Xsu1 c c k1 0 tcrs_su" "Xsu2 k1 k1 a 0 tcrs_su" \
        ".temp 100" ".options reltol=1e-5" \
        ".control" "set num_threads=1" "op" \
        "let alone = (@m.xsu1.x1.msky130_fd_pr__nfet_g5v0d10v5\[id\] + @m.xsu1.x6.msky130_fd_pr__nfet_g5v0d10v5\[id\]) * 1e9" \
        {echo "alone_na = $&alone"} ".endc" ".end"] \n]
    write_text [file join $::work alone alone.sp] $deck
    set here [pwd]
    cd [file join $::work alone]
    catch {exec ngspice -b alone.sp 2>@1} log
    cd $here
    if {![regexp -line {^alone_na = (\S+)$} $log -> alone] || ![slabias::finite $alone]} {
        error "no current from the stack alone:\n$log"
    }
    list [expr {abs($alone / $residual - 1) < 0.02}] [expr {$residual > 0}]
} -result {1 1}

cleanupTests
