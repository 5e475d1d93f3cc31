source [file join [file dirname [info script]] common.tcl]
source [file join $root benches tcrs_figures.tcl]

set waveforms [file join $cases waveform]
set held_cases [file join $cases startup]
set post [file join $root benches tcrs.tcl]

# from uA and us
proc micro {values} {
    lmap value $values {expr {$value / 1e6}}
}

proc temp_case {temps currents} {
    tcrs::temp_figures $temps [micro $currents]
}

proc line_case {volts currents} {
    tcrs::line_figures $volts [micro $currents]
}

proc load_case {volts currents} {
    tcrs::load_figures $volts [micro $currents]
}

# node A at 0 V and node C at 5 V unless given
proc startup_case {times ramp held {node_a ""} {node_c ""} {vdd 5.0} {fallback 0}} {
    if {$node_a eq ""} {
        set node_a [lmap time $times {expr {0.0}}]
    }
    if {$node_c eq ""} {
        set node_c [lmap time $times {expr {5.0}}]
    }
    tcrs::startup_figures [micro $times] [micro $ramp] [micro $held] $node_a $node_c $vdd $fallback
}

# settle_us of the constructed runs of startup-hand with node A and node C
# starting at the given voltages
proc held_start {start_a start_c {vdd 5.0} {fallback 0}} {
    figure [startup_case {0 5 10 20 50} {0 5 9.5 10.05 10} {9 9.95 10 10 10} \
        [list $start_a 0.6 0.6 0.6 0.6] [list $start_c 2.7 2.7 2.7 2.7] $vdd $fallback] settle_us
}

proc figure {figures name} {
    dict get $figures $name
}

# reading waveforms

set startup_columns {time i(vitr) i(vith)}

test read-columns {the columns come back by name, in the file's units} -body {
    set waveform [slabias::read_waveform [file join $waveforms startup.dat] $startup_columns]
    list [dict keys $waveform] [lindex [dict get $waveform time] end] [lindex [dict get $waveform i(vitr)] 2]
} -result {{time i(vitr) i(vith)} 5e-5 9.5e-6}

test read-missing {a missing waveform file fails} -body {
    refusal {slabias::read_waveform [file join $waveforms absent.dat] $startup_columns}
} -match glob -result {slabias: no waveform file *absent.dat}

test read-empty {an empty waveform file fails} -body {
    refusal {slabias::read_waveform [file join $waveforms empty.dat] $startup_columns}
} -match glob -result {slabias: waveform *empty.dat is empty}

test read-header-only {a waveform file without data fails} -body {
    refusal {slabias::read_waveform [file join $waveforms header_only.dat] $startup_columns}
} -match glob -result {slabias: waveform *header_only.dat holds fewer than two points}

test read-named {a waveform file with another current's column fails} -body {
    refusal {slabias::read_waveform [file join $waveforms named.dat] $startup_columns}
} -match glob -result {slabias: waveform *named.dat has columns 'time i(vitr) i(vdd)', not 'time i(vitr) i(vith)'}

test read-order {columns in another order fail} -body {
    refusal {slabias::read_waveform [file join $waveforms startup.dat] {time i(vith) i(vitr)}}
} -match glob -result {slabias: waveform *startup.dat has columns *}

test read-garbled {a value that is not a number fails} -body {
    refusal {slabias::read_waveform [file join $waveforms garbled.dat] $startup_columns}
} -match glob -result {slabias: waveform *garbled.dat line 4: garbled *}

test read-nan {a nan value fails} -body {
    refusal {slabias::read_waveform [file join $waveforms nan.dat] $startup_columns}
} -match glob -result {slabias: waveform *nan.dat line 4: garbled *}

test read-short-row {a row without its last column fails} -body {
    refusal {slabias::read_waveform [file join $waveforms short_row.dat] $startup_columns}
} -match glob -result {slabias: waveform *short_row.dat line 4: garbled *}

