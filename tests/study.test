source [file join [file dirname [info script]] common.tcl]
source [file join $root sizing sizing.tcl]

set work [file join $root build test study]
file delete -force $work
file mkdir $work

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# knee sweep, 10 mV steps
proc sweep {knee {below 0.98}} {
    set volts {}
    set currents {}
    for {set i 0} {$i <= 400} {incr i} {
        set volt [expr {(500 - $i) / 100.0}]
        lappend volts $volt
        lappend currents [expr {$volt >= $knee ? 10e-6 : $below * 10e-6}]
    }
    return [list $volts $currents]
}

# least voltage
test study-least-edge {a point exactly 1 % off stays in the band, one just past leaves it} -body {
    list [sizing::least_voltage {5.0 4.0 3.0} {10.0 9.9 9.0}] \
        [sizing::least_voltage {5.0 4.0 3.0} {10.0 9.8999 9.0}] \
        [sizing::least_voltage {5.0 4.0 3.0} {10.0 10.1 9.0}] \
        [sizing::least_voltage {5.0 4.0 3.0} {10.0 10.1001 9.0}]
} -result {4.0 5.0 4.0 5.0}

test study-least-edge-fine {a point just past the band on a fine sweep ends it one step above} -body {
    lassign [sweep 3.62 0.98] volts currents
    lset currents [lsearch -exact -real $volts 3.61] 9.9e-6
    lset currents [lsearch -exact -real $volts 3.60] 9.89e-6
    sizing::least_voltage $volts $currents
} -result 3.61

test study-least-order {the same curve swept up or down gives the same least voltage} -body {
    lassign [sweep 3.62 0.5] volts currents
    list [sizing::least_voltage $volts $currents] [sizing::least_voltage [lreverse $volts] [lreverse $currents]]
} -result {3.62 3.62}

test study-least-dip {a curve that leaves the band and comes back gives the knee nearest 5 V} -body {
    lassign [sweep 3.0 1.0] volts currents
    foreach volt {4.21 4.2} {
        lset currents [lsearch -exact -real $volts $volt] 9.8e-6
    }
    list [sizing::least_voltage $volts $currents] [sizing::least_voltage [lreverse $volts] [lreverse $currents]]
} -result {4.22 4.22}

test study-least-undecided {a curve that never leaves the band is no least voltage} -body {
    lassign [sweep 0.0] volts currents
    refusal {sizing::least_voltage $volts $currents}
} -result {sizing: I_t stays within 1.0 % of its value at 5.0 V down to 1.0 V, the end of the sweep, so its least voltage is not found}

test study-least-nominal {a sweep without its point at 5.0 V fails} -body {
    refusal {sizing::least_voltage {4.99 4.0 3.0} {10.0 10.0 5.0}}
} -result {sizing: the supply sweep has no point at 5.0 V}

test study-least-off {a core that is off at 5.0 V fails} -body {
    refusal {sizing::least_voltage {5.0 4.0 3.0} {0.0 0.0 0.0}}
} -match glob -result {sizing: the core is off at 5.0 V *}

test study-least-lengths {voltages and currents of unequal count fail} -body {
    refusal {sizing::least_voltage {5.0 4.0 3.0} {10.0 9.0}}
} -result {sizing: 3 supply voltages for 2 currents}

# I = I0 (1 - exp(-(V - 3) / 0.2)) is within 1 % of I(5.0) for
# exp(-(V - 3) / 0.2) <= 0.01 + 0.99 exp(-10), that is V >= 3.9201 V,
# and 3.93 V on the 10 mV sweep
test study-least-hand {the least voltage of an exponential knee equals the hand calculation} -body {
    set volts {}
    set currents {}
    for {set i 0} {$i <= 400} {incr i} {
        set volt [expr {(500 - $i) / 100.0}]
        lappend volts $volt
        lappend currents [expr {10e-6 * (1 - exp(-($volt - 3.0) / 0.2))}]
    }
    sizing::least_voltage $volts $currents
} -result 3.93

test study-least-file {a supply sweep as ngspice writes it reads into its least voltage} -body {
    set text " v-sweep         it             \n"
    foreach volt {5.00 4.99 4.98 4.97} current {9.8155e-06 9.8177e-06 9.7300e-06 9.6000e-06} {
        append text [format " %.8e  %.8e \n" $volt $current]
    }
    sizing::read_least_voltage [write_file [file join $work supply.txt] $text]
} -result 4.98

