source [file join [file dirname [info script]] common.tcl]

# stand-in mirror dicts
proc mirror_params {ratios} {
    set params {}
    dict for {cell ratio} $ratios {
        if {$ratio == 1} {
            dict set params $cell [dict create name $cell generator mirror_pair]
        } else {
            dict set params $cell [dict create name $cell generator mirror_ratio m $ratio]
        }
    }
    return $params
}

proc worst {log ratios} {
    slabias::ratio_error_pct [slabias::mirror_records $log] [mirror_params $ratios]
}

test finite-numbers {only finite decimal numbers are values} -body {
    lmap text {10.8 -2.5e-3 .5 7. 1.2e+05 nan inf -Inf 0x10 { 1.5} 1e400 {} 1_000 1e300} {slabias::finite $text}
} -result {1 1 1 1 1 0 0 0 0 0 0 0 0 0}

test finite-ascii {a digit of another script is not a digit, in the exponent or the mantissa} -body {
    lmap text [list 1.0e-05 1.0e-0\u0665 \u0665.0 1\u0665 1.0e-0\uff15] {slabias::finite $text}
} -result {1 0 0 0 0}

test ratio-hand {41 uA out of a drawn 1:4 mirror at 10 uA in: |4.1 - 4| / 4 = 2.5 %} -body {
    worst "mirror m4 4.1" {m4 4}
} -result 2.5

test ratio-just-over {1.0101 out of a drawn 1:1 is just past the 1 % limit} -body {
    expr {[worst "mirror m1 1.0101" {m1 1}] > 1.0}
} -result 1

test ratio-just-over-low {0.9899 out of a drawn 1:1 is just past the 1 % limit from below} -body {
    expr {[worst "mirror m1 0.9899" {m1 1}] > 1.0}
} -result 1

test ratio-just-under {1.0099 out of a drawn 1:1 is within the 1 % limit} -body {
    expr {[worst "mirror m1 1.0099" {m1 1}] <= 1.0}
} -result 1

test ratio-worst-first {the worst is found when it comes first} -body {
    worst "mirror a 1.05\nmirror b 4.08" {a 1 b 4}
} -result 5

test ratio-worst-last {the worst is found when it comes last} -body {
    worst "mirror b 4.08\nmirror a 1.05" {b 4 a 1}
} -result 5

test ratio-worst-low {an error below the drawn ratio counts as much as one above} -body {
    worst "mirror a 1.02\nmirror b 3.8" {a 1 b 4}
} -result 5

test ratio-missing {a mirror named but not printed fails} -body {
    refusal {worst "mirror a 1.0" {a 1 b 1}}
} -result {slabias: no value for mirror b}

test ratio-no-cells {naming no mirror fails} -body {
    refusal {worst "mirror a 1.0" {}}
} -result {slabias: no mirror cells named}

test ratio-garbled-short {a mirror line without its value fails} -body {
    refusal {worst "mirror a" {a 1}}
} -result {slabias: garbled mirror line 'mirror a'}

test ratio-garbled-long {a mirror line that still types the drawn ratio fails} -body {
    refusal {worst "mirror a 1 1.0" {a 1}}
} -result {slabias: garbled mirror line 'mirror a 1 1.0'}

test ratio-garbled-nan {a mirror line whose value is nan fails} -body {
    refusal {worst "mirror a nan" {a 1}}
} -result {slabias: garbled mirror line 'mirror a nan'}

test ratio-garbled-word {a mirror line whose value is a word fails} -body {
    refusal {worst "mirror a \$&np" {a 1}}
} -result {slabias: garbled mirror line 'mirror a $&np'}

test ratio-zero-drawn {a dict that draws a ratio of 0 fails} -body {
    refusal {worst "mirror a 1.0" {a 0}}
} -result {slabias: mirror a expects 0, not a positive value}

test ratio-twice {a mirror printed twice fails} -body {
    refusal {worst "mirror a 1.0\nmirror a 1.1" {a 1}}
} -result {slabias: mirror a is reported twice}

test ratio-from-dict {the project's ratio mirror draws its m, and m = 8 is judged against 8} -body {
    set params [project_params nmos_ratio4]
    set drawn [slabias::drawn_ratio $params]
    dict set params m 8
    list $drawn [slabias::ratio_error_pct [slabias::mirror_records "mirror nmos_ratio4 4.1"] \
        [dict create nmos_ratio4 $params]]
} -result {4 48.75}

test ratio-pair-from-dict {the project's pair draws 1:1} -body {
    slabias::drawn_ratio [project_params pmos_pair]
} -result 1

test ratio-split-from-dict {the reference's split-source mirror draws its m} -body {
    slabias::drawn_ratio [project_params tcrs_m34]
} -result 4

test ratio-not-mirror {a resistor array has no drawn ratio} -body {
    refusal {slabias::drawn_ratio [project_params res_high_4x10]}
} -result {slabias: cell res_high_4x10: a resistor_array is not a mirror}