test read-long-row {a row with a column too many fails} -body {
    refusal {slabias::read_waveform [file join $waveforms long_row.dat] $startup_columns}
} -match glob -result {slabias: waveform *long_row.dat line 4: garbled *}

test read-truncated {a file cut off inside a row fails} -body {
    refusal {slabias::read_waveform [file join $waveforms truncated.dat] $startup_columns}
} -match glob -result {slabias: waveform *truncated.dat line 3: garbled *}

test read-falling {a scale that goes back fails} -body {
    refusal {slabias::read_waveform [file join $waveforms falling.dat] $startup_columns}
} -match glob -result {slabias: waveform *falling.dat line 4: the scale does not rise}

# linear interpolation

test value-between {a value between samples lies on the line between them} -body {
    slabias::value_at {0 1 2} {0 10 30} 1.5
} -result 20.0

test value-ends {a value at either end of the sweep is its sample} -body {
    list [slabias::value_at {0 1 2} {0 10 30} 0] [slabias::value_at {0 1 2} {0 10 30} 2]
} -result {0.0 30}

test value-outside {a value past the end of the sweep fails} -body {
    refusal {slabias::value_at {0 1 2} {0 10 30} 2.5}
} -result {slabias: 2.5 lies outside the sweep from 0 to 2}

# I(27) = 10.01 - 0.7 * 0.02 = 9.996 uA, variation (10.05 - 9.98) / 9.996 = 0.700280 %

test temp-hand {the temperature figures of a constructed curve} -body {
    temp_case {0 20 30 100} {10.05 10.01 9.99 9.98}
} -result {it27_ua 9.996 it_var_pct 0.70028 it_max_ua 10.05 it_min_ua 9.98}

test temp-var-just-over {a spread of 0.1501 uA at 10 uA is just past 1.5 %} -body {
    expr {[figure [temp_case {0 27 100} {10.1501 10 10}] it_var_pct] > 1.5}
} -result 1

test temp-var-just-under {a spread of 0.1499 uA at 10 uA is within 1.5 %} -body {
    expr {[figure [temp_case {0 27 100} {10 10 9.8501}] it_var_pct] <= 1.5}
} -result 1

test temp-it27-low {8.999 uA at 27 C is just below 9 uA} -body {
    expr {[figure [temp_case {0 27 100} {9 8.999 9}] it27_ua] < 9.0}
} -result 1

test temp-it27-high {11.001 uA at 27 C is just above 11 uA} -body {
    expr {[figure [temp_case {0 27 100} {11 11.001 11}] it27_ua] > 11.0}
} -result 1

test temp-max-just-over {14.001 uA anywhere on the curve is just above 14 uA} -body {
    expr {[figure [temp_case {0 27 100} {10 10 14.001}] it_max_ua] > 14.0}
} -result 1

test temp-min-just-under {5.999 uA anywhere on the curve is just below 6 uA} -body {
    expr {[figure [temp_case {0 27 100} {5.999 10 10}] it_min_ua] < 6.0}
} -result 1

test temp-falling {a falling curve gives its highest and lowest current} -body {
    set figures [temp_case {0 27 60 100} {10.2 10 9.9 9.95}]
    list [figure $figures it_max_ua] [figure $figures it_min_ua] [figure $figures it_var_pct]
} -result {10.2 9.9 3}

test temp-rising {a rising curve gives its highest and lowest current} -body {
    set figures [temp_case {0 27 60 100} {9.95 10 9.9 10.2}]
    list [figure $figures it_max_ua] [figure $figures it_min_ua] [figure $figures it_var_pct]
} -result {10.2 9.9 3}

test temp-off {a cell with no current at 27 C fails its variation row} -body {
    figure [temp_case {0 27 100} {0 0 0}] it_var_pct
} -result 1e+06

test temp-short-sweep {a sweep that misses 27 C fails} -body {
    refusal {temp_case {30 100} {10 10}}
} -result {slabias: 27 lies outside the sweep from 30 to 100}

