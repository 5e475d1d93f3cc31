source [file join [file dirname [info script]] common.tcl]
source [file join $root benches corner_table.tcl]

set script [file join $root benches corner_table.tcl]
set inputs [file join $cases corner_table]
set work [file join $root build test corner_table]
file delete -force $work
file mkdir $work

set limits [corner_table::read_limits [file join $inputs limits.toml]]
proc spec {name} {
    return [dict get $::limits specs $name]
}

# {status stderr unchanged}
proc run_table {values {limits limits.toml} {page page.rst}} {
    set copy [file join $::work page.rst]
    file delete -force $copy $copy.new [file join $::work stderr]
    if {[file exists [file join $::inputs $page]]} {
        file copy [file join $::inputs $page] $copy
    }
    set before [expr {[file exists $copy] ? [read_file $copy] : "absent"}]
    set status [catch {exec [info nameofexecutable] $::script [file join $::inputs $values] \
        [file join $::inputs $limits] $copy COMMIT DATE 2> [file join $::work stderr]}]
    set after [expr {[file exists $copy] ? [read_file $copy] : "absent"}]
    return [list $status [string trim [read_file [file join $::work stderr]]] [expr {$before eq $after}]]
}

proc refused {pattern args} {
    lassign [run_table {*}$args] status message unchanged
    return [list $status [string match $pattern $message] $unchanged]
}

proc table_row {text name} {
    set cells {}
    foreach line [split $text \n] {
        if {[regexp {^   \* - (.*)$} $line -> first]} {
            if {[llength $cells] > 0} {
                break
            }
            if {$first eq $name} {
                lappend cells $first
            }
        } elseif {[llength $cells] > 0 && [regexp {^     -(?: (.*))?$} $line -> cell]} {
            lappend cells $cell
        }
    }
    return $cells
}

# worst of several values
test corner_table-worst-max {the greater value is the worst of a max row, given first or last} -body {
    list [corner_table::worst [spec temp_variation] {{0.4 a} {0.2 b}}] \
        [corner_table::worst [spec temp_variation] {{0.2 a} {0.4 b}}]
} -result {{0.4 a} {0.4 b}}

test corner_table-worst-min {the lesser value is the worst of a min row, given first or last} -body {
    list [corner_table::worst [spec it_lowest] {{7.0 a} {6.5 b}}] \
        [corner_table::worst [spec it_lowest] {{6.5 a} {7.0 b}}]
} -result {{6.5 b} {6.5 a}}

test corner_table-worst-both-inside {inside both bounds, the value nearest either bound is the worst} -body {
    list [corner_table::worst [spec it_nominal] {{10.8 a} {9.5 b}}] \
        [corner_table::worst [spec it_nominal] {{9.5 a} {10.8 b}}] \
        [corner_table::worst [spec it_nominal] {{10.5 a} {9.1 b}}] \
        [corner_table::worst [spec it_nominal] {{9.1 a} {10.5 b}}]
} -result {{10.8 a} {10.8 b} {9.1 b} {9.1 a}}

test corner_table-worst-both-outside {outside the bounds, the value farthest outside either is the worst} -body {
    list [corner_table::worst [spec it_nominal] {{11.3 a} {8.6 b}}] \
        [corner_table::worst [spec it_nominal] {{8.6 a} {11.3 b}}] \
        [corner_table::worst [spec it_nominal] {{11.5 a} {8.6 b}}] \
        [corner_table::worst [spec it_nominal] {{8.6 a} {11.5 b}}]
} -result {{8.6 b} {8.6 a} {11.5 a} {11.5 b}}

test corner_table-worst-outside-beats-inside {a value just outside is worse than one just inside the other bound} -body {
    list [corner_table::worst [spec it_nominal] {{9.01 a} {11.001 b}}] \
        [corner_table::worst [spec it_nominal] {{11.001 a} {9.01 b}}]
} -result {{11.001 b} {11.001 a}}

# verdicts at the limits
test corner_table-max-edge {a max row is met at and just inside its limit and missed just past it} -body {
    lmap value {1.4999 1.5 1.5001} {corner_table::verdict [spec temp_variation] [list 0.2 $value]}
} -result {met met missed}

test corner_table-min-edge {a min row is met at and just inside its limit and missed just past it} -body {
    lmap value {6.0001 6.0 5.9999} {corner_table::verdict [spec it_lowest] [list $value 7.0]}
} -result {{met (stretch)} {met (stretch)} {missed (stretch)}}

test corner_table-both-edges {a two-sided row is missed just past either bound and met just inside} -body {
    lmap value {8.9999 9.0001 10.9999 11.0001} {corner_table::verdict [spec it_nominal] [list $value]}
} -result {missed met met missed}

