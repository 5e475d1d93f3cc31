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
    xhigh_paths [read_netlist [file join $netlists clean.spice]] [kit_devices $env(PDK_ROOT)] tcrs clean.spice
} -result {}

test clean-devices {the parser finds every instance of the clean netlist, a continued line included} -body {
    set subckts [read_netlist [file join $netlists clean.spice]]
    list [dict keys $subckts] [dict get $subckts array_high]
} -result {{tcrs pair_n array_high stack} {{x1 sky130_fd_pr__res_high_po_0p69 14} {x2 sky130_fd_pr__res_high_po_0p69 15}}}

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

test comment-dollar {a res_xhigh_po followed by a $ comment fails} -body {
    judge comment_dollar.spice
} -result {no_xhigh tcrs: FAIL, xr1 (sky130_fd_pr__res_xhigh_po_0p35)}

test comment-slash {a res_xhigh_po followed by a // comment fails} -body {
    judge comment_slash.spice
} -result {no_xhigh tcrs: FAIL, xr1 (sky130_fd_pr__res_xhigh_po_0p35)}

test comment-semicolon {a res_xhigh_po followed by a ; comment fails} -body {
    judge comment_semicolon.spice
} -result {no_xhigh tcrs: FAIL, xr1 (sky130_fd_pr__res_xhigh_po_0p35)}

test comment-comma {a res_xhigh_po followed by a $ comment right after a comma fails} -body {
    judge comment_comma.spice
} -result {no_xhigh tcrs: FAIL, xr1 (sky130_fd_pr__res_xhigh_po_0p35)}

test comment-clean {a res_xhigh_po named only in comments of every form passes} -body {
    judge comment_clean.spice
} -result {no_xhigh tcrs: pass}

test dollar-word {a $ inside a net name opens no comment} -body {
    judge dollar_word.spice
} -result {no_xhigh tcrs: FAIL, xr9 (sky130_fd_pr__res_xhigh_po_0p35)}

test dollar-brace {a $ comment inside braces leaves the expression open and fails} -body {
    judge dollar_brace.spice
} -match glob -result {no_xhigh tcrs: FAIL, *dollar_brace.spice line 3: unclosed brace or quote in "x1 vp vn vn sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=\{2"}

test dollar-quote {a $ comment inside quotes, which ngspice refuses, fails} -body {
    judge dollar_quote.spice
} -match glob -result {no_xhigh tcrs: FAIL, *dollar_quote.spice line 3: unclosed brace or quote in "x1 vp vn vn sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l='2"}

