set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require slabias

namespace eval netlists {
    variable usage "usage: tclsh benches/characterise/netlists.tcl NETLIST FOLDER VARIANT...\n\
        VARIANT is loaded_lLENGTH (the stack's diodes LENGTH um long, with stand-in loads),\n\
        stack_lLENGTH (the same without the loads),\n\
        segments_COUNT or loaded_segments_COUNT (each diode as COUNT tcrs_su in series under one gate),\n\
        bare (no stack, with the loads on node A and node C) or probe (the cell and a copy without its stack, node A a port)"

    # stands in for extraction on node A, node C and the stack's inner nodes
    variable load 200f

    variable longest 20.0
}

# lines of one subcircuit, continuation lines joined
proc netlists::block {text name} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set start -1
    set index 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq ".subckt" && [lindex $fields 1] eq $name} {
            if {$start >= 0} {
                error "netlists: subcircuit $name is defined twice"
            }
            set start $index
        }
        incr index
    }
    if {$start < 0} {
        error "netlists: no subcircuit $name"
    }
    for {set end $start} {$end < [llength $lines]} {incr end} {
        if {[string match -nocase .ends* [string trim [lindex $lines $end]]]} {
            return [list [lrange $lines 0 $start-1] [lrange $lines $start $end] [lrange $lines $end+1 end]]
        }
    }
    error "netlists: subcircuit $name has no .ends"
}

proc netlists::stack_lines {body} {
    set stack [lsearch -all -inline -regexp $body {^\s*[xX][sS][uU]\S*\s}]
    if {[llength $stack] == 0} {
        error "netlists: the cell holds no start-up instance (xsu*)"
    }
    return $stack
}

proc netlists::without_stack {body} {
    stack_lines $body
    return [lsearch -all -inline -not -regexp $body {^\s*[xX][sS][uU]\S*\s}]
}

# every net of the stack that is not a port of the cell nor node A or C
proc netlists::inner_nets {body} {
    set ports [lrange [regexp -all -inline {\S+} [lindex $body 0]] 2 end]
    set inner {}
    foreach line [stack_lines $body] {
        foreach net [lrange [regexp -all -inline {\S+} $line] 1 end-1] {
            if {$net ni $ports && $net ni {a c} && $net ni $inner} {
                lappend inner $net
            }
        }
    }
    return $inner
}

proc netlists::loaded {body inner} {
    variable load
    set ground [lindex [regexp -all -inline {\S+} [lindex $body 0]] 3]
    set loads {}
    foreach net [concat a c $inner] {
        lappend loads "cload_$net $net $ground $load"
    }
    return [concat [lrange $body 0 end-1] $loads [lrange $body end end]]
}

# the models are binned to a length of at most 20 um, so a longer diode is
# drawn as devices in series under one gate; the cell's own chain on the
# gate, one device or several, is replaced whole and the dummies keep
# their length
proc netlists::lengthened {body length} {
    variable longest
    set count [expr {int(ceil($length / $longest - 1e-9))}]
    set each [format %.3f [expr {$length / double($count)}]]
    set chain {}
    set at -1
    set result {}
    foreach line $body {
        set fields [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $fields 0]] || [lindex $fields 2] ne "g"} {
            lappend result $line
            continue
        }
        if {![regexp -nocase {(\s)l=\S+} $line]} {
            error "netlists: the start-up diode's device [lindex $fields 0] has no length"
        }
        if {$at < 0} {
            set at [llength $result]
        }
        lappend chain $fields
    }

    # the chain must run from d to s through inner nets of its own
    set net d
    foreach fields $chain {
        if {[lindex $fields 1] ne $net} {
            error "netlists: the start-up diode's devices on its gate do not form one chain from d to s"
        }
        set net [lindex $fields 3]
    }
    if {[llength $chain] == 0 || $net ne "s"} {
        error "netlists: the start-up diode's devices on its gate do not form one chain from d to s"
    }

    lassign [lindex $chain 0] name drain gate source bulk
    set rest [regsub -nocase {(\s)l=\S+} [join [lrange [lindex $chain 0] 5 end]] "\\1l=$each"]
    set devices {}
    for {set index 1} {$index <= $count} {incr index} {
        set top [expr {$index == 1 ? "d" : "${name}_$index"}]
        set bottom [expr {$index == $count ? "s" : "${name}_[expr {$index + 1}]"}]
        set device [expr {$index == 1 ? $name : "${name}s$index"}]
        lappend devices "$device $top $gate $bottom $bulk $rest"
    }
    return [linsert $result $at {*}$devices]
}

# each diode of the stack as COUNT instances in series, every gate on the
# diode's top, as the schematic would draw a longer diode from tcrs_su
proc netlists::segmented {body count} {
    set result {}
    set found 0
    foreach line $body {
        set fields [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^xsu} [lindex $fields 0]]} {
            lappend result $line
            continue
        }
        lassign $fields name drain gate source bulk cell
        if {$drain ne $gate || [llength $fields] != 6} {
            error "netlists: start-up instance $name is not a diode of one cell"
        }
        incr found
        for {set index 1} {$index <= $count} {incr index} {
            set top [expr {$index == 1 ? $drain : "${name}_$index"}]
            set bottom [expr {$index == $count ? $source : "${name}_[expr {$index + 1}]"}]
            set instance [expr {$index == 1 ? $name : "${name}s$index"}]
            lappend result "$instance $top $gate $bottom $bulk $cell"
        }
    }
    if {$found == 0} {
        error "netlists: the cell holds no start-up instance (xsu*)"
    }
    return $result
}

proc netlists::variant {text name} {
    lassign [block $text tcrs] before cell after
    if {[regexp {^loaded_l([0-9]+(?:\.[0-9]+)?)$} $name -> length]} {
        lassign [block [join [concat $before [loaded $cell [inner_nets $cell]] $after] \n] tcrs_su] before diode after
        return [concat $before [lengthened $diode $length] $after]
    }
    if {[regexp {^stack_l([0-9]+(?:\.[0-9]+)?)$} $name -> length]} {
        lassign [block $text tcrs_su] before diode after
        return [concat $before [lengthened $diode $length] $after]
    }
    if {[regexp {^loaded_stack_l([0-9]+(?:\.[0-9]+)?)$} $name -> length]} {
        return [variant $text loaded_l$length]
    }
    if {[regexp {^(loaded_)?segments_([0-9]+)$} $name -> loads count] && $count >= 1} {
        set cell [segmented $cell $count]
        if {$loads ne ""} {
            set cell [loaded $cell [inner_nets $cell]]
        }
        return [concat $before $cell $after]
    }
    switch -- $name {
        bare {
            return [concat $before [loaded [without_stack $cell] {}] $after]
        }
        probe {
            set copy [without_stack $cell]
            lset copy 0 [regsub {^(\s*\S+\s+)tcrs(\s)} [lindex $copy 0] {\1tcrs_bare\2}]
            lset copy 0 "[lindex $copy 0] a"
            return [concat $before $cell $copy $after]
        }
    }
    error "netlists: unknown variant '$name'"
}

proc netlists::run {netlist folder names} {
    set text [slabias::read_text $netlist netlist]
    foreach name $names {
        set lines [variant $text $name]
        file mkdir [file join $folder $name]
        set handle [open [file join $folder $name tcrs.spice] w]
        puts -nonewline $handle [join $lines \n]
        close $handle
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr $netlists::usage
        exit 2
    }
    if {[catch {netlists::run [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} message]} {
        puts stderr $message
        exit 1
    }
}