# 0.01 / 10 uA is 1000 ppm/V and 0.05 / 10 uA is 0.5 %, and 9.9 uA is crossed
# at 3 + 0.6 * (9.9 - 9.8) / (9.95 - 9.8) = 3.4 V

set line_volts {2 3 3.6 4 5}

test line-hand {the line figures of a constructed sweep} -body {
    line_case $line_volts {5 9.8 9.95 9.99 10}
} -result {line_ppm_v 1000 low_supply_pct 0.5 vmin_v 3.4}

test line-just-over {0.100010 uA from 4 to 5 V at 10 uA is just past 10000 ppm/V} -body {
    expr {[figure [line_case $line_volts {9.5 9.6 9.8 9.89999 10}] line_ppm_v] > 10000}
} -result 1

test line-just-over-falling {a current that falls as the voltage rises is judged the same} -body {
    expr {[figure [line_case $line_volts {10.5 10.4 10.2 10.10001 10}] line_ppm_v] > 10000}
} -result 1

test line-just-under {0.09999 uA from 4 to 5 V at 10 uA is within 10000 ppm/V} -body {
    expr {[figure [line_case $line_volts {9.5 9.6 9.95 9.90001 10}] line_ppm_v] <= 10000}
} -result 1

test low-supply-just-over {0.1001 uA from 3.6 to 5 V at 10 uA is just past 1 %} -body {
    expr {[figure [line_case $line_volts {9.5 9.6 9.8999 9.95 10}] low_supply_pct] > 1.0}
} -result 1

test low-supply-just-over-high {a current 1.001 % above its 5 V value at 3.6 V is just past 1 %} -body {
    expr {[figure [line_case $line_volts {10.5 10.4 10.1001 10.05 10}] low_supply_pct] > 1.0}
} -result 1

test vmin-above {a band left last above is crossed at its upper edge} -body {
    figure [line_case $line_volts {12 10.2 10.05 10.01 10}] vmin_v
} -result 3.4

test vmin-last-above {the last excursion counts when it lies above an earlier one below} -body {
    figure [line_case $line_volts {9.8 10.2 10.05 10.01 10}] vmin_v
} -result 3.4

test vmin-last-below {the last excursion counts when it lies below an earlier one above} -body {
    figure [line_case $line_volts {10.2 9.8 9.95 9.99 10}] vmin_v
} -result 3.4

test vmin-inside {a current that never leaves its band gives the start of the sweep} -body {
    figure [line_case $line_volts {9.95 9.98 9.99 9.995 10}] vmin_v
} -result 2

test line-off {a cell with no current at 5 V fails its line rows} -body {
    set figures [line_case $line_volts {0 0 0 0 0}]
    list [figure $figures line_ppm_v] [figure $figures low_supply_pct]
} -result {1e+06 1e+06}

test line-short-sweep {a sweep that stops below 5 V fails} -body {
    refusal {line_case {2 3 4 4.9} {10 10 10 10}}
} -result {slabias: 5 lies outside the sweep from 2 to 4.9}

# 0.015 / 10 uA / 1.5 V is 1000 ppm/V

test load-hand {the load figure of a constructed sweep} -body {
    load_case {0 0.5 1.5} {10 9.995 9.985}
} -result {load_ppm_v 1000}

test load-just-over {0.150015 uA over 1.5 V at 10 uA is just past 10000 ppm/V} -body {
    expr {[figure [load_case {0 0.5 1.5} {10 9.95 9.849985}] load_ppm_v] > 10000}
} -result 1

test load-just-over-rising {a current that rises with the series voltage is judged the same} -body {
    expr {[figure [load_case {0 0.5 1.5} {10 10.05 10.150015}] load_ppm_v] > 10000}
} -result 1

test load-just-under {0.149985 uA over 1.5 V at 10 uA is within 10000 ppm/V} -body {
    expr {[figure [load_case {0 0.5 1.5} {10 9.95 9.850015}] load_ppm_v] <= 10000}
} -result 1

