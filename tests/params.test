source [file join [file dirname [info script]] common.tcl]

set good [case_params good_pair]
proc with {key value} {
    set params $::good
    return [dict set params $key $value]
}
proc without {key} {
    return [dict remove $::good $key]
}
proc plain {params} {
    # back to dict-file units
    foreach key {W L ring} {
        dict set params $key [slabias::um [dict get $params $key]]
    }
    return [dict remove $params name]
}
set good [plain $good]

test params-good {a good dict reads with lengths in nanometres} -body {
    set params [case_params good_pair]
    list [dict get $params W] [dict get $params L] [dict get $params ring] [dict get $params name]
} -result {420 500 290 good_pair}

test params-unknown-key {an unknown key is refused with the cell and the key} -body {
    refusal {slabias::check c1 [with width 2]}
} -result {slabias: cell c1: unknown key width}

test params-missing-key {a missing key is refused} -body {
    refusal {slabias::check c1 [without dummies]}
} -result {slabias: cell c1: missing key dummies}

test params-no-generator {a dict without generator is refused} -body {
    refusal {slabias::check c1 [without generator]}
} -result {slabias: cell c1: missing key generator}

test params-unknown-generator {a generator the package does not have is refused} -body {
    refusal {slabias::check c1 [with generator nokit]}
} -result {slabias: cell c1: key generator: unknown generator 'nokit'}

# generator table
test params-generators-drawn {every generator of the table has a drawing procedure} -body {
    lmap generator [dict keys $slabias::generators] {
        expr {[namespace which -command slabias::$generator] ne "" ? [continue] : $generator}
    }
} -result {}

test params-generator-family {a generator's family comes from the table, and an unknown one is refused} -body {
    list [slabias::family device_row] [slabias::family resistor_array] [slabias::family tap_strip] \
        [refusal {slabias::family nokit}]
} -result {mos resistor tap {slabias: unknown generator 'nokit'}}

test params-generator-takes {a key is taken only by the generators that list it} -body {
    list [slabias::takes mirror_pair m] [slabias::takes mirror_ratio m] [slabias::takes mirror_split m] \
        [slabias::takes guard_ring ports] [slabias::takes abutment ports] [slabias::takes nokit ports]
} -result {0 1 1 1 0 0}

test params-off-grid {a length off the 5 nm grid is refused} -body {
    refusal {slabias::check c1 [with L 0.502]}
} -result {slabias: cell c1: key L: 0.502 um is off the 5 nm grid}

test params-width-just-under {W one grid step under 0.42 um is refused} -body {
    refusal {slabias::check c1 [with W 0.415]}
} -result {slabias: cell c1: key W: 0.415 um is under the least 0.420 um}

test params-length-just-under {L one grid step under 0.5 um is refused} -body {
    refusal {slabias::check c1 [with L 0.495]}
} -result {slabias: cell c1: key L: 0.495 um is under the least 0.500 um}

test params-least-values {W 0.42 and L 0.5 are taken} -body {
    dict get [slabias::check c1 [with L 0.5]] L
} -result 500

test params-wrong-type {a word where a count belongs is refused} -body {
    refusal {slabias::check c1 [with fingers four]}
} -result {slabias: cell c1: key fingers: 'four' is not a whole number of at least 1}

test params-wrong-device {a device other than nfet, native or pfet is refused} -body {
    refusal {slabias::check c1 [with device nokit_nfet]}
} -result {slabias: cell c1: key device: 'nokit_nfet' is not one of nfet, native, pfet}

test params-fingers {a pair row needs a multiple of four fingers} -body {
    refusal {slabias::check c1 [with fingers 6]}
} -result {slabias: cell c1: key fingers: a common-centroid row needs a multiple of 4 fingers for each device}

test params-ports {a pair takes five port names} -body {
    refusal {slabias::check c1 [with ports {d1 d2 g s}]}
} -result {slabias: cell c1: key ports: mirror_pair takes 5 port names, not 4}

test params-ports-repeat {port names must differ} -body {
    refusal {slabias::check c1 [with ports {d1 d1 g s b}]}
} -result {slabias: cell c1: key ports: port names repeat}

test params-garbled-file {a garbled dict file is refused with its cell} -body {
    refusal {slabias::read_dict [file join $cases cells garbled.dict]}
} -match glob -result {slabias: cell garbled: garbled parameter dict in *}

test params-odd-count {a dict with a key and no value is refused} -body {
    refusal {slabias::read_dict [file join $cases cells odd_count.dict]}
} -match glob -result {slabias: cell odd_count: garbled parameter dict in *}

