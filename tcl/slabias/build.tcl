namespace eval slabias {
    variable paint_order {
        nwell mvndiff mvpdiff mvpsd mvnsd ndiff rdn mvrdn poly xhrpoly uhrpoly mvnfet mvnnfet mvpfet
        mvndc mvpdc mvpsc mvnsc ndc xpc pc locali mcon metal1 via1 metal2
    }

    # abutment placement in nm
    variable abutment_row 200000
    variable abutment_gap 5000
}

proc slabias::cell_params {folder name} {
    return [load_children $folder [read_dict [file join $folder $name.dict]]]
}

proc slabias::load_children {folder params} {
    if {[dict get $params generator] ne "abutment"} {
        return $params
    }
    set name [dict get $params name]
    set children {}
    foreach pair [dict get $params pairs] {
        foreach child $pair {
            if {[dict exists $children $child]} continue
            if {$child eq $name} {
                fail $name "key pairs: an abutment cannot hold itself"
            }
            set child_params [read_dict [file join $folder $child.dict]]
            if {[dict get $child_params generator] eq "abutment"} {
                fail $name "key pairs: $child is an abutment, not a primitive"
            }
            dict set children $child $child_params
        }
    }
    dict set params children $children
    return $params
}

proc slabias::generate {params} {
    set generator [dict get $params generator]
    if {$generator eq "abutment"} {
        return [abutment $params]
    }
    return [$generator $params]
}

# {port tap} of a primitive
proc slabias::body {params} {
    switch -- [family [dict get $params generator]] {
        mos {
            variable layers
            set type [dict get $layers [dict get $params device] ring]
            return [list [lindex [dict get $params ports] end] $type]
        }
        resistor {
            return [list [lindex [dict get $params ports] 2] p]
        }
        default {
            return [list [lindex [dict get $params ports] 0] [dict get $params type]]
        }
    }
}

# h mirrored, v flipped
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

