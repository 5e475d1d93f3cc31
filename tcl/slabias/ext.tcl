namespace eval slabias {
    # keywords skipped
    variable ext_ignored {
        timestamp version tech style resistclasses parameters attr cap
        subcap resist distance killnode merge abstract
    }
}

proc slabias::read_ext {path} {
    return [parse_ext [read_text $path extraction] $path]
}

# devices kept as whole lines
proc slabias::parse_ext {text where} {
    variable ext_ignored
    set ext [dict create ports {} nodes {} substrate {} equivs {} devices {} uses {} scale {}]
    set seen {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} count] || $count == 0} {
            error "slabias: $where line $number: unparsed '$line'"
        }
        set key [lindex $line 0]
        dict set seen $key 1
        switch -- $key {
            port {
                if {$count < 7} {
                    error "slabias: $where line $number: unparsed '$line'"
                }
                dict lappend ext ports [lindex $line 1]
            }
            node {
                if {$count < 6} {
                    error "slabias: $where line $number: unparsed '$line'"
                }
                dict lappend ext nodes [lindex $line 1]
            }
            substrate {
                dict set ext substrate [lindex $line 1]
            }
            equiv {
                if {$count != 3} {
                    error "slabias: $where line $number: unparsed '$line'"
                }
                dict lappend ext equivs [lrange $line 1 2]
            }
            device - fet {
                dict lappend ext devices $line
            }
            use {
                dict lappend ext uses [lindex $line 1]
            }
            scale {
                dict set ext scale [lrange $line 1 end]
            }
            default {
                if {$key ni $ext_ignored} {
                    error "slabias: $where line $number: unparsed '$line'"
                }
            }
        }
    }
    foreach key {tech scale} {
        if {![dict exists $seen $key]} {
            error "slabias: $where has no $key line; not an extraction"
        }
    }
    return $ext
}

# the substrate counts only when labelled, because Magic's VSUBS joins nothing
proc slabias::ext_nets {ext} {
    set nets {}
    foreach node [dict get $ext nodes] {
        dict set nets $node $node
    }
    set substrate [dict get $ext substrate]
    if {$substrate ne "" && $substrate ne "VSUBS"} {
        dict set nets $substrate $substrate
    }
    foreach pair [dict get $ext equivs] {
        lassign $pair a b
        if {![dict exists $nets $a] || ![dict exists $nets $b]} {
            error "slabias: equiv of unknown nets $a and $b"
        }
        set keep [dict get $nets $a]
        set drop [dict get $nets $b]
        dict for {name net} $nets {
            if {$net eq $drop} {
                dict set nets $name $keep
            }
        }
    }
    return [lsort -unique [dict values $nets]]
}

# {pass net} or {fail reason}
proc slabias::one_net {ext port} {
    set devices [llength [dict get $ext devices]]
    if {$devices > 0} {
        return [list fail "holds $devices devices"]
    }
    if {[llength [dict get $ext uses]] > 0} {
        return [list fail "holds subcells [dict get $ext uses]"]
    }
    set ports [lsort -unique [dict get $ext ports]]
    if {$ports ne [list $port]} {
        return [list fail "ports are {$ports}, not {$port}"]
    }
    set nets [ext_nets $ext]
    if {[llength $nets] != 1} {
        return [list fail "[llength $nets] nets {$nets}, not one"]
    }
    if {[lindex $nets 0] ne $port} {
        return [list fail "the net is [lindex $nets 0], not $port"]
    }
    return [list pass $port]
}

# judge gives {verdict text}
proc slabias::check_extractions {check dicts folder cells judge} {
    set failed 0
    foreach cell $cells {
        set status [catch {
            {*}$judge [cell_params $dicts $cell] [file join $folder $cell.ext]
        } result]
        if {$status} {
            set result [list fail $result]
        }
        lassign $result verdict text
        if {$verdict eq "pass"} {
            puts "$check $cell: pass, $text"
        } else {
            puts "$check $cell: FAIL, $text"
            incr failed
        }
    }
    return $failed
}
