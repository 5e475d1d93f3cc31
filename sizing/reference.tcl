namespace eval sizing {
    variable card_limit 0.05

    # starting design for relation (16)
    variable reference {
        form normal m1 {0.42 3} m2 {10 2} m3 {2 8} m4 {2 8}
        r1 {high_po 690 230e3} rw {generic_nd 1000 60e3}
        r1_min 50e3 rw_min 10e3
    }

    # built core cells, no start-up; R1 from b to vn
    variable built_reference tcrs
    variable built_cells {m1 _m1 m2 _m2_nvt mirror _m34 r1 {_r1_po _r1_ndhv} r3 _r3}
}

# {verdict text}
proc sizing::card_verdict {type fit} {
    variable card_limit
    set simulated [dict get $fit simulated]
    set card [dict get $fit card]
    set worst 0.0
    foreach key {k kk} {
        set worst [expr {max($worst, [disagreement [dict get $simulated $key] [dict get $card $key]])}]
    }
    set text [format "%-11s k_R %10.4g /K (card %10.4g), k_RR %10.4g /K2 (card %10.4g), off by %.1f %%" \
        $type [dict get $simulated k] [dict get $card k] [dict get $simulated kk] [dict get $card kk] \
        [expr {$worst * 100}]]
    if {$worst <= $card_limit} {
        return [list pass $text]
    }
    if {$type eq "xhigh_po"} {
        return [list defect "$text: kit and simulator defect, ngspice applies no temperature coefficient to its body"]
    }
    return [list fail $text]
}

# M4 din, M3 dout
proc sizing::built_design {folder name} {
    variable built_cells
    variable t0
    set cells {}
    set params {}
    dict for {role suffixes} $built_cells {
        foreach suffix $suffixes {
            set cell $name$suffix
            if {![file readable [file join $folder $cell.dict]]} {
                error "sizing: the reference as built needs the cell $cell, and $folder holds no $cell.dict"
            }
            dict lappend cells $role $cell
            dict set params $cell [slabias::cell_params $folder $cell]
        }
    }

    foreach {role generator devices label} {
        m1 device_row nfet M1 m2 device_row {nfet native} M2 mirror mirror_split pfet "M3 and M4"
        r1 resistor_array {} R1 r3 resistor_array {} R3
    } {
        foreach cell [dict get $cells $role] {
            set found [dict get $params $cell generator]
            if {$found ne $generator} {
                error "sizing: cell $cell is a $found, and $label must be a $generator"
            }
            if {[llength $devices] && [dict get $params $cell device] ni $devices} {
                error "sizing: cell $cell holds [dict get $params $cell device] devices, and $label must be\
                    [join $devices " or "]"
            }
        }
    }

    set design [dict create name $name cells $cells form normal]
    foreach role {m1 m2} {
        set cell [dict get $params [dict get $cells $role]]
        dict set design $role [list [expr {[dict get $cell W] / 1000.0}] [expr {[dict get $cell L] / 1000.0}] \
            [dict get $cell fingers]]
        dict set design ${role}_device [dict get $cell device]
    }
    set mirror [dict get $params [dict get $cells mirror]]
    set W [expr {[dict get $mirror W] / 1000.0}]
    set L [expr {[dict get $mirror L] / 1000.0}]
    dict set design m4 [list $W $L [dict get $mirror fingers]]
    dict set design m3 [list $W $L [expr {[dict get $mirror fingers] * [dict get $mirror m]}]]
    foreach {role chain} {r1 r1 r3 rw} {
        set parts {}
        set at_t0 0.0
        foreach cell [dict get $cells $role] {
            set cell_params [dict get $params $cell]
            lappend parts [dict create cell $cell type [dict get $cell_params type] W [dict get $cell_params W] \
                value [slabias::resistor_value $cell_params 27] segments [dict get $cell_params segments]]
            set at_t0 [expr {$at_t0 + [slabias::resistor_value $cell_params $t0]}]
        }
        dict set design ${chain}_parts $parts
        dict set design ${chain}_at_t0 $at_t0
    }
    return $design
}

