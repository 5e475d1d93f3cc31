set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require slabias

proc judge {params path} {
    set cell [dict get $params name]
    if {![dict exists $params matched]} {
        error "slabias: cell $cell names no matched devices"
    }
    set result [slabias::centroid_check [slabias::read_ext $path] [dict get $params matched] \
        [list [dict get $params W] [dict get $params L]]]
    return [list [dict get $result verdict] [slabias::centroid_text $result]]
}

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh checks/centroid.tcl EXTDIR CELL..."
    exit 2
}
exit [expr {[slabias::check_extractions centroid [file join $root cells] [lindex $argv 0] [lrange $argv 1 end] judge] > 0}]
