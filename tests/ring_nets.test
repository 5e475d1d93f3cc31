source [file join [file dirname [info script]] common.tcl]

proc ext_case {name} {
    return [slabias::read_ext [file join $::cases one_net $name.txt]]
}

test nets-n-ring {an n-well ring is one node named by its port} -body {
    slabias::one_net [ext_case n_ring] w
} -result {pass w}

test nets-p-ring {a substrate ring is the labelled substrate node} -body {
    slabias::one_net [ext_case p_ring] b
} -result {pass b}

test nets-two {a second node fails} -body {
    slabias::one_net [ext_case two_nets] w
} -result {fail {2 nets {a_100_0# w}, not one}}

test nets-equiv {two names joined by equiv are one net} -body {
    slabias::one_net [ext_case equiv] w
} -result {pass w}

test nets-device {a cell holding a device fails} -body {
    slabias::one_net [ext_case with_device] w
} -result {fail {holds 1 devices}}

test nets-subcell {a cell holding a subcell fails} -body {
    slabias::one_net [ext_case with_use] w
} -result {fail {holds subcells taps_n_long}}

test nets-wrong-name-reason {a net not named by the port is named in the failure} -body {
    slabias::one_net [ext_case wrong_name] b
} -result {fail {the net is vss, not b}}

test nets-two-ports {a second port fails} -body {
    slabias::one_net [ext_case two_ports] w
} -result {fail {ports are {w x}, not {w}}}

test nets-other-port {the port must be the one in the dict} -body {
    slabias::one_net [ext_case n_ring] b
} -result {fail {ports are {w}, not {b}}}

test nets-garbled {an unparsed line fails} -body {
    refusal {ext_case garbled}
} -match glob -result "slabias: * line 8: unparsed 'nodule \{w 1'"

test nets-not-ext {a file without tech and scale lines fails} -body {
    refusal {ext_case no_tech}
} -match glob -result {slabias: * has no tech line; not an extraction}

test nets-missing {a missing extraction fails} -body {
    refusal {ext_case absent}
} -match glob -result {slabias: no extraction *absent.txt}

# device-less cells, extracted by Magic
set deviceless {}
foreach path [lsort [glob -directory [file join $root cells] *.dict]] {
    set params [slabias::read_dict $path]
    if {[slabias::family [dict get $params generator]] in {ring tap}} {
        lappend deviceless [dict get $params name]
    }
}
set extdir [file join $root build test ring_nets]
file delete -force $extdir
set magic [list magic -dnull -noconsole -rcfile \
    [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
    [file join $root checks cell_views.tcl]]
set env(SLABIAS_CELLS) $deviceless
set env(SLABIAS_MAG) [file join $root build mag]
set env(SLABIAS_EXT) $extdir
set extracted [expr {![catch {exec {*}$magic 2>@1} extract_log]}]

test nets-cells-found {the project has rings and tap strips to check} -body {
    llength $deviceless
} -result 8

foreach cell $deviceless {
    test nets-cell-$cell "$cell extracts to one net named by its port" -body {
        if {!$extracted} {
            error "extraction failed: $extract_log"
        }
        set params [project_params $cell]
        lindex [slabias::one_net [slabias::read_ext [file join $extdir $cell.ext]] \
            [lindex [dict get $params ports] 0]] 0
    } -result pass
}

test nets-script-fails {the check script exits 1 on a cell with devices} -body {
    set status [catch {exec tclsh [file join $root checks one_net.tcl] $extdir nmos_pair} output]
    list $status [string match "*one_net nmos_pair: FAIL*" $output]
} -result {1 1}

test nets-views-folder {Magic's view script exits 1 on a folder in place of a layout, naming it} -body {
    set odd [file join $root build test ring_nets_folder]
    file delete -force $odd
    file mkdir [file join $odd mag ring_p_small.mag]
    set status [catch {exec env SLABIAS_CELLS=ring_p_small SLABIAS_MAG=[file join $odd mag] \
        SLABIAS_EXT=[file join $odd ext] {*}$magic 2>@1} output]
    list $status [string match "*error: cell_views: no layout [file join $odd mag ring_p_small.mag]*" $output]
} -result {1 1}

test nets-script-missing {the check script exits 1 when an extraction is missing} -body {
    set status [catch {exec tclsh [file join $root checks one_net.tcl] \
        [file join $root build test absent] ring_p_small} output]
    list $status [string match "*FAIL, slabias: no extraction*" $output]
} -result {1 1}


# signoff cells and pairs
proc listed_cells {} {
    set handle [open [file join $::root signoff primitives.toml] r]
    set toml [read $handle]
    close $handle
    if {![regexp {cells = \[([^]]*)\]} $toml -> listed]} {
        error "slabias test: no cells list in signoff/primitives.toml"
    }
    return [regexp -all -inline {[a-z0-9_]+} $listed]
}

proc listed_pairs {} {
    set pairs {}
    foreach cell [listed_cells] {
        set params [project_params $cell]
        if {[dict get $params generator] eq "abutment"} {
            lappend pairs {*}[dict get $params pairs]
        }
    }
    return $pairs
}

# signoff leaves out cells without devices, so each must be placed by an
# abutment cell that it does judge
test nets-judged-in-abutments {every ring and tap strip is placed by an abutment cell that signoff lists} -body {
    set placed [concat {*}[listed_pairs]]
    lmap cell $deviceless {expr {$cell in $placed ? [continue] : $cell}}
} -result {}

test nets-listed {every cell of the project but the rings and tap strips is listed for signoff} -body {
    set listed [listed_cells]
    set missing {}
    foreach path [lsort [glob -directory [file join $root cells] *.dict]] {
        set params [slabias::read_dict $path]
        set cell [dict get $params name]
        if {[slabias::family [dict get $params generator]] ni {ring tap} && $cell ni $listed} {
            lappend missing $cell
        }
    }
    set missing
} -result {}

test nets-beside-itself {every listed cell with devices is placed beside itself by a listed abutment cell} -body {
    set pairs [listed_pairs]
    set alone {}
    foreach cell [listed_cells] {
        if {[dict get [project_params $cell] generator] ne "abutment" && [list $cell $cell] ni $pairs} {
            lappend alone $cell
        }
    }
    set alone
} -result {}

cleanupTests
