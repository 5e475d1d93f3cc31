# usage: tclsh benches/tcrs.tcl temp|line|load|startup
# signoff runs it in the project after each run of the reference's bench,
# which leaves its waveform as BENCH.dat in $SIGNOFF_DIR
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require slabias

set columns {
    temp {temp-sweep i(vit)}
    line {v-sweep i(vit)}
    load {v-sweep i(vit)}
    startup {time i(vitr) i(vith)}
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

    set figures [slabias::${bench}_figures {*}[dict values $waveform]]
    dict for {name value} $figures {
        puts "$name = $value"
    }
} message]
if {$status} {
    puts stderr $message
    exit 1
}