test params-missing-file {a missing dict file is refused} -body {
    refusal {slabias::read_dict [file join $cases cells absent.dict]}
} -match glob -result {slabias: cell absent: no parameter file *}

# folders and pipes as files
set odd [file join $root build test params]
file delete -force $odd
file mkdir [file join $odd folder.dict] [file join $odd folder.spice] [file join $odd folder.dat]

test params-folder-dict {a folder in place of a dict file is refused with the cell and the path} -body {
    refusal {slabias::read_dict [file join $odd folder.dict]}
} -result "slabias: cell folder: parameter file [file join $odd folder.dict] is a folder, not a file"

test params-folder-netlist {a folder in place of a netlist is refused with its path} -body {
    refusal {slabias::read_text [file join $odd folder.spice] netlist}
} -result "slabias: netlist [file join $odd folder.spice] is a folder, not a file"

test params-folder-waveform {a folder in place of a waveform file is refused with its path} -body {
    refusal {slabias::read_text [file join $odd folder.dat] "waveform file"}
} -result "slabias: waveform file [file join $odd folder.dat] is a folder, not a file"

test params-missing-text {a missing file is refused with what it should have held} -body {
    refusal {slabias::read_text [file join $odd absent.spice] netlist}
} -result "slabias: no netlist [file join $odd absent.spice]"

# opening a pipe would wait for a writer that never comes
test params-pipe-dict {a named pipe in place of a dict file is refused without being opened} -body {
    exec mkfifo [file join $odd pipe.dict]
    refusal {slabias::read_dict [file join $odd pipe.dict]}
} -result "slabias: cell pipe: parameter file [file join $odd pipe.dict] is not a regular file"

test params-repeated-key {a dict file that gives W twice is refused with the cell and key} -body {
    refusal {slabias::read_dict [file join $cases cells repeated_key.dict]}
} -result {slabias: cell repeated_key: key W is given twice}

test params-repeated-key-text {a dict given as text with a key twice is refused} -body {
    refusal {slabias::check c1 "[with L 0.6] L 0.5"}
} -result {slabias: cell c1: key L is given twice}

# abutment cases
set abutments [file join $cases cells]

test params-abutment-children {an abutment gets the dict of each child once} -body {
    set params [slabias::cell_params $abutments abut_good]
    list [dict keys [dict get $params children]] [dict get $params children good_pair W]
} -result {good_pair 420}

test params-abutment-self {an abutment that holds itself is refused} -body {
    refusal {slabias::cell_params $abutments abut_self}
} -result {slabias: cell abut_self: key pairs: an abutment cannot hold itself}

test params-abutment-nested {an abutment that holds an abutment is refused} -body {
    refusal {slabias::cell_params $abutments abut_nested}
} -result {slabias: cell abut_nested: key pairs: abut_good is an abutment, not a primitive}

test params-abutment-absent {an abutment whose child has no dict is refused with the child} -body {
    refusal {slabias::cell_params $abutments abut_absent}
} -match glob -result {slabias: cell nokit_pair: no parameter file *nokit_pair.dict}

test params-abutment-unloaded {an abutment read without its children cannot be drawn} -body {
    refusal {slabias::generate [slabias::read_dict [file join $abutments abut_good.dict]]}
} -result {slabias: cell abut_good: the dicts of its children are not loaded}

test params-odd-ratio {an odd input with an odd ratio cannot share a centroid} -body {
    set params [plain [case_params good_ratio]]
    refusal {slabias::check c2 [dict set params m 3]}
} -result {slabias: cell c2: key m: an odd number of input units needs an even m to share a centroid}

test params-every-cell {every cell dict of the project reads} -body {
    set bad {}
    foreach path [glob -directory [file join $root cells] *.dict] {
        if {[catch {slabias::read_dict $path} message]} {
            lappend bad $message
        }
    }
    set bad
} -result {}

test params-matched-port {a matched name must be a port} -body {
    refusal {slabias::check c1 [with matched {d1 dx}]}
} -result {slabias: cell c1: key matched: 'dx' is not one of the ports}

test params-matched-one {a matched set of one name is refused} -body {
    refusal {slabias::check c1 [with matched d1]}
} -result {slabias: cell c1: key matched: a matched set names at least two drain ports}

test params-matched-repeat {a matched name given twice is refused} -body {
    refusal {slabias::check c1 [with matched {d1 d1}]}
} -result {slabias: cell c1: key matched: matched names repeat}

