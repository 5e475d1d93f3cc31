source [file join [file dirname [info script]] common.tcl]
source [file join $root benches tcrs_figures.tcl]

set schematic [file join $root build spice tcrs.spice]
set config [file join tests cases startup startup.toml]
set work [file join $root build test startup]

# loop off below this
set off_ua 6

testConstraint tcrs_schematic [file exists $schematic]
if {![testConstraint tcrs_schematic]} {
    puts "---- skipped: build/spice/tcrs.spice is absent, so the reference is not simulated without its start-up"
}

proc without_startup {text} {
    set kept {}
    set removed 0
    set dropping 0
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            if {!$dropping} {
                lappend kept $line
            }
            continue
        }
        set dropping [string match -nocase xsu* [string trimleft $line]]
        if {$dropping} {
            incr removed
        } else {
            lappend kept $line
        }
    }
    if {$removed == 0} {
        error "startup: the netlist holds no start-up instance (xsu*)"
    }
    return [join $kept \n]
}

# a card placed last in the subcircuit tcrs
proc add_to_tcrs {lines card} {
    set top [lsearch -regexp -nocase $lines {^\.subckt\s+tcrs\s}]
    set ends [lsearch -regexp -nocase -start [expr {max($top, 0)}] $lines {^\.ends}]
    if {$top < 0 || $ends < 0} {
        error "startup: the netlist holds no subcircuit tcrs"
    }
    return [linsert $lines $ends $card]
}

# node C in two pieces joined by 50 ohm, as rc extraction leaves a net: the
# PMOS gates on c__1, and M4's drain, M2's drain and the stack's top on c
proc split_c {text} {
    set lines [split $text \n]
    set gate [lsearch -regexp -nocase $lines {^xm34\s}]
    set words [regexp -all -inline {\S+} [lindex $lines $gate]]
    if {$gate < 0 || [llength $words] != 8 || [lindex $words 3] ne "c"} {
        error "startup: the netlist holds no xm34 with its gate on node C"
    }
    lset words 3 c__1
    lset lines $gate [join $words]
    return [join [add_to_tcrs $lines "rc c c__1 50"] \n]
}

# the stack removed and its middle node left on a capacitor alone
proc capacitor_only {text} {
    return [join [add_to_tcrs [split [without_startup $text] \n] "ck1 k1 vn 2f"] \n]
}

# stand-in node capacitance to vn. A node that no element of tcrs names would
# sit on its capacitor alone and fail the held operating point
proc with_node_capacitance {text nodes farads} {
    set lines [split $text \n]
    set top [lsearch -regexp -nocase $lines {^\.subckt\s+tcrs\s}]
    set ends [lsearch -regexp -nocase -start [expr {max($top, 0)}] $lines {^\.ends}]
    if {$top < 0 || $ends < 0} {
        error "startup: the netlist holds no subcircuit tcrs"
    }
    set named {}
    foreach line [lrange $lines [expr {$top + 1}] [expr {$ends - 1}]] {
        if {[regexp -nocase {^[^*.+c]} $line]} {
            lappend named {*}[lrange [regexp -all -inline {\S+} $line] 1 end]
        }
    }
    foreach node $nodes {
        if {$node ni $named} {
            error "startup: no element of tcrs names node $node"
        }
        set lines [add_to_tcrs $lines "cstand_$node $node vn $farads"]
    }
    return [join $lines \n]
}

# the bench under uic
proc with_uic {text} {
    set lines [split $text \n]
    set runs [lsearch -all -regexp $lines {^tran\s}]
    if {[llength $runs] != 1} {
        error "startup: the bench holds [llength $runs] tran lines, not 1"
    }
    set run [lindex $runs 0]
    lset lines $run "[string trimright [lindex $lines $run]] uic"
    return [join $lines \n]
}

test remove-instances {the xsu instances and their continuation lines go, the rest stays} -body {
    without_startup [read_file [file join $cases startup with_startup.spice]]
} -result [read_file [file join $cases startup without_startup.spice]]

test remove-none {a netlist without start-up instances fails} -body {
    refusal {without_startup [read_file [file join $cases startup without_startup.spice]]}
} -result {startup: the netlist holds no start-up instance (xsu*)}

test split-gate {the PMOS gates move to c__1, joined to c by 50 ohm inside tcrs alone} -body {
    split_c [read_file [file join $cases startup reference.spice]]
} -result [read_file [file join $cases startup reference_split.spice]]

