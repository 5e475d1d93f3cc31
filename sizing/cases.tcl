# prints the names of the study's cases, for make
set here [file dirname [file normalize [info script]]]
source [file join $here study.tcl]
puts [join [lmap case [sizing::study_cases] {sizing::case_name $case}]]