test strip-comment {ngspice's end-of-line comments are cut, a $ within a word is kept} -body {
    lmap line {{a b $ c} {a b,$c} {a	$c} {$ a b} {a$b c} {a b // c} {a//b} {a b ; c} {a;b} {l={2 $ 3}}} {
        strip_comment $line
    }
} -result {{a b} {a b} a {} {a$b c} {a b} a {a b} a l=\{2}

test nokit {a device with the kit's prefix that the kit does not hold fails} -body {
    judge nokit.spice
} -match glob -result {no_xhigh tcrs: FAIL, xr1 places sky130_fd_pr__nokit, which *nokit.spice does not define and the kit does not provide}

test model-as-subckt {an X line naming a binned model fails} -body {
    judge model_as_subckt.spice
} -match glob -result {no_xhigh tcrs: FAIL, x1 places sky130_fd_pr__nfet_g5v0d10v5__model, which *model_as_subckt.spice does not define and the kit does not provide}

test subckt-as-model {an M line naming a kit subcircuit fails} -body {
    judge subckt_as_model.spice
} -match glob -result {no_xhigh tcrs: FAIL, m1 at line 3 of *subckt_as_model.spice names the model sky130_fd_pr__nfet_g5v0d10v5, which the kit does not provide}

test foreign {an M line whose model is not the kit's fails with its line} -body {
    judge foreign.spice
} -match glob -result {no_xhigh tcrs: FAIL, m9 at line 8 of *foreign.spice names the model nfet_foreign, which the kit does not provide}

test junk {a line of bytes that are not text fails with its line} -body {
    judge junk.spice
} -match glob -result {no_xhigh tcrs: FAIL, *junk.spice line 8: bytes that are not SPICE text}

test unclosed {an open expression fails with its line} -body {
    judge unclosed.spice
} -match glob -result {no_xhigh tcrs: FAIL, *unclosed.spice line 7: unclosed brace or quote in "xr1 b vn vn tcrs_r1 l=\{2\*"}

test element-kind {an element of a kind that the check does not read fails} -body {
    judge element_kind.spice
} -match glob -result {no_xhigh tcrs: FAIL, *element_kind.spice line 3: the check does not read an element of this kind in "q1 vp vn vn pnp_foreign"}

test include {an .include inside the netlist fails} -body {
    judge include.spice
} -match glob -result {no_xhigh tcrs: FAIL, *include.spice line 3: .include brings in text that the check does not read}

set kits [file join $netlists kits]

# judge under another PDK_ROOT
proc judge_kit {name pdk_root} {
    set saved $::env(PDK_ROOT)
    if {$pdk_root eq ""} {
        unset ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $pdk_root
    }
    try {
        return [judge $name]
    } finally {
        set ::env(PDK_ROOT) $saved
    }
}

test kit-unset {the check fails without PDK_ROOT} -body {
    judge_kit clean.spice {}
} -result {no_xhigh tcrs: FAIL, PDK_ROOT is not set, so the kit's devices are unknown}

test kit-nokit {the check fails on a kit folder that does not exist} -body {
    judge_kit clean.spice [file join $kits nokit]
} -match glob -result {no_xhigh tcrs: FAIL, PDK_ROOT=*/kits/nokit holds no sky130A/libs.tech/combined/sky130.lib.spice}

test kit-empty {the check fails on a kit whose tt section holds no device} -body {
    judge_kit clean.spice [file join $kits empty]
} -match glob -result {no_xhigh tcrs: FAIL, section tt of */kits/empty/sky130A/libs.tech/combined/sky130.lib.spice defines no device}

test kit-sectionless {the check fails on a kit library without a tt section} -body {
    judge_kit clean.spice [file join $kits sectionless]
} -match glob -result {no_xhigh tcrs: FAIL, */kits/sectionless/sky130A/libs.tech/combined/sky130.lib.spice has no section tt}

test kit-broken {the check fails on a kit that brings in a missing file} -body {
    judge_kit clean.spice [file join $kits broken]
} -match glob -result {no_xhigh tcrs: FAIL, slabias: no kit library */kits/broken/sky130A/libs.tech/combined/continuous/models_fet.spice}

test kit-small {the tt section's top-level subcircuits and models are read, binned models by the bare name} -body {
    kit_devices [file join $kits small]
} -result {subckt {sky130_fd_pr__nfet_g5v0d10v5 {} sky130_fd_pr__res_high_po_0p69 {}} model {sky130_fd_pr__res_generic_m1 {}}}

test kit-real {the kit holds the reference's devices as subcircuits and its binned models only inside them} -body {
    set kit [kit_devices $env(PDK_ROOT)]
    list [dict exists $kit subckt sky130_fd_pr__nfet_g5v0d10v5] [dict exists $kit subckt sky130_fd_pr__pfet_g5v0d10v5] \
        [dict exists $kit subckt sky130_fd_pr__res_high_po_0p69] [dict exists $kit subckt sky130_fd_pr__res_xhigh_po_0p35] \
        [dict exists $kit subckt sky130_fd_pr__nfet_g5v0d10v5__model] [dict exists $kit model sky130_fd_pr__nfet_g5v0d10v5__model] \
        [dict exists $kit model sky130_fd_pr__res_generic_m1]
} -result {1 1 1 1 0 0 1}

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

test script-nokit {the script exits 1 on a kit folder that does not exist} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $kits nokit]
} -body {
    list [catch {exec tclsh $script [file join $netlists clean.spice] tcrs} output] \
        [lindex $::errorCode 2] [string match {no_xhigh tcrs: FAIL, PDK_ROOT=*nokit holds no *} $output]
} -cleanup {
    set env(PDK_ROOT) $saved
} -result {1 1 1}

test script-usage {the script refuses a call without the cell} -body {
    refusal {exec tclsh $script [file join $netlists clean.spice]}
} -result {usage: tclsh checks/no_xhigh.tcl NETLIST CELL}

set schematic [file join $root build spice tcrs.spice]
testConstraint tcrs_schematic [file exists $schematic]

test schematic {the reference's schematic netlist holds no res_xhigh_po} -constraints tcrs_schematic -body {
    lindex [no_xhigh $schematic tcrs] 0
} -result {no_xhigh tcrs: pass}

cleanupTests
