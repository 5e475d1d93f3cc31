apply {{folder} {
    set library [file join [file dirname $folder] tcl]
    if {$library ni $::auto_path} {
        lappend ::auto_path $library
    }
    package require slabias
    foreach file {ngspice fit model mirror core design slope headroom study report reference} {
        uplevel #0 [list source [file join $folder $file.tcl]]
    }
}} [file dirname [file normalize [info script]]]
