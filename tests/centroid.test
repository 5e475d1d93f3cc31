source [file join [file dirname [info script]] common.tcl]

source [file join $cases centroid cases.tcl]
set case_dir [file join $root build test centroid_cases]
file delete -force $case_dir
centroid_cases::write_all $case_dir

proc centroid_case {name matched {size {}}} {
    set ext [slabias::read_ext [file join $::case_dir $name.ext]]
    slabias::centroid_check $ext $matched $size
}

proc text_of {name matched} {
    slabias::centroid_text [centroid_case $name $matched]
}

# gate centres in 5 nm units: a at 50 and 250, b at 150, y at 40, so both
# groups sit at (750, 200) nm
test centroid-hand {the centroid of a small written cell equals the hand calculation} -body {
    text_of hand {a b}
} -result {a 2 fingers at (0.7500, 0.2000) um, b 1 fingers at (0.7500, 0.2000) um, offset 0.0 nm}

test centroid-dummy {a device on neither matched net is left out of every group} -body {
    dict get [centroid_case hand {a b}] groups
} -result {a {2 750.0 200.0} b {1 750.0 200.0}}

test centroid-limit {a group one grid step (5 nm) off passes} -body {
    set result [centroid_case limit_pass {a b}]
    list [dict get $result verdict] [dict get $result offset]
} -result {pass 5.0}

test centroid-past-limit {a group 5 nm plus one grid step off fails} -body {
    text_of limit_fail {a b}
} -result {centroids 10.0 nm apart, more than 5 nm, a 2 fingers at (0.7500, 0.2000) um, b 1 fingers at (0.7600, 0.2000) um, offset 10.0 nm}

test centroid-past-limit-y {an offset across the row counts as much as one along it} -body {
    set result [centroid_case limit_fail_y {a b}]
    list [dict get $result verdict] [dict get $result offset]
} -result {fail 10.0}

test centroid-worst-order {the greatest of unequal offsets is found in every order of the groups} -body {
    set offsets {}
    foreach matched {{a b c} {c b a} {b c a} {c a b}} {
        lappend offsets [dict get [centroid_case three $matched] offset]
    }
    set offsets
} -result {10.0 10.0 10.0 10.0}

test centroid-worst-records {the greatest offset is found with the device records reversed} -body {
    dict get [centroid_case three_reversed {c b a}] offset
} -result 10.0

test centroid-no-devices {an extraction without devices fails} -body {
    dict get [centroid_case no_devices {a b}] reason
} -result {the extraction holds no device}

test centroid-empty-group {a matched net without devices fails} -body {
    dict get [centroid_case empty_group {a b}] reason
} -result {no device on matched net b}

test centroid-joined {a device on two matched nets fails} -body {
    dict get [centroid_case joined {a b}] reason
} -result {device at (1.000, 0.000) um joins a and b}

test centroid-size {a finger of another width than the dict's fails} -body {
    dict get [centroid_case wrong_size {a b} {400 500}] reason
} -result {device at (0.500, 0.000) um is 0.420/0.500 um, not 0.400/0.500 um}

test centroid-garbled {a device record with a garbled coordinate fails} -body {
    refusal {centroid_case garbled_coords {a b}}
} -match glob -result {slabias: unparsed device record *}

test centroid-short {a device record without its other terminals fails} -body {
    refusal {centroid_case short_record {a b}}
} -match glob -result {slabias: unparsed device record *}

test centroid-no-length {a device record without l fails} -body {
    refusal {centroid_case no_length {a b}}
} -match glob -result {slabias: device record without l: *}

test centroid-scale {an extraction on another grid fails} -body {
    refusal {centroid_case wrong_scale {a b}}
} -result {slabias: extraction scale '1000 1 1000000' is not the 5 nm grid (distance scale 500000)}

test centroid-missing {a missing extraction fails} -body {
    refusal {centroid_case absent {a b}}
} -match glob -result {slabias: no extraction *}

# matched cells, extracted by Magic
set matched_cells {}
foreach path [lsort [glob -directory [file join $root cells] *.dict]] {
    set params [slabias::read_dict $path]
    if {[dict exists $params matched]} {
        lappend matched_cells [dict get $params name]
    }
}
set extdir [file join $root build test centroid]
file delete -force $extdir
set env(SLABIAS_CELLS) $matched_cells
set env(SLABIAS_MAG) [file join $root build mag]
set env(SLABIAS_EXT) $extdir
set extracted [expr {![catch {exec magic -dnull -noconsole -rcfile \
    [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
    [file join $root checks cell_views.tcl] 2>@1} extract_log]}]
set script [file join $root checks centroid.tcl]

test centroid-cells-found {the four mirror cells and the reference's split mirror name matched devices} -body {
    lsort $matched_cells
} -result {nmos_pair nmos_ratio4 pmos_pair pmos_ratio4 tcrs_m34}

foreach cell $matched_cells {
    test centroid-cell-$cell "the matched devices of $cell share one centroid" -body {
        if {!$extracted} {
            error "extraction failed: $extract_log"
        }
        set status [catch {exec tclsh $script $extdir $cell} output]
        list $status [string match "centroid $cell: pass, *offset 0.0 nm" $output]
    } -result {0 1}
}

# 24 real gates and a dummy each end at a pitch of L + 0.32 um from
# x = 0.32 um have a mean gate index of 12.5, so x = 0.32 + 12.5 * 12.32 + 6 um
# and y = W / 2
test centroid-cell-row {the nmos pair's centroid is the middle of its row} -body {
    exec tclsh $script $extdir nmos_pair
} -match glob -result {centroid nmos_pair: pass, d1 12 fingers at (160.3200, 0.5000) um, d2 12 fingers at (160.3200, 0.5000) um, *}

# M4 is gates 6 and 7 of 14 at a pitch of 4.32 um from x = 0.32 um, and M3
# gates 1 to 4 and 9 to 12, so both sit at x = 0.32 + 6.5 * 4.32 + 2 um and
# y = 8 um, with the off fingers between them on neither drain
test centroid-cell-split {the split mirror's centroid is the middle of its row, its off fingers left out} -body {
    exec tclsh $script $extdir tcrs_m34
} -result {centroid tcrs_m34: pass, din 4 fingers at (52.0000, 8.0000) um, dout 16 fingers at (52.0000, 8.0000) um, offset 0.0 nm}

test centroid-script-fails {the script exits 1 on a cell without matched devices} -body {
    set status [catch {exec tclsh $script $extdir ring_p_small} output]
    list $status [lindex [split $output \n] 0]
} -result {1 {centroid ring_p_small: FAIL, slabias: cell ring_p_small names no matched devices}}

test centroid-script-missing {the script exits 1 when the extraction is missing} -body {
    set status [catch {exec tclsh $script [file join $root build test absent] nmos_pair} output]
    list $status [string match "*FAIL, slabias: no extraction*" $output]
} -result {1 1}

test centroid-script-usage {the script exits 2 without cells} -body {
    catch {exec tclsh $script $extdir} output options
    lindex [dict get $options -errorcode] 2
} -result 2

cleanupTests
