source [file join [file dirname [info script]] common.tcl]
source [file join $root benches resistor_tc.tcl]
source [file join $root benches device_table.tcl]

set work [file join $root build test devices]
file delete -force $work
file mkdir $work

proc sweep {formula} {
    set temps {}
    set values {}
    for {set temp 0} {$temp <= 100} {incr temp} {
        lappend temps [expr {double($temp)}]
        lappend values [expr $formula]
    }
    return [list $temps $values]
}

# temperature coefficients

# R = 1 kOhm (1 + 1e-3 (T - 27) + 1e-6 (T - 27)^2): at 50 C R = 1023.529,
# R' = 1.046 and R'' = 0.002, so -ln R'' = (1.046 / 1023.529)^2 -
# 0.002 / 1023.529 = 1.04441e-6 - 1.95402e-6 = -0.90963 ppm/K^2
test tc-hand {a hand-made quadratic gives its own tc1, tc2 and -ln R'' at 50 C} -body {
    resistor_tc::figures {*}[sweep {1000.0 * (1 + 1e-3 * ($temp - 27) + 1e-6 * ($temp - 27) ** 2)}]
} -result {r_0_kohm 0.97373 r_27_kohm 1 r_100_kohm 1.0783 tc1_ppm_k 1000 tc2_ppm_k2 1 minus_ln_r2_ppm_k2 -0.90963}

# a falling resistor: tc1 -2000 ppm/K and no tc2 leave -ln R'' = tc1'^2 at
# 50 C, (-2 / (1000 (1 - 0.046)))^2 = 4.3950 ppm/K^2
test tc-falling {a falling line gives a negative tc1 and a positive -ln R''} -body {
    set figures [resistor_tc::figures {*}[sweep {1000.0 * (1 - 2e-3 * ($temp - 27))}]]
    list [dict get $figures tc1_ppm_k] [format %.4f [dict get $figures tc2_ppm_k2]] \
        [dict get $figures minus_ln_r2_ppm_k2]
} -result {-2000 0.0000 4.395}

test tc-negative {a resistance that is not positive is refused} -body {
    lassign [sweep {1000.0 * (1 + 1e-3 * ($temp - 27))}] temps values
    lset values 10 -1.0
    refusal {resistor_tc::figures $temps $values}
} -result {resistor_tc: a resistance of -1 ohm is not positive}

test tc-short {a sweep that does not reach 100 C is refused} -body {
    set temps {0.0 10.0 20.0 30.0}
    refusal {resistor_tc::figures $temps {1000.0 1010.0 1020.0 1030.0}}
} -result {slabias: 100 lies outside the sweep from 0 to 30}

set dat [file join $work resistors_temp.dat]
write_text $dat " temp-sweep r_ndhv r_high\n 0 1000 2000\n 50 1050 2050\n 100 1110 2100\n"

test tc-run-names {each array's figures carry its name} -body {
    lsort [lmap name [dict keys [resistor_tc::run $dat {ndhv high}]] {lindex [split $name _] 0}]
} -result [lsort [concat [lrepeat 6 high] [lrepeat 6 ndhv]]]

test tc-run-columns {a column that the file lacks is refused} -body {
    refusal {resistor_tc::run $dat {ndhv nokit}}
} -match glob -result {slabias: waveform * has columns 'temp-sweep r_ndhv r_high', not 'temp-sweep r_ndhv r_nokit'}

test tc-run-no-names {no array named is refused} -body {
    refusal {resistor_tc::run $dat {}}
} -result {usage: tclsh benches/resistor_tc.tcl TEMP.DAT NAME...}

test tc-run-garbled {a garbled value is refused with its line} -body {
    write_text [file join $work garbled.dat] " temp-sweep r_ndhv\n 0 1000\n 50 1o50\n 100 1100\n"
    refusal {resistor_tc::run [file join $work garbled.dat] ndhv}
} -match glob -result {slabias: waveform *garbled.dat line 3: garbled '50 1o50'}

test tc-script-no-dir {the script fails without SIGNOFF_DIR} -body {
    unset -nocomplain env(SIGNOFF_DIR)
    refusal {exec tclsh [file join $root benches resistor_tc.tcl] ndhv}
} -result {resistor_tc: SIGNOFF_DIR is not set}

test tc-script {the script prints each figure as a name and a number} -body {
    set env(SIGNOFF_DIR) $work
    set lines [split [exec tclsh [file join $root benches resistor_tc.tcl] ndhv high] \n]
    unset env(SIGNOFF_DIR)
    list [llength $lines] [lindex $lines 0]
} -result {12 {ndhv_r_0_kohm = 1}}

# device tables

