# worst error over the cells named on the command line, read from the deck's
# log in $SIGNOFF_DIR: "mirror" cells against their drawn ratio, "resistor"
# cells against their dict's value at $SIGNOFF_TEMP
# usage: tclsh benches/error_pct.tcl mirror|resistor CELL...
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require slabias

set status [catch {
    set cells [lassign $argv kind]
    set handle [open [file join $env(SIGNOFF_DIR) run.log] r]
    set log [read $handle]
    close $handle
    switch -- $kind {
        mirror {
            puts "ratio_error_pct = [slabias::ratio_error_pct [slabias::mirror_records $log] $cells]"
        }
        resistor {
            set records [slabias::bench_records $log resistor 1]
            puts "value_error_pct = [slabias::value_error_pct $records $cells $env(SIGNOFF_TEMP)]"
        }
        default {
            error "usage: tclsh benches/error_pct.tcl mirror|resistor CELL..."
        }
    }
} message]
if {$status} {
    puts stderr $message
    exit 1
}