# text of the table
test corner_table-limit-text {limits read as at most, at least, or a range, with their unit when there is one} -body {
    lmap name {temp_variation it_lowest it_nominal mismatch} {corner_table::limit_text [spec $name]}
} -result {{at most 1.5 %} {at least 6.0 uA} {9.0 to 11.0 uA} {at most 0.015}}

test corner_table-figure {values are printed with four significant digits} -body {
    lmap value {10.0975 2355.5 0.00499408685934511 0.4 12345.6} {corner_table::figure $value}
} -result {10.10 2356 0.004994 0.4000 1.235e+04}

test corner_table-csv-quotes {a quoted field keeps its commas, doubled quotes and line breaks} -body {
    corner_table::csv_records "a,\"b, \"\"c\"\"\",d\ne,\"f\ng\",h\ni,,\n"
} -result {{1 {a {b, "c"} d}} {2 {e {f
g} h}} {4 {i {} {}}}}

test corner_table-places {a place is a corner with conditions, or a mismatch statistic or sample} -body {
    lmap where {tt {ss temp=0} {ff temp=100 vdd=4.5} {tt, sigma/mean of 40 samples} {tt sample 18}
            {tt temp=0 sample 7} {tt temp=0, sigma of 5 samples}} {
        set place [corner_table::place $where]
        list [dict get $place kind] [dict get $place corner] [dict get $place conditions] \
            [dict get $place sample] [dict get $place statistic] [dict get $place count]
    }
} -result {{corner tt {} {} {} {}} {corner ss {temp 0} {} {} {}} {corner ff {temp 100 vdd 4.5} {} {} {}}\
    {sample tt {} {} sigma/mean 40} {sample tt {} 18 {} {}} {sample tt {temp 0} 7 {} {}}\
    {sample tt {temp 0} {} sigma 5}}

test corner_table-limits {the limits file gives its corners in order and each row's bounds, unit, stretch and places} -body {
    list [dict keys [dict get $limits corners]] [dict keys [dict get $limits specs]] [spec it_nominal] [spec mismatch]
} -result {{tt ss ff} {it_nominal temp_variation it_lowest core_area mismatch temp_variation_mismatch}\
    {name it_nominal unit uA stretch 0 at {temp {0 100}} corners {} samples 0 statistic worst min 9.0 max 11.0}\
    {name mismatch unit {} stretch 1 at {} corners {} samples 3 statistic sigma/mean max 0.015}}

# points of each row
proc points {name} {
    dict values [corner_table::row_points $::limits [spec $name]]
}

test corner_table-points {a row has every combination of its at at each of its corners} -body {
    list [points it_nominal] [points temp_variation] [points core_area] [points mismatch]
} -result {{{tt temp=0} {tt temp=100} {ss temp=0} {ss temp=100} {ff temp=0} {ff temp=100}}\
    {{tt vdd=4.5} {tt vdd=5.0} {ss vdd=4.5} {ss vdd=5.0}} {tt ss ff} tt}

test corner_table-points-keys {several at keys are combined in sorted order, lower case} -body {
    dict values [corner_table::row_points $limits [dict create at {temp {0 100} vdd 4.5} corners tt samples 0]]
} -result {{tt temp=0 vdd=4.5} {tt temp=100 vdd=4.5}}

test corner_table-point-numbers {a condition is the same point however its number is written} -body {
    list [corner_table::point_key tt {temp 0}] [corner_table::point_key tt {temp 0.0}] \
        [corner_table::point_key tt {cload 1p}]
} -result {{tt temp=0.0} {tt temp=0.0} {tt cload=1p}}

test corner_table-typical {a row with samples and no corners takes the first tt corner with typical passives} -body {
    set corners {ss {process ss res high cap high hbt typ} tt_high {process tt res high cap high hbt typ}
        tt {process tt res typ cap typ hbt typ} tt2 {process tt res typ cap typ hbt typ}}
    list [corner_table::row_corners [dict create corners $corners] {corners {} samples 3}] \
        [corner_table::row_corners [dict create corners [lrange $corners 0 3]] {corners {} samples 3}] \
        [corner_table::row_corners [dict create corners $corners] {corners {ss} samples 3}]
} -result {tt ss ss}

