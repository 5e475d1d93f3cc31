namespace eval slabias {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    variable paint_order {
        nwell mvndiff mvpdiff mvpsd mvnsd poly mvnfet mvpfet
        mvndc mvpdc mvpsc mvnsc pc locali mcon metal1 via1 metal2
    }
}

proc slabias::cell_params {name} {
    variable root
    return [read_dict [file join $root cells $name.dict]]
}

proc slabias::generate {params} {
    set generator [dict get $params generator]
    if {$generator eq "abutment"} {
        return [abutment $params]
    }
    return [$generator $params]
}

# body port of a primitive and the tap kind under it
proc slabias::body {params} {
    switch -- [dict get $params generator] {
        mirror_pair - mirror_ratio {
            set type [expr {[dict get $params device] eq "nfet" ? "p" : "n"}]
            return [list [lindex [dict get $params ports] 4] $type]
        }
        default {
            return [list [lindex [dict get $params ports] 0] [dict get $params type]]
        }
    }
}

# place a box of a child in the parent: drawn, mirrored left to right (h) or
# upside down (v), with the child's abutment box corner at (x, y)
proc slabias::place {box abox orient x y} {
    lassign $abox ax1 ay1 ax2 ay2
    lassign $box x1 y1 x2 y2
    switch -- $orient {
        0 {set xs [list [expr {$x1 - $ax1}] [expr {$x2 - $ax1}]]
           set ys [list [expr {$y1 - $ay1}] [expr {$y2 - $ay1}]]}
        h {set xs [list [expr {$ax2 - $x2}] [expr {$ax2 - $x1}]]
           set ys [list [expr {$y1 - $ay1}] [expr {$y2 - $ay1}]]}
        v {set xs [list [expr {$x1 - $ax1}] [expr {$x2 - $ax1}]]
           set ys [list [expr {$ay2 - $y2}] [expr {$ay2 - $y1}]]}
    }
    return [list [expr {$x + [lindex $xs 0]}] [expr {$y + [lindex $ys 0]}] \
        [expr {$x + [lindex $xs 1]}] [expr {$y + [lindex $ys 1]}]]
}

# the first cell against every other, each to its right and above it, drawn
# and mirrored; each pair is an island of its own
proc slabias::abutment {params} {
    set name [dict get $params name]
    set children {}
    foreach child [dict get $params cells] {
        if {$child eq $name} {
            fail $name "key cells: an abutment cannot hold itself"
        }
        set childParams [cell_params $child]
        if {[dict get $childParams generator] eq "abutment"} {
            fail $name "key cells: $child is an abutment, not a primitive"
        }
        dict set children $child [dict create params $childParams layout [generate $childParams]]
    }
    set first [lindex [dict get $params cells] 0]
    lassign [dict get $children $first layout abox] ax1 ay1 ax2 ay2
    set aw [expr {$ax2 - $ax1}]
    set ah [expr {$ay2 - $ay1}]

    set layout [layout_new $name]
    set instances {}
    set x 0
    foreach other [lrange [dict get $params cells] 1 end] {
        lassign [dict get $children $other layout abox] bx1 by1 bx2 by2
        set bw [expr {$bx2 - $bx1}]
        set bh [expr {$by2 - $by1}]
        foreach {side orient} {right 0 right h above 0 above v} {
            set island [llength $instances]
            lappend instances [list $first 0 $x 0]
            if {$side eq "right"} {
                lappend instances [list $other $orient [expr {$x + $aw}] 0]
                set width [expr {$aw + $bw}]
            } else {
                lappend instances [list $other $orient $x $ah]
                set width [expr {max($aw, $bw)}]
            }
            incr x [expr {$width + 5000}]
        }
    }

    # every port gets a label in the top cell; substrate taps are one net
    set ports {}
    set calls {}
    set index 0
    foreach instance $instances {
        lassign $instance child orient px py
        set childParams [dict get $children $child params]
        set childLayout [dict get $children $child layout]
        set abox [dict get $childLayout abox]
        lassign [body $childParams] bodyPort bodyType
        incr index
        set nets {}
        foreach port [dict get $childParams ports] {
            if {$port eq $bodyPort && $bodyType eq "p"} {
                set net vsub
            } else {
                set net x${index}_$port
            }
            lappend nets $net
            if {$net ni $ports} {
                lappend ports $net
            }
        }
        foreach item [dict get $childLayout labels] {
            lassign $item port layer x1 y1 x2 y2
            set net [lindex $nets [lsearch -exact [dict get $childParams ports] $port]]
            set box [place [list $x1 $y1 $x2 $y2] $abox $orient $px $py]
            rect layout $layer {*}$box
            label layout $net $layer {*}$box
        }
        lappend calls [list X$index $nets $child]
    }
    dict set layout instances $instances
    dict set layout ports $ports
    dict set layout calls $calls
    dict set layout children $children
    return $layout
}

