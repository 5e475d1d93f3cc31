# usage: tclsh benches/error_pct.tcl mirror|resistor CELL...
# signoff runs it in the project with the deck's log in $SIGNOFF_DIR/run.log;
# mirrors are judged against the ratio their dicts draw, arrays against
# their dicts' values at $SIGNOFF_TEMP
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require slabias

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "error_pct: $name is not set"
    }
    return $::env($name)
}

set status [catch {
    set cells [lassign $argv kind]
    if {$kind ni {mirror resistor} || [llength $cells] == 0} {
        error "usage: tclsh benches/error_pct.tcl mirror|resistor CELL..."
    }
    set params {}
    foreach cell $cells {
        dict set params $cell [slabias::cell_params [file join $root cells] $cell]
    }
    set path [file join [setting SIGNOFF_DIR] run.log]
    set log [slabias::read_text $path "bench log"]

    if {$kind eq "mirror"} {
        puts "ratio_error_pct = [slabias::ratio_error_pct [slabias::mirror_records $log] $params]"
    } else {
        set temp [setting SIGNOFF_TEMP]
        set records [slabias::bench_records $log resistor 1]
        puts "value_error_pct = [slabias::value_error_pct $records $params $temp]"
    }
} message]
if {$status} {
    puts stderr $message
    exit 1
}