test load-off {a cell with no current fails its load row} -body {
    figure [load_case {0 1.5} {0 0}] load_ppm_v
} -result 1e+06

# ramp run settles at 10 + 10 * 0.4 / 0.55 = 17.2727 us, held-off run at
# 5 * 0.9 / 0.95 = 4.73684 us, which is 14.7368 us after the ramp starts

set times {0 5 10 20 50}

test startup-hand {the start-up figures of constructed runs} -body {
    startup_case $times {0 5 9.5 10.05 10} {9 9.95 10 10 10}
} -result {settle_us 17.2727 settle_ramp_us 17.2727 settle_held_us 4.73684 it_final_ua 10 held_a0_v 0 held_c0_v 5 held_fallback 0}

test startup-held-larger {the held-off run sets the figure when it settles later} -body {
    set figures [startup_case $times {0 9.95 10 10 10} {0 9.5 10 10 10}]
    list [figure $figures settle_ramp_us] [figure $figures settle_held_us] [figure $figures settle_us]
} -result {4.97487 9 19}

test startup-ramp-larger {the ramp run sets the figure when it settles later} -body {
    set figures [startup_case $times {0 5 9.5 9.95 10} {9 9.95 10 10 10}]
    list [figure $figures settle_ramp_us] [figure $figures settle_held_us] [figure $figures settle_us]
} -result {18.8889 4.73684 18.8889}

test startup-ramp-just-over {a ramp run that settles at 20.001 us is just past 20 us} -body {
    expr {[figure [startup_case {0 10 20 20.002 50} {0 9 9.8 10 10} {10 10 10 10 10}] settle_us] > 20.0}
} -result 1

test startup-held-just-over {a held-off run that settles at 10.001 us is just past 20 us} -body {
    expr {[figure [startup_case {0 10 10.002 50} {10 10 10 10} {0 9.8 10 10}] settle_us] > 20.0}
} -result 1

test startup-held-just-under {a held-off run that settles at 9.999 us is within 20 us} -body {
    expr {[figure [startup_case {0 9.998 10 50} {10 10 10 10} {0 9.8 10 10}] settle_us] <= 20.0}
} -result 1

test startup-last-above {an overshoot after an undershoot is the last excursion} -body {
    figure [startup_case $times {0 9.5 10.3 10 10} {10 10 10 10 10}] settle_ramp_us
} -result 16.6667

test startup-last-below {an undershoot after an overshoot is the last excursion} -body {
    figure [startup_case $times {0 10.5 9.7 10 10} {10 10 10 10 10}] settle_ramp_us
} -result 16.6667

test startup-held-off {a held-off run that ends at 5.999 uA has not started, and the figure is 50 us} -body {
    set figures [startup_case $times {0 9.5 10 10 10} {0 0 1 3 5.999}]
    list [figure $figures settle_held_us] [figure $figures settle_us] [figure $figures it_final_ua]
} -result {50 50 5.999}

test startup-held-at-floor {a held-off run that ends at 6.0001 uA is measured} -body {
    format %.4f [figure [startup_case $times {0 9.5 10 10 10} {0 6.0001 6.0001 6.0001 6.0001}] settle_held_us]
} -result 4.9500

test startup-ramp-off {a ramp run that ends below 6 uA counts as 50 us} -body {
    set figures [startup_case $times {0 1 2 3 5.9} {0 9.5 10 10 10}]
    list [figure $figures settle_ramp_us] [figure $figures settle_us]
} -result {50 50}

test startup-short {a run that stops before 50 us fails} -body {
    refusal {startup_case {0 5 10 20} {0 5 10 10} {0 10 10 10}}
} -match glob -result {slabias: 5e-05 lies outside the sweep from 0 to 2e-05}

# holds at t = 0, 10 mV either side of node A at 0 V and node C at vdd

