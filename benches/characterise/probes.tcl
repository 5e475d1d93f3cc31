set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require slabias
source [file join $root benches characterise probe_figures.tcl]

namespace eval probes {
    variable columns {
        held_off {time i(vit) v(xdut.a) v(xdut.c) v(vdd)}
        zero_probe {v-sweep core}
    }
}

proc probes::log_value {log name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $log -> value] || ![slabias::finite $value]} {
        error "probes: the run's log holds no number $name"
    }
    return $value
}

proc probes::figures {bench folder} {
    variable columns
    if {![dict exists $columns $bench]} {
        error "usage: tclsh benches/characterise/probes.tcl held_off|zero_probe"
    }
    set waveform [slabias::read_waveform [file join $folder $bench.dat] [dict get $columns $bench]]
    set log [slabias::read_text [file join $folder run.log] "ngspice log"]
    if {$bench eq "held_off"} {
        return [held_off_figures {*}[dict values $waveform] $log]
    }
    return [zero_figures {*}[dict values $waveform] [log_value $log node_a_started_v]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set status [catch {
        if {[llength $argv] != 1} {
            error "usage: tclsh benches/characterise/probes.tcl held_off|zero_probe"
        }
        if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
            error "probes: SIGNOFF_DIR is not set"
        }
        foreach {name value} [probes::figures [lindex $argv 0] $env(SIGNOFF_DIR)] {
            puts "$name = $value"
        }
    } message]
    if {$status} {
        puts stderr $message
        exit 1
    }
}
