package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require slabias

set cases [file join $root tests cases]

proc case_params {name} {
    return [slabias::read_dict [file join $::cases cells $name.dict]]
}

proc read_file {path} {
    return [slabias::read_text $path file]
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# message or "no error"
proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc project_params {name} {
    return [slabias::cell_params [file join $::root cells] $name]
}
