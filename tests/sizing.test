source [file join [file dirname [info script]] common.tcl]
source [file join $root sizing sizing.tcl]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-300)}
}

set work [file join $root build test sizing]
file delete -force $work
file mkdir $work
proc table_file {name text} {
    set path [file join $::work $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# polynomial fits
test sizing-polyfit {a parabola is recovered exactly} -body {
    set xs {-2 -1 0 1 2 3}
    set ys [lmap x $xs {expr {3.0 - 2.0 * $x + 0.5 * $x * $x}}]
    lmap c [sizing::polyfit $xs $ys 2] {format %.6f $c}
} -result {3.000000 -2.000000 0.500000}

test sizing-polyfit-line {a line fit leaves the square term at zero} -body {
    lmap c [sizing::polyfit {0 1 2} {1 3 5} 1] {format %.6f $c}
} -result {1.000000 2.000000 0.000000}

test sizing-polyfit-few {a parabola through two points is refused} -body {
    refusal {sizing::polyfit {0 1} {1 2} 2}
} -result {sizing: a fit of degree 2 needs at least 3 points, not 2}

# R(T) = 1000 (1 + 1e-3 x + 2e-6 x^2) about 50 C: k = 1e-3,
# kk = 2 * 2e-6 - (1e-3)^2 = 3e-6
test sizing-coefficients-hand {first and second-order coefficients equal the hand calculation} -body {
    set temps {0 10 20 30 40 50 60 70 80 90 100}
    set values [lmap t $temps {expr {1000.0 * (1 + 1e-3 * ($t - 50) + 2e-6 * ($t - 50) ** 2)}}]
    set c [sizing::coefficients $temps $values]
    list [format %.6g [dict get $c k]] [format %.6g [dict get $c kk]]
} -result {0.001 3e-06}

# paper's relations by hand
test sizing-k-m-normal {relation (9) at m = 3 and sigma = 1} -body {
    # 0.7321 / (1.7321 + 0.7321 * 0.75) = 0.32092, times (-4e-3 + 2 * 1.5e-3)
    format %.5g [sizing::k_m_form normal 3 1 -4e-3 1.5e-3]
} -result -0.00032092

test sizing-k-m-reverse {the total-current reverse form at m = 2 and sigma = 0.125} -body {
    # s = 0.5, q = 2/3: 0.5 / (0.5 - 2 + 0.5 * 2/3) = -0.428571, times (-4e-3 + 2 * 1e-3)
    format %.5g [sizing::k_m_form reverse 2 0.125 -4e-3 1e-3]
} -result 0.00085714

test sizing-k-m-reverse-case {the total-current form moves k_m of a case-15-like mirror from relation (2)} -body {
    # relation (2): 0.41690 / -1.41690 * (-3.85e-3 + 2 * 1.41e-3) = 3.0307e-4
    set printed [expr {(1 - sqrt(0.34)) / (sqrt(0.34) - 2) * (-3.85e-3 + 2 * 1.41e-3)}]
    list [format %.4g $printed] [format %.4g [sizing::k_m_form reverse 1.36 0.25 -3.85e-3 1.41e-3]]
} -result {0.0003031 0.0003649}

test sizing-prefactor-form {a form other than normal or reverse has no prefactor} -body {
    refusal {sizing::mirror_prefactor upside 2 1}
} -result {sizing: form 'upside' is not normal or reverse}

test sizing-r1-hand {relation (16) without k_m} -body {
    # 4/3 * 0.8 / 10 uA * (-4.6e-3 - 3.8e-3) / (-4.6e-3 + 1e-3) = 248888.9 ohm
    format %.1f [sizing::r1_first_order 3 10e-6 0.8 -4.6e-3 -1.9e-3 0.5e-3 0.0]
} -result 248888.9

test sizing-r1-none {relation (16) refuses a negative R1} -body {
    refusal {sizing::r1_first_order 3 10e-6 0.8 -4.6e-3 -1.9e-3 3e-3 0.0}
} -match glob -result {sizing: relation (16) gives R1 = -*}

test sizing-k-it-zero {k_It vanishes with the drop on R1 that relation (16) gives} -body {
    set r1 [sizing::r1_first_order 3 10e-6 0.8 -4.6e-3 -1.9e-3 0.5e-3 -2e-4]
    set v [expr {3 / 4.0 * 10e-6 * $r1}]
    near [expr {1 + [sizing::k_it 3 0.8 $v -4.6e-3 -1.9e-3 0.5e-3 -2e-4 0.2]}] 1.0
} -result 1

test sizing-k-it-sense {a larger drop on R1 makes I_t rise with temperature} -body {
    set r1 [sizing::r1_first_order 3 10e-6 0.8 -4.6e-3 -1.9e-3 0.5e-3 -2e-4]
    set v [expr {3 / 4.0 * 10e-6 * $r1 * 1.1}]
    expr {[sizing::k_it 3 0.8 $v -4.6e-3 -1.9e-3 0.5e-3 -2e-4 0.2] > 0}
} -result 1

# slope comparison
test sizing-agree-limit {a model 20 % off the simulation passes} -body {
    sizing::agrees 1.2 1.0 0.2
} -result 1

test sizing-agree-past {a model just past 20 % off fails} -body {
    sizing::agrees 1.2001 1.0 0.2
} -result 0

test sizing-agree-order {the same two values swapped are 16.7 % apart, against the other} -body {
    list [format %.4f [sizing::disagreement 1.0 1.2]] [sizing::agrees 1.0 1.2 0.2]
} -result {0.1667 1}

test sizing-agree-sign {a model of the wrong sign never agrees} -body {
    sizing::agrees -1.0 1.0 0.2
} -result 0

test sizing-agree-zero {a simulated slope of zero cannot be compared} -body {
    refusal {sizing::agrees 1.0 0.0 0.2}
} -result {sizing: the simulated value is zero}

test sizing-agree-garbled {a word in place of a slope fails, predicted or simulated} -body {
    list [refusal {sizing::agrees nan 1.0 0.2}] [refusal {sizing::agrees 1.0 slope 0.2}]
} -result {{sizing: the predicted value 'nan' is no finite number} {sizing: the simulated value 'slope' is no finite number}}

test sizing-agree-infinite {an infinite slope cannot be compared} -body {
    refusal {sizing::agrees 1.0 -Inf 0.2}
} -result {sizing: the simulated value '-Inf' is no finite number}

# study selections
test sizing-variation {max - min over I_t at 27 C, whichever end holds them} -body {
    list [format %.3f [sizing::variation {0 25 30 100} {1.01 1.0 1.0 0.99}]] \
        [format %.3f [sizing::variation {0 25 30 100} {0.99 1.0 1.0 1.01}]]
} -result {2.000 2.000}

test sizing-extrema {a sine over a period and a quarter has one maximum and one minimum inside} -body {
    set values [lmap x {0 1 2 3 4 5 6 7 8 9 10} {expr {sin($x * 3.14159 * 2.5 / 10)}}]
    sizing::extrema $values
} -result {1 1}

test sizing-extrema-ends {extrema at the ends of the range do not count} -body {
    sizing::extrema {1 2 3 4 5}
} -result {0 0}

test sizing-second-order {second order needs both extrema and a third of the variation} -body {
    set curve {0 1 0 -1 0}
    list [sizing::second_order $curve 0.3 0.9] [sizing::second_order $curve 0.31 0.9] \
        [sizing::second_order {0 1 2 1 0} 0.1 0.9]
} -result {1 0 0}

test sizing-least {the search keeps the least variation, in either order of the candidates} -body {
    set rows [list [dict create rw 1 op {variation 0.5}] [dict create rw 2 op {variation 0.2}] \
        [dict create rw 3 op {variation 0.9}]]
    list [dict get [sizing::least_variation $rows] rw] [dict get [sizing::least_variation [lreverse $rows]] rw]
} -result {2 2}

test sizing-least-none {no candidate is no result} -body {
    refusal {sizing::least_variation {}}
} -result {sizing: no candidate to choose from}

test sizing-cases {the study has 18 cases and an analysis run of each with res_xhigh_po} -body {
    set cases [sizing::study_cases]
    list [llength [lsearch -all -index 9 $cases 0]] [llength $cases] \
        [llength [lsort -unique [lmap c $cases {sizing::case_name $c}]]]
} -result {18 28 28}

# ngspice result files
test sizing-table {a wrdata file reads into named columns} -body {
    set path [table_file good.txt " temp-sweep      r\n 0.0e+00  2.5e+03\n 5.0e+01  2.6e+03\n"]
    sizing::read_table $path
} -result {temp-sweep {0.0e+00 5.0e+01} r {2.5e+03 2.6e+03}}

test sizing-table-missing {a missing result file fails} -body {
    refusal {sizing::read_table [file join $work absent.txt]}
} -match glob -result {slabias: no result file *}

test sizing-table-empty {an empty result file fails} -body {
    refusal {sizing::read_table [table_file empty.txt ""]}
} -match glob -result {sizing: result file * holds no data}

test sizing-table-garbled {a value that is no number fails} -body {
    refusal {sizing::read_table [table_file nan.txt " temp r\n 0 nan\n"]}
} -match glob -result {sizing: result file * line 2: 'nan' is not a number}

test sizing-table-short {a line with a value missing fails} -body {
    refusal {sizing::read_table [table_file short.txt " temp r\n 0\n"]}
} -match glob -result {sizing: result file * line 2: 1 values for 2 names}

test sizing-table-header {a file without its header line fails} -body {
    refusal {sizing::read_table [table_file bare.txt " 0 1\n 1 2\n"]}
} -match glob -result {sizing: result file * has no header line}

test sizing-table-twice {a column name given twice fails, in either place} -body {
    list [refusal {sizing::read_table [table_file twice.txt " temp-sweep i(vit) i(vit)\n 0 1 2\n 50 3 4\n"]}] \
        [refusal {sizing::read_table [table_file twice_first.txt " i(vit) temp-sweep i(vit)\n 1 0 2\n 3 50 4\n"]}]
} -match glob -result {{sizing: result file *twice.txt has the column i(vit) twice} {sizing: result file *twice_first.txt has the column i(vit) twice}}

test sizing-table-brace {a header with an unclosed brace fails and names the file} -body {
    refusal {sizing::read_table [table_file brace.txt " temp-sweep \{r\n 0 1\n"]}
} -match glob -result {sizing: result file *brace.txt: '\{r' in the header line is no vector name}

test sizing-table-quote {a header with a quote fails and names the file} -body {
    refusal {sizing::read_table [table_file quote.txt " temp-sweep \"r\n 0 1\n"]}
} -match glob -result {sizing: result file *quote.txt: '"r' in the header line is no vector name}

test sizing-table-hex {a hexadecimal value fails} -body {
    refusal {sizing::read_table [table_file hex.txt " temp r\n 0 0x20\n"]}
} -match glob -result {sizing: result file *hex.txt line 2: '0x20' is not a number}

# resistor chains and cards
test sizing-chain {a chain's segments add up to its value by the card at 27 C} -body {
    lassign [sizing::chain_segments high_po 690 230e3] count l
    set total [expr {$count * [slabias::segment_value high_po 0.69 $l]}]
    list $count [expr {abs($total / 230e3 - 1) < 1e-3}]
} -result {24 1}

test sizing-chain-short {a value under one segment of the least length fails} -body {
    refusal {sizing::chain_length generic_nd 1000 100 1}
} -match glob -result {sizing: 100 ohm of generic_nd in 1 segments is under the least length}

test sizing-card {the card's res_xhigh_po at 27 C equals the formula, moved from 25 C} -body {
    set lines [sizing::card_lines x a b 1.41 10.0]
    set total 0.0
    foreach line $lines {
        regexp {r=\{(.*)\}} $line -> value
        set total [expr {$total + [expr [string map {x_l 10.0} $value]]}]
    }
    format %.3f [expr {$total / [slabias::segment_value xhigh_po 1.41 10.0 27] - 1}]
} -result 0.000

test sizing-card-tc {the card's body coefficient at 27 C is tc1 + 4 tc2 over the scale} -body {
    regexp {tc1=(\S+)} [lindex [sizing::card_lines x a b 1.41 10.0] 1] -> tc1
    format %.4g $tc1
} -result -0.002471

test sizing-card-reference {the card's lines move its coefficients from the card's own reference to 27 C} -body {
    set cards $slabias::resistor_cards
    dict set slabias::resistor_cards xhigh_po reference 27.0
    lmap line [sizing::card_lines x a b 1.41 10.0] {
        regexp {\* (\S+)\} tc1=(\S+) tc2=(\S+)$} $line -> scale tc1 tc2
        list $scale $tc1 $tc2
    }
} -cleanup {
    set slabias::resistor_cards $cards
} -result {{1 -0.00043 -1.3e-05} {1 -0.00247 2.7e-06}}

test sizing-models {the core's devices take the package's 5 V models} -body {
    list [sizing::device_line 1 a b c d nfet {0.42 3}] [sizing::device_line 3 a b c d pfet {2 8}] \
        [info exists sizing::models]
} -result {{X1 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3} {X3 a b c d sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8} 0}

test sizing-form {a form other than normal or reverse is refused} -body {
    set design $sizing::reference
    dict set design form upside
    refusal {sizing::core_netlist $design}
} -result {sizing: form 'upside' is not normal or reverse}

test sizing-card-verdict {a fit 5 % off the card passes, just past fails, res_xhigh_po is a defect} -body {
    set card {k 1e-3 kk 1e-6}
    list [lindex [sizing::card_verdict high_po [dict create simulated {k 1.05e-3 kk 1e-6} card $card]] 0] \
        [lindex [sizing::card_verdict high_po [dict create simulated {k 1.0501e-3 kk 1e-6} card $card]] 0] \
        [lindex [sizing::card_verdict xhigh_po [dict create simulated {k 1e-6 kk 1e-6} card $card]] 0]
} -result {pass fail defect}

test sizing-coefficients-local {the coefficients come from the points within 20 C of 50 C only} -body {
    set temps {0 10 20 30 40 50 60 70 80 90 100}
    set values [lmap t $temps {expr {$t < 30 || $t > 70 ? 5000.0 : 1000.0 * (1 + 1e-3 * ($t - 50))}}]
    format %.6g [dict get [sizing::coefficients $temps $values] k]
} -result 0.001

test sizing-coefficients-few {a sweep with fewer than three points near 50 C fails} -body {
    refusal {sizing::coefficients {0 50 100} {1 2 3}}
} -result {sizing: a fit of degree 2 needs at least 3 points, not 1}

test sizing-derivatives {a quantity's slope and second derivative at 50 C come back through sizing::at} -body {
    set temps {0 10 20 30 40 50 60 70 80 90 100}
    set values [lmap t $temps {expr {0.2 + 3e-4 * ($t - 50) - 1e-6 * ($t - 50) ** 2}}]
    set fit [sizing::derivatives $temps $values]
    list [format %.6g [dict get $fit d]] [format %.6g [dict get $fit dd]] [format %.6f [sizing::at $fit -23.0]]
} -result {0.0003 -2e-06 0.192571}

test sizing-at-relative {a quantity with relative coefficients comes back at 27 C} -body {
    # 1000 (1 + 1e-3 x + 2e-6 x^2) at x = -23: k = 1e-3, kk = 3e-6
    format %.4f [sizing::at {value 1000.0 k 1e-3 kk 3e-6} -23.0]
} -result 978.0580

# EKV fit bias
set fit_temps $sizing::mos_temps
set track_op [dict create temps {0 50 100} track {va {3.0 2.8 2.6} vc {4.0 3.8 3.6} vs {4.9 4.8 4.7}}]

test sizing-bias-normal {in the normal form M3 has its source on R3 and M4 on the supply} -body {
    set sizing::mos_temps {0 50 100}
    set m3 [sizing::tracked_bias $track_op m3 1]
    set m4 [sizing::tracked_bias $track_op m4 1]
    list [lmap v [dict get $m3 50] {format %.2f $v}] [lmap v [dict get $m4 100] {format %.2f $v}]
} -cleanup {
    set sizing::mos_temps $fit_temps
} -result {{1.20 2.20 0.20} {1.40 1.40 0.00}}

test sizing-bias-reverse {in the reverse form M4 has its source on R2 and M3 on the supply} -body {
    set sizing::mos_temps {0 50 100}
    set m3 [sizing::tracked_bias $track_op m3 0]
    set m4 [sizing::tracked_bias $track_op m4 0]
    list [lmap v [dict get $m3 50] {format %.2f $v}] [lmap v [dict get $m4 0] {format %.2f $v}]
} -cleanup {
    set sizing::mos_temps $fit_temps
} -result {{1.20 2.20 0.00} {1.00 1.00 0.10}}

test sizing-bias-outside {a fit temperature outside the core's sweep fails} -body {
    set sizing::mos_temps {0 50 120}
    refusal {sizing::tracked_bias $track_op m3 1}
} -cleanup {
    set sizing::mos_temps $fit_temps
} -result {sizing: 120 lies outside the sweep}

test sizing-supply {the bench, the PMOS bias and the supply sweep follow the one supply} -body {
    set supply $sizing::supply
    set sizing::supply 4.5
    set sizing::mos_temps {0 50 100}
    list [regexp -line {^Vdd vp 0 4\.5$} [sizing::core_bench $sizing::reference]] \
        [lmap v [dict get [sizing::tracked_bias $track_op m4 1] 50] {format %.2f $v}] \
        [refusal {sizing::least_voltage {5.0 4.0 3.0} {10.0 9.9 9.0}}]
} -cleanup {
    set sizing::supply $supply
    set sizing::mos_temps $fit_temps
} -result {1 {0.70 0.70 0.00} {sizing: the supply sweep has no point at 4.5 V}}

# reference as built
proc cell_copy {folder {skip ""}} {
    set path [file join $::work $folder]
    file delete -force $path
    file mkdir $path
    foreach suffix {_m1 _m2_nvt _m34 _r1_po _r1_ndhv _r3} {
        if {"tcrs$suffix" ne $skip} {
            file copy [file join $::root cells tcrs$suffix.dict] $path
        }
    }
    return $path
}

proc cell_edit {folder cell from to} {
    set path [file join $folder $cell.dict]
    set text [read_file $path]
    if {[string first $from $text] < 0} {
        error "no '$from' in $path"
    }
    table_file [file join [file tail $folder] $cell.dict] [string map [list $from $to] $text]
}

set built [sizing::built_design [file join $root cells] tcrs]

proc part_fields {design chain} {
    lmap part [dict get $design ${chain}_parts] {
        list [dict get $part cell] [dict get $part type] [dict get $part W] [dict get $part segments]
    }
}

test sizing-built-sizes {the design as built takes every size, device and count from the cells' dicts} -body {
    list [dict get $built form] [dict get $built m1] [dict get $built m1_device] [dict get $built m2] \
        [dict get $built m2_device] [dict get $built m3] [dict get $built m4] [part_fields $built r1] \
        [part_fields $built rw] [sizing::sigma $built]
} -result {normal {0.42 6.085 1} nfet {10.0 1.0 8} native {16.0 4.0 16} {16.0 4.0 4} {{tcrs_r1_po high_po 690 3} {tcrs_r1_ndhv generic_nd__hv 420 13}} {{tcrs_r3 high_po 690 3}} 4.0}

# 0.69 um res_high_po at 27 C: weff 0.689 um, head
# 345.8312 / (0.689 + 0.1558) = 409.365 ohm, body
# 325 (l + 0.247) / 0.689 (1 - 3 * 0.514e-3 + 9 * 0.122e-5);
# 0.42 um res_generic_nd__hv: weff 0.437 um, no heads, body
# 114 l / 0.437 (1 - 3 * 1.405e-3 + 9 * 4.233e-7).
# R1 3 * (409.365 + 20427.17) = 62510 ohm at l = 43.125 um
# over 13 * 11155.87 = 145026 ohm at l = 42.945 um, 207536 ohm,
# R3 3 * (409.365 + 21402.09) = 65434 ohm at l = 45.195 um
test sizing-built-values {R1's parts and R3 as built equal the hand calculation with heads, not squares times the sheet} -body {
    list {*}[lmap part [dict get $built r1_parts] {format %.0f [dict get $part value]}] \
        [format %.0f [sizing::chain_total $built r1]] [format %.0f [sizing::chain_total $built rw]]
} -result {62510 145026 207536 65434}

# at 50 C the poly body scales by 1 + 20 * 0.514e-3 + 400 * 0.122e-5
# and its heads stay, the diffusion by 1 + 20 * 1.405e-3 + 400 * 4.233e-7:
# R1 63264 + 149757 = 213021 ohm, R3 66225 ohm
test sizing-built-hot {R1 and R3 as built at 50 C equal the hand calculation} -body {
    list [format %.0f [dict get $built r1_at_t0]] [format %.0f [dict get $built rw_at_t0]]
} -result {213021 66225}

test sizing-built-netlist {the core as built has a device a finger and every resistor segment at its drawn length} -body {
    set netlist [sizing::core_netlist $built]
    list [llength [regexp -all -line -inline {^X2(?:_\d+)? c1 a b vn \S+nfet_05v0_nvt w=10\.0 l=1\.0$} $netlist]] \
        [llength [regexp -all -line -inline {^X3(?:_\d+)? a c s3 vp \S+pfet\S+ w=16\.0 l=4\.0$} $netlist]] \
        [llength [regexp -all -line -inline {^X4(?:_\d+)? c c vp vp \S+pfet\S+ w=16\.0 l=4\.0$} $netlist]] \
        [llength [regexp -all -line -inline {^Xr1a\d+ .*res_high_po_0p69 l=\{r1a_l\}$} $netlist]] \
        [llength [regexp -all -line -inline {^Xr1b\d+ .*res_generic_nd__hv w=0\.420 l=\{r1b_l\}$} $netlist]] \
        [llength [regexp -all -line -inline {^Xrw\d+ .* l=\{rw_l\}$} $netlist]] \
        [regexp -line {^Xr1a1 b r1a_2 } $netlist] [regexp -line {^Xr1a3 r1a_3 r1b_1 } $netlist] \
        [regexp -line {^Xr1b13 r1b_13 vn } $netlist] \
        [regexp -line {^\.param r1a_l=43\.125$} $netlist] [regexp -line {^\.param r1b_l=42\.945$} $netlist] \
        [regexp -line {^\.param rw_l=45\.195$} $netlist]
} -result {8 16 4 3 13 3 1 1 1 1 1 1}

# two parts of 1000 and 3000 ohm with k 1e-3 and 2e-3, kk 1e-6 and -2e-6:
# k_R = (1 + 6) / 4000 = 1.75e-3, R'' / R = (1000 (1e-6 + 1e-6)
# + 3000 (-2e-6 + 4e-6)) / 4000 = 2e-6, k_RR = 2e-6 - 1.75e-3^2 = -1.0625e-6
test sizing-series-hand {a series chain's coefficients equal the hand calculation, in either order of its parts} -body {
    set first {value 1000.0 k 1e-3 kk 1e-6}
    set second {value 3000.0 k 2e-3 kk -2e-6}
    lmap parts [list [list $first $second] [list $second $first]] {
        set chain [sizing::series_coefficients $parts]
        list [format %.0f [dict get $chain value]] [format %.6g [dict get $chain k]] [format %.6g [dict get $chain kk]]
    }
} -result {{4000 0.00175 -1.0625e-06} {4000 0.00175 -1.0625e-06}}

test sizing-series-none {a chain of no parts, or of no resistance, has no coefficients} -body {
    list [refusal {sizing::series_coefficients {}}] \
        [refusal {sizing::series_coefficients {{value 0.0 k 1e-3 kk 0.0}}}]
} -result {{sizing: a chain of no parts has no coefficients} {sizing: a chain of 0 ohm has no coefficients}}

test sizing-series-scaled {a chain scaled to a new total keeps its parts' ratio} -body {
    set scaled [sizing::with_chain $built r1 [expr {2 * [sizing::chain_total $built r1]}]]
    lmap old [dict get $built r1_parts] new [dict get $scaled r1_parts] {
        format %.6f [expr {[dict get $new value] / [dict get $old value]}]
    }
} -result {2.000000 2.000000}

# I = 1 + 2e-3 x - 3e-6 x^2 about 50 C: 2 c2 / c0 = -6e-6
test sizing-sweep-curvature {the curvature of one parabola over the sweep equals the hand value} -body {
    set temps {0 25 50 75 100}
    set its [lmap t $temps {expr {1e-5 * (1 + 2e-3 * ($t - 50) - 3e-6 * ($t - 50) ** 2)}}]
    format %.4g [sizing::sweep_curvature $temps $its]
} -result -6e-06

test sizing-sweep-negative {a sweep whose parabola is not positive at 50 C fails} -body {
    refusal {sizing::sweep_curvature {0 50 100} {-1e-6 -2e-6 -1e-6}}
} -match glob -result {sizing: the parabola over the sweep puts I_t at * A at 50 C}

test sizing-built-missing {a missing dict of the core fails and names it} -body {
    set folder [cell_copy cells_missing tcrs_r3]
    refusal {sizing::built_design $folder tcrs}
} -match glob -result {sizing: the reference as built needs the cell tcrs_r3, and * holds no tcrs_r3.dict}

test sizing-built-garbled {a garbled dict of the core fails} -body {
    set folder [cell_copy cells_garbled]
    cell_edit $folder tcrs_m2_nvt "L 1.0" "L \{1.0"
    refusal {sizing::built_design $folder tcrs}
} -match glob -result {slabias: cell tcrs_m2_nvt: garbled parameter dict in *}

test sizing-built-kind {a cell of the wrong device or generator fails, whichever it is} -body {
    set folder [cell_copy cells_kind]
    cell_edit $folder tcrs_m1 "device nfet" "device pfet"
    set first [refusal {sizing::built_design $folder tcrs}]
    set folder [cell_copy cells_generator]
    file copy -force [file join $folder tcrs_m1.dict] [file join $folder tcrs_m34.dict]
    list $first [refusal {sizing::built_design $folder tcrs}]
} -result {{sizing: cell tcrs_m1 holds pfet devices, and M1 must be nfet} {sizing: cell tcrs_m34 is a device_row, and M3 and M4 must be a mirror_split}}

test sizing-fingers {a size without a count is one finger, and a count below one fails} -body {
    list [sizing::device_line 3 a c s3 vp pfet {16.0 4.0 2}] [sizing::aspect {2 8}] [sizing::aspect {16.0 4.0 8}] \
        [refusal {sizing::device_line 3 a c s3 vp pfet {16.0 4.0 0}}]
} -result {{X3 a c s3 vp sky130_fd_pr__pfet_g5v0d10v5 w=16.0 l=4.0
X3_2 a c s3 vp sky130_fd_pr__pfet_g5v0d10v5 w=16.0 l=4.0} 0.25 32.0 {sizing: '0' in the size '16.0 4.0 0' is no count of fingers}}

# runs ngspice
test sizing-built-current {I_t of the core as built at 27 C is the sum of its branches and lies on the sweep} -body {
    set op [lindex [sizing::simulate [file join $work built_core] $built] 0]
    set it [dict get $op at27 it]
    list [expr {$it > 5e-6 && $it < 20e-6}] \
        [expr {abs($it / ([dict get $op at27 i1] + [dict get $op at27 i2]) - 1) < 1e-6}] \
        [expr {abs($it / [dict get $op it27] - 1) < 1e-4}]
} -result {1 1 1}

cleanupTests
