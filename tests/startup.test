source [file join [file dirname [info script]] common.tcl]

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

test remove-instances {the xsu instances and their continuation lines go, the rest stays} -body {
    without_startup [read_file [file join $cases startup with_startup.spice]]
} -result [read_file [file join $cases startup without_startup.spice]]

test remove-none {a netlist without start-up instances fails} -body {
    refusal {without_startup [read_file [file join $cases startup without_startup.spice]]}
} -result {startup: the netlist holds no start-up instance (xsu*)}

# held-off runs

proc held_off_output {variant corner temp {vdd ""}} {
    set command [list signoff sim $::config startup -D variant=$variant \
        --at temp=$temp --samples 0 -j 1 --out [file join build test startup signoff_$variant]]
    if {$corner ne ""} {
        lappend command --corner $corner
    }
    if {$vdd ne ""} {
        lappend command --at vdd=$vdd
    }
    set here [pwd]
    cd $::root
    catch {exec {*}$command 2>@1} output
    cd $here
    return $output
}

proc held_off {variant corner temp} {
    set output [held_off_output $variant $corner $temp]
    set figures {}
    foreach name {settle_us settle_held_us it_final_ua} {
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
    write_text [file join $work kept tcrs.spice] $netlist
    if {[catch {write_text [file join $work removed tcrs.spice] [without_startup $netlist]} message]} {
        puts "---- $message"
    }
}

test kept-starts {with its start-up the held-off run settles at tt, 27 C} -constraints tcrs_schematic -body {
    set figures [held_off kept tt 27]
    expr {[dict get $figures settle_held_us] < 50 && [dict get $figures it_final_ua] > $off_ua}
} -result 1

test removed-tt {without its start-up the held-off run stays off at tt, 27 C} -constraints tcrs_schematic -body {
    set figures [held_off removed tt 27]
    list [dict get $figures settle_held_us] [dict get $figures settle_us] [expr {[dict get $figures it_final_ua] < $off_ua}]
} -result {50 50 1}

test removed-ss-cold {without its start-up the held-off run stays off at ss, 0 C} -constraints tcrs_schematic -body {
    set figures [held_off removed ss 0]
    list [dict get $figures settle_held_us] [dict get $figures settle_us] [expr {[dict get $figures it_final_ua] < $off_ua}]
} -result {50 50 1}

# 3.8 V is the least the cell sees while off in the chain at 4.5 V, and 0 C is
# the coldest temperature
test kept-cold-low-every-corner {with its start-up the held-off run at 3.8 V, 0 C settles within 10 us at every corner} -constraints tcrs_schematic -body {
    set corners [spec_corners]
    list [llength $corners] [held_off_misses [held_off_table [held_off_output kept "" 0 3.8] $corners] 10]
} -result {9 {}}

cleanupTests
