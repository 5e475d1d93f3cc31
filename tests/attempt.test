source [file join [file dirname [info script]] common.tcl]
source [file join $root benches characterise attempts attempt.tcl]

set attempts [file join $cases attempts]
set cells_folder [file join $root cells]
set schematic [file join $attempts schematic.spice]

proc attempt_case {name} {
    return [attempt::read_attempt [file join $::attempts $name.attempt]]
}

# reading
test attempt-read {an attempt file gives its shorts, cell keys and solved cells} -body {
    set attempt [attempt_case good]
    list [dict get $attempt short] [dict get $attempt cells tcrs_m34] [dict get $attempt solve]
} -result {xr1p {fingers 8 m 2} {tcrs_r1_ndhv tcrs_r3}}

test attempt-read-garbled {a garbled attempt file fails} -body {
    refusal {attempt_case garbled}
} -match glob -result {attempt: garbled attempt file */garbled.attempt}

test attempt-read-no-about {an attempt without its about key fails} -body {
    refusal {attempt_case no_about}
} -match glob -result {attempt: */no_about.attempt has no key about}

test attempt-read-unknown-key {an unknown key fails} -body {
    refusal {attempt_case unknown_key}
} -match glob -result {attempt: */unknown_key.attempt has the unknown key cell}

test attempt-read-repeated-key {a key given twice fails} -body {
    refusal {attempt_case repeated_key}
} -match glob -result {attempt: */repeated_key.attempt gives the key short twice}

test attempt-read-missing {a missing attempt file fails} -body {
    refusal {attempt_case absent}
} -match glob -result {slabias: *absent.attempt*}

test attempt-read-solve-unsized {a solved cell without its squares fails} -body {
    refusal {attempt_case solve_unsized}
} -match glob -result {attempt: *: solve names tcrs_r1_ndhv, whose squares the attempt does not give}

test attempt-read-solve-one {solve with one cell fails} -body {
    refusal {attempt_case solve_one}
} -match glob -result {attempt: *: solve names the current's resistor cell and the slope's, not 'tcrs_r3'}

# candidate netlists
test attempt-netlist-short {the shorted R1 part goes and its nets merge, the changed cells come from their dicts} -body {
    set text [attempt::netlist [attempt_case good] $schematic $cells_folder]
    set top [lrange [split $text \n] 0 [lsearch [split $text \n] .ends]]
    list [lsearch -all -inline -regexp $top {^xr1}] \
        [regexp -all {pfet_g5v0d10v5 w=16.000 l=4.000} $text] \
        [regexp -all {res_generic_nd__hv w=0.420 l=54.285} $text] \
        [regexp -all {res_high_po_0p69 l=16.905} $text]
} -result {{{xr1d b vn vn tcrs_r1_ndhv}} 28 20 5}

test attempt-netlist-unknown-cell-key {a cell key that the dict does not hold fails} -body {
    refusal {attempt::netlist [attempt_case unknown_cell_key] $schematic $cells_folder}
} -result {attempt: tcrs_r3 has no key sqares to change}

test attempt-netlist-unplaced {a cell that the top cell does not place fails} -body {
    refusal {attempt::netlist [attempt_case unplaced_cell] $schematic $cells_folder}
} -result {attempt: the top cell places no tcrs_r1}

test attempt-netlist-unknown-short {a short of an absent instance fails} -body {
    refusal {attempt::netlist [attempt_case unknown_short] $schematic $cells_folder}
} -result {attempt: the top cell has no instance xr9 to short}

test attempt-netlist-no-top {a netlist without the top cell fails} -body {
    set path [file join $root build test attempt no_top.spice]
    write_text $path ".subckt other a b\n.ends\n"
    refusal {attempt::netlist [attempt_case good] $path $cells_folder}
} -match glob -result {attempt: */no_top.spice holds no subcircuit tcrs}

test attempt-place {place replaces an instance of the top cell and adds another before its end} -body {
    set text [attempt::netlist [attempt_case place] $schematic $cells_folder]
    set lines [split $text \n]
    lrange $lines [lsearch $lines {xsu1 *}] [lsearch $lines .ends]
} -result {{xsu1 c c k1 vn tcrs_su} {xsu2 k1 k1 k2 vn tcrs_su} {xsu3 k2 k2 a vn tcrs_su} .ends}