test study-least-file-missing {a missing supply sweep fails} -body {
    refusal {sizing::read_least_voltage [file join $work absent.txt]}
} -match glob -result {slabias: no result file *}

test study-least-file-garbled {a garbled supply sweep fails} -body {
    refusal {sizing::read_least_voltage [write_file [file join $work garbled.txt] " v-sweep it\n 5.0 nan\n"]}
} -match glob -result {sizing: result file * line 2: 'nan' is not a number}

test study-least-file-column {a supply sweep without its current fails} -body {
    refusal {sizing::read_least_voltage [write_file [file join $work column.txt] " v-sweep i\n 5.0 1\n 4.0 1\n"]}
} -result {sizing: no column it in the results}

test study-headroom {a core that needs 4.0 V is within headroom, one that needs 4.01 V is not} -body {
    list [sizing::within_headroom 4.0] [sizing::within_headroom 4.01]
} -result {1 0}

# plain mirror
test study-plain-normal {the plain mirror of the normal form takes sigma = 1/m on the 5 nm grid} -body {
    set design [sizing::plain_design [sizing::case_design [sizing::find_case case05]] 1.4437]
    list [dict get $design m3] [dict get $design m4] [dict get $design rw_zero] \
        [format %.4f [expr {1.0 / [sizing::sigma $design]}]]
} -result {{2 8} {2.885 8} 1 1.4425}

test study-plain-reverse {the plain mirror of the reverse form narrows M4 to m times M3} -body {
    set design [sizing::plain_design [sizing::case_design [sizing::find_case case15]] 1.36]
    list [dict get $design m3] [dict get $design m4]
} -result {{2 8} {2.72 8}}

# report rows
set sample [dict create number 6 form normal r1 high_po rw generic_nd card 0 r1_ohm 262200.0 \
    law ekv rw_ohm 59700.0 relation17_ohm 71250.0 curvature_ohm 68000.0 m 1.59 it27 9.82e-6 variation 0.601 plain 0.807 extrema {1 0} \
    second_order 0 least_volts 3.62 headroom 1 margin {m3 0.41} plain_least_volts 3.41 plain_margin {m1 0.35} \
    plain_w4 3.18]

test sizing-row {a case's row gives its resistors, m, I_t, both variations, least voltages and the verdict} -body {
    sizing::case_row $sample
} -result { 6 normal  R1 high_po         R3 generic_nd       ekv     R1   262.2 k  R   59.70 k  (17)   71.25 k  curvature   68.00 k  m  1.59  I_t   9.82 uA  var  0.601 % from 3.62 V  plain  0.807 % from 3.41 V, W4 3.180 um  first order only}

test study-row-none {a case where relation (17) keeps its sign says so} -body {
    string match "*(17)    none k*" [sizing::case_row [dict merge $sample {relation17_ohm {}}]]
} -result 1

test study-verdict {a case above 4.0 V is out of headroom whatever its order} -body {
    list [sizing::verdict [dict merge $sample {second_order 1 headroom 0}]] \
        [sizing::verdict [dict merge $sample {second_order 0 headroom 0}]] \
        [sizing::verdict [dict merge $sample {second_order 1 headroom 1}]]
} -result {{second order, out of headroom} {first order only, out of headroom} {second order}}

test sizing-row-card {an analysis run is marked as the card's, and a case without a design says why} -body {
    set result [dict create number 1 form reverse r1 xhigh_po rw high_po card 1 \
        failed "sizing: no design, M1 would need L over 20 um"]
    sizing::case_row $result
} -result { 1 reverse R1 xhigh_po (card) R2 high_po          no design: sizing: no design, M1 would need L over 20 um}

