set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require slabias

# kit corner temperatures in C
set kit_temps {-40 125}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "error_pct: $name is not set"
    }
    return $::env($name)
}

proc temperature {name} {
    lassign $::kit_temps lowest highest
    set value [setting $name]
    if {![slabias::finite $value] || $value < $lowest || $value > $highest} {
        error "error_pct: $name is '$value', not a decimal temperature from $lowest to $highest C"
    }
    return $value
}

set status [catch {
    set cells [lassign $argv kind]
    if {$kind ni {mirror resistor} || [llength $cells] == 0} {
        error "usage: tclsh benches/error_pct.tcl mirror|resistor CELL..."
    }
    set params {}
    foreach cell $cells {
        dict set params $cell [slabias::cell_params [file join $root cells] $cell]
    }
    set path [file join [setting SIGNOFF_DIR] run.log]
    set log [slabias::read_text $path "bench log"]

    if {$kind eq "mirror"} {
        puts "ratio_error_pct = [slabias::ratio_error_pct [slabias::mirror_records $log] $params]"
    } else {
        set temp [temperature SIGNOFF_TEMP]
        set records [slabias::bench_records $log resistor 1]
        puts "value_error_pct = [slabias::value_error_pct $records $params $temp]"
    }
} message]
if {$status} {
    puts stderr $message
    exit 1
}