test attempt-place-bare {a placed instance without nets and cell fails} -body {
    refusal {attempt_case place_bare}
} -match glob -result {attempt: *: place gives xsu3 no subcircuit instance with its nets and cell}

# 129.25 x 0.42 = 54.285 um and 24.5 x 0.69 = 16.905 um, off the grid:
# 130.1 x 0.42 = 54.642 um and 25.3 x 0.69 = 17.457 um
test attempt-sweep-lengths {the sweep sets each solved cell's segment length to squares times width} -body {
    set text [attempt::sweep_text [attempt_case good] $schematic $cells_folder {130.1 25.3}]
    list [regexp -all {res_generic_nd__hv w=0.420 l=54.642000} $text] \
        [regexp -all {res_high_po_0p69 l=17.457000} $text] \
        [regexp -all {l=54.285|l=16.905} $text]
} -result {20 5 0}

test attempt-round-trip {a written attempt reads back the same} -body {
    set attempt [attempt_case good]
    set path [file join $root build test attempt round.attempt]
    attempt::write $path [attempt::format_attempt [attempt::with_squares $attempt {131.5 20}]]
    set back [attempt::read_attempt $path]
    list [dict get $back cells tcrs_r1_ndhv] [dict get $back cells tcrs_r3] [dict get $back short] [dict get $back about]
} -result {{segments 18 squares 131.5} {squares 20} xr1p {a test attempt}}

# solver on a model with a hand solution: I_t = 1.2 mA / x0 x (1 + 0.002 (x1 - 40))
# and slope = 8 (x1 - 42) - 0.1 (x0 - 120) ppm/K; zero slope and 10 uA give
# x1 = 335.04 / 7.976 = 42.006018 and x0 = 120 (1 + 0.002 x 2.006018) = 120.481444
proc model {x} {
    lassign $x x0 x1
    set it [expr {1.2e-3 / $x0 * (1 + 0.002 * ($x1 - 40))}]
    set slope [expr {8 * ($x1 - 42) - 0.1 * ($x0 - 120)}]
    return [list [expr {$it / 10e-6 - 1}] $slope $it 0.1]
}

test attempt-newton-hand {Newton steps reach the hand solution} -body {
    lassign [attempt::newton model {100 30}] x0 x1
    list [expr {abs($x0 - 120.481444) < 0.003}] [expr {abs($x1 - 42.006018) < 0.006}]
} -output {*} -match glob -result {1 1}

test attempt-newton-far {a zero slope that needs negative squares is not reached, and fails} -body {
    proc steep {x} {
        lassign $x x0 x1
        return [list [expr {$x0 / 10.0 - 1}] [expr {1000 * ($x1 + 50)}] 1e-5 0.1]
    }
    refusal {attempt::newton steep {10 5}}
} -output {*} -match glob -result {attempt: no solution within 12 steps}

# from 24.5 squares a full step on the slope would go to
# 24.5 - 102.04 / 1.666 = -36.7 squares
test attempt-newton-damped {a far start that a full step would take below zero squares still converges} -body {
    proc far {x} {
        lassign $x x0 x1
        return [list [expr {100.0 / $x0 - 1}] [expr {1000 * (1 / 7.0 - 1 / $x1)}] 1e-5 0.1]
    }
    lassign [attempt::newton far {60 24.5}] x0 x1
    list [expr {abs($x0 - 100) < 0.01}] [expr {abs($x1 - 7) < 0.003}]
} -output {*} -match glob -result {1 1}

# grid neighbours of 120.48 and 42.01: R1 120, 120.25, 120.5, 120.75 by R3 42, 42.5
proc scripted {slopes x} {
    set index [expr {int(round(([lindex $x 0] - 120) * 4)) * 2 + int(round(([lindex $x 1] - 42) * 2))}]
    return [list 0 [lindex $slopes $index] 1e-5 0.1]
}

