source [file join [file dirname [info script]] common.tcl]

set schematic [file join $root build spice tcrs.spice]
set config [file join tests cases startup startup.toml]
set work [file join $root build test startup]

testConstraint tcrsSchematic [file exists $schematic]
if {![testConstraint tcrsSchematic]} {
    puts "---- skipped: build/spice/tcrs.spice is absent, so the reference is not simulated without its start-up"
}

# the netlist without the instances named xsu*, with their continuation lines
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

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

test remove-instances {the xsu instances and their continuation lines go, the rest stays} -body {
    without_startup [read_text [file join $cases startup with_startup.spice]]
} -result [read_text [file join $cases startup without_startup.spice]]

test remove-none {a netlist without start-up instances fails} -body {
    refusal {without_startup [read_text [file join $cases startup without_startup.spice]]}
} -result {startup: the netlist holds no start-up instance (xsu*)}

# the held-off run of the start-up bench, with the start-up kept or removed

proc held_off {variant corner temp} {
    set command [list signoff sim $::config startup -D variant=$variant --corner $corner \
        --at temp=$temp --samples 0 -j 1 --out [file join build test startup signoff_$variant]]
    set here [pwd]
    cd $::root
    catch {exec {*}$command 2>@1} output
    cd $here
    set figures {}
    foreach name {settle_us settle_held_us it_final_ua} {
        if {![regexp "$name=(\[^,\\s\]+)" $output -> value]} {
            error "startup: no $name from signoff sim at $corner, $temp C:\n$output"
        }
        lappend figures $name $value
    }
    return $figures
}

if {[testConstraint tcrsSchematic]} {
    file delete -force $work
    set netlist [read_text $schematic]
    write_text [file join $work kept tcrs.spice] $netlist
    if {[catch {write_text [file join $work removed tcrs.spice] [without_startup $netlist]} message]} {
        puts "---- $message"
    }
}

test kept-starts {with its start-up the held-off run settles at tt, 27 C} -constraints tcrsSchematic -body {
    set figures [held_off kept tt 27]
    expr {[dict get $figures settle_held_us] < 50 && [dict get $figures it_final_ua] > 6}
} -result 1

test removed-tt {without its start-up the held-off run stays off at tt, 27 C} -constraints tcrsSchematic -body {
    set figures [held_off removed tt 27]
    list [dict get $figures settle_held_us] [dict get $figures settle_us] [expr {[dict get $figures it_final_ua] < 6}]
} -result {50 50 1}

test removed-ss-cold {without its start-up the held-off run stays off at ss, 0 C} -constraints tcrsSchematic -body {
    set figures [held_off removed ss 0]
    list [dict get $figures settle_held_us] [dict get $figures settle_us] [expr {[dict get $figures it_final_ua] < 6}]
} -result {50 50 1}

cleanupTests