proc slabias::abutment_netlist {params layout} {
    set name [dict get $params name]
    set lines {}
    dict for {child entry} [dict get $layout children] {
        lappend lines [netlist [dict get $entry params]] ""
    }
    lappend lines "* generated by slabias from cells/$name.dict" \
        ".subckt $name [dict get $layout ports]"
    foreach call [dict get $layout calls] {
        lassign $call instance nets child
        lappend lines "$instance $nets $child"
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

proc slabias::cell_netlist {params layout} {
    if {[dict get $params generator] eq "abutment"} {
        return [abutment_netlist $params $layout]
    }
    return [netlist $params]
}

# Magic side: paint a layout into a new cell

proc slabias::internal {nm} {
    return [expr {$nm / 5}]
}

proc slabias::draw {layout} {
    variable paint_order
    set byLayer {}
    foreach shape [dict get $layout rects] {
        dict lappend byLayer [lindex $shape 0] [lrange $shape 1 end]
    }
    dict for {layer shapes} $byLayer {
        if {$layer ni $paint_order} {
            error "slabias: no paint order for layer $layer"
        }
    }
    if {[dict exists $layout instances]} {
        foreach instance [dict get $layout instances] {
            lassign $instance child orient x y
            magic::box values [internal $x] [internal $y] [internal $x] [internal $y]
            if {$orient eq "0"} {
                magic::getcell $child
            } else {
                magic::getcell $child $orient
            }
        }
    }
    foreach layer $paint_order {
        if {![dict exists $byLayer $layer]} continue
        foreach shape [dict get $byLayer $layer] {
            magic::box values {*}[lmap value $shape {internal $value}]
            magic::paint $layer
        }
    }
    set ports [dict get $layout ports]
    foreach item [dict get $layout labels] {
        lassign $item name layer x1 y1 x2 y2
        magic::box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
        magic::label $name c $layer
        magic::port make [expr {[lsearch -exact $ports $name] + 1}]
    }
    if {[llength [dict get $layout abox]]} {
        magic::property FIXED_BBOX [lmap value [dict get $layout abox] {internal $value}]
    }
}

# build one cell into build/mag and build/spice; nothing is left behind when
# any step fails
proc slabias::build_cell {name build} {
    set params [cell_params $name]
    set layout [generate $params]
    set netlist [cell_netlist $params $layout]

    set scratch [file join $build tmp $name]
    file delete -force $scratch
    file mkdir $scratch [file join $build mag] [file join $build spice]
    set status [catch {
        # draw under a scratch name, so that an older copy of the cell on the
        # search path is never loaded and drawn over
        magic::path search +[file join $build mag]
        magic::load ${name}__new -silent
        draw $layout
        magic::select clear
        magic::cellname rename ${name}__new $name
        magic::save [file join $scratch $name]
        add_scale [file join $scratch $name.mag]
        set handle [open [file join $scratch $name.spice] w]
        puts $handle $netlist
        close $handle
    } message options]
    if {$status} {
        file delete -force $scratch
        return -options $options $message
    }
    file rename -force [file join $scratch $name.mag] [file join $build mag $name.mag]
    file rename -force [file join $scratch $name.spice] [file join $build spice $name.spice]
    file delete -force $scratch
}

# Magic leaves the scale line out of a new cell, and a reader then takes the
# 5 nm internal units for 10 nm lambda and doubles every size
proc slabias::add_scale {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[string first "\nmagscale 1 2\n" $text] >= 0} {
        return
    }
    if {![regsub {\ntech sky130A\n} $text "\ntech sky130A\nmagscale 1 2\n" text]} {
        error "slabias: no tech line in $path"
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
