set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require slabias
source [file join $root benches tcrs_figures.tcl]

set columns {
    temp {temp-sweep i(vit)}
    line {v-sweep i(vit)}
    load {v-sweep i(vit)}
    startup {time i(vitr) i(vith) v(xheld.a) v(xheld.c)}
}

set status [catch {
    set bench [lindex $argv 0]
    if {[llength $argv] != 1 || ![dict exists $columns $bench]} {
        error "usage: tclsh benches/tcrs.tcl temp|line|load|startup"
    }
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        error "tcrs: SIGNOFF_DIR is not set"
    }
    set path [file join $env(SIGNOFF_DIR) $bench.dat]
    set waveform [slabias::read_waveform $path [dict get $columns $bench]]

    set arguments [dict values $waveform]
    if {$bench eq "startup"} {
        if {![info exists env(SIGNOFF_VDD)]} {
            error "tcrs: SIGNOFF_VDD is not set"
        }
        if {![slabias::finite $env(SIGNOFF_VDD)]} {
            error "tcrs: SIGNOFF_VDD is '$env(SIGNOFF_VDD)', not a number"
        }
        lappend arguments $env(SIGNOFF_VDD) [tcrs::op_fallback [file join $env(SIGNOFF_DIR) run.log]]
    }
    set figures [tcrs::${bench}_figures {*}$arguments]
    dict for {name value} $figures {
        puts "$name = $value"
    }
} message]
if {$status} {
    puts stderr $message
    exit 1
}
