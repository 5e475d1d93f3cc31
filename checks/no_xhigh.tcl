# usage: tclsh checks/no_xhigh.tcl NETLIST CELL
# no res_xhigh_po of any width may sit anywhere under the reference; tests
# source this file for its procedures

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require slabias

proc read_netlist {path} {
    return [parse_netlist [slabias::read_text $path netlist] $path]
}

# dict of each subcircuit's instances, each as {name target}: an X line's
# subcircuit, or the kit model named on any other element line
proc parse_netlist {text where} {
    set statements {}
    foreach line [split [string tolower $text] \n] {
        regsub {;.*} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} continue
        if {[string match +* $line]} {
            if {[llength $statements] == 0} {
                error "$where: a continuation line opens the file"
            }
            lset statements end "[lindex $statements end] [string range $line 1 end]"
        } else {
            lappend statements $line
        }
    }

    set subckts [dict create]
    set current {}
    foreach statement $statements {
        # expressions may hold spaces, and a parameter may be spaced about its =
        regsub -all {\{[^{}]*\}|'[^']*'} $statement 0 statement
        regsub -all {\s*=\s*} $statement = statement
        set words [regexp -all -inline {\S+} $statement]
        set key [lindex $words 0]
        switch -glob -- $key {
            .subckt {
                if {$current ne ""} {
                    error "$where: .subckt [lindex $words 1] opens inside $current"
                }
                set current [lindex $words 1]
                if {$current eq ""} {
                    error "$where: a .subckt line without a name"
                }
                # a subcircuit defined twice is judged on both definitions
                if {![dict exists $subckts $current]} {
                    dict set subckts $current {}
                }
            }
            .ends {
                if {$current eq ""} {
                    error "$where: .ends outside a subcircuit"
                }
                set current {}
            }
            .* {}
            x* {
                if {$current eq ""} continue
                set targets [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
                set targets [lsearch -all -inline -not -exact $targets params:]
                if {[llength $targets] < 2} {
                    error "$where: instance $key in $current names no subcircuit"
                }
                dict lappend subckts $current [list $key [lindex $targets end]]
            }
            default {
                if {$current eq ""} continue
                set model [lsearch -inline -glob [lrange $words 1 end] sky130_fd_pr__*]
                if {$model ne ""} {
                    dict lappend subckts $current [list $key $model]
                }
            }
        }
    }
    if {$current ne ""} {
        error "$where: .subckt $current has no .ends"
    }
    return $subckts
}

proc is_xhigh {model} {
    return [regexp {^sky130_fd_pr__res_xhigh_po(_.*)?$} $model]
}

# {path model} of every res_xhigh_po under cell, paths as ngspice names them
proc xhigh_paths {subckts cell where {prefix {}} {stack {}}} {
    set cell [string tolower $cell]
    if {![dict exists $subckts $cell]} {
        error "no .subckt $cell in $where"
    }
    if {$cell in $stack} {
        error "subcircuit $cell instantiates itself"
    }
    lappend stack $cell
    set found {}
    foreach instance [dict get $subckts $cell] {
        lassign $instance name target
        set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]
        if {[is_xhigh $target]} {
            lappend found [list $path $target]
        } elseif {[dict exists $subckts $target]} {
            lappend found {*}[xhigh_paths $subckts $target $where $path $stack]
        } elseif {![string match sky130_fd_pr__* $target]} {
            error "$path places $target, which $where does not define and the kit does not provide"
        }
    }
    return $found
}

# verdict line of the check, and whether it passed
proc no_xhigh {path cell} {
    if {[catch {xhigh_paths [read_netlist $path] $cell $path} found]} {
        return [list "no_xhigh $cell: FAIL, $found" 0]
    }
    if {[llength $found] == 0} {
        return [list "no_xhigh $cell: pass" 1]
    }
    set names [lmap hit $found {format "%s (%s)" {*}$hit}]
    return [list "no_xhigh $cell: FAIL, [join $names {, }]" 0]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh checks/no_xhigh.tcl NETLIST CELL"
        exit 2
    }
    lassign [no_xhigh {*}$argv] line passed
    puts $line
    exit [expr {!$passed}]
}
