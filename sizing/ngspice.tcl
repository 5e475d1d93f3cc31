namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc sizing::library {{corner tt}} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "sizing: PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "sizing: no model library $path"
    }
    return ".lib $path $corner"
}

# Tolerances are tight because the slope check differentiates I_t, which
# steps by up to 3e-5 between neighbouring temperatures at the default reltol.
proc sizing::run {folder title body control} {
    file delete -force $folder
    file mkdir $folder
    set deck [join [list $title [library] $body ".control" "set num_threads=1" \
        "option reltol=1e-7 abstol=1e-15 vntol=1e-9" \
        "set wr_singlescale" "set wr_vecnames" {*}$control ".endc" ".end"] \n]
    set handle [open [file join $folder deck.sp] w]
    puts $handle $deck
    close $handle
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b deck.sp > run.log 2>&1} sh $folder}]} {
        error "sizing: ngspice failed in $folder: [tail $folder]"
    }
    return $folder
}

proc sizing::tail {folder} {
    set path [file join $folder run.log]
    if {![file readable $path]} {
        return "no log"
    }
    set lines [split [string trim [slabias::read_text $path log]] \n]
    return [join [lrange $lines end-4 end] " | "]
}

# vector name to values
proc sizing::read_table {path} {
    set lines [split [string trim [slabias::read_text $path "result file"]] \n]
    if {[llength $lines] < 2} {
        error "sizing: result file $path holds no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "sizing: result file $path has no header line"
        }
    }
    foreach name $names {
        if {![regexp {^[A-Za-z_@][-A-Za-z0-9_.:#@()\[\]]*$} $name]} {
            error "sizing: result file $path: '$name' in the header line is no vector name"
        }
    }
    set table [dict create]
    foreach name $names {
        if {[dict exists $table $name]} {
            error "sizing: result file $path has the column $name twice"
        }
        dict set table $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "sizing: result file $path line $number: [llength $values] values for [llength $names] names"
        }
        foreach name $names value $values {
            if {![slabias::finite $value]} {
                error "sizing: result file $path line $number: '$value' is not a number"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

proc sizing::column {table name} {
    if {![dict exists $table $name]} {
        error "sizing: no column $name in the results"
    }
    return [dict get $table $name]
}
