# building a cell in Magic: a good dict gives both views, a refused one
# leaves nothing in the build folder
source [file join [file dirname [info script]] common.tcl]

set builddir [file join $root build test build]
file delete -force $builddir
set magic [list magic -dnull -noconsole -rcfile \
    [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
    [file join $root layout build_cell.tcl]]

# build one case dict into its own folder; returns the exit status
proc build {cell} {
    set ::env(SLABIAS_CELL) $cell
    set ::env(SLABIAS_DICT) [file join $::cases cells $cell.dict]
    set ::env(SLABIAS_BUILD) [file join $::builddir $cell]
    set status [catch {exec {*}$::magic 2>@1} ::output]
    return $status
}

# every file left under a case's build folder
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

unset -nocomplain env(SLABIAS_DICT) env(SLABIAS_BUILD)
cleanupTests
