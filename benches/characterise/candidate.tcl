set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require slabias

namespace eval candidate {
    variable usage "usage: tclsh benches/characterise/candidate.tcl NETLIST FOLDER OUT"
}

# {name text} of every subcircuit, in order
proc candidate::subcircuits {text path} {
    set blocks {}
    set name ""
    set block {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> next]} {
            if {$name ne ""} {
                error "candidate: $path opens $next at line $number inside $name"
            }
            set name $next
            set block [lrange $block end end]
            if {![string match {\**} [lindex $block 0]]} {
                set block {}
            }
        }
        lappend block $line
        if {[regexp -nocase {^\s*\.ends\M} $line]} {
            if {$name eq ""} {
                error "candidate: $path closes a subcircuit at line $number that it never opened"
            }
            if {[dict exists $blocks $name]} {
                error "candidate: $path holds the subcircuit $name twice"
            }
            dict set blocks $name [join $block \n]
            set name ""
            set block {}
        }
    }
    if {$name ne ""} {
        error "candidate: $path never closes the subcircuit $name"
    }
    if {[dict size $blocks] == 0} {
        error "candidate: $path holds no subcircuit"
    }
    return $blocks
}

# NAME.dict is written by the cell generator, and NAME.spice is taken as it
# stands; either replaces the subcircuit NAME or adds it
proc candidate::replacements {folder} {
    set blocks {}
    set paths [lsort [glob -nocomplain -directory $folder *.dict *.spice]]
    if {[llength $paths] == 0} {
        error "candidate: $folder holds no .dict or .spice file"
    }
    foreach path $paths {
        set name [file rootname [file tail $path]]
        if {[dict exists $blocks $name]} {
            error "candidate: $folder gives $name both as a dict and as a netlist"
        }
        if {[file extension $path] eq ".dict"} {
            dict set blocks $name [slabias::netlist [slabias::read_dict $path]]
            continue
        }
        set found [subcircuits [slabias::read_text $path "candidate netlist"] $path]
        if {[dict keys $found] ne [list $name]} {
            error "candidate: $path must hold the one subcircuit $name, not [join [dict keys $found] {, }]"
        }
        dict set blocks $name [dict get $found $name]
    }
    return $blocks
}

proc candidate::write {netlist folder out} {
    set blocks [subcircuits [slabias::read_text $netlist "netlist"] $netlist]
    set blocks [dict merge $blocks [replacements $folder]]
    set handle [open $out w]
    puts $handle [join [dict values $blocks] \n]
    close $handle
}

if {[info script] eq $::argv0} {
    if {[llength $::argv] != 3} {
        puts stderr $candidate::usage
        exit 1
    }
    if {[catch {candidate::write {*}$::argv} message]} {
        puts stderr $message
        exit 1
    }
}