test params-matched-missing {a mirror without its matched set is refused} -body {
    refusal {slabias::check c1 [without matched]}
} -result {slabias: cell c1: missing key matched}

# row and split mirror cases
proc plain_case {name} {
    set params [case_params $name]
    foreach key {W L ring} {
        dict set params $key [slabias::um [dict get $params $key]]
    }
    return [dict remove $params name]
}
proc with_case {name args} {
    set params [plain_case $name]
    foreach {key value} $args {
        dict set params $key $value
    }
    return $params
}

foreach {name other fewer} {good_row matched {d g s} good_split type {din dout g sin b}} {
    set generator [dict get [case_params $name] generator]

    test params-$generator-good "a $generator dict reads with lengths in nanometres" -body {
        set params [case_params $name]
        list [dict get $params W] [dict get $params L] [dict get $params ring]
    } -result [dict get {good_row {420 500 290} good_split {1000 500 290}} $name]

    test params-$generator-unknown-key "a $generator dict with a key of another generator is refused" -body {
        refusal {slabias::check c3 [with_case $name $other 1]}
    } -result "slabias: cell c3: unknown key $other"

    test params-$generator-missing-key "a $generator dict without fingers is refused" -body {
        refusal {slabias::check c3 [dict remove [plain_case $name] fingers]}
    } -result {slabias: cell c3: missing key fingers}

    test params-$generator-repeated-key "a $generator dict given as text with a key twice is refused" -body {
        refusal {slabias::check c3 "[plain_case $name] dummies 2"}
    } -result {slabias: cell c3: key dummies is given twice}

    test params-$generator-off-grid "a $generator W off the 5 nm grid is refused" -body {
        refusal {slabias::check c3 [with_case $name W 1.002]}
    } -result {slabias: cell c3: key W: 1.002 um is off the 5 nm grid}

    test params-$generator-ports "a $generator with a port too few is refused" -body {
        refusal {slabias::check c3 [with_case $name ports $fewer]}
    } -result "slabias: cell c3: key ports: $generator takes [expr {[llength $fewer] + 1}] port names, not [llength $fewer]"

    test params-$generator-width-just-under "a $generator W one grid step under 0.42 um is refused" -body {
        refusal {slabias::check c3 [with_case $name W 0.415]}
    } -result {slabias: cell c3: key W: 0.415 um is under the least 0.420 um}

    test params-$generator-length-just-under "a $generator L one grid step under 0.5 um is refused" -body {
        refusal {slabias::check c3 [with_case $name L 0.495]}
    } -result {slabias: cell c3: key L: 0.495 um is under the least 0.500 um}

    test params-$generator-least-values "a $generator takes W 0.42 and L 0.5" -body {
        set params [slabias::check c3 [with_case $name W 0.42 L 0.5]]
        list [dict get $params W] [dict get $params L]
    } -result {420 500}

    test params-$generator-no-dummies "a $generator without dummies is refused" -body {
        refusal {slabias::check c3 [with_case $name dummies 0]}
    } -result {slabias: cell c3: key dummies: '0' is not a whole number of at least 1}
}

# native rows: the kit's least W and L, and no mirror
test params-native-good {a native row dict reads with the kit's least W and L} -body {
    set params [case_params good_native_even]
    list [dict get $params device] [dict get $params W] [dict get $params L]
} -result {native 420 900}

test params-native-length-just-under {a native L one grid step under 0.9 um is refused, naming the native device} -body {
    refusal {slabias::check c4 [with_case good_native_even L 0.895]}
} -result {slabias: cell c4: key L: 0.895 um is under the least 0.900 um of sky130_fd_pr__nfet_05v0_nvt}

test params-native-width-just-under {a native W one grid step under 0.42 um is refused, naming the native device} -body {
    refusal {slabias::check c4 [with_case good_native_even W 0.415]}
} -result {slabias: cell c4: key W: 0.415 um is under the least 0.420 um of sky130_fd_pr__nfet_05v0_nvt}

test params-native-least-length-nfet {an nfet row still takes L 0.5, which a native row refuses} -body {
    list [dict get [slabias::check c4 [with_case good_native_even device nfet L 0.5]] L] \
        [refusal {slabias::check c4 [with_case good_native_even L 0.5]}]
} -result {500 {slabias: cell c4: key L: 0.500 um is under the least 0.900 um of sky130_fd_pr__nfet_05v0_nvt}}

foreach name {good_pair good_ratio good_split} {
    test params-native-$name "a native device in the mirror of $name is refused" -body {
        set params [plain_case $name]
        dict set params device native
        dict set params L 1.0
        refusal {slabias::check c4 $params}
    } -match glob -result "slabias: cell c4: key device: * cannot hold native dummies off; only device_row draws the native device"
}

