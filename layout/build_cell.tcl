set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
set status [catch {
    package require slabias
    slabias::build_cell $env(SLABIAS_CELL) [file join $root build]
} message]
if {$status} {
    puts stderr "$message\n$::errorInfo"
    exit 1
}
quit -noprompt
