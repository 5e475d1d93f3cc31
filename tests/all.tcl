set here [file dirname [file normalize [info script]]]

# listed misses
set misses {}
if {[file exists [file join $here misses]]} {
    set handle [open [file join $here misses] r]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        lappend misses [lindex $line 0]
    }
    close $handle
}

set passed 0
set failed 0
set skipped 0
set missed {}
set failures {}
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    catch {exec [info nameofexecutable] $file -verbose pe 2>@1} output
    set cases 0
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> test]} {
            incr passed
            incr cases
        } elseif {[regexp {^==== (\S+) FAILED} $line -> test]} {
            incr cases
            if {$test in $misses} {
                lappend missed $test
            } else {
                incr failed
                lappend failures "$name $test"
            }
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> test]} {
            incr skipped
            incr cases
        }
    }
    # crashed or empty files fail
    if {$cases == 0 || ![regexp {Total\s+\d+\s+Passed} $output]} {
        incr failed
        lappend failures "$name did not run cleanly"
        puts $output
    }
    puts [format "%-24s %d cases" $name $cases]
    foreach line [split $output \n] {
        if {[string match "==== *" $line] || [string match "---- *" $line]} {
            puts "    $line"
        }
    }
}

foreach test $missed {
    puts "listed miss: $test"
}
foreach failure $failures {
    puts "failed: $failure"
}
puts "unit tests: $passed passed, $failed failed, [llength $missed] listed misses, $skipped skipped"
exit [expr {$failed > 0}]
