source [file join [file dirname [info script]] common.tcl]

set script [file join $root benches characterise crossings.tcl]
set crossings_cases [file join $cases crossings]
set limits [file join $crossings_cases limits.toml]
set work [file join $root build test crossings]

proc base_points {} {
    set points [dict create]
    foreach line [split [read_file [file join $::crossings_cases points.txt]] \n] {
        if {[string trim $line] eq "" || [string match #* $line]} continue
        lassign $line name it27 variation highest lowest diffusion poly
        dict set points $name [dict create it27_ua $it27 it_var_pct $variation it_max_ua $highest \
            it_min_ua $lowest it_ua $it27 nd_segment_ohm $diffusion po_segment_ohm $poly]
    }
    return $points
}

# the folders that make crossings leaves, from a dict of points
proc write_runs {folder points} {
    file delete -force $folder
    write_text [file join $folder commit] "abc1234\n"
    write_text [file join $folder netlist] "build/spice/tcrs.spice\n"
    dict for {name figures} $points {
        regexp {^([a-z]+)_nd_[a-z]+_po_([a-z]+)$} $name -> process poly
        set corner ${process}_po_$poly
        set temp {}
        foreach figure {it27_ua it_var_pct it_max_ua it_min_ua} {
            append temp "$figure = [dict get $figures $figure]\n"
        }
        set segments "Note: Compatibility modes selected: hs a\nNo. of Data Rows : 1\n"
        foreach figure {it_ua nd_segment_ohm po_segment_ohm} {
            append segments "$figure = [dict get $figures $figure]\n"
        }
        write_text [file join $folder $name spec temp $corner post.log] $temp
        write_text [file join $folder $name spec segments $corner run.log] $segments
    }
    return $folder
}

# {status last-line} of the script on a runs folder
proc run_report {folder {limits_path ""}} {
    if {$limits_path eq ""} {
        set limits_path $::limits
    }
    set status [catch {exec [info nameofexecutable] $::script $folder $limits_path 2>@1} output]
    set lines [lsearch -all -inline -not [split [string trim $output] \n] {child process exited abnormally}]
    return [list $status [lindex $lines end]]
}

proc with_variation {points name value} {
    dict set points $name it_var_pct $value
    return $points
}

test crossings-met {the present design's points meet the row, worst at ss with the diffusion high} -body {
    run_report [write_runs [file join $work met] [base_points]]
} -result {0 {crossings: row temp_variation met at the 6 mixed points, worst 1.31332 % at ss_nd_high_po_low (at most 1.5)}}

test crossings-at-limit {a mixed point at exactly 1.5 % meets the row} -body {
    run_report [write_runs [file join $work limit] [with_variation [base_points] tt_nd_low_po_high 1.5]]
} -result {0 {crossings: row temp_variation met at the 6 mixed points, worst 1.5 % at tt_nd_low_po_high (at most 1.5)}}

test crossings-past-limit {a mixed point just past 1.5 % misses the row} -body {
    run_report [write_runs [file join $work past] [with_variation [base_points] ff_nd_low_po_high 1.5001]]
} -result {1 {crossings: row temp_variation missed at ff_nd_low_po_high, worst 1.5001 % at ff_nd_low_po_high (at most 1.5)}}

# ss_nd_low_po_low, the kit's own ss_low_r corner, is 1.76 % in the base
# points and is printed without a verdict
test crossings-plain-not-judged {a plain resistor corner past 1.5 % is printed but not judged} -body {
    set points [with_variation [base_points] tt_nd_high_po_high 1.9]
    run_report [write_runs [file join $work plain] $points]
} -result {0 {crossings: row temp_variation met at the 6 mixed points, worst 1.31332 % at ss_nd_high_po_low (at most 1.5)}}

test crossings-worst-first-order {of two missed points the greater is named, earlier point greater} -body {
    set points [with_variation [base_points] tt_nd_high_po_low 1.8]
    set points [with_variation $points ff_nd_high_po_low 1.6]
    run_report [write_runs [file join $work first] $points]
} -result {1 {crossings: row temp_variation missed at tt_nd_high_po_low, ff_nd_high_po_low, worst 1.8 % at tt_nd_high_po_low (at most 1.5)}}

test crossings-worst-second-order {of two missed points the greater is named, later point greater} -body {
    set points [with_variation [base_points] tt_nd_high_po_low 1.6]
    set points [with_variation $points ff_nd_high_po_low 1.8]
    run_report [write_runs [file join $work second] $points]
} -result {1 {crossings: row temp_variation missed at tt_nd_high_po_low, ff_nd_high_po_low, worst 1.8 % at ff_nd_high_po_low (at most 1.5)}}

test crossings-table {the table gives every point, with a verdict on the mixed ones only} -body {
    write_runs [file join $work table] [base_points]
    catch {exec [info nameofexecutable] $script [file join $work table] $limits 2>@1} output
    set rows [lsearch -all -inline [split $output \n] {| ss_*}]
    list [llength [lsearch -all -inline [split $output \n] {| *_nd_*}]] [lindex $rows 1] [lindex $rows 3]
} -result {12 {| ss_nd_high_po_low | high | low | 11.8621 | 11.9604 | 11.8046 | 1.31332 | 11172.8 | 17490.2 | met |} {| ss_nd_low_po_low | low | low | 13.6755 | 13.8315 | 13.5902 | 1.76423 | 9141.4 | 17490.2 |  |}}

# a mixed point whose diffusion segment reads the poly side's corner: the
# sheet file did not replace sw_rdn
test crossings-mix-not-taken {a diffusion segment that follows the poly corner fails} -body {
    set points [base_points]
    dict set points tt_nd_low_po_high nd_segment_ohm 12323.3
    lindex [run_report [write_runs [file join $work untaken] $points]] 0
} -result 1

test crossings-mix-not-taken-message {the fault names the point and the figure} -body {
    set points [base_points]
    dict set points tt_nd_low_po_high nd_segment_ohm 12323.3
    write_runs [file join $work untaken] $points
    catch {exec [info nameofexecutable] $script [file join $work untaken] $limits 2>@1} output
    lsearch -inline [split $output \n] {crossings: the mix did not take*}
} -result {crossings: the mix did not take: nd_segment_ohm reads 12323.3 ohm at tt_nd_low_po_high, where tt_nd_low_po_low reads 10082.7 ohm}

test crossings-corners-same {a poly segment that both corners leave alone fails} -body {
    set points [base_points]
    foreach name {ss_nd_high_po_low ss_nd_low_po_low} {
        dict set points $name po_segment_ohm 23344.7
    }
    lindex [run_report [write_runs [file join $work same] $points]] 0
} -result 1

test crossings-operating-point {a sweep whose 27 C current is not the operating point's fails} -body {
    set points [base_points]
    dict set points ff_nd_high_po_low it_ua 8.97
    lindex [run_report [write_runs [file join $work op] $points]] 0
} -result 1

test crossings-missing-log {a point without its temperature run fails} -body {
    set folder [write_runs [file join $work missing] [base_points]]
    file delete [file join $folder ss_nd_low_po_high spec temp ss_po_high post.log]
    run_report $folder
} -match glob -result {1 {*ss_nd_low_po_high*post.log*}}

test crossings-missing-figure {a log that lacks a figure fails} -body {
    set folder [write_runs [file join $work lacking] [base_points]]
    write_text [file join $folder tt_nd_high_po_low spec segments tt_po_low run.log] "it_ua = 10.3225\nnd_segment_ohm = 12323.3\n"
    run_report $folder
} -match glob -result {1 {crossings: * gives no po_segment_ohm}}

test crossings-garbled-figure {a figure that is not a number fails} -body {
    set points [with_variation [base_points] ff_nd_low_po_high nan]
    run_report [write_runs [file join $work garbled] $points]
} -match glob -result {1 {crossings: * gives it_var_pct as 'nan', which is not a number}}

test crossings-twice {a figure given twice fails} -body {
    set folder [write_runs [file join $work twice] [base_points]]
    set path [file join $folder tt_nd_high_po_high spec temp tt_po_high post.log]
    write_text $path "[read_file $path]it_var_pct = 0.1\n"
    run_report $folder
} -match glob -result {1 {crossings: * gives it_var_pct twice, at line 5}}

test crossings-no-commit {runs without their commit fail} -body {
    set folder [write_runs [file join $work commit] [base_points]]
    file delete [file join $folder commit]
    lindex [run_report $folder] 0
} -result 1

test crossings-no-row {a limits file without the row fails} -body {
    run_report [write_runs [file join $work row] [base_points]] [file join $crossings_cases no_row.toml]
} -match glob -result {1 {crossings: * gives the row temp_variation no max}}

test crossings-no-runs {an absent runs folder fails} -body {
    lindex [run_report [file join $work absent]] 0
} -result 1

test crossings-usage {a call without its two arguments fails} -body {
    catch {exec [info nameofexecutable] $script 2>@1} output
} -result 1

# the deck against the kit: one segment of each type by hand, and the mix
# against a second run that gets the low diffusion sheet from shorter
# res_generic_nd__hv segments at the high corner

set schematic [file join $root build spice tcrs.spice]
set kit_parameters [file join $env(PDK_ROOT) sky130A libs.tech combined continuous]
set config [file join benches characterise crossings.toml]
set sheets [file join $work sheets]

testConstraint tcrs_schematic [file exists $schematic]
if {![testConstraint tcrs_schematic]} {
    puts "---- skipped: build/spice/tcrs.spice is absent, so the crossings deck is not run"
}

proc write_sheets {} {
    foreach side {high low} {
        set lines [lsearch -all -inline [split [read_file [file join $::kit_parameters parameters_res_$side.spice]] \n] {.param sw_rdn *}]
        if {[llength $lines] != 1} {
            error "parameters_res_$side.spice gives sw_rdn [llength $lines] times"
        }
        write_text [file join $::sheets diffusion_$side.spice] "[lindex $lines 0]\n"
    }
}

proc simulate {out bench args} {
    file delete -force $out
    exec signoff sim $::config $bench --corner tt_po_high -D sheets=$::sheets {*}$args \
        --schematic -j 1 --out $out 2>@1
    set file [expr {$bench eq "temp" ? "post.log" : "run.log"}]
    set names [expr {$bench eq "temp" ? {it27_ua it_var_pct} : {nd_segment_ohm po_segment_ohm}}]
    crossings::read_figures [file join $out spec $bench tt_po_high $file] $names
}

source $script

# diffusion low: 0.95 x 108 ohm over 42.945 / (0.42 + 0.017) squares, at
# 27 C because ngspice drops the model's tref = 30; poly high: a body of
# 370 ohm over 43.372 / 0.689 squares at 27 C against tnom = 30, and a head
# of 1.125 x 345.8312 ohm over 0.8448 um
test crossings-segments-by-hand {the mixed segments match the kit's sheets by hand} -constraints tcrs_schematic -body {
    write_sheets
    set figures [simulate [file join $work segments] segments -D diffusion=low]
    set diffusion [expr {0.95 * 108.0 * 42.945 / 0.437}]
    set poly [expr {370.0 * 43.372 / 0.689 * (1 - 3 * 0.514e-3 + 9 * 1.22e-6) + 1.125 * 345.8312 / 0.8448}]
    list [expr {abs([dict get $figures nd_segment_ohm] / $diffusion - 1) < 1e-4}] \
        [expr {abs([dict get $figures po_segment_ohm] / $poly - 1) < 1e-4}]
} -result {1 1}

test crossings-second-run {the mixed point matches the high corner with its diffusion shortened by 108/132} -constraints tcrs_schematic -body {
    write_sheets
    set mixed [simulate [file join $work mixed] temp -D diffusion=low]
    set text [read_file $schematic]
    set count 0
    set scaled {}
    foreach line [split $text \n] {
        if {[regexp {^(.*sky130_fd_pr__res_generic_nd__hv w=\S+ l=)(\S+)$} $line -> head length]} {
            set line $head[format %.6f [expr {$length * 108.0 / 132.0}]]
            incr count
        }
        lappend scaled $line
    }
    write_text [file join $work shortened.spice] [join $scaled \n]
    set shortened [simulate [file join $work shortened] temp -D diffusion=high -D netlist=[file join $work shortened.spice]]
    list [expr {$count > 0}] \
        [expr {abs([dict get $mixed it27_ua] / [dict get $shortened it27_ua] - 1) < 1e-3}] \
        [expr {abs([dict get $mixed it_var_pct] - [dict get $shortened it_var_pct]) < 0.01}]
} -result {1 1 1}

cleanupTests
