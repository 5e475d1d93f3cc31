set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require slabias
source [file join $root benches corner_table.tcl]

namespace eval crossings {
    variable usage "usage: tclsh benches/characterise/crossings.tcl RUNS LIMITS.TOML"
    variable processes {tt ss ff}
    variable row temp_variation

    variable sides {high low}
    variable temp_names {it27_ua it_var_pct it_max_ua it_min_ua}
    variable segment_names {it_ua nd_segment_ohm po_segment_ohm}

    # segments printed with six digits
    variable same 1e-4
    variable apart 0.01
}

# "name = value" lines of a log, each name once
proc crossings::read_figures {path names} {
    set figures [dict create]
    set number 0
    foreach line [split [slabias::read_text $path "run log"] \n] {
        incr number
        if {![regexp {^\s*([A-Za-z0-9_]+)\s*=\s*(.*?)\s*$} $line -> name value] || $name ni $names} {
            continue
        }
        if {[dict exists $figures $name]} {
            error "crossings: $path gives $name twice, at line $number"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "crossings: $path line $number gives $name as '$value', which is not a number"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "crossings: $path gives no $name"
        }
    }
    return $figures
}

# the point's folder holds the run of the corner named after its poly side
proc crossings::point {process diffusion poly} {
    return ${process}_nd_${diffusion}_po_$poly
}

proc crossings::run_log {runs process diffusion poly bench} {
    set file [expr {$bench eq "temp" ? "post.log" : "run.log"}]
    return [file join $runs [point $process $diffusion $poly] spec $bench ${process}_po_$poly $file]
}

proc crossings::read_point {runs process diffusion poly} {
    variable temp_names
    variable segment_names
    set figures [read_figures [run_log $runs $process $diffusion $poly temp] $temp_names]
    return [dict merge $figures [read_figures [run_log $runs $process $diffusion $poly segments] $segment_names]]
}

proc crossings::read_runs {runs} {
    variable processes
    variable sides
    set points [dict create]
    foreach process $processes {
        foreach diffusion $sides {
            foreach poly $sides {
                dict set points [point $process $diffusion $poly] [read_point $runs $process $diffusion $poly]
            }
        }
    }
    return $points
}

proc crossings::relative {a b} {
    return [expr {abs($a - $b) / max(abs($a), abs($b), 1e-30)}]
}

# faults of the mix, empty when each segment reads the plain corner of its
# own side and the two plain corners move it
proc crossings::mix_faults {points} {
    variable processes
    variable sides
    variable same
    variable apart
    set faults {}
    foreach process $processes {
        set high [point $process high high]
        set low [point $process low low]
        foreach figure {nd_segment_ohm po_segment_ohm} {
            set upper [dict get $points $high $figure]
            set lower [dict get $points $low $figure]
            if {[relative $upper $lower] < $apart} {
                lappend faults "$figure reads $upper ohm at $high and $lower ohm at $low, so the corners do not move it"
            }
        }
        foreach diffusion $sides {
            foreach poly $sides {
                set name [point $process $diffusion $poly]
                foreach figure {nd_segment_ohm po_segment_ohm} side [list $diffusion $poly] {
                    set source [point $process $side $side]
                    set value [dict get $points $name $figure]
                    set expected [dict get $points $source $figure]
                    if {[relative $value $expected] > $same} {
                        lappend faults "$figure reads $value ohm at $name, where $source reads $expected ohm"
                    }
                }
                set swept [dict get $points $name it27_ua]
                set operating [dict get $points $name it_ua]
                if {[relative $swept $operating] > $same} {
                    lappend faults "I_t at 27 C reads $swept uA in the sweep and $operating uA at the operating point of $name"
                }
            }
        }
    }
    return $faults
}

# {value point}, greatest first
proc crossings::worst {points names} {
    set pairs {}
    foreach name $names {
        lappend pairs [list [dict get $points $name it_var_pct] $name]
    }
    return [lindex [lsort -real -decreasing -index 0 $pairs] 0]
}

proc crossings::mixed_points {} {
    variable processes
    set names {}
    foreach process $processes {
        lappend names [point $process high low] [point $process low high]
    }
    return $names
}

proc crossings::limit {limits_path} {
    variable row
    set limits [corner_table::read_limits $limits_path]
    if {![dict exists $limits specs $row max] || [dict get $limits specs $row max] eq ""} {
        error "crossings: $limits_path gives the row $row no max"
    }
    return [dict get $limits specs $row max]
}

proc crossings::table {points limit} {
    variable processes
    variable sides
    set lines [list \
        "| Point | Diffusion | Poly | I_t at 27 C (uA) | Highest (uA) | Lowest (uA) | Variation (%) | Diffusion segment (ohm) | Poly segment (ohm) | Row |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    foreach process $processes {
        foreach diffusion $sides {
            foreach poly $sides {
                set name [point $process $diffusion $poly]
                set figures [dict get $points $name]
                set verdict [expr {$diffusion eq $poly ? "" :
                    [dict get $figures it_var_pct] <= $limit ? "met" : "missed"}]
                lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s | %s |" $name $diffusion $poly \
                    [dict get $figures it27_ua] [dict get $figures it_max_ua] [dict get $figures it_min_ua] \
                    [dict get $figures it_var_pct] [dict get $figures nd_segment_ohm] \
                    [dict get $figures po_segment_ohm] $verdict]
            }
        }
    }
    return [join $lines \n]
}

# table on stdout, and 1 on a fault of the mix or a missed row
proc crossings::report {runs limits_path} {
    variable row
    set limit [limit $limits_path]
    set points [read_runs $runs]
    set commit [string trim [slabias::read_text [file join $runs commit] "commit of the runs"]]
    if {$commit eq ""} {
        error "crossings: [file join $runs commit] names no commit"
    }
    set netlist [string trim [slabias::read_text [file join $runs netlist] "netlist of the runs"]]
    if {$netlist eq ""} {
        error "crossings: [file join $runs netlist] names no netlist"
    }
    puts "Runs of commit $commit on $netlist, ngspice at 27 C and from 0 to 100 C."
    puts ""
    puts [table $points $limit]
    puts ""

    set faults [mix_faults $points]
    foreach fault $faults {
        puts "crossings: the mix did not take: $fault"
    }
    set mixed [mixed_points]
    lassign [worst $points $mixed] value where
    set missed [lmap name $mixed {
        expr {[dict get $points $name it_var_pct] > $limit ? $name : [continue]}
    }]
    if {[llength $missed] > 0} {
        puts "crossings: row $row missed at [join $missed {, }], worst $value % at $where (at most $limit)"
    } else {
        puts "crossings: row $row met at the [llength $mixed] mixed points, worst $value % at $where (at most $limit)"
    }
    return [expr {[llength $faults] > 0 || [llength $missed] > 0}]
}

if {[info script] eq $::argv0} {
    if {[llength $::argv] != 2} {
        puts stderr $crossings::usage
        exit 1
    }
    if {[catch {crossings::report {*}$::argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
