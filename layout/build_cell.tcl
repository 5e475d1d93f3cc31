set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
set status [catch {
    if {[tech name] ne "sky130A"} {
        error "Magic runs the tech [tech name], not sky130A, so PDK_ROOT does not name the kit's folder"
    }
    if {![info exists env(SLABIAS_CELL)] || $env(SLABIAS_CELL) eq ""} {
        error "build_cell: SLABIAS_CELL is not set"
    }
    package require slabias
    set build [file join $root build]
    if {[info exists env(SLABIAS_BUILD)]} {
        set build $env(SLABIAS_BUILD)
    }
    set dict ""
    if {[info exists env(SLABIAS_DICT)]} {
        set dict $env(SLABIAS_DICT)
    }
    slabias::build_cell $env(SLABIAS_CELL) [file join $root cells] $build $dict
} message]

if {$status} {
    puts stderr $::errorInfo
    puts stderr "error: $message"
    exit 1
}
quit -noprompt
