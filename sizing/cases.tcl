# case names for make
source [file join [file dirname [file normalize [info script]]] sizing.tcl]
puts [join [lmap case [sizing::study_cases] {sizing::case_name $case}]]