set post [file join $root benches error_pct.tcl]
set mirrors {nmos_pair pmos_pair nmos_ratio4 pmos_ratio4}

# post script
set post_dir [file join $root build test measure_post]
file delete -force $post_dir
file mkdir $post_dir
file copy [file join $cases bench_log mirrors.txt] [file join $post_dir run.log]

test post-log {the post script reads run.log in SIGNOFF_DIR and prints the worst} -body {
    set env(SIGNOFF_DIR) $post_dir
    exec tclsh $post mirror {*}$mirrors
} -result {ratio_error_pct = 2.5}

test post-missing-log {the post script fails without run.log} -body {
    set env(SIGNOFF_DIR) [file join $cases absent]
    refusal {exec tclsh $post mirror {*}$mirrors}
} -match glob -result "slabias: no bench log *[file join absent run.log]"

test post-missing-dir {the post script fails without SIGNOFF_DIR} -body {
    unset -nocomplain env(SIGNOFF_DIR)
    refusal {exec tclsh $post mirror {*}$mirrors}
} -result {error_pct: SIGNOFF_DIR is not set}

test post-missing-cell {the post script fails when a named mirror is not in the log} -body {
    set short [file join $post_dir short]
    file mkdir $short
    set handle [open [file join $short run.log] w]
    puts $handle "mirror nmos_pair 1.02\nmirror pmos_pair 0.99"
    close $handle
    set env(SIGNOFF_DIR) $short
    refusal {exec tclsh $post mirror nmos_pair pmos_pair nmos_ratio4}
} -result {slabias: no value for mirror nmos_ratio4}

test post-unknown-cell {the post script fails on a mirror without a dict} -body {
    set env(SIGNOFF_DIR) $post_dir
    refusal {exec tclsh $post mirror {*}$mirrors nokit_mirror}
} -match glob -result {slabias: cell nokit_mirror: no parameter file *}

test post-no-cells {the post script fails when no cell is named} -body {
    set env(SIGNOFF_DIR) $post_dir
    refusal {exec tclsh $post mirror}
} -result {usage: tclsh benches/error_pct.tcl mirror|resistor CELL...}

# mirror deck on the stand-ins
# 1.02, 4.1, 0.99, 3.96 and 3.98 are 2, 2.5, 1, 1 and 0.5 % off
lappend mirrors tcrs_m34
set rundir [file join $root build test measure]
file delete -force $rundir
file mkdir $rundir
set handle [open [file join $root benches mirrors.sp] r]
set lines [split [read $handle] \n]
close $handle
set deck [join [concat [lrange $lines 0 0] \
    [list ".include [file join $cases bench ideal_mirrors.spice]" ".param vdd=5"] \
    [lrange $lines 1 end]] \n]
set handle [open [file join $rundir deck.sp] w]
puts $handle $deck
close $handle
set ran [expr {![catch {exec ngspice -b [file join $rundir deck.sp] 2>@1} bench_log]}]

test deck-runs {the bench deck runs in ngspice} -body {
    set ran
} -result 1

test deck-ratio {the deck's worst ratio error on the stand-ins, against the project's dicts, is 2.5 %} -body {
    set params {}
    foreach cell $mirrors {
        dict set params $cell [project_params $cell]
    }
    slabias::ratio_error_pct [slabias::mirror_records $bench_log] $params
} -result 2.5

test deck-each {the deck reads each stand-in's ratio with its sense} -body {
    set records [slabias::mirror_records $bench_log]
    set result {}
    foreach cell $mirrors {
        lappend result [format %.4f [lindex [dict get $records $cell] 0]]
    }
    set result
} -result {1.0200 0.9900 4.1000 3.9600 3.9800}

test deck-pair-ratio {pair_ratio is the nmos pair's} -body {
    regexp {pair_ratio = (\S+)} $bench_log -> value
    format %.4f $value
} -result 1.0200

# arrays against their dicts at 27 C
# res_high_4x10 is 4 * (221.007 + 3309.280 * (1 - 3 * 0.514e-3 + 9 * 0.122e-5)) = 14100.88 ohms
proc value_error {log cells} {
    set params {}
    foreach cell $cells {
        dict set params $cell [project_params $cell]
    }
    slabias::value_error_pct [slabias::bench_records $log resistor 1] $params 27
}

test value-hand {14241.89 ohms measured against 14100.88 is 1 % off} -body {
    format %.3f [value_error "resistor res_high_4x10 14241.889" res_high_4x10]
} -result 1.000

test value-worst-first {the worst of unequal errors is found when it comes first} -body {
    format %.2f [value_error "resistor res_nd_4x20 9117.335\nresistor res_high_4x10 14241.889" {res_nd_4x20 res_high_4x10}]
} -result 3.00

