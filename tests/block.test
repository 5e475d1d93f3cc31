source [file join [file dirname [info script]] common.tcl]

# built cells are copied too, so make redoes only what a case removes
set project [file join $root build test block]
file delete -force $project
file mkdir $project
foreach item {Makefile tcl layout cells xschem sizing} {
    exec cp -a [file join $root $item] $project
}
foreach cell [concat tcrs [lsort -unique [regexp -all -inline {tcrs_[a-z0-9]+} \
        [read_file [file join $root xschem tcrs.sch]]]]] {
    foreach {folder suffix} {mag mag spice spice xschem sym} {
        set built [file join $root build $folder $cell.$suffix]
        if {[file exists $built]} {
            file mkdir [file join $project build $folder]
            exec cp -a $built [file join $project build $folder]
        }
    }
}
file mkdir [file join $project home .xschem]

proc make_block {} {
    set saved $::env(HOME)
    set ::env(HOME) [file join $::project home]
    set status [catch {exec make -s -C $::project build/spice/tcrs.spice 2>@1} output]
    set ::env(HOME) $saved
    return [list $status $output]
}

proc block_instances {} {
    set text [read_file [file join $::project build spice tcrs.spice]]
    regexp {\.subckt tcrs vp vn\n(.*?)\.ends} $text -> body
    lsort [regexp -all -inline -line {^x\S+} $body]
}

test block-clean {the reference's netlist holds every instance of its schematic} -body {
    file mtime [file join $project xschem tcrs.sch] [clock seconds]
    lassign [make_block] status output
    list $status [block_instances]
} -result {0 {xm1 xm2 xm34 xr1d xr1p xr3 xsu1 xsu2}}

test block-symbol-rebuilt {a symbol taken away is drawn again from its cell, and the netlist keeps its device} -body {
    file delete [file join $project build xschem tcrs_m1.sym]
    file mtime [file join $project xschem tcrs.sch] [clock seconds]
    lassign [make_block] status output
    list $status [file exists [file join $project build xschem tcrs_m1.sym]] \
        [lsearch -inline [block_instances] xm1] [string match "*IS MISSING*" \
        [read_file [file join $project build spice tcrs.spice]]]
} -result {0 1 xm1 0}

test block-symbol-misspelt {a schematic that names a symbol no cell writes is refused, naming it, and leaves no netlist} -body {
    exec patch -s -p1 -d $project -i [file join $cases block misspelt_symbol.patch]
    lassign [make_block] status output
    list $status [regexp -line {^error: tcrs places xm2 as symbol tcrs_mm2, which xschem cannot find$} $output] \
        [file exists [file join $project build spice tcrs.spice]]
} -result {1 1 0}

cleanupTests
