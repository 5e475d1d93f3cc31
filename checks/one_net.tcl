set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require slabias

# stands in for LVS, which signoff refuses on a cell without devices
proc judge {params path} {
    set cell [dict get $params name]
    if {[slabias::family [dict get $params generator]] ni {ring tap}} {
        error "slabias: $cell is a [dict get $params generator], not a cell without devices"
    }
    lassign [slabias::one_net [slabias::read_ext $path] [lindex [dict get $params ports] 0]] verdict detail
    if {$verdict eq "pass"} {
        return [list pass "one net $detail"]
    }
    return [list fail $detail]
}

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh checks/one_net.tcl EXTDIR CELL..."
    exit 2
}
exit [expr {[slabias::check_extractions one_net [file join $root cells] [lindex $argv 0] [lrange $argv 1 end] judge] > 0}]
