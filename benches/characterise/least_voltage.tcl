set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require slabias
source [file join $root benches corner_table.tcl]

namespace eval least_voltage {
    variable usage "usage: tclsh benches/characterise/least_voltage.tcl LINE_RUNS LIMITS.TOML"
    variable temps {0 27 100}
    variable aim_v 3.3
}

# vmin_v of one line run, given once
proc least_voltage::read_run {path} {
    set found {}
    set number 0
    foreach line [split [slabias::read_text $path "line run log"] \n] {
        incr number
        if {![regexp {^\s*vmin_v\s*=\s*(.*?)\s*$} $line -> value]} {
            continue
        }
        if {$found ne ""} {
            error "least voltage: $path gives vmin_v twice, at line $number"
        }
        if {![string is double -strict $value] || ![slabias::finite $value] || $value <= 0} {
            error "least voltage: $path line $number gives vmin_v as '$value', which is not a positive number"
        }
        set found $value
    }
    if {$found eq ""} {
        error "least voltage: $path gives no vmin_v"
    }
    return $found
}

# {corner {temp value ...} ...} of the runs that signoff sim leaves for the
# line bench's temperatures
proc least_voltage::read_runs {runs corners} {
    variable temps
    set table [dict create]
    foreach corner $corners {
        foreach temp $temps {
            dict set table $corner $temp [read_run [file join $runs ${corner}_temp_$temp post.log]]
        }
    }
    return $table
}

# {value corner temp}, greatest first
proc least_voltage::worst {table} {
    set triples {}
    dict for {corner values} $table {
        dict for {temp value} $values {
            lappend triples [list $value $corner $temp]
        }
    }
    return [lindex [lsort -real -decreasing -index 0 $triples] 0]
}

proc least_voltage::list_table {table} {
    variable temps
    set rows [list [list Corner {*}[lmap temp $temps {string cat $temp " C"}]]]
    dict for {corner values} $table {
        lappend rows [list $corner {*}[lmap temp $temps {format %.2f [dict get $values $temp]}]]
    }
    return [rst::list_table "Least voltage across the cell (V)" $rows]
}

# table on stdout, and 1 when a point lies above the aim
proc least_voltage::report {runs limits_path} {
    variable aim_v
    set corners [dict keys [dict get [corner_table::read_limits $limits_path] corners]]
    set table [read_runs $runs $corners]
    puts [list_table $table]
    puts ""
    lassign [worst $table] value corner temp
    set above {}
    dict for {name values} $table {
        dict for {point volts} $values {
            if {$volts > $aim_v} {
                lappend above "$name at $point C"
            }
        }
    }
    if {[llength $above] > 0} {
        puts "least voltage: above $aim_v V at [join $above {, }], worst $value V at $corner, $temp C"
        return 1
    }
    puts "least voltage: at most $aim_v V at every corner and temperature, worst $value V at $corner, $temp C"
    return 0
}

if {[info script] eq $::argv0} {
    if {[llength $::argv] != 2} {
        puts stderr $least_voltage::usage
        exit 1
    }
    if {[catch {least_voltage::report {*}$::argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
