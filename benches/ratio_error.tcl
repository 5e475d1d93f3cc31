# worst ratio error over the mirror cells named on the command line, read from
# the mirror lines of the deck's log in $SIGNOFF_DIR
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require slabias

set status [catch {
    set path [file join $env(SIGNOFF_DIR) run.log]
    set handle [open $path r]
    set log [read $handle]
    close $handle
    puts "ratio_error_pct = [slabias::ratio_error_pct [slabias::mirror_records $log] $argv]"
} message]
if {$status} {
    puts stderr $message
    exit 1
}
