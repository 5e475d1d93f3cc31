set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require slabias
source [file join $root benches rst.tcl]

namespace eval device_table {
    variable usage "usage: tclsh benches/device_table.tcl FOLDER PAGE.RST COMMIT DATE"
    variable table_start ".. device tables start"
    variable table_end ".. device tables end"
    variable corners {tt ss ff}
    variable temps {0.0 27.0 100.0}
    variable native_figures {vgs_9ua_v id_vgs0_na id_vgs0_vsb0_na id_gate_on_body_pa}
    variable diffusion_figures {r_0_kohm r_27_kohm r_100_kohm tc1_ppm_k tc2_ppm_k2 minus_ln_r2_ppm_k2}

    # column prefix of each array in the diffusion bench
    variable arrays {ndhv tcrs_r1_ndhv high tcrs_r1}
}

# the "name = value" lines of one run, each wanted name once
proc device_table::read_figures {path names} {
    set text [slabias::read_text $path "run log"]
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^([a-z][a-z0-9_]*) = (.*)$} [string trim $line] -> name value]} continue
        if {$name ni $names} continue
        if {[dict exists $figures $name]} {
            error "device table: $path gives $name twice"
        }
        if {![slabias::finite $value]} {
            error "device table: $path gives $name as '$value', not a number"
        }
        dict set figures $name $value
    }
    set missing [lmap name $names {
        if {[dict exists $figures $name]} continue
        set name
    }]
    if {[llength $missing]} {
        error "device table: $path lacks [join $missing {, }]"
    }
    return $figures
}

proc device_table::native_path {folder corner temp} {
    return [file join $folder native_$corner spec native ${corner}_temp_$temp run.log]
}

proc device_table::diffusion_path {folder corner} {
    return [file join $folder diffusion_$corner spec diffusion $corner post.log]
}

proc device_table::number {value digits} {
    return [format %.${digits}f $value]
}

proc device_table::native_table {folder} {
    variable corners
    variable temps
    variable native_figures
    set rows {}
    foreach corner $corners {
        foreach temp $temps {
            set figures [read_figures [native_path $folder $corner $temp] $native_figures]
            lappend rows [list $corner [expr {int($temp)}] \
                [number [dict get $figures vgs_9ua_v] 3] \
                [rst::digits [dict get $figures id_vgs0_na]] \
                [rst::digits [dict get $figures id_vgs0_vsb0_na]] \
                [rst::digits [dict get $figures id_gate_on_body_pa]]]
        }
    }
    set header {Corner {T (C)} {V_GS at 9 uA, V_SB = 1.7 V (V)} {I_D at V_GS = 0, V_SB = 1.7 V (nA)}
        {I_D at V_GS = 0, V_SB = 0 (nA)} {I_D, gate on the body, V_SB = 1.7 V (pA)}}
    return [rst::list_table "tcrs_m2_nvt, extracted, V_DS = 2 V" [linsert $rows 0 $header] "8 8 14 14 16 14"]
}

proc device_table::diffusion_table {folder} {
    variable corners
    variable arrays
    variable diffusion_figures
    set names {}
    foreach prefix [dict keys $arrays] {
        foreach figure $diffusion_figures {
            lappend names ${prefix}_$figure
        }
    }
    set rows {}
    foreach corner $corners {
        set figures [read_figures [diffusion_path $folder $corner] $names]
        dict for {prefix cell} $arrays {
            set row [list $corner $cell]
            foreach figure {r_0_kohm r_27_kohm r_100_kohm} {
                lappend row [number [dict get $figures ${prefix}_$figure] 2]
            }
            lappend row [number [dict get $figures ${prefix}_tc1_ppm_k] 1] \
                [number [dict get $figures ${prefix}_tc2_ppm_k2] 3] \
                [number [dict get $figures ${prefix}_minus_ln_r2_ppm_k2] 3]
            lappend rows $row
        }
    }
    set header {Corner Array {R, 0 C (kOhm)} {R, 27 C (kOhm)} {R, 100 C (kOhm)} {tc1 at 27 C (ppm/K)}
        {tc2 at 27 C (ppm/K^2)} {-ln R'' at 50 C (ppm/K^2)}}
    return [rst::list_table "R1 arrays, extracted, 0 to 100 C in 1 K steps" [linsert $rows 0 $header] "8 14 10 10 10 10 10 14"]
}

proc device_table::write_page {folder page commit date} {
    variable table_start
    variable table_end
    if {[string trim $commit] eq "" || [string trim $date] eq ""} {
        error "device table: the commit and the date must not be empty"
    }
    set block [join [list \
        "Written by ``make doc-devices`` from the runs of ``make characterise-devices`` at commit $commit on $date." \
        "" [native_table $folder] "" [diffusion_table $folder]] \n]
    slabias::write_between "device table" "device page" $page $table_start $table_end $block
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr $device_table::usage
        exit 1
    }
    if {[catch {device_table::write_page {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
    puts "device tables written into [lindex $argv 1]"
}