test split-no-gate {a netlist without xm34 fails} -body {
    refusal {split_c [read_file [file join $cases startup with_startup.spice]]}
} -result {startup: the netlist holds no xm34 with its gate on node C}

test split-no-top {a netlist without the subcircuit tcrs fails} -body {
    refusal {split_c [read_file [file join $cases startup other_top.spice]]}
} -result {startup: the netlist holds no subcircuit tcrs}

test capacitor-node {the stack goes and its middle node keeps a capacitor alone} -body {
    capacitor_only [read_file [file join $cases startup reference.spice]]
} -result [read_file [file join $cases startup reference_capacitor.spice]]

test stand-in-nodes {each named node takes its capacitor to vn inside tcrs alone} -body {
    with_node_capacitance [read_file [file join $cases startup reference.spice]] {a c k1} 200f
} -result [read_file [file join $cases startup reference_loaded.spice]]

test stand-in-no-path {a node on no element of tcrs fails, as does a node of another subcircuit} -body {
    set text [read_file [file join $cases startup reference.spice]]
    list [refusal {with_node_capacitance [without_startup $text] {a c k1} 200f}] \
        [refusal {with_node_capacitance $text {a d} 200f}]
} -result {{startup: no element of tcrs names node k1} {startup: no element of tcrs names node d}}

test stand-in-no-top {a netlist without the subcircuit tcrs fails} -body {
    refusal {with_node_capacitance [read_file [file join $cases startup other_top.spice]] {c} 200f}
} -result {startup: the netlist holds no subcircuit tcrs}

test uic-added {uic goes on the bench's transient} -body {
    with_uic ".ic v(xheld.a)=0\ntran 10n 50u 0 10n\nwrdata startup.dat i(vith)"
} -result ".ic v(xheld.a)=0\ntran 10n 50u 0 10n uic\nwrdata startup.dat i(vith)"

test uic-no-run {a bench without a transient fails} -body {
    refusal {with_uic ".ic v(xheld.a)=0\nop"}
} -result {startup: the bench holds 0 tran lines, not 1}

# held-off runs

proc held_off_output {variant corner temp {vdd ""} {deck ""}} {
    set command [list signoff sim $::config startup -D variant=$variant \
        --at temp=$temp --samples 0 -j 1 --out [file join build test startup signoff_$variant]]
    if {$corner ne ""} {
        lappend command --corner $corner
    }
    if {$vdd ne ""} {
        lappend command --at vdd=$vdd
    }
    if {$deck ne ""} {
        lappend command -D deck=build/test/startup/decks/$deck.sp
    }
    set here [pwd]
    cd $::root
    catch {exec {*}$command 2>@1} output
    cd $here
    return $output
}

proc held_off {variant corner temp {deck ""}} {
    set output [held_off_output $variant $corner $temp "" $deck]
    set figures {}
    foreach name {settle_us settle_held_us it_final_ua held_a0_v held_c0_v held_fallback} {
        if {![regexp "$name=(\[^,\\s\]+)" $output -> value]} {
            error "startup: no $name from signoff sim at $corner, $temp C:\n$output"
        }
        lappend figures $name $value
    }
    return $figures
}

proc spec_corners {} {
    set text [read_file [file join $::root signoff tcrs.limits.toml]]
    set names [regexp -all -inline -line {^name = "([^"]+)"\s*\n(?=process)} $text]
    set corners {}
    foreach {line name} $names {
        lappend corners $name
    }
    if {[llength $corners] == 0} {
        error "startup: no corner in signoff/tcrs.limits.toml"
    }
    return $corners
}

# corner to figures
proc held_off_table {output corners} {
    set table {}
    foreach corner $corners {
        if {![regexp -line "^startup [string map {. \\.} $corner] temp=\\S+ vdd=\\S+: (.*)\$" $output -> rest]} {
            error "startup: no line for corner $corner"
        }
        foreach name {settle_held_us it_final_ua} {
            if {![regexp "(?:^|\\s)$name=(\[^,\\s\]+)" $rest -> value] || ![slabias::finite $value]} {
                error "startup: no number $name for corner $corner"
            }
            dict set table $corner $name $value
        }
    }
    return $table
}

# late or off, slowest first
proc held_off_misses {table limit_us} {
    set misses {}
    dict for {corner figures} $table {
        set held [dict get $figures settle_held_us]
        if {$held > $limit_us || [dict get $figures it_final_ua] < $::off_ua} {
            lappend misses [list $corner $held]
        }
    }
    return [lsort -real -decreasing -index 1 $misses]
}

