set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require slabias
source [file join $root benches characterise probe_figures.tcl]
source [file join $root benches rst.tcl]

namespace eval startup_tables {
    variable usage "usage: tclsh benches/characterise/startup_tables.tcl corners LIMITS.TOML\n\
        \ \ \ \ \ \ \ tclsh benches/characterise/startup_tables.tcl tables RUNS LIMITS.TOML"
    variable sizing_supply 3.3
    variable sizing_temp 0.0
    variable started_temp 100.0
    variable started_supplies {3v2 3.2 4v0 4.0 5v0 5.0}
    variable probe_temps {0.0 27.0 100.0}
    variable probe_supplies {3.3 5.0}
}

# corners in the order of the limits file
proc startup_tables::corners {limits} {
    set text [slabias::read_text $limits "limits file"]
    set corners {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*\]} $line]} {
            set inside [expr {$line eq {[[corner]]}}]
        } elseif {$inside && [regexp {^name\s*=\s*"([^"]+)"$} $line -> name]} {
            lappend corners $name
        }
    }
    if {[llength $corners] == 0} {
        error "startup tables: $limits names no corner"
    }
    return $corners
}

proc startup_tables::records {path} {
    if {[catch {probes::sim_records [slabias::read_text $path "signoff printout"]} message]} {
        error "startup tables: $path: $message"
    }
    return $message
}

# sizing runs, one printout a stack length
proc startup_tables::sizing {runs corners} {
    variable sizing_supply
    variable sizing_temp
    set where [dict create temp $sizing_temp vdd $sizing_supply]
    set variants {}
    foreach path [glob -nocomplain -directory $runs sizing_l*.txt] {
        if {![regexp {^sizing_l([0-9]+(?:\.[0-9]+)?)\.txt$} [file tail $path] -> length]} {
            error "startup tables: $path is not named for a stack length"
        }
        set records [records $path]
        set currents {}
        set settles {}
        foreach corner $corners {
            dict set currents $corner [probes::figure $records startup_current $corner $where injection_3v3_na]
            dict set settles $corner [probes::figure $records held_off $corner $where settle_us]
            if {![probes::figure $records held_off $corner $where started]} {
                dict set settles $corner 50
            }
        }
        lappend variants [list $length $currents $settles]
    }
    if {[llength $variants] == 0} {
        error "startup tables: $runs holds no sizing run"
    }
    set variants [lsort -real -index 0 $variants]
    set pick [probes::sizing_pick $variants]

    set rows {}
    foreach variant $variants {
        lassign $variant length currents settles
        set row [list "0.42/$length" [rst::digits [dict get $currents tt]]]
        foreach corner $corners {
            lappend row [format %.2f [dict get $settles $corner]]
        }
        lappend row [format %.2f [probes::worst [dict values $settles]]]
        lappend rows $row
    }
    set header [concat {{Diodes W/L (um)} {Stack current, tt (nA)}} $corners Worst]
    set table [rst::list_table "Held-off settle time (us) at 3.3 V and 0 C, 200 fF on node A, node C and k1" [linsert $rows 0 $header]]
    set note "The least stack that settles within $probes::settle_limit us at every corner has diodes of 0.42/[dict get $pick least] um;\
        the least stack with at least $probes::current_margin times its current at every corner has diodes of 0.42/[dict get $pick doubled] um."
    return "$table\n\n$note"
}

proc startup_tables::started {runs corners} {
    variable started_temp
    variable started_supplies
    set records [records [file join $runs started.txt]]
    set where [dict create temp $started_temp]
    set rows {}
    foreach corner $corners {
        set currents {}
        set shares {}
        foreach {label supply} $started_supplies {
            set residual [probes::figure $records startup_current $corner $where residual_${label}_na]
            set total [probes::figure $records startup_current $corner $where it_${label}_ua]
            lappend currents [rst::digits $residual]
            lappend shares [rst::digits [probes::share_pct $residual $total]]
        }
        lappend rows [concat [list $corner] $currents $shares]
    }
    set header {Corner {3.2 V (nA)} {4.0 V (nA)} {5.0 V (nA)} {3.2 V (% of I_t)} {4.0 V (% of I_t)} {5.0 V (% of I_t)}}
    return [rst::list_table "Started-state current of the start-up stack at 100 C" [linsert $rows 0 $header]]
}

proc startup_tables::zeros {runs corners} {
    variable probe_temps
    variable probe_supplies
    set records [records [file join $runs zero.txt]]
    set rows {}
    foreach corner $corners {
        set counts {}
        set currents {}
        foreach supply $probe_supplies {
            foreach temp $probe_temps {
                set where [dict create temp $temp vdd $supply]
                lappend counts [probes::figure $records zero_probe $corner $where zeros]
                if {$supply == [lindex $probe_supplies 0]} {
                    lappend currents [rst::digits [probes::figure $records zero_probe $corner $where core_0v_na]]
                }
            }
        }
        lappend rows [concat [list $corner] $counts $currents]
    }
    set header [list Corner]
    foreach supply $probe_supplies {
        foreach temp $probe_temps {
            lappend header "Zeros, [format %.1f $supply] V, [format %g $temp] C"
        }
    }
    foreach temp $probe_temps {
        lappend header "Into node A at 0 V, [format %.1f [lindex $probe_supplies 0]] V, [format %g $temp] C (nA)"
    }
    return [rst::list_table "Zeros of the current into node A, stack removed, node A forced from -0.2 V to 0.1 V past its started value" [linsert $rows 0 $header]]
}

proc startup_tables::bare {runs corners} {
    variable probe_temps
    variable probe_supplies
    set records [records [file join $runs bare.txt]]
    set rows {}
    foreach corner $corners {
        set row [list $corner]
        foreach supply $probe_supplies {
            foreach temp $probe_temps {
                set where [dict create temp $temp vdd $supply]
                set settle [probes::figure $records held_off $corner $where settle_us]
                set started [probes::figure $records held_off $corner $where started]
                lappend row [probes::settle_text $settle $started]
            }
        }
        lappend rows $row
    }
    set header [list Corner]
    foreach supply $probe_supplies {
        foreach temp $probe_temps {
            lappend header "[format %.1f $supply] V, [format %g $temp] C"
        }
    }
    return [rst::list_table "Held-off settle time (us) without the start-up stack, 200 fF on node A and node C" [linsert $rows 0 $header]]
}

proc startup_tables::run {runs limits} {
    set commit [string trim [slabias::read_text [file join $runs commit] "commit of the runs"]]
    if {$commit eq ""} {
        error "startup tables: [file join $runs commit] is empty"
    }
    set date [clock format [file mtime [file join $runs commit]] -format %Y-%m-%d -gmt 1]
    set corners [corners $limits]
    set sections {}
    foreach part {sizing started zeros bare} {
        lappend sections [$part $runs $corners]
    }
    set text "Run of make characterise-startup on commit $commit, $date.\n\n[join $sections \n\n]\n"
    set handle [open [file join $runs tables.rst] w]
    puts -nonewline $handle $text
    close $handle
    return [file join $runs tables.rst]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set status [catch {
        switch -- [lindex $argv 0] {
            corners {
                if {[llength $argv] != 2} {
                    error $startup_tables::usage
                }
                puts [join [startup_tables::corners [lindex $argv 1]] ,]
            }
            tables {
                if {[llength $argv] != 3} {
                    error $startup_tables::usage
                }
                puts "wrote [startup_tables::run {*}[lrange $argv 1 end]]"
            }
            default {
                error $startup_tables::usage
            }
        }
    } message]
    if {$status} {
        puts stderr $message
        exit 1
    }
}