test attempt-grid-least-first {the least slope is kept where it comes first} -body {
    lmap value [lindex [attempt::grid_pick {scripted {-0.5 3 2 -4 5 6 7 -8}} {120.48 42.01}] 0] {format %g $value}
} -output {*} -match glob -result {120 42}

test attempt-grid-least-last {the least slope is kept where it comes last} -body {
    lmap value [lindex [attempt::grid_pick {scripted {-8 7 6 5 -4 2 3 -0.5}} {120.48 42.01}] 0] {format %g $value}
} -output {*} -match glob -result {120.75 42.5}

# the attempts' table
source [file join $root benches characterise attempts table.tcl]

# the case folder as signoff leaves it, its line post logs written from
# tests/cases/attempts/table/line/, because *.log is never committed
set table_case [file join $root build test attempt table case]
file delete -force $table_case
file mkdir [file dirname $table_case]
file copy [file join $attempts table good] $table_case
foreach post [glob [file join $attempts table line *.txt]] {
    set point [file rootname [file tail $post]]
    file mkdir [file join $table_case signoff spec line $point]
    file copy $post [file join $table_case signoff spec line $point post.log]
}

# a copy of the table case with one file replaced or removed
proc table_copy {name {file ""} {text ""}} {
    set folder [file join $::root build test attempt table $name]
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy $::table_case $folder
    if {$file ne ""} {
        if {$text eq ""} {
            file delete [file join $folder $file]
        } else {
            write_text [file join $folder $file] $text
        }
    }
    return $folder
}

# spread by hand: (10.4 - 9.6) / 10.0 x 100 = 8.0 %
test table-figures {the case's figures, worst points and failed rows} -body {
    set figures [table::figures good $table_case]
    list [dict get $figures r1] [dict get $figures r3] [dict get $figures variation] \
        [format %.3f [dict get $figures spread]] [dict get $figures least] [dict get $figures over_aim] \
        [dict get $figures line] [dict get $figures low_supply] [dict get $figures startup] [dict get $figures failed]
} -result {{18 x 120 sq generic_nd__hv 0.42 um} {3 x 20 sq high_po 0.69 um} {0.082 0.15 0.31} 8.000 {{ss_low_r temp=100} 3.38} {{ss_low_r temp=100}} {{ss_low_r temp=100} 5100} {tt 0.61} {{ss_low_r temp=100} 10.9} {line_regulation {low_supply (stretch)}}}

test table-greatest-orders {the greatest is picked whichever comes first} -body {
    list [table::extreme {{a 1} {b 3} {c 2}} greatest] [table::extreme {{c 2} {b 3} {a 1}} greatest]
} -result {{b 3} {b 3}}

test table-least-orders {the least is picked whichever comes first} -body {
    list [table::extreme {{a 1} {b 3} {c 2}} least] [table::extreme {{c 2} {b 3} {a 1}} least]
} -result {{a 1} {a 1}}

test table-extreme-empty {an empty list has no extreme} -body {
    refusal {table::extreme {} greatest}
} -result {table: no value to pick the greatest from}

test table-solver-half {a solver current half of signoff's fails} -body {
    refusal {table::figures half [table_copy half solved.dict "it_ua 5.0\nvariation_pct 0.08\n"]}
} -result {table: half: the solver gave 5.0 uA and 0.08 % at tt, signoff 10.0 uA and 0.082 %}

test table-solver-variation {a solver variation 0.01 % off signoff's fails} -body {
    refusal {table::figures off [table_copy off solved.dict "it_ua 10.0\nvariation_pct 0.092\n"]}
} -result {table: off: the solver gave 10.0 uA and 0.092 % at tt, signoff 10.0 uA and 0.082 %}

test table-solver-missing {a missing solver file fails} -body {
    refusal {table::figures missing [table_copy missing solved.dict]}
} -match glob -result {slabias: *solved.dict*}

test table-solver-garbled {a solver file without its figures fails} -body {
    refusal {table::figures garbled [table_copy garbled solved.dict "it_ua \{10.0\n"]}
} -match glob -result {table: */solved.dict holds no solver figures}

test table-values-missing {a missing values file fails} -body {
    refusal {table::figures novalues [table_copy novalues signoff/spec/values.csv]}
} -match glob -result {slabias: *values.csv*}