test corner_table-reference-points {the reference's limits give the places of its run} -body {
    set reference [corner_table::read_limits [file join $root signoff tcrs.limits.toml]]
    lmap name {it_nominal temp_variation line_regulation startup it_highest_crossings mismatch temp_variation_mismatch} {
        set spec [dict get $reference specs $name]
        list $name [dict size [corner_table::row_points $reference $spec]] [dict get $spec samples]
    }
} -result {{it_nominal 1 0} {temp_variation 3 0} {line_regulation 27 0} {startup 27 0}\
    {it_highest_crossings 9 0} {mismatch 1 40} {temp_variation_mismatch 1 40}}

test corner_table-toml {strings, numbers, booleans, arrays and inline tables are read, with a comment after} -body {
    lmap text {{"a # b" # c} {1_000} {-2.5e-3} {true} {[0, 27, 100]} {["tt", "ss",]} {{temp = [0, 100], vdd = 4.5}} {{}}} {
        corner_table::toml_value $text
    }
} -result {{string {a # b}} {number 1000} {number -2.5e-3} {boolean 1} {array {{number 0} {number 27} {number 100}}}\
    {array {{string tt} {string ss}}} {table {temp {array {{number 0} {number 100}}} vdd {number 4.5}}} {table {}}}

test corner_table-toml-garbled {an unclosed array or table, a stray word or a non-ASCII digit fails} -body {
    lmap text [list {[0, 27} "\{temp = 0" "\{temp = 0,\}" {0 1} "1\u0665"] {
        catch {corner_table::toml_value $text}
    }
} -result {1 1 1 1 1}

# writing the page
lassign [run_table values.csv] status message unchanged
set written [read_file [file join $work page.rst]]

test corner_table-page {the block between the markers is replaced and the rest of the page kept} -body {
    list $status $message $unchanged [expr {$written eq [read_file [file join $inputs expected.rst]]}]
} -result {0 {} 0 1}

test corner_table-sentence {the sentence above the tables names the run, its netlist, commit and date} -body {
    lsearch -inline [split $written \n] Figures*
} -result {Figures of ``signoff run signoff/tcrs.toml`` on the schematic, commit COMMIT, DATE.}

test corner_table-row-max {a max row gives the greatest value at each of its corners, an empty cell elsewhere} -body {
    table_row $written temp_variation
} -result {temp_variation {at most 1.5 %} 0.4000 0.4000 {} met}

test corner_table-row-min {a min row gives the least value at each corner and is marked as stretch} -body {
    table_row $written it_lowest
} -result {it_lowest {at least 6.0 uA} 6.500 6.500 6.200 {met (stretch)}}

test corner_table-row-both {a two-sided row gives the value nearest or farthest outside a bound} -body {
    table_row $written it_nominal
} -result {it_nominal {9.0 to 11.0 uA} 10.80 10.80 8.600 missed}

test corner_table-mismatch {rows over mismatch samples go in their own table with the worst sample's place} -body {
    list [table_row $written mismatch] [table_row $written temp_variation_mismatch] \
        [llength [lsearch -all [split $written \n] "   \\* - Row"]]
} -result {{mismatch {at most 0.015} 0.005123 {tt, sigma/mean of 3 samples}}\
    {temp_variation_mismatch {at most 1.5 %} 0.4100 {tt sample 2}} 2}

test corner_table-unmeasured {a row with no values is left out of the tables and named below them} -body {
    list [table_row $written core_area] [lsearch -inline [split $written \n] "*not measured*"]
} -result {{} {The row core_area is not measured.}}

# edited copies of values.csv
proc edited_values {name drop {add {}}} {
    set lines [split [string trimright [read_file [file join $::inputs values.csv]] \n] \n]
    set kept [lsearch -all -inline -not -regexp $lines $drop]
    set path [file join $::work $name]
    set handle [open $path w]
    puts $handle [join [concat $kept $add] \n]
    close $handle
    return $path
}

test corner_table-missing-point {a row without one of its points fails and names it} -body {
    refused "*no_point.csv lacks values of it_nominal at tt temp=100" \
        [edited_values no_point.csv {^it_nominal,tt temp=100,}]
} -result {1 1 1}

test corner_table-missing-corner {values without a whole corner fail and name each row's missing points} -body {
    refused "*no_corner.csv lacks values of it_nominal at ss temp=0 and ss temp=100,\
        of temp_variation at ss vdd=4.5 and ss vdd=5.0, of it_lowest at ss temp=0 and ss temp=100" \
        [edited_values no_corner.csv {^[a-z_]+,ss[ ,]}]
} -result {1 1 1}

test corner_table-missing-sample {a row without one of its samples fails} -body {
    refused "*no_sample.csv lacks values of temp_variation_mismatch at tt (2 of 3 samples)" \
        [edited_values no_sample.csv {tt sample 2,}]
} -result {1 1 1}

test corner_table-other-point {a value at a point that its row does not have fails} -body {
    list [refused "*line 22: 'ff vdd=4.5' is not a place of temp_variation in the limits file" \
            [edited_values other_corner.csv {^$} {{temp_variation,ff vdd=4.5,0.3,%,schematic}}]] \
        [refused "*line 22: 'tt temp=50' is not a place of it_nominal in the limits file" \
            [edited_values other_temp.csv {^$} {{it_nominal,tt temp=50,10.0,uA,schematic}}]] \
        [refused "*line 21: 'tt, sigma/mean of 4 samples' is not a place of mismatch in the limits file" \
            [edited_values other_count.csv {^mismatch,} {{mismatch,"tt, sigma/mean of 4 samples",0.005,,schematic}}]]
} -result {{1 1 1} {1 1 1} {1 1 1}}

test corner_table-same-point {one point written as 0 and as 0.0 is given twice} -body {
    refused "*line 22: it_nominal at 'tt temp=0.0' is given twice" \
        [edited_values same_point.csv {^$} {{it_nominal,tt temp=0.0,10.0,uA,schematic}}]
} -result {1 1 1}

test corner_table-whole-row {a row with no value at all is named as not measured, as core_area is} -body {
    lassign [run_table [edited_values no_mismatch.csv {^mismatch,}]] status message
    list $status [lsearch -inline [split [read_file [file join $work page.rst]] \n] "*not measured*"]
} -result {0 {The rows core_area and mismatch are not measured.}}

test corner_table-reference-complete {the values of the reference's run are complete} -body {
    lassign [run_table tcrs_values.csv [file join $root signoff tcrs.limits.toml]] status message
    list $status $message [table_row [read_file [file join $work page.rst]] line_regulation]
} -result {0 {} {line_regulation {at most 10000 ppm/V} 2552 2568 2539 2677 2464 2530 2688 2741 2446 met}}

test corner_table-reference-missing {the reference's run without line_regulation at tt, 100 C fails} -body {
    set lines [split [read_file [file join $inputs tcrs_values.csv]] \n]
    set path [file join $work tcrs_no_point.csv]
    set handle [open $path w]
    puts -nonewline $handle [join [lsearch -all -inline -not -exact $lines "line_regulation,tt temp=100,2552.45,ppm/V,schematic"] \n]
    close $handle
    refused "*tcrs_no_point.csv lacks values of line_regulation at tt temp=100" $path [file join $root signoff tcrs.limits.toml]
} -result {1 1 1}

test corner_table-unknown-row-corner {a row naming a corner that the limits file does not give fails} -body {
    set text [string map {{corners = ["tt", "ss"]} {corners = ["tt", "nokit"]}} [read_file [file join $inputs limits.toml]]]
    set path [file join $work unknown_row_corner.toml]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    refused "*row temp_variation in *unknown_row_corner.toml names the corner nokit, which is not a \\\[\\\[corner\\\]\\\]" values.csv $path
} -result {1 1 1}

test corner_table-three-sigma {a statistic that gives two values at one place fails} -body {
    set text [string map {{statistic = "sigma/mean"} {statistic = "3sigma"}} [read_file [file join $inputs limits.toml]]]
    set path [file join $work three_sigma.toml]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    refused "*the statistic of row mismatch in *three_sigma.toml is not one of worst, mean, sigma, sigma/mean" values.csv $path
} -result {1 1 1}

# refused inputs
test corner_table-short-line {a line with a field missing fails} -body {
    refused "*short_line.csv line 3 is garbled, it has 4 fields*" short_line.csv
} -result {1 1 1}

test corner_table-unclosed-quote {a quoted field that is never closed fails} -body {
    refused "*unclosed_quote.csv line 3 is garbled" unclosed_quote.csv
} -result {1 1 1}

test corner_table-blank-line {a blank line among the values fails} -body {
    refused "*blank_line.csv line 3 is garbled*" blank_line.csv
} -result {1 1 1}

test corner_table-no-header {a file without its header line fails} -body {
    refused "*no_header.csv does not begin with the line row,where,value,unit,netlist" no_header.csv
} -result {1 1 1}

test corner_table-no-values {a file with its header and no values fails} -body {
    refused "*header_only.csv holds no values" header_only.csv
} -result {1 1 1}

test corner_table-not-number {a value that is not a number fails} -body {
    list [refused "*not_number.csv line 3: the value '9.5 uA' of it_nominal is not a number" not_number.csv] \
        [refused "*empty_value.csv line 3: the value '' of it_nominal is not a number" empty_value.csv] \
        [refused "*nan_value.csv line 3: the value 'nan' of it_nominal is not a number" nan_value.csv]
} -result {{1 1 1} {1 1 1} {1 1 1}}

test corner_table-unknown-corner {a corner that is not in the limits file fails} -body {
    refused "*unknown_corner.csv line 3: the corner sf is not in the limits file" unknown_corner.csv
} -result {1 1 1}

test corner_table-unknown-row {a row that is not in the limits file fails} -body {
    refused "*unknown_row.csv line 3: the row it_highest is not in the limits file" unknown_row.csv
} -result {1 1 1}

test corner_table-both-netlists {values of the schematic and the extracted netlist together fail} -body {
    refused "*both_netlists.csv mixes values of the schematic and of the extracted netlist" both_netlists.csv
} -result {1 1 1}

test corner_table-other-netlist {a netlist that is neither schematic nor extracted fails} -body {
    refused "*other_netlist.csv line 3: the netlist 'layout' is neither schematic nor extracted" other_netlist.csv
} -result {1 1 1}

test corner_table-wrong-unit {a value in a unit other than its limit's fails} -body {
    refused "*wrong_unit.csv line 3: the unit 'nA' of it_nominal is not its limit's 'uA'" wrong_unit.csv
} -result {1 1 1}

test corner_table-repeated-place {a row given twice at the same place fails} -body {
    refused "*repeated_place.csv line 3: it_nominal at 'tt temp=0' is given twice" repeated_place.csv
} -result {1 1 1}

test corner_table-mixed-kinds {a sample of a row without samples fails} -body {
    refused "*mixed_kinds.csv line 3: 'tt sample 1' is not a place of it_nominal in the limits file" mixed_kinds.csv
} -result {1 1 1}

test corner_table-garbled-place {a place that is neither a corner with conditions nor a sample fails} -body {
    refused "*garbled_place.csv line 3: the place 'tt; temp=100' is neither*" garbled_place.csv
} -result {1 1 1}

test corner_table-garbled-limits {a limits value that is not a string, number, boolean, array or table fails} -body {
    refused "*garbled_limits.toml line 30: the value temp_variation is not a string, number, boolean, array or inline table" \
        values.csv garbled_limits.toml
} -result {1 1 1}

test corner_table-multiline-limits {a value over two lines, which this reader does not read, fails} -body {
    refused "*multiline_limits.toml line 34: the value ?\"tt\", is not a string*" values.csv multiline_limits.toml
} -result {1 1 1}

test corner_table-unbounded-limits {a row with neither min nor max fails} -body {
    refused "*row temp_variation in *unbounded_limits.toml has neither min nor max" values.csv unbounded_limits.toml
} -result {1 1 1}

test corner_table-two-starts {a page with two start markers fails} -body {
    refused "*page.rst must hold the line '.. corner table start' once*" values.csv limits.toml two_starts.rst
} -result {1 1 1}

test corner_table-no-end {a page without its end marker fails} -body {
    refused "*page.rst must hold the line*" values.csv limits.toml no_end.rst
} -result {1 1 1}

test corner_table-no-markers {a page without markers fails} -body {
    refused "*page.rst must hold the line*" values.csv limits.toml no_markers.rst
} -result {1 1 1}

test corner_table-end-first {a page whose end marker comes before its start fails} -body {
    refused "corner table: in *page.rst the line '.. corner table end' comes before '.. corner table start'" values.csv limits.toml end_first.rst
} -result {1 1 1}

test corner_table-missing-values {a missing values file fails} -body {
    refused "slabias: no corner table input *absent.csv" absent.csv
} -result {1 1 1}

test corner_table-missing-limits {a missing limits file fails} -body {
    refused "slabias: no corner table input *absent.toml" values.csv absent.toml
} -result {1 1 1}

test corner_table-missing-page {a missing page fails and is not created} -body {
    refused "slabias: no corner table page *page.rst" values.csv limits.toml absent.rst
} -result {1 1 1}

test corner_table-empty-commit {an empty commit or date fails before any file is read} -body {
    list [refusal {corner_table::write_page values.csv limits.toml page.rst "" DATE}] \
        [refusal {corner_table::write_page values.csv limits.toml page.rst COMMIT " "}]
} -result [lrepeat 2 "corner table: the commit and the date must not be empty"]

test corner_table-usage {a call without its five arguments fails with the usage} -body {
    list [catch {exec [info nameofexecutable] $script values.csv 2> [file join $work stderr]}] \
        [read_file [file join $work stderr]]
} -result [list 1 "$corner_table::usage\n"]

cleanupTests