# kOhm at 27 C, part by part
proc sizing::parts_text {design chain} {
    set texts {}
    foreach part [chain_parts $design $chain] {
        lappend texts [format "%s %.2f kOhm of %s in %d segments" [dict get $part cell] \
            [expr {[dict get $part value] / 1e3}] [dict get $part type] [dict get $part segments]]
    }
    return [join $texts ", then "]
}

proc sizing::size_text {size} {
    set text [join [lrange $size 0 1] /]
    if {[fingers $size] > 1} {
        return "[fingers $size] x $text"
    }
    return $text
}

proc sizing::reference {folder} {
    variable reference
    variable built_reference
    variable root
    set failed 0

    puts "resistor coefficients at 50 C, one segment over 0 to 100 C"
    set resistors [resistor_fits [file join $folder resistors] {xhigh_po high_po generic_nd generic_nd__hv}]
    dict for {type fit} $resistors {
        lassign [card_verdict $type $fit] verdict text
        puts "  $verdict: $text"
        if {$verdict eq "fail"} {
            incr failed
        }
    }

    set sized [first_order [file join $folder sizing first] $reference]
    puts "design sizing, first order after [dict get $sized steps] steps"
    incr failed [reference_design [file join $folder sizing] [dict get $sized design] [dict get $sized result]]

    # reference as built
    set name $built_reference
    set design [built_design [file join $root cells] $name]
    puts "design $name, as built from the cells [join [concat {*}[dict values [dict get $design cells]]] {, }]"
    puts [format "  M1 %s um %s, M2 %s um %s, M3 %s um, M4 %s um" \
        [size_text [dict get $design m1]] [dict get $design m1_device] [size_text [dict get $design m2]] \
        [dict get $design m2_device] [size_text [dict get $design m3]] [size_text [dict get $design m4]]]
    set op [lindex [simulate [file join $folder $name core] $design] 0]
    set result [relation16 [file join $folder $name fit] $design $op [dict get $op it]]
    dict set result op $op
    incr failed [reference_design [file join $folder $name] $design $result 1]

    puts "sizing reference: [expr {$failed ? "FAIL" : "pass"}]"
    return [expr {$failed > 0}]
}