set runs [file join $work runs]
proc native_log {corner temp {text {}}} {
    if {$text eq ""} {
        set text "Doing analysis at TEMP = $temp\nid_vgs0_na = 0.5\nid_vgs0_vsb0_na = 250.25\n\
            id_gate_on_body_pa = 0.03\nvgs_9ua_v           =  4.0e-01\nvgs_9ua_v = 0.4012\n"
    }
    write_text [device_table::native_path $::runs $corner $temp] $text
}
proc diffusion_log {corner {text {}}} {
    if {$text eq ""} {
        foreach prefix {ndhv high} base {140 150} {
            foreach figure {r_0_kohm r_27_kohm r_100_kohm tc1_ppm_k tc2_ppm_k2 minus_ln_r2_ppm_k2} \
                    value [list $base [expr {$base + 5}] [expr {$base + 20}] 1405 0.42 1.09] {
                append text "${prefix}_$figure = $value\n"
            }
        }
    }
    write_text [device_table::diffusion_path $::runs $corner] $text
}
proc all_logs {} {
    file delete -force $::runs
    foreach corner {tt ss ff} {
        foreach temp {0.0 27.0 100.0} {
            native_log $corner $temp
        }
        diffusion_log $corner
    }
}
set page_text "Devices\n=======\n\n.. device tables start\n\nold\n\n.. device tables end\n\nAfter.\n"
proc page {} {
    write_text [file join $::work devices.rst] $::page_text
    return [file join $::work devices.rst]
}

test table-whole {complete runs give both tables between the markers, with the commit and date} -body {
    all_logs
    set path [page]
    device_table::write_page $runs $path abc1234 2026-12-25
    set text [read_file $path]
    list [string match "*at commit abc1234 on 2026-12-25.*" $text] [string match *old* $text] \
        [regexp -all -line {^   \* - (?:tt|ss|ff)$} $text] \
        [string match "*\n\n.. device tables end\n\nAfter.\n" $text]
} -result {1 0 15 1}

test table-native-row {a native row reads V_GS from the echoed line, not the measure's} -body {
    all_logs
    set text [device_table::native_table $runs]
    set at [string first "   * - ss\n     - 27\n" $text]
    lrange [split [string range $text $at end] \n] 2 5
} -result {{     - 0.401} {     - 0.500} {     - 250} {     - 0.0300}}

test table-current {currents keep three digits from picoamperes to microamperes, with no exponent} -body {
    lmap value {0.0064859 0.063624 5.8658 227.34 7052.9 12594 -0.5 0} {rst::digits $value}
} -result {0.00649 0.0636 5.87 227 7053 12594 -0.500 0}

test table-missing-log {a missing run fails, naming its path} -body {
    all_logs
    file delete [device_table::native_path $runs ff 100.0]
    refusal {device_table::native_table $runs}
} -match glob -result {slabias: no run log *native_ff*ff_temp_100.0*run.log}

test table-missing-figure {a run without one of its figures fails, naming it} -body {
    all_logs
    native_log tt 27.0 "id_vgs0_na = 0.5\nid_vgs0_vsb0_na = 250\nvgs_9ua_v = 0.4\n"
    refusal {device_table::native_table $runs}
} -match glob -result {device table: *tt_temp_27.0*run.log lacks id_gate_on_body_pa}

test table-twice {a figure given twice fails} -body {
    all_logs
    diffusion_log ss "[read_file [device_table::diffusion_path $runs ss]]ndhv_tc1_ppm_k = 1400\n"
    refusal {device_table::diffusion_table $runs}
} -match glob -result {device table: *diffusion_ss*post.log gives ndhv_tc1_ppm_k twice}

test table-garbled {a figure that is not a number fails} -body {
    all_logs
    native_log ss 0.0 "id_vgs0_na = nan\nid_vgs0_vsb0_na = 250\nid_gate_on_body_pa = 0.03\nvgs_9ua_v = 0.4\n"
    refusal {device_table::native_table $runs}
} -match glob -result {device table: *ss_temp_0.0*run.log gives id_vgs0_na as 'nan', not a number}

test table-no-markers {a page without its markers fails and is left as it was} -body {
    all_logs
    set path [file join $work bare.rst]
    write_text $path "Devices\n"
    list [refusal {device_table::write_page $runs $path abc1234 2026-12-25}] [read_file $path]
} -match glob -result {{device table: *bare.rst must hold the line '.. device tables start' once*} {Devices
}}

test table-empty-commit {an empty commit fails} -body {
    all_logs
    refusal {device_table::write_page $runs [page] " " 2026-12-25}
} -result {device table: the commit and the date must not be empty}

test table-script-usage {the script fails without its four arguments} -body {
    refusal {exec tclsh [file join $root benches device_table.tcl] $runs}
} -result {usage: tclsh benches/device_table.tcl FOLDER PAGE.RST COMMIT DATE}

cleanupTests
