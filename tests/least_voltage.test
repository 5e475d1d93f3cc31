source [file join [file dirname [info script]] common.tcl]

set script [file join $root benches characterise least_voltage.tcl]
set limits [file join $root signoff tcrs.limits.toml]
set work [file join $root build test least_voltage]

proc base_table {} {
    set table [dict create]
    foreach line [split [read_file [file join $::cases least_voltage present.txt]] \n] {
        if {[string trim $line] eq "" || [string match #* $line]} continue
        lassign $line corner cold room hot
        dict set table $corner [dict create 0 $cold 27 $room 100 $hot]
    }
    return $table
}

# the line bench's folders as signoff sim leaves them
proc write_runs {folder table} {
    file delete -force $folder
    dict for {corner values} $table {
        dict for {temp value} $values {
            write_text [file join $folder ${corner}_temp_$temp post.log] \
                "line_ppm_v = 4312.97\nlow_supply_pct = 0.607547\nvmin_v = $value\n"
        }
    }
    return $folder
}

proc with_value {table corner temp value} {
    dict set table $corner $temp $value
    return $table
}

proc run_report {folder} {
    set status [catch {exec [info nameofexecutable] $::script $folder $::limits 2>@1} output]
    set lines [lsearch -all -inline -not [split [string trim $output] \n] {child process exited abnormally}]
    return [list $status [lindex $lines end]]
}

test least-voltage-present {the present design stays at most 3.3 V, worst at ss_low_r, 100 C} -body {
    run_report [write_runs [file join $work present] [base_table]]
} -result {0 {least voltage: at most 3.3 V at every corner and temperature, worst 3.16739 V at ss_low_r, 100 C}}

test least-voltage-at-aim {a point at exactly 3.3 V keeps the aim} -body {
    run_report [write_runs [file join $work aim] [with_value [base_table] fs 27 3.3]]
} -result {0 {least voltage: at most 3.3 V at every corner and temperature, worst 3.3 V at fs, 27 C}}

test least-voltage-past-aim {a point just above 3.3 V fails} -body {
    run_report [write_runs [file join $work past] [with_value [base_table] tt 0 3.3001]]
} -result {1 {least voltage: above 3.3 V at tt at 0 C, worst 3.3001 V at tt, 0 C}}

test least-voltage-worst-first {of two points the greater is named, earlier corner greater} -body {
    set table [with_value [base_table] ss 100 3.25]
    run_report [write_runs [file join $work first] [with_value $table fs_low_r 0 3.21]]
} -result {0 {least voltage: at most 3.3 V at every corner and temperature, worst 3.25 V at ss, 100 C}}

test least-voltage-worst-second {of two points the greater is named, later corner greater} -body {
    set table [with_value [base_table] ss 100 3.21]
    run_report [write_runs [file join $work second] [with_value $table fs_low_r 0 3.25]]
} -result {0 {least voltage: at most 3.3 V at every corner and temperature, worst 3.25 V at fs_low_r, 0 C}}

test least-voltage-table {the list-table gives a row a corner in two digits} -body {
    write_runs [file join $work table] [base_table]
    catch {exec [info nameofexecutable] $script [file join $work table] $limits 2>@1} output
    set lines [split $output \n]
    set at [lsearch $lines {   * - ss_low_r}]
    lrange $lines $at [expr {$at + 3}]
} -result {{   * - ss_low_r} {     - 3.10} {     - 3.11} {     - 3.17}}

test least-voltage-missing {a corner without its 100 C run fails} -body {
    set folder [write_runs [file join $work missing] [base_table]]
    file delete -force [file join $folder sf_high_r_temp_100]
    run_report $folder
} -match glob -result {1 {*sf_high_r_temp_100*post.log*}}

test least-voltage-garbled {a figure that is not a number fails} -body {
    run_report [write_runs [file join $work garbled] [with_value [base_table] ff 27 3.1.2]]
} -match glob -result {1 {least voltage: * gives vmin_v as '3.1.2', which is not a positive number}}

test least-voltage-none {a log without vmin_v fails} -body {
    set folder [write_runs [file join $work none] [base_table]]
    write_text [file join $folder tt_temp_27 post.log] "line_ppm_v = 4361.39\n"
    run_report $folder
} -match glob -result {1 {least voltage: * gives no vmin_v}}

test least-voltage-twice {a log that gives vmin_v twice fails} -body {
    set folder [write_runs [file join $work twice] [base_table]]
    write_text [file join $folder tt_temp_27 post.log] "vmin_v = 2.8\nvmin_v = 2.9\n"
    run_report $folder
} -match glob -result {1 {least voltage: * gives vmin_v twice, at line 2}}

test least-voltage-usage {a call without its two arguments fails} -body {
    catch {exec [info nameofexecutable] $script 2>@1}
} -result 1

cleanupTests
