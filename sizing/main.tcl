source [file join [file dirname [file normalize [info script]]] sizing.tcl]

proc usage {} {
    puts stderr [join {
        "usage: tclsh sizing/main.tcl reference FOLDER | case NAME FOLDER | check NAME FOLDER | report FOLDER \[DOC\]"
        "  reference FOLDER     coefficients, relation (16) and the slope check"
        "  case NAME FOLDER     one case of the study into FOLDER/NAME.result, and its verdict, pass when it"
        "                       has a design whose variation is below its plain mirror's"
        "  check NAME FOLDER    the same, exiting 1 when the verdict is FAIL"
        "  report FOLDER \[DOC\]  the study's table from every case's result, also written into DOC between"
        "                       its markers"
    } \n]
    exit 2
}

set status [catch {
    switch -- [lindex $argv 0] {
        reference {
            if {[llength $argv] != 2} usage
            exit [sizing::reference [file normalize [lindex $argv 1]]]
        }
        case - check {
            if {[llength $argv] != 3} usage
            set lines [sizing::study_case [lindex $argv 1] [file normalize [lindex $argv 2]]]
            puts [join $lines \n]
            if {[lindex $argv 0] eq "check" && ![string match "sizing case *: pass*" [lindex $lines end]]} {
                exit 1
            }
        }
        report {
            if {[llength $argv] ni {2 3}} usage
            set document [expr {[llength $argv] == 3 ? [file normalize [lindex $argv 2]] : ""}]
            exit [sizing::study_report [file normalize [lindex $argv 1]] $document]
        }
        default usage
    }
} message options]
if {$status == 1} {
    puts stderr "sizing: stopped: $message"
    exit 1
}