test params-row-one-finger {a device row of a single finger is taken} -body {
    dict get [slabias::check c3 [with_case good_row fingers 1]] fingers
} -result 1

test params-row-no-finger {a device row of no finger is refused} -body {
    refusal {slabias::check c3 [with_case good_row fingers 0]}
} -result {slabias: cell c3: key fingers: '0' is not a whole number of at least 1}

test params-row-repeated-key-file {a device row file that gives L twice is refused with the cell and key} -body {
    refusal {slabias::read_dict [file join $cases cells row_repeated_key.dict]}
} -result {slabias: cell row_repeated_key: key L is given twice}

test params-split-repeated-key-file {a split mirror file that gives m twice is refused with the cell and key} -body {
    refusal {slabias::read_dict [file join $cases cells split_repeated_key.dict]}
} -result {slabias: cell split_repeated_key: key m is given twice}

test params-split-odd-fingers {a split mirror of an odd count of input fingers is refused} -body {
    refusal {slabias::check c3 [with_case good_split fingers 3]}
} -result {slabias: cell c3: key fingers: the unit is a pair of fingers around one drain, so fingers must be even}

test params-split-uneven {three output units cannot sit half on each side of the input} -body {
    refusal {slabias::read_dict [file join $cases cells split_uneven.dict]}
} -result {slabias: cell split_uneven: key m: 3 output units cannot be split evenly on both sides of the input}

test params-split-uneven-fingers {three input units at m = 1 are refused as well} -body {
    refusal {slabias::check c3 [with_case good_split fingers 6 m 1]}
} -result {slabias: cell c3: key m: 3 output units cannot be split evenly on both sides of the input}

test params-split-even {one input unit at m = 2 and two input units at m = 1 are taken} -body {
    list [dict get [slabias::check c3 [with_case good_split fingers 2 m 2]] m] \
        [dict get [slabias::check c3 [with_case good_split fingers 4 m 1]] m]
} -result {2 1}

test params-split-matched {a split mirror without its matched set is refused} -body {
    refusal {slabias::check c3 [dict remove [plain_case good_split] matched]}
} -result {slabias: cell c3: missing key matched}

test params-split-matched-port {a split mirror's matched name must be a port} -body {
    refusal {slabias::check c3 [with_case good_split matched {din d}]}
} -result {slabias: cell c3: key matched: 'd' is not one of the ports}

# segments in series: device_row only, one finger
test params-series-default {a device row without series draws one segment} -body {
    list [dict get [case_params good_row] series] [dict get [case_params good_series] series]
} -result {1 3}

test params-series-one-with-fingers {series 1 takes any count of fingers} -body {
    dict get [slabias::check c5 [with_case good_row series 1]] fingers
} -result 3

test params-series-fingers {segments in series with a second finger are refused} -body {
    refusal {slabias::check c5 [with_case good_series fingers 2]}
} -result {slabias: cell c5: key series: segments in series are drawn as one finger, so fingers must be 1, not 2}

test params-series-none {series 0 is refused} -body {
    refusal {slabias::check c5 [with_case good_series series 0]}
} -result {slabias: cell c5: key series: '0' is not a whole number of at least 1}

test params-series-fraction {series 2.5 is refused} -body {
    refusal {slabias::check c5 [with_case good_series series 2.5]}
} -result {slabias: cell c5: key series: '2.5' is not a whole number of at least 1}

test params-series-word {a word in place of series is refused} -body {
    refusal {slabias::check c5 [with_case good_series series four]}
} -result {slabias: cell c5: key series: 'four' is not a whole number of at least 1}

test params-series-empty {an empty series is refused} -body {
    refusal {slabias::check c5 [with_case good_series series {}]}
} -result {slabias: cell c5: key series: '' is not a whole number of at least 1}

test params-series-repeated {series given twice is refused} -body {
    refusal {slabias::check c5 "[plain_case good_series] series 4"}
} -result {slabias: cell c5: key series is given twice}

foreach name {good_pair good_ratio good_split} {
    test params-series-$name "segments in series in the mirror of $name are refused" -body {
        refusal {slabias::check c5 [with_case $name series 2]}
    } -result {slabias: cell c5: unknown key series}
}

test params-series-takes {only device_row takes series} -body {
    lmap generator [dict keys $slabias::generators] {
        expr {[slabias::takes $generator series] ? $generator : [continue]}
    }
} -result device_row

cleanupTests
