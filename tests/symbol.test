source [file join [file dirname [info script]] common.tcl]

set workdir [file join $root build test symbol]
file delete -force $workdir
file mkdir $workdir

# xschem needs a writable HOME with a .xschem folder, and CI leaves HOME empty
if {![info exists env(HOME)] || $env(HOME) eq "" || ![file writable $env(HOME)]} {
    set env(HOME) [file join $workdir home]
}
file mkdir [file join $env(HOME) .xschem]

set schematic [file join $cases xschem two_mirrors.sch]
set placed {xn nmos_pair xp pmos_ratio4}

proc primitives {} {
    set names {}
    foreach path [lsort [glob -directory [file join $::root cells] *.dict]] {
        set params [slabias::read_dict $path]
        if {[dict get $params generator] ne "abutment"} {
            lappend names [dict get $params name]
        }
    }
    return $names
}

proc pin_names {symbol} {
    lmap {all name} [regexp -all -line -inline {^B 5 .*\{name=(\S+) } $symbol] {set name}
}

# symbols into a fresh folder
proc write_symbols {folder {texts {}}} {
    set dir [file join $::workdir $folder]
    file delete -force $dir
    file mkdir $dir
    foreach cell [dict values $::placed] {
        if {[dict exists $texts $cell]} {
            set text [dict get $texts $cell]
        } else {
            set text [slabias::symbol [project_params $cell]]
        }
        write_text [file join $dir $cell.sym] $text\n
    }
    return $dir
}

# symbol edits for faults
proc line_index {lines line} {
    set index [lsearch -exact $lines $line]
    if {$index < 0} {
        error "slabias test: no line '$line' in the symbol"
    }
    return $index
}

proc swap_lines {text first second} {
    set lines [split $text \n]
    set a [line_index $lines $first]
    set b [line_index $lines $second]
    lset lines $a $second
    lset lines $b $first
    return [join $lines \n]
}

proc replace_line {text old new} {
    set lines [split $text \n]
    lset lines [line_index $lines $old] $new
    return [join $lines \n]
}

# auto_execok keeps what it found, so PATH is searched afresh here
proc on_path {program} {
    foreach dir [split $::env(PATH) :] {
        if {$dir ne "" && [file executable [file join $dir $program]]} {
            return 1
        }
    }
    return 0
}

# the old netlist is deleted before the run, because xschem can exit
# without writing one
proc netlist {symbols {sch ""}} {
    if {$sch eq ""} {
        set sch $::schematic
    }
    if {![on_path xschem]} {
        error "slabias test: no xschem on PATH"
    }
    set outdir [file join $::workdir netlist]
    set out [file join $outdir two_mirrors.spice]
    file delete -force $out
    set ::env(SLABIAS_SYMBOLS) $symbols
    set status [catch {
        exec xschem -n -s -q -x -r --rcfile [file join $::cases xschem xschemrc] \
            --tcl {set undo_type memory} -o $outdir --netlist_filename two_mirrors.spice \
            $sch 2>@1
    } output]
    unset ::env(SLABIAS_SYMBOLS)
    if {![file exists $out]} {
        error "slabias test: xschem wrote no netlist: $output"
    }
    if {$status} {
        error "slabias test: xschem failed: $output"
    }
    return [read_file $out]
}

proc subckt_ports {cell} {
    set path [file join $::root build spice $cell.spice]
    set text [slabias::read_text $path "built netlist"]
    if {![regexp -line "^\\.subckt $cell (.*)\$" $text -> ports]} {
        error "slabias test: no .subckt line for $cell in $path"
    }
    return $ports
}

# INSTANCE_PORT on every port
proc compare_calls {netlist} {
    regsub -all {\n\+} $netlist " " netlist
    set calls {}
    foreach line [split $netlist \n] {
        if {[string match -nocase x* $line]} {
            dict set calls [lindex $line 0] [lrange $line 1 end]
        }
    }

    set problems {}
    dict for {instance words} $calls {
        if {![dict exists $::placed $instance]} {
            lappend problems "$instance is not placed"
        }
    }
    dict for {instance cell} $::placed {
        if {![dict exists $calls $instance]} {
            lappend problems "$instance: no call"
            continue
        }
        set words [dict get $calls $instance]
        set nets [lrange $words 0 end-1]
        if {[lindex $words end] ne $cell} {
            lappend problems "$instance calls [lindex $words end], not $cell"
            continue
        }
        set ports [subckt_ports $cell]
        if {[llength $nets] != [llength $ports]} {
            lappend problems "$instance: [llength $nets] nets for [llength $ports] ports"
            continue
        }
        foreach port $ports net $nets {
            if {$net ne "${instance}_$port"} {
                lappend problems "$instance: port $port gets $net"
            }
        }
    }
    if {[llength $problems]} {
        return [list fail $problems]
    }
    return pass
}

# symbol text

test symbol-pins-pair {a pair's pins follow its ports} -body {
    pin_names [slabias::symbol [case_params good_pair]]
} -result {d1 d2 g s b}

test symbol-pins-ratio {a ratio mirror's pins follow its ports} -body {
    pin_names [slabias::symbol [case_params good_ratio]]
} -result {din dout g s w}

test symbol-pins-row {a device row's pins follow its ports} -body {
    pin_names [slabias::symbol [case_params good_row_single]]
} -result {d g s w}

test symbol-pins-split {a split mirror's pins follow its ports} -body {
    pin_names [slabias::symbol [case_params good_split]]
} -result {din dout g sin sout b}

test symbol-pins-project {every primitive of the project has a pin for each port, in order} -body {
    set bad {}
    foreach cell [primitives] {
        set params [project_params $cell]
        if {[pin_names [slabias::symbol $params]] ne [dict get $params ports]} {
            lappend bad $cell
        }
    }
    list [llength [primitives]] $bad
} -result {27 {}}

test symbol-sides {a device row draws its drain above its source, and a pfet row the other way up} -body {
    set nfet [slabias::symbol [project_params tcrs_m1]]
    set pfet [slabias::symbol [case_params good_row_single]]
    list [regexp -line {^B 5 17.5 -42.5 22.5 -37.5 \{name=d } $nfet] [regexp -line {^B 5 17.5 37.5 22.5 42.5 \{name=s } $nfet] \
        [regexp -line {^B 5 17.5 37.5 22.5 42.5 \{name=d } $pfet] [regexp -line {^B 5 17.5 -42.5 22.5 -37.5 \{name=s } $pfet]
} -result {1 1 1 1}

test symbol-grid {every pin is centred on the 10-unit grid} -body {
    set bad {}
    foreach cell [primitives] {
        set text [slabias::symbol [project_params $cell]]
        foreach {all x1 y1 x2 y2} [regexp -all -line -inline {^B 5 (\S+) (\S+) (\S+) (\S+) } $text] {
            set x [expr {($x1 + $x2) / 2.0}]
            set y [expr {($y1 + $y2) / 2.0}]
            if {fmod($x, 10) != 0 || fmod($y, 10) != 0} {
                lappend bad "$cell $x $y"
            }
        }
    }
    set bad
} -result {}

test symbol-properties {a symbol is a subcircuit called by name, pin list and symbol name} -body {
    set text [slabias::symbol [case_params good_pair]]
    list [string match "*\nK \{type=subcircuit\n*" $text] \
        [string match "*\nformat=\"@name @pinlist @symname\"\n*" $text] \
        [string match "*\ntemplate=\"name=x1\"\n*" $text] \
        [string match "*\nT {good_pair} *" $text] \
        [llength [regexp -all -line -inline {\{name=\S+ dir=inout\}$} $text]]
} -result {1 1 1 1 5}

test symbol-abutment {an abutment has no symbol, and the refusal names the cell} -body {
    refusal {slabias::symbol [project_params abut_nmos_pair]}
} -result {slabias: cell abut_nmos_pair: no symbol for generator abutment}

test symbol-unknown-generator {a generator the package does not have gets no symbol} -body {
    refusal {slabias::symbol {name c1 generator nokit ports {a b}}}
} -result {slabias: cell c1: no symbol for generator nokit}

test symbol-garbled {a garbled dict fails before a symbol is written} -body {
    refusal {slabias::symbol [case_params garbled]}
} -match glob -result {slabias: cell garbled: garbled parameter dict in *}

test symbol-missing {a missing dict fails before a symbol is written} -body {
    refusal {slabias::symbol [case_params no_such_cell]}
} -match glob -result {slabias: cell no_such_cell: no parameter file *}

test symbol-built {build/xschem holds the symbol of every primitive and none of an abutment} -body {
    set bad {}
    foreach path [lsort [glob -directory [file join $root cells] *.dict]] {
        set params [slabias::read_dict $path]
        set cell [dict get $params name]
        set sym [file join $root build xschem $cell.sym]
        if {[dict get $params generator] eq "abutment"} {
            if {[file exists $sym]} {
                lappend bad "$cell has a symbol"
            }
        } elseif {![file exists $sym]} {
            lappend bad "$cell has no symbol"
        } else {
            if {[read_file $sym] ne "[slabias::symbol $params]\n"} {
                lappend bad "$cell symbol is out of date"
            }
        }
    }
    set bad
} -result {}

# netlisting by xschem

test symbol-netlist {each call in the netlist of the schematic puts every net on its port} -body {
    compare_calls [netlist [write_symbols good]]
} -result pass

test symbol-netlist-calls {the netlist calls both cells and defines neither} -body {
    set text [netlist [write_symbols good]]
    list [llength [regexp -all -line -inline {^x} $text]] \
        [llength [regexp -all -line -inline {^\.subckt} $text]]
} -result {2 0}

test symbol-swapped-order {a symbol whose first two pin boxes are written in the wrong order is caught} -body {
    set text [slabias::symbol [project_params nmos_pair]]
    set text [swap_lines $text "B 5 -42.5 -62.5 -37.5 -57.5 {name=d1 dir=inout}" \
        "B 5 37.5 -62.5 42.5 -57.5 {name=d2 dir=inout}"]
    compare_calls [netlist [write_symbols swapped_order [dict create nmos_pair $text]]]
} -result {fail {{xn: port d1 gets xn_d2} {xn: port d2 gets xn_d1}}}

test symbol-swapped-place {a symbol with the pins of g and s in each other's place is caught} -body {
    set text [slabias::symbol [project_params pmos_ratio4]]
    set text [replace_line $text "B 5 -82.5 -2.5 -77.5 2.5 {name=g dir=inout}" \
        "B 5 -2.5 -62.5 2.5 -57.5 {name=g dir=inout}"]
    set text [replace_line $text "B 5 -2.5 -62.5 2.5 -57.5 {name=s dir=inout}" \
        "B 5 -82.5 -2.5 -77.5 2.5 {name=s dir=inout}"]
    compare_calls [netlist [write_symbols swapped_place [dict create pmos_ratio4 $text]]]
} -result {fail {{xp: port g gets xp_s} {xp: port s gets xp_g}}}

test symbol-no-symbol {a symbol missing from the library fails the netlist} -body {
    set dir [write_symbols partial]
    file delete [file join $dir pmos_ratio4.sym]
    refusal {netlist $dir}
} -match glob -result {slabias test: xschem failed: *pmos_ratio4.sym*}

test symbol-no-schematic {a run that writes no netlist fails} -body {
    refusal {netlist [write_symbols good] [file join $cases xschem no_such.sch]}
} -match glob -result {slabias test: xschem wrote no netlist: *}

test symbol-no-xschem {xschem missing from PATH fails the netlist} -body {
    set path $env(PATH)
    set env(PATH) [file join $workdir empty]
    set result [refusal {netlist [write_symbols good]}]
    set env(PATH) $path
    set result
} -result {slabias test: no xschem on PATH}

cleanupTests