# verdict of the CI case
test study-assert-below {a variation just below the plain mirror's passes} -body {
    sizing::case_assertion [dict merge $sample {variation 0.806999 plain 0.807}]
} -result {pass, variation 0.806999 % below the plain mirror's 0.807 %}

test study-assert-limit {a variation equal to the plain mirror's or just above it fails} -body {
    list [sizing::case_assertion [dict merge $sample {variation 0.807 plain 0.807}]] \
        [sizing::case_assertion [dict merge $sample {variation 0.807001 plain 0.807}]]
} -result {{FAIL, variation 0.807 % not below the plain mirror's 0.807 %} {FAIL, variation 0.807001 % not below the plain mirror's 0.807 %}}

test study-assert-order {the same two variations swapped give the other verdict} -body {
    list [lindex [split [sizing::case_assertion [dict merge $sample {variation 0.2 plain 0.9}]] ,] 0] \
        [lindex [split [sizing::case_assertion [dict merge $sample {variation 0.9 plain 0.2}]] ,] 0]
} -result {pass FAIL}

test study-assert-no-design {a case without a design fails and says why} -body {
    sizing::case_assertion [dict create number 5 form normal r1 high_po rw high_po card 0 \
        failed "sizing: no design, M1 would need L over 20 um"]
} -result {FAIL, no design: sizing: no design, M1 would need L over 20 um}

test study-assert-missing {a result without its plain mirror's variation fails} -body {
    sizing::case_assertion [dict remove $sample plain]
} -result {FAIL, the result has no plain}

test study-assert-garbled {a garbled result or a word or NaN in place of a variation fails} -body {
    list [sizing::case_assertion "number \{5"] \
        [sizing::case_assertion [dict merge $sample {variation low}]] \
        [sizing::case_assertion [dict merge $sample {plain NaN}]] \
        [sizing::case_assertion [dict merge $sample {variation -0.1}]]
} -result {{FAIL, the result is garbled} {FAIL, the variation 'low' is no variation in percent} {FAIL, the plain 'NaN' is no variation in percent} {FAIL, the variation '-0.1' is no variation in percent}}

# case run without its simulation
proc run_stubbed {name outcome} {
    set folder [file join $::work cases]
    file mkdir $folder
    file delete [file join $folder $name.result]
    rename sizing::run_case ::run_case_simulated
    proc sizing::run_case {folder case} [format {
        set outcome {%s}
        if {[string match sizing:* $outcome]} {
            error $outcome
        }
        return [dict merge $case $outcome]
    } $outcome]
    set status [catch {sizing::study_case $name $folder} lines]
    rename sizing::run_case {}
    rename ::run_case_simulated sizing::run_case
    if {$status} {
        error $lines
    }
    return [list [lindex $lines end] [file exists [file join $folder $name.result]]]
}

test study-case-pass {the CI case writes its result and ends with its verdict line} -body {
    run_stubbed case05 [dict remove $sample number form r1 rw card]
} -result {{sizing case case05: pass, variation 0.601 % below the plain mirror's 0.807 %} 1}

test study-case-no-design {a case without a design still writes its result, and its verdict line fails} -body {
    run_stubbed case03 "sizing: no design, M1 would need L over 20 um"
} -result {{sizing case case03: FAIL, no design: sizing: no design, M1 would need L over 20 um} 1}

test sizing-report-missing {a report without every case's result fails and names the file} -body {
    file mkdir [file join $work report]
    refusal {sizing::study_report [file join $work report]}
} -match glob -result {sizing: no result file *report/case01.result of case01}

test sizing-report-garbled {a garbled result fails the report} -body {
    set folder [file join $work report_garbled]
    file mkdir $folder
    foreach case [sizing::study_cases] {
        set handle [open [file join $folder [sizing::case_name $case].result] w]
        puts $handle [dict merge $sample $case]
        close $handle
    }
    set handle [open [file join $folder case07.result] w]
    puts $handle "number \{7"
    close $handle
    refusal {sizing::study_report $folder}
} -match glob -result {sizing: garbled result *case07.result}

test sizing-report-incomplete {a result without its least voltage fails the report} -body {
    set folder [file join $work report_incomplete]
    file mkdir $folder
    foreach case [sizing::study_cases] {
        write_file [file join $folder [sizing::case_name $case].result] [dict merge $sample $case]\n
    }
    write_file [file join $folder case07.result] [dict remove [dict merge $sample [lindex [sizing::study_cases] 6]] \
        least_volts]\n
    refusal {sizing::study_report $folder}
} -match glob -result {sizing: result *case07.result has no least_volts}

test sizing-report-table {the report writes a table row for every case} -body {
    set folder [file join $work report_garbled]
    write_file [file join $folder case07.result] [dict merge $sample [lindex [sizing::study_cases] 6]]\n
    write_file [file join $folder table.rst] ""
    sizing::study_report $folder
    set text [read_file [file join $folder table.rst]]
    list [llength [regexp -all -inline -line {^   \* - \d+} $text]] \
        [llength [regexp -all -inline -line {^     - 3\.62$} $text]]
} -result {28 28}

# result checks
proc result_file {name result} {
    return [write_file [file join $::work $name.result] $result\n]
}

proc case_result {name {changes {}}} {
    return [dict merge $::sample [sizing::find_case $name] $changes]
}

test study-result-good {a result of its own case is read whole} -body {
    set result [sizing::read_result [result_file case05 [case_result case05]] [sizing::find_case case05]]
    list [dict get $result number] [dict get $result m]
} -result {5 1.59}

test study-result-edges {an empty crossing, a variation of zero and a margin of zero are read} -body {
    set result [case_result case05 {relation17_ohm {} variation 0 plain 0.0 margin {m2 0}}]
    dict get [sizing::read_result [result_file edges $result] [sizing::find_case case05]] variation
} -result 0

set bad_values {
    number 7 form reverse form nokit r1 nokit rw nokit rw generic_nd card 1
    law nokit r1_ohm 0x20000 r1_ohm Inf r1_ohm 0 rw_ohm -59700.0 relation17_ohm none curvature_ohm -1
    m Inf m 1.5x m 0 it27 NaN variation -0.001 plain 1e400 second_order 2 headroom yes
    least_volts 3.62V margin {m3} margin {m5 0.41} margin {m3 0.41.0} margin {m3 0.41 1}
    plain_least_volts {} plain_margin "\{m1" plain_w4 3,18
}
set index 0
foreach {key value} $bad_values {
    incr index
    test study-result-bad-$index-$key "a result of case05 with $key '$value' fails and names the file and the key" -body {
        set path [result_file bad_$index [case_result case05 [list $key $value]]]
        set message [refusal {sizing::read_result $path [sizing::find_case case05]}]
        list [string match "sizing: result $path: $key *" $message] $message
    } -match glob -result {1 *}
}

test study-result-number {case05's file numbered 7 names the case it belongs to} -body {
    set path [result_file numbered [case_result case05 {number 7}]]
    string map [list $path PATH] [refusal {sizing::read_result $path [sizing::find_case case05]}]
} -result {sizing: result PATH: number '7' is not that of case05, '5'}

test study-result-card {a card run's file holding its plain case fails, and the plain case's file holding the card run} -body {
    set card [lindex [sizing::study_cases] 18]
    set plain [sizing::find_case case01]
    list [refusal {sizing::read_result [result_file card_plain [dict merge $sample $plain]] $card}] \
        [refusal {sizing::read_result [result_file plain_card [dict merge $sample $card]] $plain}]
} -match glob -result {{sizing: result *card_plain.result: card '0' is not that of case01_card, '1'} {sizing: result *plain_card.result: card '1' is not that of case01, '0'}}

test study-result-twice {a key given twice fails, whichever value comes last} -body {
    set first [result_file twice_first "[case_result case05] number 7"]
    set last [result_file twice_last "number 7 [case_result case05]"]
    list [refusal {sizing::read_result $first [sizing::find_case case05]}] \
        [refusal {sizing::read_result $last [sizing::find_case case05]}]
} -match glob -result {{sizing: result *twice_first.result has the key number twice} {sizing: result *twice_last.result has the key number twice}}

test study-result-key {a result without a key fails and names the file and the key} -body {
    set path [result_file keyless [dict remove [case_result case05] plain_w4]]
    string map [list $path PATH] [refusal {sizing::read_result $path [sizing::find_case case05]}]
} -result {sizing: result PATH has no plain_w4}

test study-result-missing {a missing result file fails and names it} -body {
    refusal {sizing::read_result [file join $work absent.result] [sizing::find_case case05]}
} -match glob -result {slabias: no result file *absent.result}

test study-result-failed {a case without a design is read, and one whose reason spans two lines or is empty fails} -body {
    set case [sizing::find_case case03]
    set good [dict merge $case {failed "sizing: no design, M1 would need L over 20 um"}]
    list [dict get [sizing::read_result [result_file failed $good] $case] failed] \
        [refusal {sizing::read_result [result_file failed_lines [dict merge $good {failed "no\ndesign"}]] $case}] \
        [refusal {sizing::read_result [result_file failed_empty [dict merge $good {failed " "}]] $case}] \
        [refusal {sizing::read_result [result_file failed_form [dict merge $good {form nokit}]] $case}]
} -match glob -result {{sizing: no design, M1 would need L over 20 um} {sizing: result *failed_lines.result: failed 'no
design' is no reason on one line} {sizing: result *failed_empty.result: failed ' ' is no reason on one line} {sizing: result *failed_form.result: form 'nokit' is not that of case03, 'normal'}}

test study-report-refused {a report with one bad value writes neither its table nor the document} -body {
    set folder [file join $work report_refused]
    file delete -force $folder
    file mkdir $folder
    foreach case [sizing::study_cases] {
        write_file [file join $folder [sizing::case_name $case].result] [dict merge $sample $case]\n
    }
    write_file [file join $folder case05.result] [case_result case05 {m Inf}]\n
    set text "$sizing::generated_begin\n\nold table\n\n$sizing::generated_end\n"
    set document [write_file [file join $work refused.rst] $text]
    list [refusal {sizing::study_report $folder $document}] [file exists [file join $folder table.rst]] \
        [string equal [read_file $document] $text]
} -match glob -result {{sizing: result *case05.result: m 'Inf' is no positive finite number} 0 1}

# case05 from a study run
test study-result-real {a result of case05 from a run of the study reads into its row} -body {
    set case [sizing::find_case case05]
    sizing::case_row [sizing::read_result [file join $cases study case05.result] $case]
} -result { 5 normal  R1 high_po         R3 high_po          ekv     R1   239.1 k  R   59.70 k  (17)    none k  curvature    none k  m  1.57  I_t   9.84 uA  var  0.659 % from 3.88 V  plain  5.762 % from 3.61 V, W4 3.145 um  first order only}

# generated block
set before "Results\n-------\n\nText before.\n\n$sizing::generated_begin\n\nold table\n"
set after "$sizing::generated_end\n\nText after.\n"

test study-document {the report replaces the generated block and leaves the text around it} -body {
    set folder [file join $work report_garbled]
    set document [write_file [file join $work study.rst] "${before}old row\n\n$after"]
    sizing::study_report $folder $document
    set text [read_file $document]
    set head [string first $sizing::generated_begin $text]
    set tail [string first $sizing::generated_end $text]
    list [string equal [string range $text 0 [expr {$head - 1}]] [string range $before 0 [expr {$head - 1}]]] \
        [string equal [string range $text $tail end] $after] [string match "*old*" $text] \
        [regexp {\n\nThe table below was made by ``make study`` at commit [0-9a-f]{7,}[.,]} $text] \
        [llength [regexp -all -inline -line {^   \* - \d+} $text]]
} -result {1 1 0 1 28}

test study-document-again {a second report into the same document gives the same text} -body {
    set folder [file join $work report_garbled]
    set document [file join $work study.rst]
    set first [read_file $document]
    sizing::study_report $folder $document
    string equal $first [read_file $document]
} -result 1

test study-document-markers {a document without its markers fails and is left as it was} -body {
    set document [write_file [file join $work bare.rst] "Results\n-------\n\nold table\n"]
    list [refusal {sizing::write_generated $document "new table"}] [read_file $document]
} -match glob -result {{sizing: * must hold the line '.. generated by*' once and the line '.. end of the generated table' once, to mark where the table goes} {Results
-------

old table
}}

test study-document-end {a document whose end marker comes first fails} -body {
    set document [write_file [file join $work reversed.rst] "$after$before"]
    refusal {sizing::write_generated $document "new table"}
} -match glob -result {sizing: in * the line '.. end of the generated table' comes before *}

test study-document-twice {a document with two blocks fails} -body {
    set document [write_file [file join $work twice.rst] "$before$after$before$after"]
    refusal {sizing::write_generated $document "new table"}
} -match glob -result {sizing: * must hold the line *}

test study-document-missing {a missing document fails} -body {
    refusal {sizing::write_generated [file join $work absent.rst] "new table"}
} -match glob -result {slabias: no document *}

test study-sentence {the sentence names the run's commit and the limits of the least voltage} -body {
    regexp {^The table below was made by ``make study`` at commit [0-9a-f]+(, with uncommitted changes to the sizing scripts)?\. The least voltage is the lowest supply at tt and 27 C from which I_t stays within 1 % of its value at 5\.0 V, and a case whose least voltage is above 4\.0 V is out of headroom\.$} \
        [sizing::run_sentence]
} -result 1

# relation (17) crossing
test study-relation17-hand {the sign change of the residual is interpolated in ln R} -body {
    # from +1 at 10 k to -3 at 40 k: ln R = ln 10k + ln 4 / 4, so R = 14.142 k
    format %.1f [sizing::sign_change_rw {{10e3 1.0} {40e3 -3.0} {80e3 -4.0}} 20e3]
} -result 14142.1

test study-relation17-order {candidates in either order give the same crossing} -body {
    set pairs {{10e3 1.0} {40e3 -3.0} {80e3 -4.0}}
    list [format %.1f [sizing::sign_change_rw $pairs 20e3]] \
        [format %.1f [sizing::sign_change_rw [lreverse $pairs] 20e3]]
} -result {14142.1 14142.1}

test study-relation17-nearest {of two crossings the one nearer the searched value is given, either way round} -body {
    set pairs {{10e3 -1.0} {20e3 1.0} {80e3 1.0} {160e3 -1.0}}
    list [format %.0f [sizing::sign_change_rw $pairs 15e3]] [format %.0f [sizing::sign_change_rw $pairs 120e3]]
} -result {14142 113137}

test study-relation17-none {a residual of one sign gives no value} -body {
    sizing::sign_change_rw {{10e3 1.0} {40e3 2.0}} 20e3
} -result {}

test study-relation17-garbled {a candidate without its value fails} -body {
    refusal {sizing::sign_change_rw {{10e3} {20e3 1.0}} 15e3}
} -result {sizing: '10e3' is no candidate value of R and its quantity}

test study-relation17-infinite {an infinite residual fails, first or second} -body {
    list [refusal {sizing::sign_change_rw {{10e3 Inf} {20e3 -1.0}} 15e3}] \
        [refusal {sizing::sign_change_rw {{10e3 1.0} {20e3 -Inf}} 15e3}]
} -result {{sizing: '10e3 Inf' is no candidate value of R and its quantity} {sizing: '20e3 -Inf' is no candidate value of R and its quantity}}

test study-triode {a device past its triode edge, in the case or its plain mirror, is named in the verdict} -body {
    list [sizing::verdict [dict merge $sample {margin {m3 -0.01}}]] \
        [sizing::verdict [dict merge $sample {plain_margin {m4 -0.2}}]] \
        [sizing::verdict [dict merge $sample {margin {m3 0.0}}]]
} -result {{first order only, M3 in triode} {first order only, M4 in triode without R2 or R3} {first order only}}

test study-margin-least {the device nearest its triode edge is found, in either order} -body {
    list [sizing::least_margin {m1 0.5 m3 -0.1 m4 0.2}] [sizing::least_margin {m4 0.2 m3 -0.1 m1 0.5}]
} -result {{m3 -0.1} {m3 -0.1}}

test study-margin-none {no margins are no result} -body {
    refusal {sizing::least_margin {}}
} -result {sizing: no saturation margins}

test study-margin-table {the margins come from V_DS and V_DSsat of every device, by magnitude} -body {
    set table {vds1 2.0 vdsat1 0.6 vds2 0.9 vdsat2 0.1 vds3 -1.5 vdsat3 -0.8 vds4 1.2 vdsat4 1.3}
    dict map {name margin} [sizing::saturation_margins $table] {format %.2f $margin}
} -result {m1 1.40 m2 0.80 m3 0.70 m4 -0.10}

test study-margin-missing {an operating point without a device's V_DSsat fails} -body {
    refusal {sizing::saturation_margins {vds1 2.0 vdsat1 0.6 vds2 0.9 vdsat2 0.1 vds3 -1.5 vdsat3 -0.8 vds4 1.2}}
} -result {sizing: no column vdsat4 in the results}

cleanupTests