# number of failures
proc sizing::reference_design {folder design result {built 0}} {
    variable t0
    variable slope_factors
    variable slope_extra
    variable slope_limit
    set failed 0

    set devices [dict get $result devices]
    set m1 [dict get $devices m1]
    puts [format "  M1 %s um: V_T %.4f V, k_VTn %.4g /K, k_mu_n %.4g /K, fitted over V_GS %s V at V_DS %s V" \
        [size_text [dict get $design m1]] [dict get $m1 vt] [dict get $m1 k_vt] [dict get $m1 k_mu] \
        [join [dict get $m1 window] { to }] [dict get $m1 vds]]
    foreach device {m3 m4} {
        set fit [dict get $devices $device]
        puts [format "  %s %s um: k_mu_p %.4g /K over V_SG %s V, EKV I_S %.4g A, k_IS %.4g /K" \
            [string toupper $device] [size_text [dict get $design $device]] [dict get $fit k_mu] \
            [join [dict get $fit window] { to }] [dict get $fit is value] [dict get $fit is k]]
    }
    puts "  [law_text [dict get $result law]]"
    set mirror [dict get $result mirror]
    puts [format "  m %.3f, sigma %.3f, k_m %.4g /K, c %.4f, k_mm %.4g /K2" [dict get $result m] [sigma $design] \
        [dict get $mirror k_m] [dict get $mirror c] [dict get $mirror k_mm]]
    set widlar [expr {[dict get $design form] eq "normal" ? "R3" : "R2"}]
    set chains [dict get $result chains]
    if {$built} {
        set op [dict get $result op]
        set relation [dict get $result r1]
        set built_at_t0 [dict get $design r1_at_t0]
        puts [format "  R1 %.2f kOhm as built at 27 C: %s" [expr {[chain_total $design r1] / 1e3}] \
            [parts_text $design r1]]
        puts [format "  %s %.2f kOhm as built at 27 C: %s" $widlar [expr {[chain_total $design rw] / 1e3}] \
            [parts_text $design rw]]
        puts [format "  R1 k_R %.4g /K, k_RR %.4g /K2, %s k_R %.4g /K, k_RR %.4g /K2, each from its parts' fits" \
            [dict get $chains r1 k] [dict get $chains r1 kk] $widlar [dict get $chains rw k] [dict get $chains rw kk]]
        puts [format "  R1 at %g C %.2f kOhm as built, relation (16) %.2f kOhm at I_t %.3f uA, %+.2f %% from the built" \
            $t0 [expr {$built_at_t0 / 1e3}] [expr {$relation / 1e3}] [expr {[dict get $op it] * 1e6}] \
            [expr {($relation / $built_at_t0 - 1) * 100}]]
        puts [format "  I_t of the core alone at 27 C %.4f uA" [expr {[dict get $op at27 it] * 1e6}]]
        curvature_lines $design $result
        set centre [format "(R1 as built, relation (16) gives %.1f kOhm, reported only)" [expr {$relation / 1e3}]]
    } else {
        lassign [dict get $design r1] r1_type - r1
        lassign [dict get $design rw] rw_type - rw
        puts [format "  R1 %.1f kOhm of %s, %s %.1f kOhm of %s" [expr {$r1 / 1e3}] $r1_type $widlar \
            [expr {$rw / 1e3}] $rw_type]
        set centre "(compensated point, reported only)"
    }

    set path [file join $folder core.spice]
    set handle [open $path w]
    puts $handle [core_netlist $design]
    close $handle
    puts "  netlist $path"

    puts "  slope dI_t/dT at 50 C, model against simulation, with the device nearest its triode edge at 27 C"
    set factors [lsort -real [concat 1.0 $slope_factors $slope_extra]]
    foreach row [slope_check [file join $folder slope] $design $factors] {
        set factor [dict get $row factor]
        set line [format "    R1 x %-4s I_t %6.3f uA  m %5.3f  %-6s %-8s model %8.3f nA/K  simulated %8.3f nA/K" $factor \
            [expr {[dict get $row it] * 1e6}] [dict get $row m] [dict get $row law kind] \
            [margin_text [dict get $row margin]] \
            [expr {[dict get $row predicted] * 1e9}] [expr {[dict get $row simulated] * 1e9}]]
        set apart [format "%.1f %% apart" [expr {[dict get $row disagreement] * 100}]]
        if {$factor == 1.0} {
            puts "$line  $centre"
        } elseif {$factor ni $slope_factors} {
            puts "$line  $apart, reported only"
        } elseif {[agrees [dict get $row predicted] [dict get $row simulated] $slope_limit]} {
            puts "$line  pass, $apart"
        } else {
            puts [format "%s  FAIL, %s, more than %.0f %%" $line $apart [expr {$slope_limit * 100}]]
            incr failed
        }
    }
    return $failed
}

# reported only, because the built R1 is not exactly that of relation (16)
proc sizing::curvature_lines {design result} {
    set op [dict get $result op]
    set m1 [dict get $result devices m1]
    set r1 [dict get $result chains r1]
    set mirror [dict get $result mirror]
    set m [dict get $result m]
    set residual [second_order_residual $m [dict get $m1 k_mu] [dict get $m1 kk_mu] [dict get $m1 k_vt] \
        [dict get $m1 kk_vt] [dict get $r1 k] [dict get $r1 kk] [dict get $mirror k_m] [dict get $mirror k_mm]]
    set predicted [k_it_curvature $m [dict get $m1 vt] [dict get $op vb] [dict get $mirror c] $residual]
    set simulated [sweep_curvature [dict get $op temps] [dict get $op its]]
    puts [format "  relation (17) residual %.4f ppm/K2, so k_ItIt %.4f ppm/K2, reported only" \
        [expr {$residual * 1e6}] [expr {$predicted * 1e6}]]
    puts [format "  simulated curvature %.4f ppm/K2, d2I_t/dT2 / I_t of one parabola over %g to %g C" \
        [expr {$simulated * 1e6}] [lindex [dict get $op temps] 0] [lindex [dict get $op temps] end]]
}