test startup-hold-kept {node A and node C at t = 0 are printed, and held within 10 mV they leave the figure} -body {
    set figures [startup_case {0 5 10 20 50} {0 5 9.5 10.05 10} {9 9.95 10 10 10} \
        {0.004 0.6 0.6 0.6 0.6} {4.997 2.7 2.7 2.7 2.7}]
    list [figure $figures settle_us] [figure $figures held_a0_v] [figure $figures held_c0_v] [figure $figures held_fallback]
} -result {17.2727 0.004 4.997 0}

test startup-hold-a-high {node A 9.9 mV above 0 V at t = 0 is held, 10.1 mV is not} -body {
    list [held_start 0.0099 5.0] [held_start 0.0101 5.0]
} -result {17.2727 50}

test startup-hold-a-low {node A 9.9 mV below 0 V at t = 0 is held, 10.1 mV is not} -body {
    list [held_start -0.0099 5.0] [held_start -0.0101 5.0]
} -result {17.2727 50}

test startup-hold-c-high {node C 9.9 mV above vdd at t = 0 is held, 10.1 mV is not} -body {
    list [held_start 0.0 5.0099] [held_start 0.0 5.0101]
} -result {17.2727 50}

test startup-hold-c-low {node C 9.9 mV below vdd at t = 0 is held, 10.1 mV is not} -body {
    list [held_start 0.0 4.9901] [held_start 0.0 4.9899]
} -result {17.2727 50}

test startup-hold-supply {node C is judged against the supply of the run} -body {
    list [held_start 0.0 3.8 3.8] [held_start 0.0 5.0 3.8]
} -result {17.2727 50}

test startup-fallback {a run whose log shows the transient operating point counts as 50 us with both holds met} -body {
    set figures [startup_case {0 5 10 20 50} {0 5 9.5 10.05 10} {9 9.95 10 10 10} {} {} 5.0 1]
    list [figure $figures settle_us] [figure $figures settle_held_us] [figure $figures held_fallback]
} -result {50 4.73684 1}

test startup-no-start-point {a run without a point at t = 0 fails} -body {
    refusal {startup_case {0.0001 5 10 20 50} {0 5 9.5 10.05 10} {9 9.95 10 10 10}}
} -result {slabias: 0 lies outside the sweep from 1e-10 to 5e-05}

# ngspice logs. log_held, log_fallback and log_uic are run.log of the runs of
# tests/startup.test (kept at tt, 3.8 V, 0 C, capacitor at tt, 27 C, and
# split_removed under uic at ss, 0 C), and the other logs are edited from log_held

test log-held {a log whose operating point converged shows no fallback} -body {
    tcrs::op_fallback [file join $held_cases log_held.txt]
} -result 0

test log-fallback {a log with ngspice's transient operating point shows the fallback} -body {
    tcrs::op_fallback [file join $held_cases log_fallback.txt]
} -result 1

test log-uic {a log whose operating point uic skipped shows the fallback} -body {
    tcrs::op_fallback [file join $held_cases log_uic.txt]
} -result 1

test log-missing {a missing log fails} -body {
    refusal {tcrs::op_fallback [file join $held_cases absent.log]}
} -match glob -result {slabias: no ngspice log *absent.log}

test log-cut {a log cut off before the transient ends fails} -body {
    refusal {tcrs::op_fallback [file join $held_cases log_cut.txt]}
} -match glob -result {tcrs: ngspice log *log_cut.txt shows 0 finished transients, not 1}

test log-garbled {a log whose row count is garbled fails} -body {
    refusal {tcrs::op_fallback [file join $held_cases log_garbled.txt]}
} -match glob -result {tcrs: ngspice log *log_garbled.txt shows 0 finished transients, not 1}

test log-twice {a log of two transients fails} -body {
    refusal {tcrs::op_fallback [file join $held_cases log_twice.txt]}
} -match glob -result {tcrs: ngspice log *log_twice.txt shows 2 finished transients, not 1}

# post script

set post_dir [file join $root build test waveform_post]
file delete -force $post_dir
file mkdir $post_dir

