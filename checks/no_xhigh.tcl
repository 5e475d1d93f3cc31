set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require slabias

proc read_netlist {path} {
    return [parse_netlist [slabias::read_text $path netlist] $path]
}

# ngspice ends a line at ';', '//', or a '$' that opens the line or follows a
# blank or comma. ngspice 45 cuts these inside braces too and fails on them
# inside quotes, so both are refused as an open expression
proc strip_comment {line} {
    if {[regexp -indices {;|//|(?:^|[ \t,])\$} $line match]} {
        set line [string range $line 0 [expr {[lindex $match 0] - 1}]]
    }
    return [string trim $line]
}

# words, quoted parts as 0
proc statement_words {text} {
    regsub -all {'[^']*'|"[^"]*"} $text 0 flat
    while {[regsub -all {\{[^{}]*\}} $flat 0 flat]} {}
    if {[regexp {[{}'"]} $flat]} {
        error "unclosed brace or quote"
    }
    regsub -all {\s*=\s*} $flat = flat
    return [regexp -all -inline {\S+} $flat]
}

proc is_value {word} {
    return [regexp {^[-+]?\.?[0-9]} $word]
}

# target, empty for a source
proc instance_target {words} {
    set name [lindex $words 0]
    set positional [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
    switch -- [string index $name 0] {
        x {
            set positional [lsearch -all -inline -not -exact $positional params:]
            if {[llength $positional] < 2} {
                error "instance $name names no subcircuit"
            }
            return [lindex $positional end]
        }
        m {
            set nodes 4
        }
        d - r - c - l {
            set nodes 2
        }
        v - i - e - f - g - h - b - k {
            return {}
        }
        default {
            error "the check does not read an element of this kind"
        }
    }

    if {[llength $positional] < $nodes} {
        error "$name has too few nodes"
    }
    set models {}
    foreach word [lrange $positional $nodes end] {
        if {[regexp {^[a-z_]} $word] && $word ne "off"} {
            lappend models $word
        } elseif {![is_value $word] && $word ne "off"} {
            error "$name holds the word $word"
        }
    }
    if {[llength $models] > 1} {
        error "$name names more than one model"
    }
    if {[llength $models] == 0 && [string index $name 0] in {m d}} {
        error "$name names no model"
    }
    return [lindex $models 0]
}

# {name target line} by subcircuit
proc parse_netlist {text where} {
    set statements {}
    set number 0
    foreach line [split [string tolower $text] \n] {
        incr number
        set line [string trim $line]
        if {[string match {\**} $line]} continue
        set line [strip_comment $line]
        if {$line eq ""} continue
        if {[regexp {[^\x20-\x7e\t]} $line]} {
            error "$where line $number: bytes that are not SPICE text"
        }
        if {[string match +* $line]} {
            if {[llength $statements] == 0} {
                error "$where line $number: a continuation line opens the file"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
        } else {
            lappend statements [list $number $line]
        }
    }

    set subckts [dict create]
    set current {}
    foreach statement $statements {
        lassign $statement number text
        if {[catch {statement_words $text} words]} {
            error "$where line $number: $words in \"$text\""
        }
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
            .include - .inc - .lib {
                error "$where line $number: $key brings in text that the check does not read"
            }
            .* {}
            default {
                if {![regexp {^[a-z]} $key]} {
                    error "$where line $number: cannot read \"$text\""
                }
                if {$current eq ""} continue
                if {[catch {instance_target $words} target]} {
                    error "$where line $number: $target in \"$text\""
                }
                if {$target ne ""} {
                    dict lappend subckts $current [list $key $target $number]
                }
            }
        }
    }
    if {$current ne ""} {
        error "$where: .subckt $current has no .ends"
    }
    return $subckts
}

# only the tt section is read, because the corner and mismatch sections
# define the same devices and each takes 0.1 s
proc kit_devices {pdk_root} {
    set library [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
    if {[info exists ::kit_cache($library)]} {
        return $::kit_cache($library)
    }
    if {![file isfile $library]} {
        error "PDK_ROOT=$pdk_root holds no sky130A/libs.tech/combined/sky130.lib.spice"
    }

    set devices [dict create subckt {} model {}]
    set depth 0
    read_kit_file $library tt devices depth
    if {[dict size [dict get $devices subckt]] == 0} {
        error "section tt of $library defines no device"
    }
    set ::kit_cache($library) $devices
    return $devices
}

# top-level device names
proc read_kit_file {path section devices_name depth_name} {
    upvar 1 $devices_name devices $depth_name depth
    set text [string tolower [slabias::read_text $path "kit library"]]
    set folder [file dirname $path]
    set inside [expr {$section eq ""}]
    set pattern {^[ \t]*(\.subckt|\.ends|\.model|\.include|\.inc|\.lib|\.endl)\M.*$}

    foreach {line key} [regexp -all -inline -line $pattern $text] {
        set words [lrange [regexp -all -inline {[^\s"']+} [strip_comment $line]] 1 end]
        if {!$inside} {
            set inside [expr {$key eq ".lib" && $words eq [list $section]}]
            continue
        }
        switch -- $key {
            .endl {
                if {$section ne ""} return
            }
            .subckt {
                if {$depth == 0} {
                    dict set devices subckt [lindex $words 0] {}
                }
                incr depth
            }
            .ends {
                incr depth -1
            }
            .model {
                # binned models (name.0, name.1) are placed by the bare name
                if {$depth == 0} {
                    regsub {\.[0-9]+$} [lindex $words 0] {} name
                    dict set devices model $name {}
                }
            }
            .include - .inc {
                read_kit_file [file join $folder [lindex $words 0]] {} devices depth
            }
            .lib {
                if {[llength $words] == 2} {
                    read_kit_file [file join $folder [lindex $words 0]] [lindex $words 1] devices depth
                }
            }
        }
    }

    if {$section ne ""} {
        if {$inside} {
            error "section $section of $path has no .endl"
        }
        error "$path has no section $section"
    }
}

proc is_xhigh {model} {
    return [regexp {^sky130_fd_pr__res_xhigh_po(_.*)?$} $model]
}

# {path model} pairs
proc xhigh_paths {subckts kit cell where {prefix {}} {stack {}}} {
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
        lassign $instance name target number
        set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]
        if {[is_xhigh $target]} {
            lappend found [list $path $target]
        } elseif {![string match x* $name]} {
            if {![dict exists $kit model $target]} {
                error "$path at line $number of $where names the model $target, which the kit does not provide"
            }
        } elseif {[dict exists $subckts $target]} {
            lappend found {*}[xhigh_paths $subckts $kit $target $where $path $stack]
        } elseif {![dict exists $kit subckt $target]} {
            error "$path places $target, which $where does not define and the kit does not provide"
        }
    }
    return $found
}

# verdict line and pass flag
proc no_xhigh {path cell} {
    set failed [catch {
        set subckts [read_netlist $path]
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            error "PDK_ROOT is not set, so the kit's devices are unknown"
        }
        xhigh_paths $subckts [kit_devices $::env(PDK_ROOT)] $cell $path
    } found]
    if {$failed} {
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