test table-read {each corner's figures are read from its own line} -body {
    held_off_table "startup b temp=0.0 vdd=3.8: settle_us=12, settle_held_us=2.5, it_final_ua=9.5
startup a temp=0.0 vdd=3.8: settle_us=16, settle_held_us=6.25, it_final_ua=10.5" {a b}
} -result {a {settle_held_us 6.25 it_final_ua 10.5} b {settle_held_us 2.5 it_final_ua 9.5}}

test table-missing {a corner without its line fails} -body {
    refusal {held_off_table "startup a temp=0.0 vdd=3.8: settle_held_us=6.25, it_final_ua=10.5" {a b}}
} -result {startup: no line for corner b}

test table-garbled {a figure that is not a number fails} -body {
    refusal {held_off_table "startup a temp=0.0 vdd=3.8: settle_held_us=nan, it_final_ua=10.5" {a}}
} -result {startup: no number settle_held_us for corner a}

test table-prefix {a corner whose name begins another's is read from its own line} -body {
    held_off_table "startup ss_low_r temp=0.0 vdd=3.8: settle_held_us=5, it_final_ua=13
startup ss temp=0.0 vdd=3.8: settle_held_us=4, it_final_ua=9" {ss}
} -result {ss {settle_held_us 4 it_final_ua 9}}

test misses-limit {a held-off settle just past 10 us is a miss, just within is not} -body {
    held_off_misses {a {settle_held_us 10.001 it_final_ua 10} b {settle_held_us 9.999 it_final_ua 10}} 10
} -result {{a 10.001}}

test misses-order {misses come slowest first whichever corner is listed first} -body {
    list [held_off_misses {a {settle_held_us 12 it_final_ua 10} b {settle_held_us 40 it_final_ua 10}} 10] \
        [held_off_misses {b {settle_held_us 40 it_final_ua 10} a {settle_held_us 12 it_final_ua 10}} 10]
} -result {{{b 40} {a 12}} {{b 40} {a 12}}}

test misses-off {a corner that settles in time but to the off state is a miss} -body {
    held_off_misses {a {settle_held_us 3 it_final_ua 5.9}} 10
} -result {{a 3}}

if {[testConstraint tcrs_schematic]} {
    file delete -force $work
    set netlist [read_file $schematic]
    set bench [read_file [file join $root benches startup.sp]]
    if {[catch {
        write_text [file join $work kept tcrs.spice] $netlist
        write_text [file join $work kept_loaded tcrs.spice] [with_node_capacitance $netlist {a c k1} 200f]
        write_text [file join $work removed tcrs.spice] [without_startup $netlist]
        write_text [file join $work split_kept tcrs.spice] [split_c $netlist]
        write_text [file join $work split_removed tcrs.spice] [split_c [without_startup $netlist]]
        write_text [file join $work capacitor tcrs.spice] [capacitor_only $netlist]
        write_text [file join $work decks uic.sp] [with_uic $bench]
    } message]} {
        puts "---- $message"
    }
}

# stays off: settle_held_us, settle_us, off, node A and node C at t = 0, fallback
proc stays_off {figures} {
    list [dict get $figures settle_held_us] [dict get $figures settle_us] \
        [expr {[dict get $figures it_final_ua] < $::off_ua}] \
        [dict get $figures held_a0_v] [dict get $figures held_c0_v] [dict get $figures held_fallback]
}

# the held-off current of a run folder's waveform, read as the reduction does
proc held_waveform {variant} {
    set found [glob -nocomplain [file join $::work signoff_$variant spec startup * startup.dat]]
    if {[llength $found] != 1} {
        error "startup: [llength $found] waveforms of $variant, not 1"
    }
    set waveform [slabias::read_waveform [lindex $found 0] {time i(vitr) i(vith) v(xheld.a) v(xheld.c)}]
    set times [dict get $waveform time]
    set held [dict get $waveform i(vith)]
    return [list [lindex $times 0] [expr {[tcrs::settle_time $times $held] * 1e6}] \
        [expr {[slabias::value_at $times $held $tcrs::settle_end] * 1e6}]]
}