# stand-in for SIGNOFF_DIR
proc post_folder {name files} {
    set folder [file join $::post_dir $name]
    file mkdir $folder
    dict for {source target} $files {
        file copy -force [file join $::waveforms $source] [file join $folder $target]
    }
    return $folder
}

proc run_post {folder bench {vdd 5.0}} {
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) $vdd
    exec tclsh $::post $bench
}

# a start-up run folder with its log
proc held_folder {name waveform log} {
    set files {}
    if {$waveform ne ""} {
        dict set files [file join $::held_cases $waveform] startup.dat
    }
    if {$log ne ""} {
        dict set files [file join $::held_cases $log] run.log
    }
    post_folder $name $files
}

set good [post_folder good {temp.dat temp.dat line.dat line.dat load.dat load.dat}]
set held_good [held_folder held_good held.dat log_held.txt]

test post-temp {the post script prints the temperature figures} -body {
    run_post $good temp
} -result "it27_ua = 9.996\nit_var_pct = 0.70028\nit_max_ua = 10.05\nit_min_ua = 9.98"

test post-line {the post script prints the line figures} -body {
    run_post $good line
} -result "line_ppm_v = 1000\nlow_supply_pct = 0.5\nvmin_v = 3.4"

test post-load {the post script prints the load figure} -body {
    run_post $good load
} -result "load_ppm_v = 1000"

test post-startup {the post script prints the start-up figures} -body {
    run_post $held_good startup
} -result "settle_us = 17.2727\nsettle_ramp_us = 17.2727\nsettle_held_us = 4.73684\nit_final_ua = 10\nheld_a0_v = 0.004\nheld_c0_v = 4.997\nheld_fallback = 0"

test post-startup-fallback {the post script prints 50 us when the log shows the transient operating point} -body {
    lindex [split [run_post [held_folder held_fallback held.dat log_fallback.txt] startup] \n] 0
} -result "settle_us = 50"

test post-startup-supply {the post script judges node C against SIGNOFF_VDD} -body {
    lindex [split [run_post $held_good startup 3.8] \n] 0
} -result "settle_us = 50"

test post-missing {the post script fails without its waveform file} -body {
    refusal {run_post [held_folder missing "" log_held.txt] startup}
} -match glob -result {slabias: no waveform file *startup.dat}

test post-no-log {the post script fails without the run's log} -body {
    refusal {run_post [held_folder no_log held.dat ""] startup}
} -match glob -result {slabias: no ngspice log *run.log}

test post-cut-log {the post script fails on a log cut off before the transient ends} -body {
    refusal {run_post [held_folder cut_log held.dat log_cut.txt] startup}
} -match glob -result {tcrs: ngspice log *run.log shows 0 finished transients, not 1}

test post-empty {the post script fails on an empty waveform file} -body {
    refusal {run_post [post_folder empty {empty.dat startup.dat}] startup}
} -match glob -result {slabias: waveform *startup.dat is empty}

test post-garbled {the post script fails on a garbled node voltage} -body {
    refusal {run_post [held_folder garbled held_garbled.dat log_held.txt] startup}
} -match glob -result {slabias: waveform *startup.dat line 4: garbled *}

test post-no-node {the post script fails on a waveform without node C} -body {
    refusal {run_post [held_folder no_node held_no_c.dat log_held.txt] startup}
} -match glob -result {slabias: waveform *startup.dat has columns 'time i(vitr) i(vith) v(xheld.a)', not 'time i(vitr) i(vith) v(xheld.a) v(xheld.c)'}

test post-named {the post script fails on a waveform of other columns} -body {
    refusal {run_post [post_folder named {named.dat startup.dat}] startup}
} -match glob -result {slabias: waveform *startup.dat has columns *}

test post-other-bench {the post script fails on another bench's waveform} -body {
    refusal {run_post [post_folder other {line.dat temp.dat}] temp}
} -match glob -result {slabias: waveform *temp.dat has columns 'v-sweep i(vit)', not 'temp-sweep i(vit)'}

