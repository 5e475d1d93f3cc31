source [file join [file dirname [info script]] common.tcl]
source [file join $root checks no_xhigh.tcl]

set netlists [file join $cases no_xhigh]
set script [file join $root checks no_xhigh.tcl]

proc judge {name {cell tcrs}} {
    lindex [no_xhigh [file join $::netlists $name] $cell] 0
}

test clean {kit devices and res_high_po arrays under the reference pass} -body {
    judge clean.spice
} -result {no_xhigh tcrs: pass}

test clean-reached {the clean reference is read down to each kit device} -body {
    xhigh_paths [read_netlist [file join $netlists clean.spice]] tcrs clean.spice
} -result {}

test clean-devices {the parser finds every instance of the clean netlist, a continued line included} -body {
    set subckts [read_netlist [file join $netlists clean.spice]]
    list [dict keys $subckts] [dict get $subckts array_high]
} -result {{tcrs pair_n array_high stack} {{x1 sky130_fd_pr__res_high_po_0p69} {x2 sky130_fd_pr__res_high_po_0p69}}}

test top {a res_xhigh_po placed in the reference itself fails with its name} -body {
    judge top.spice
} -result {no_xhigh tcrs: FAIL, xr9 (sky130_fd_pr__res_xhigh_po_0p35)}

test deep {a res_xhigh_po two levels down, in capitals on a continuation line, fails with its path} -body {
    judge deep.spice
} -result {no_xhigh tcrs: FAIL, xsu1.xload.xr1 (sky130_fd_pr__res_xhigh_po)}

test element {a res_xhigh_po written as an R element fails} -body {
    judge element.spice
} -result {no_xhigh tcrs: FAIL, r1 (sky130_fd_pr__res_xhigh_po_5p73)}

test unreachable {a res_xhigh_po defined but not placed under the reference passes} -body {
    judge unreachable.spice
} -result {no_xhigh tcrs: pass}

test unreachable-cell {the same netlist fails when the array itself is judged} -body {
    judge unreachable.spice array_xhigh
} -result {no_xhigh array_xhigh: FAIL, x1 (sky130_fd_pr__res_xhigh_po_1p41)}

test missing-file {a missing netlist fails} -body {
    judge absent.spice
} -match glob -result {no_xhigh tcrs: FAIL, slabias: no netlist *absent.spice}

test missing-cell {a netlist without the cell's .subckt fails} -body {
    judge clean.spice tcrs_absent
} -match glob -result {no_xhigh tcrs_absent: FAIL, no .subckt tcrs_absent in *clean.spice}

test undefined {a subcircuit that is neither defined nor the kit's fails} -body {
    judge undefined.spice
} -match glob -result {no_xhigh tcrs: FAIL, xbias places bias_tail, which *undefined.spice does not define and the kit does not provide}

test recursive {a subcircuit that places itself fails} -body {
    judge recursive.spice
} -result {no_xhigh tcrs: FAIL, subcircuit loop instantiates itself}

test open {a .subckt without .ends fails} -body {
    judge open.spice
} -match glob -result {no_xhigh tcrs: FAIL, *open.spice: .subckt tcrs has no .ends}

test script-pass {the script prints the pass line and exits 0} -body {
    exec tclsh $script [file join $netlists clean.spice] tcrs
} -result {no_xhigh tcrs: pass}

test script-fail {the script prints the FAIL line and exits 1} -body {
    list [catch {exec tclsh $script [file join $netlists deep.spice] tcrs} output] \
        [lindex $::errorCode 0] [lindex $::errorCode 2] [lindex [split $output \n] 0]
} -result {1 CHILDSTATUS 1 {no_xhigh tcrs: FAIL, xsu1.xload.xr1 (sky130_fd_pr__res_xhigh_po)}}

test script-missing {the script exits 1 on a missing netlist} -body {
    list [catch {exec tclsh $script [file join $netlists absent.spice] tcrs}] [lindex $::errorCode 2]
} -result {1 1}

test script-usage {the script refuses a call without the cell} -body {
    refusal {exec tclsh $script [file join $netlists clean.spice]}
} -result {usage: tclsh checks/no_xhigh.tcl NETLIST CELL}

set schematic [file join $root build spice tcrs.spice]
testConstraint tcrsSchematic [file exists $schematic]

test schematic {the reference's schematic netlist holds no res_xhigh_po} -constraints tcrsSchematic -body {
    lindex [no_xhigh $schematic tcrs] 0
} -result {no_xhigh tcrs: pass}

cleanupTests