test value-worst-last {the worst of unequal errors is found when it comes last} -body {
    format %.2f [value_error "resistor res_high_4x10 14241.889\nresistor res_nd_4x20 9117.335" {res_high_4x10 res_nd_4x20}]
} -result 3.00

test value-missing {an array named but not printed fails} -body {
    refusal {value_error "resistor res_high_4x10 14241.889" {res_high_4x10 res_nd_4x20}}
} -result {slabias: no value for resistor res_nd_4x20}

test value-garbled {a resistor line without its value fails} -body {
    refusal {value_error "resistor res_high_4x10" res_high_4x10}
} -result {slabias: garbled resistor line 'resistor res_high_4x10'}

test value-nan {a resistor line whose value is nan fails} -body {
    refusal {value_error "resistor res_high_4x10 nan" res_high_4x10}
} -result {slabias: garbled resistor line 'resistor res_high_4x10 nan'}

test value-other-dict {an array is judged against the dict it is given, not the project's} -body {
    set params [project_params res_high_4x10]
    dict set params segments 8
    format %.3f [slabias::value_error_pct [slabias::bench_records "resistor res_high_4x10 14241.889" resistor 1] \
        [dict create res_high_4x10 $params] 27]
} -result 49.500

file copy -force [file join $cases bench_log resistors.txt] [file join $post_dir run.log]
set arrays {res_xhigh_4x10 res_high_4x10 res_nd_4x20 res_high_r1}

test post-resistors {the post script prints the worst array error at SIGNOFF_TEMP} -body {
    set env(SIGNOFF_DIR) $post_dir
    set env(SIGNOFF_TEMP) 27
    exec tclsh $post resistor {*}$arrays
} -result {value_error_pct = 3}

test post-no-temp {the post script fails without SIGNOFF_TEMP} -body {
    set env(SIGNOFF_DIR) $post_dir
    unset -nocomplain env(SIGNOFF_TEMP)
    refusal {exec tclsh $post resistor {*}$arrays}
} -result {error_pct: SIGNOFF_TEMP is not set}

proc post_at {temp} {
    set ::env(SIGNOFF_DIR) $::post_dir
    set ::env(SIGNOFF_TEMP) $temp
    catch {exec tclsh $::post resistor {*}$::arrays} output
    return $output
}

test post-temp-bounds {SIGNOFF_TEMP at the kit's -40 and 125 C is taken} -body {
    list [post_at -40] [post_at 125] [post_at 27.0]
} -match glob -result {{value_error_pct = *} {value_error_pct = *} {value_error_pct = 3}}

test post-temp-outside {SIGNOFF_TEMP just past -40 or 125 C, or far past, fails} -body {
    lmap temp {-40.001 125.001 -300 1e6} {post_at $temp}
} -result [lmap temp {-40.001 125.001 -300 1e6} {
    string cat "error_pct: SIGNOFF_TEMP is '$temp', not a decimal temperature from -40 to 125 C"
}]

test post-temp-garbled {SIGNOFF_TEMP that is not a decimal number fails} -body {
    lmap temp [list 0x1b abc 27C { 27} nan 2\u0667] {post_at $temp}
} -result [lmap temp [list 0x1b abc 27C { 27} nan 2\u0667] {
    string cat "error_pct: SIGNOFF_TEMP is '$temp', not a decimal temperature from -40 to 125 C"
}]

test post-kind {the post script fails on a kind it does not know} -body {
    set env(SIGNOFF_DIR) $post_dir
    set env(SIGNOFF_TEMP) 27
    refusal {exec tclsh $post capacitor {*}$arrays}
} -result {usage: tclsh benches/error_pct.tcl mirror|resistor CELL...}

test post-unknown-array {the post script fails on an array without a dict} -body {
    set env(SIGNOFF_DIR) $post_dir
    set env(SIGNOFF_TEMP) 27
    refusal {exec tclsh $post resistor {*}$arrays nokit_res}
} -match glob -result {slabias: cell nokit_res: no parameter file *}

# resistor deck on the stand-ins
set handle [open [file join $root benches resistors.sp] r]
set lines [split [read $handle] \n]
close $handle
set deck [join [concat [lrange $lines 0 0] \
    [list ".include [file join $cases bench ideal_resistors.spice]" ".param vdd=5"] \
    [lrange $lines 1 end]] \n]
set handle [open [file join $rundir resistors.sp] w]
puts $handle $deck
close $handle
set resistors_ran [expr {![catch {exec ngspice -b [file join $rundir resistors.sp] 2>@1} resistor_log]}]

test deck-resistors {the resistor deck reads each stand-in's value, positive} -body {
    if {!$resistors_ran} {error $resistor_log}
    set records [slabias::bench_records $resistor_log resistor 1]
    lmap cell [concat $arrays res_ndhv_4x20 tcrs_r1_ndhv] {format %.1f [lindex [dict get $records $cell] 0]}
} -result {83000.0 14000.0 9400.0 230000.0 8900.0 145000.0}

cleanupTests