test table-values-garbled {a value that is no number fails} -body {
    set text [string map {4300,ppm 4.3k,ppm} [read_file [file join $table_case signoff spec values.csv]]]
    refusal {table::figures garbled [table_copy garbled signoff/spec/values.csv $text]}
} -match glob -result {table: *values.csv line 6: '4.3k' is no number}

test table-values-header {a values file with another header fails} -body {
    set text [string map {row,where,value where,row,value} [read_file [file join $table_case signoff spec values.csv]]]
    refusal {table::figures header [table_copy header signoff/spec/values.csv $text]}
} -match glob -result {table: *values.csv has the header 'where row value unit netlist'}

test table-values-row {a values file without the line row fails} -body {
    set text [join [lsearch -all -inline -not [split [read_file [file join $table_case signoff spec values.csv]] \n] line_regulation*] \n]
    refusal {table::figures norow [table_copy norow signoff/spec/values.csv $text]}
} -result {table: the values hold no row line_regulation}

test table-post-missing {a line point without its post log fails} -body {
    refusal {table::figures nopost [table_copy nopost signoff/spec/line/tt_temp_0/post.log]}
} -match glob -result {slabias: *tt_temp_0/post.log*}

test table-post-no-vmin {a post log without the least voltage fails} -body {
    refusal {table::figures novmin [table_copy novmin signoff/spec/line/tt_temp_0/post.log "line_ppm_v = 4300\n"]}
} -match glob -result {table: */tt_temp_0/post.log gives no least voltage}

test table-report-missing {a missing signoff report fails} -body {
    refusal {table::figures noreport [table_copy noreport signoff/report.json]}
} -match glob -result {slabias: *report.json*}

test table-report-unjudged {a report that judges no row on the schematic fails} -body {
    refusal {table::figures unjudged [table_copy unjudged signoff/report.json {{"checks": {"spec": {"items": [], "notes": []}}}}]}
} -match glob -result {table: */report.json judges no row on the schematic}

test table-report-garbled {a garbled report fails} -body {
    expr {[refusal {table::figures badjson [table_copy badjson signoff/report.json "\{\"checks\": \{"]}] ne "no error"}
} -result 1

test table-aim-edge {3.3 V meets the headroom aim and 3.301 V does not} -body {
    set folder [table_copy edge signoff/spec/line/tt_temp_0/post.log "vmin_v = 3.3\n"]
    write_text [file join $folder signoff spec line ss_low_r_temp_100 post.log] "vmin_v = 3.301\n"
    dict get [table::figures edge $folder] over_aim
} -result {{ss_low_r temp=100}}

test table-stack-current {the greatest stack current over points and voltages} -body {
    dict get [table::figures good $table_case] stack
} -result {{ss_low_r temp=100, 4.0 V} 0.21}

test table-stack-count {a stack current run with a point missing fails} -body {
    set text [join [lrange [split [read_file [file join $table_case current.txt]] \n] 1 end] \n]
    refusal {table::figures short [table_copy short current.txt $text]}
} -match glob -result {table: */current.txt gives the stack current at 1 points, not 2}

test table-stack-garbled {a stack current that is no number fails} -body {
    set text [string map {residual_4v0_na=0.21 residual_4v0_na=nan} [read_file [file join $table_case current.txt]]]
    refusal {table::figures garbled [table_copy garbled current.txt $text]}
} -match glob -result {table: */current.txt: 'residual_4v0_na=nan' at ss_low_r temp=100.0 is no figure}

test table-stack-absent-figure {a point without the 5.0 V figure fails} -body {
    set text [string map {{residual_5v0_na=0.17, } {}} [read_file [file join $table_case current.txt]]]
    refusal {table::figures absent [table_copy absent current.txt $text]}
} -match glob -result {table: */current.txt gives no residual_5v0_na at ss_low_r temp=100.0}

test table-stack-missing {a missing stack current run fails} -body {
    refusal {table::figures nocurrent [table_copy nocurrent current.txt]}
} -match glob -result {slabias: *current.txt*}

cleanupTests