# a node's voltage in the initial transient solution of a run folder's log
proc initial_voltage {variant node} {
    set found [glob -nocomplain [file join $::work signoff_$variant spec startup * run.log]]
    if {[llength $found] != 1} {
        error "startup: [llength $found] logs of $variant, not 1"
    }
    set text [read_file [lindex $found 0]]
    if {![regexp -line "^[string map {. \\.} $node]\\s+(\\S+)\\s*\$" $text -> value] || ![slabias::finite $value]} {
        error "startup: the log of $variant gives no voltage of $node"
    }
    return $value
}

test kept-starts {with its start-up the held-off run settles at tt, 27 C} -constraints tcrs_schematic -body {
    set figures [held_off kept tt 27]
    expr {[dict get $figures settle_held_us] < 50 && [dict get $figures it_final_ua] > $off_ua}
} -result 1

test removed-tt {without its start-up the held-off run stays off at tt, 27 C} -constraints tcrs_schematic -body {
    stays_off [held_off removed tt 27]
} -result {50 50 1 0 5 0}

test removed-tt-cold {without its start-up the held-off run stays off at tt, 0 C} -constraints tcrs_schematic -body {
    stays_off [held_off removed tt 0]
} -result {50 50 1 0 5 0}

test removed-ss-cold {without its start-up the held-off run stays off at ss, 0 C} -constraints tcrs_schematic -body {
    stays_off [held_off removed ss 0]
} -result {50 50 1 0 5 0}

# node C in two pieces. The bench holds node C by name alone, and the
# operating point carries the hold to the gate piece c__1 through the 50 ohm

test split-removed-tt-cold {with node C split and without its start-up the held-off run stays off at tt, 0 C} -constraints tcrs_schematic -body {
    set figures [stays_off [held_off split_removed tt 0]]
    lappend figures [initial_voltage split_removed xheld.c__1]
} -result {50 50 1 0 5 0 5}

test split-removed-ss-cold {with node C split and without its start-up the held-off run stays off at ss, 0 C} -constraints tcrs_schematic -body {
    set figures [stays_off [held_off split_removed ss 0]]
    lappend figures [initial_voltage split_removed xheld.c__1]
} -result {50 50 1 0 5 0 5}

test split-kept-starts {with node C split and its start-up kept the held-off run starts at tt and ss, 0 C} -constraints tcrs_schematic -body {
    lmap corner {tt ss} {
        set figures [held_off split_kept $corner 0]
        list [expr {[dict get $figures settle_us] < 15}] [dict get $figures held_a0_v] \
            [dict get $figures held_c0_v] [dict get $figures held_fallback]
    }
} -result {{1 0 5 0} {1 0 5 0}}

# the reason the bench runs without uic. Under uic the hold reaches only the
# named piece, the PMOS gates start at 0 V and the split loop starts without
# its stack, so the start-up fault would pass. The reduction refuses the run,
# because uic leaves no point at t = 0

test split-uic-starts {under uic the split core starts without its start-up at tt and ss, 0 C} -constraints tcrs_schematic -body {
    lmap corner {tt ss} {
        set output [held_off_output split_removed $corner 0 "" uic]
        lassign [held_waveform split_removed] first held_us final_ua
        set logs [glob [file join $::work signoff_split_removed spec startup * run.log]]
        list [regexp {0 lies outside the sweep from 1e-10} $output] [tcrs::op_fallback [lindex $logs 0]] \
            $first [expr {$held_us < 10}] [expr {$final_ua > $::off_ua}]
    }
} -result {{1 1 1e-10 1 1} {1 1 1e-10 1 1}}

# a node on a capacitor alone fails the operating point, and ngspice drops
# every hold for its transient operating point

test capacitor-only {a capacitor-only node gives 50 us through the log and the hold check} -constraints tcrs_schematic -body {
    set figures [held_off capacitor tt 27]
    list [dict get $figures settle_us] [dict get $figures held_fallback] \
        [expr {abs([dict get $figures held_a0_v]) > 0.01 || abs([dict get $figures held_c0_v] - 5.0) > 0.01}]
} -result {50 1 1}

# the start-up's sizing run. The cell sees 3.40 to 3.56 V while held off in
# the chain at 4.5 V, and 200 fF on node A, node C and the stack's middle node
# stand in for extraction until the layout gives its own
test kept-sizing-every-corner {with its start-up the held-off run at 3.3 V, 0 C and 200 fF per node settles within 10 us at every corner} -constraints tcrs_schematic -body {
    set corners [spec_corners]
    list [llength $corners] [held_off_misses [held_off_table [held_off_output kept_loaded "" 0 3.3] $corners] 10]
} -result {9 {}}

cleanupTests