test post-short-run {the post script fails on a run that stops early} -body {
    refusal {run_post [held_folder short held_short.dat log_held.txt] startup}
} -match glob -result {slabias: 5e-05 lies outside the sweep *}

test post-late-start {the post script fails on a run without a point at t = 0, as uic leaves it} -body {
    refusal {run_post [held_folder late held_late.dat log_held.txt] startup}
} -result {slabias: 0 lies outside the sweep from 1e-10 to 5e-05}

test post-no-supply {the post script fails without SIGNOFF_VDD} -body {
    set env(SIGNOFF_DIR) $held_good
    unset -nocomplain env(SIGNOFF_VDD)
    refusal {exec tclsh $post startup}
} -result {tcrs: SIGNOFF_VDD is not set}

test post-garbled-supply {the post script fails on a SIGNOFF_VDD that is not a number} -body {
    refusal {run_post $held_good startup 5.0V}
} -result {tcrs: SIGNOFF_VDD is '5.0V', not a number}

test post-no-dir {the post script fails without SIGNOFF_DIR} -body {
    unset -nocomplain env(SIGNOFF_DIR)
    refusal {exec tclsh $post startup}
} -result {tcrs: SIGNOFF_DIR is not set}

test post-bench {the post script fails on a bench it does not know} -body {
    refusal {run_post $good mirrors}
} -result {usage: tclsh benches/tcrs.tcl temp|line|load|startup}

# decks on the stand-in
#   temp     I(T) = 5 / (1 + 1e-3 (T - 27)) uA, so I(0) = 5.13875,
#            I(100) = 4.65983 and the variation is 9.57828 %
#   line     I(V) = V uA, so 200000 ppm/V, 28 % at 3.6 V and 4.95 V
#   load     I = 5 - V uA, so 1.5 / 5 / 1.5 * 1e6 = 200000 ppm/V
#   startup  the held-off run is 5 uA plus the rising current and reaches
#            9.9 uA at 2.94 us, and the ramp run is 0.5 uA per us plus 5 uA
#            after 3 us and reaches 9.9 uA at 9.8 us. The operating point
#            holds node A at 0 V and node C at 5 V

set deck_dir [file join $root build test waveform_decks]
file delete -force $deck_dir

proc run_deck {bench} {
    set folder [file join $::deck_dir $bench]
    file mkdir $folder
    set handle [open [file join $::root benches $bench.sp] r]
    set lines [split [read $handle] \n]
    close $handle
    set deck [join [concat [lrange $lines 0 0] \
        [list ".include [file join $::waveforms tcrs_standin.spice]" ".param vdd=5"] \
        [lrange $lines 1 end]] \n]
    set handle [open [file join $folder run.sp] w]
    puts $handle $deck
    close $handle
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $bench: $message"
    }
    return [run_post $folder $bench]
}

# name = value lines, rounded
proc rounded {output digits} {
    set result {}
    foreach line [split $output \n] {
        lassign [split $line =] name value
        lappend result [string trim $name] [format %.${digits}g [string trim $value]]
    }
    return $result
}

test deck-temp {the temperature deck on the stand-in} -body {
    rounded [run_deck temp] 5
} -result {it27_ua 5 it_var_pct 9.5783 it_max_ua 5.1387 it_min_ua 4.6598}

test deck-line {the line deck on the stand-in} -body {
    rounded [run_deck line] 5
} -result {line_ppm_v 2e+05 low_supply_pct 28 vmin_v 4.95}

test deck-load {the load deck on the stand-in} -body {
    rounded [run_deck load] 5
} -result {load_ppm_v 2e+05}

test deck-startup {the start-up deck on the stand-in} -body {
    rounded [run_deck startup] 4
} -result {settle_us 12.94 settle_ramp_us 9.8 settle_held_us 2.94 it_final_ua 10 held_a0_v 0 held_c0_v 5 held_fallback 0}

cleanupTests