proc slabias::abutment {params} {
    variable abutment_row
    variable abutment_gap
    set name [dict get $params name]
    if {![dict exists $params children]} {
        fail $name "the dicts of its children are not loaded"
    }
    set children {}
    dict for {child child_params} [dict get $params children] {
        dict set children $child [dict create params $child_params layout [generate $child_params]]
    }

    set layout [layout_new $name]
    set instances {}
    set x 0
    set y 0
    set row_height 0
    foreach pair [dict get $params pairs] {
        lassign $pair first other
        lassign [dict get $children $first layout abox] ax1 ay1 ax2 ay2
        lassign [dict get $children $other layout abox] bx1 by1 bx2 by2
        set aw [expr {$ax2 - $ax1}]
        set ah [expr {$ay2 - $ay1}]
        set bw [expr {$bx2 - $bx1}]
        set bh [expr {$by2 - $by1}]
        foreach {side orient} {right 0 right h above 0 above v} {
            if {$side eq "right"} {
                set width [expr {$aw + $bw}]
                set height [expr {max($ah, $bh)}]
            } else {
                set width [expr {max($aw, $bw)}]
                set height [expr {$ah + $bh}]
            }

            # rows wrap at a fixed width to keep the empty area that DRC sweeps small
            if {$x > 0 && $x + $width > $abutment_row} {
                set x 0
                incr y [expr {$row_height + $abutment_gap}]
                set row_height 0
            }
            lappend instances [list $first 0 $x $y]
            if {$side eq "right"} {
                lappend instances [list $other $orient [expr {$x + $aw}] $y]
            } else {
                lappend instances [list $other $orient $x [expr {$y + $ah}]]
            }
            set row_height [expr {max($row_height, $height)}]
            incr x [expr {$width + $abutment_gap}]
        }
    }

    # port labels and calls
    set ports {}
    set calls {}
    set index 0
    foreach instance $instances {
        lassign $instance child orient px py
        set child_params [dict get $children $child params]
        set child_layout [dict get $children $child layout]
        set abox [dict get $child_layout abox]
        lassign [body $child_params] body_port body_type
        incr index
        set nets {}
        foreach port [dict get $child_params ports] {
            if {$port eq $body_port && $body_type eq "p"} {
                set net vsub
            } else {
                set net x${index}_$port
            }
            lappend nets $net
            if {$net ni $ports} {
                lappend ports $net
            }
        }
        foreach item [dict get $child_layout labels] {
            lassign $item port layer x1 y1 x2 y2
            set net [lindex $nets [lsearch -exact [dict get $child_params ports] $port]]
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

# painting in Magic

proc slabias::internal {nm} {
    return [expr {$nm / 5}]
}

proc slabias::draw {layout} {
    variable paint_order
    set by_layer {}
    foreach shape [dict get $layout rects] {
        dict lappend by_layer [lindex $shape 0] [lrange $shape 1 end]
    }
    dict for {layer shapes} $by_layer {
        if {$layer ni $paint_order} {
            error "slabias: no paint order for layer $layer"
        }
    }
    foreach layer $paint_order {
        if {![dict exists $by_layer $layer]} continue
        foreach shape [dict get $by_layer $layer] {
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

# an abutment's .mag is written as text, because Magic rescales its grid on
# reading the children and then misplaces them
proc slabias::abutment_mag {layout stamps} {
    set lines [list magic "tech sky130A" "magscale 1 2" "timestamp 0"]
    set by_layer {}
    foreach shape [dict get $layout rects] {
        dict lappend by_layer [lindex $shape 0] [lrange $shape 1 end]
    }
    dict for {layer shapes} $by_layer {
        lappend lines "<< $layer >>"
        foreach shape $shapes {
            lappend lines "rect [join [lmap value $shape {internal $value}]]"
        }
    }

    set count {}
    foreach instance [dict get $layout instances] {
        lassign $instance child orient x y
        set child_layout [dict get $layout children $child layout]
        lassign [dict get $child_layout abox] ax1 ay1 ax2 ay2
        switch -- $orient {
            0 {set transform [list 1 0 [expr {$x - $ax1}] 0 1 [expr {$y - $ay1}]]}
            h {set transform [list -1 0 [expr {$x + $ax2}] 0 1 [expr {$y - $ay1}]]}
            v {set transform [list 1 0 [expr {$x - $ax1}] 0 -1 [expr {$y + $ay2}]]}
        }
        lassign $transform a b c d e f
        dict incr count $child
        lappend lines "use $child  ${child}_[expr {[dict get $count $child] - 1}]" \
            "timestamp [dict get $stamps $child]" \
            "transform $a $b [internal $c] $d $e [internal $f]" \
            "box [join [lmap value [bbox $child_layout] {internal $value}]]"
    }

    lappend lines "<< labels >>"
    set ports [dict get $layout ports]
    foreach item [dict get $layout labels] {
        lassign $item name layer x1 y1 x2 y2
        lappend lines "flabel $layer s [internal $x1] [internal $y1] [internal $x2] [internal $y2] 0 FreeSans 100 0 0 0 $name" \
            "port [expr {[lsearch -exact $ports $name] + 1}] nsew"
    }
    lappend lines "<< end >>"
    return [join $lines \n]
}

proc slabias::mag_timestamp {path} {
    set text [read_text $path "built cell"]
    if {![regexp {\ntimestamp (\d+)\n} $text -> stamp]} {
        error "slabias: no timestamp in $path"
    }
    return $stamp
}

proc slabias::write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# build in a scratch folder
proc slabias::build_cell {name cells build {path ""}} {
    if {$path eq ""} {
        set params [cell_params $cells $name]
    } else {
        set params [load_children $cells [read_dict $path]]
        if {[dict get $params name] ne $name} {
            error "slabias: dict file $path is not of cell $name"
        }
    }
    set layout [generate $params]
    set netlist [cell_netlist $params $layout]

    set scratch [file join $build tmp $name]
    file delete -force $scratch
    file mkdir $scratch [file join $build mag] [file join $build spice] [file join $build xschem]
    set status [catch {
        if {[dict get $params generator] eq "abutment"} {
            set stamps {}
            foreach child [dict keys [dict get $layout children]] {
                dict set stamps $child [mag_timestamp [file join $build mag $child.mag]]
            }
            write_file [file join $scratch $name.mag] [abutment_mag $layout $stamps]
        } else {
            # draw under a scratch name, so that an older copy of the cell on
            # the search path is not loaded and drawn over
            magic::load ${name}__new -silent
            draw $layout
            magic::select clear
            magic::cellname rename ${name}__new $name
            magic::save [file join $scratch $name]
            add_scale [file join $scratch $name.mag]
        }
        write_file [file join $scratch $name.spice] $netlist
        if {[dict get $params generator] ne "abutment"} {
            write_file [file join $scratch $name.sym] [symbol $params]
        }
    } message options]
    if {$status} {
        file delete -force $scratch
        return -options $options $message
    }
    file rename -force [file join $scratch $name.mag] [file join $build mag $name.mag]
    file rename -force [file join $scratch $name.spice] [file join $build spice $name.spice]
    if {[file exists [file join $scratch $name.sym]]} {
        file rename -force [file join $scratch $name.sym] [file join $build xschem $name.sym]
    }
    file delete -force $scratch
}

# Magic leaves the scale line out of a new cell, and a reader then takes the
# 5 nm internal units for 10 nm lambda and doubles every size
proc slabias::add_scale {path} {
    set text [read_text $path "written cell"]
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
