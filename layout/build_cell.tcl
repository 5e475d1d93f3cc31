set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
set status [catch {
    package require slabias
    # SLABIAS_BUILD and SLABIAS_DICT point a test at its own folder and dict
    set build [file join $root build]
    if {[info exists env(SLABIAS_BUILD)]} {
        set build $env(SLABIAS_BUILD)
    }
    set dict ""
    if {[info exists env(SLABIAS_DICT)]} {
        set dict $env(SLABIAS_DICT)
    }
    slabias::build_cell $env(SLABIAS_CELL) $build $dict
} message]
if {$status} {
    puts stderr "$message\n$::errorInfo"
    exit 1
}
quit -noprompt
