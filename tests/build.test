source [file join [file dirname [info script]] common.tcl]

set builddir [file join $root build test build]
file delete -force $builddir
set magic [list magic -dnull -noconsole -rcfile \
    [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
    [file join $root layout build_cell.tcl]]

# exit status of the build
proc build {cell} {
    set ::env(SLABIAS_CELL) $cell
    set ::env(SLABIAS_DICT) [file join $::cases cells $cell.dict]
    set ::env(SLABIAS_BUILD) [file join $::builddir $cell]
    set status [catch {exec {*}$::magic 2>@1} ::output]
    return $status
}

# files left behind
proc left {cell} {
    set found {}
    foreach sub {mag spice xschem tmp} {
        set dir [file join $::builddir $cell $sub]
        if {[file isdirectory $dir]} {
            foreach path [glob -nocomplain -directory $dir *] {
                lappend found [file join $sub [file tail $path]]
            }
        }
    }
    lsort $found
}

test build-body {the body port and the tap under it follow each family} -body {
    lmap cell {nmos_pair pmos_ratio4 tcrs_m34 res_high_4x10 ring_n_small taps_p_short} {
        slabias::body [project_params $cell]
    }
} -result {{b p} {b n} {b n} {b p} {w n} {b p}}

test build-good {a good dict builds its layout and its netlist, and leaves no scratch} -body {
    list [build good_pair] [left good_pair]
} -result {0 {mag/good_pair.mag spice/good_pair.spice xschem/good_pair.sym}}

test build-scale {the layout carries Magic's 5 nm scale line} -body {
    set handle [open [file join $builddir good_pair mag good_pair.mag] r]
    set text [read $handle]
    close $handle
    string match "*\nmagscale 1 2\n*" $text
} -result 1

test build-garbled {a garbled dict fails and leaves nothing} -body {
    list [build garbled] [string match "*garbled parameter dict*" $output] [left garbled]
} -result {1 1 {}}

test build-refused {a dict with a refused value fails with the cell and key, and leaves nothing} -body {
    list [build narrow] [string match "*cell narrow: key W*" $output] [left narrow]
} -result {1 1 {}}

test build-repeated-key {a dict that gives W twice fails with the cell and key, and leaves nothing} -body {
    list [build repeated_key] [string match "*cell repeated_key: key W is given twice*" $output] [left repeated_key]
} -result {1 1 {}}

test build-error-line {a refused build ends its log with the message marked for make} -body {
    build narrow
    set lines [split [string trim $output] \n]
    lindex [lsearch -all -inline -not -exact $lines "child process exited abnormally"] end
} -result {error: slabias: cell narrow: key W: 0.415 um is under the least 0.420 um}

foreach cell {good_row_single good_split} {
    test build-good-$cell "the case $cell builds its three views and leaves no scratch" -body {
        list [build $cell] [left $cell]
    } -result [list 0 [list mag/$cell.mag spice/$cell.spice xschem/$cell.sym]]
}

test build-refused-split {a split mirror whose output units cannot be halved fails with the cell and key, and leaves nothing} -body {
    list [build split_uneven] [string match "*cell split_uneven: key m: 3 output units*" $output] [left split_uneven]
} -result {1 1 {}}

unset -nocomplain env(SLABIAS_DICT) env(SLABIAS_BUILD)

# make with case dicts
set project [file join $builddir project]
file mkdir $project
foreach item {Makefile tcl layout} {
    file copy [file join $root $item] $project
}
file mkdir [file join $project cells]
foreach cell {narrow repeated_key} {
    file copy [file join $cases cells $cell.dict] [file join $project cells]
}

proc make_in_copy {args} {
    set status [catch {exec make -s -C $::project {*}$args 2>@1} output]
    return [list $status $output]
}

test build-make-message {make shows a refused cell's message, not the stack under it} -body {
    lassign [make_in_copy build/mag/narrow.mag] status output
    list $status [regexp -line {^error: slabias: cell narrow: key W: 0.415 um is under the least 0.420 um$} $output] \
        [string match "*while executing*" $output]
} -result {1 1 0}

test build-make-no-kit {make without PDK_ROOT stops before Magic runs, saying so} -body {
    file delete -force [file join $project build]
    set kit $env(PDK_ROOT)
    unset env(PDK_ROOT)
    set result [make_in_copy build/mag/narrow.mag]
    set env(PDK_ROOT) $kit
    lassign $result status output
    list $status [string match "*PDK_ROOT is not set; it must name the folder that holds the sky130A kit*" $output] \
        [file exists [file join $project build]]
} -result {1 1 0}

test build-make-wrong-kit {make with PDK_ROOT at a folder without the kit stops, naming the folder} -body {
    lassign [make_in_copy PDK_ROOT=[file join $project nokit] cells] status output
    list $status [string match "*PDK_ROOT=*nokit holds no sky130A/libs.tech/magic/sky130A.magicrc*" $output]
} -result {1 1}

cleanupTests
