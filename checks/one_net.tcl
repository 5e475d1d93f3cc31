# Stand-in for LVS of the cells that hold no device (guard rings and tap
# strips), which signoff's LVS cannot judge: each must extract to one net,
# named by its one port. Usage: tclsh checks/one_net.tcl EXTDIR CELL...
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require slabias

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh checks/one_net.tcl EXTDIR CELL..."
    exit 2
}
set failed 0
foreach cell [lrange $argv 1 end] {
    set status [catch {
        set params [slabias::cell_params $cell]
        if {[dict get $params generator] ni {guard_ring tap_strip}} {
            error "slabias: $cell is a [dict get $params generator], not a cell without devices"
        }
        set ext [slabias::read_ext [file join [lindex $argv 0] $cell.ext]]
        slabias::one_net $ext [lindex [dict get $params ports] 0]
    } result]
    if {$status} {
        set result [list fail $result]
    }
    lassign $result verdict detail
    if {$verdict eq "pass"} {
        puts "one_net $cell: pass, one net $detail"
    } else {
        puts "one_net $cell: FAIL, $detail"
        incr failed
    }
}
exit [expr {$failed > 0}]
