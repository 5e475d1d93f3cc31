namespace eval slabias {
    variable grid 5

    # family, ports and key kinds
    variable generators {
        mirror_pair {
            family mos ports 5
            keys {
                generator word device device W length L length fingers count
                dummies count ring tapwidth ports ports matched matched
            }
        }
        mirror_ratio {
            family mos ports 5
            keys {
                generator word device device W length L length fingers count
                m count dummies count ring tapwidth ports ports matched matched
            }
        }
        device_row {
            family mos ports 4
            keys {
                generator word device device W length L length fingers count
                dummies count ring tapwidth ports ports series count
            }
            defaults {series 1}
        }
        mirror_split {
            family mos ports 6
            keys {
                generator word device device W length L length fingers count
                m count dummies count ring tapwidth ports ports matched matched
            }
        }
        guard_ring {
            family ring ports 1
            keys {
                generator word type tap width length height length ring tapwidth ports ports
            }
        }
        tap_strip {
            family tap ports 1
            keys {
                generator word type tap length length ring tapwidth ports ports
            }
        }
        resistor_array {
            family resistor ports 3
            keys {
                generator word type resistor W length squares number segments count
                ring tapwidth ports ports
            }
        }
        abutment {
            family abutment ports 0
            keys {
                generator word pairs pairs
            }
        }
    }
}

proc slabias::family {generator} {
    variable generators
    if {![dict exists $generators $generator]} {
        error "slabias: unknown generator '$generator'"
    }
    return [dict get $generators $generator family]
}

proc slabias::takes {generator key} {
    variable generators
    return [expr {[dict exists $generators $generator] && [dict exists [dict get $generators $generator keys] $key]}]
}

# first key given twice in a key-value list, or empty
proc slabias::repeated_key {pairs} {
    set seen {}
    foreach {key value} $pairs {
        if {[dict exists $seen $key]} {
            return $key
        }
        dict set seen $key 1
    }
    return {}
}

proc slabias::fail {cell message} {
    return -code error -errorcode {SLABIAS PARAM} "slabias: cell $cell: $message"
}

# fault text, or empty
proc slabias::file_fault {path what} {
    if {[file isdirectory $path]} {
        return "$what $path is a folder, not a file"
    }
    if {[file exists $path] && ![file isfile $path]} {
        return "$what $path is not a regular file"
    }
    if {![file readable $path]} {
        return "no $what $path"
    }
    return ""
}

proc slabias::read_text {path what} {
    set fault [file_fault $path $what]
    if {$fault ne ""} {
        error "slabias: $fault"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# a block between the only start line and the only end line of a page,
# which is written whole or left as it was
proc slabias::write_between {who what page start end block} {
    set lines [split [read_text $page $what] \n]
    set trimmed [lmap line $lines {string trimright $line}]
    set starts [lsearch -all -exact $trimmed $start]
    set ends [lsearch -all -exact $trimmed $end]
    if {[llength $starts] != 1 || [llength $ends] != 1} {
        error "$who: $page must hold the line '$start' once and the line '$end' once, to mark where the table goes"
    }
    if {[lindex $ends 0] < [lindex $starts 0]} {
        error "$who: in $page the line '$end' comes before '$start'"
    }
    set text [join [concat [lrange $lines 0 [lindex $starts 0]] [list "" $block ""] \
        [lrange $lines [lindex $ends 0] end]] \n]
    set handle [open $page.new w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $page.new $page
}

proc slabias::read_dict {path} {
    set cell [file rootname [file tail $path]]
    set fault [file_fault $path "parameter file"]
    if {$fault ne ""} {
        fail $cell $fault
    }
    set text [read_text $path "parameter file"]

    # drop comment lines
    set body {}
    foreach line [split $text \n] {
        if {[string match {#*} [string trimleft $line]]} continue
        append body $line \n
    }
    if {[catch {dict size $body}]} {
        fail $cell "garbled parameter dict in $path"
    }
    return [check $cell $body]
}

# lengths returned in nm
proc slabias::check {cell params} {
    variable generators
    variable grid

    if {[catch {dict size $params}]} {
        fail $cell "garbled parameter dict"
    }

    # a dict keeps the last of a repeated key, which would hide the first
    set repeated [repeated_key $params]
    if {$repeated ne ""} {
        fail $cell "key $repeated is given twice"
    }
    if {![dict exists $params generator]} {
        fail $cell "missing key generator"
    }
    set generator [dict get $params generator]
    if {![dict exists $generators $generator]} {
        fail $cell "key generator: unknown generator '$generator'"
    }
    set keys [dict get $generators $generator keys]

    dict for {key value} $params {
        if {![dict exists $keys $key]} {
            fail $cell "unknown key $key"
        }
    }
    set defaults {}
    if {[dict exists $generators $generator defaults]} {
        set defaults [dict get $generators $generator defaults]
    }
    dict for {key kind} $keys {
        if {![dict exists $params $key] && ![dict exists $defaults $key]} {
            fail $cell "missing key $key"
        }
    }

    set result [dict create name $cell]
    dict for {key kind} $keys {
        if {[dict exists $params $key]} {
            set value [dict get $params $key]
        } else {
            set value [dict get $defaults $key]
        }
        switch -- $kind {
            word {
                set checked $value
            }
            device {
                variable models
                if {![dict exists $models $value]} {
                    fail $cell "key $key: '$value' is not one of [join [dict keys $models] {, }]"
                }
                set checked $value
            }
            resistor {
                variable resistor_types
                if {![dict exists $resistor_types $value]} {
                    fail $cell "key $key: '$value' is not one of [join [dict keys $resistor_types] {, }]"
                }
                set checked $value
            }
            number {
                if {![string is double -strict $value] || $value <= 0} {
                    fail $cell "key $key: '$value' is not a positive number"
                }
                set checked $value
            }
            tap {
                if {$value ni {p n}} {
                    fail $cell "key $key: '$value' is not p or n"
                }
                set checked $value
            }
            count {
                if {![string is integer -strict $value] || $value < 1} {
                    fail $cell "key $key: '$value' is not a whole number of at least 1"
                }
                set checked [expr {int($value)}]
            }
            length - tapwidth {
                if {![string is double -strict $value] || $value <= 0} {
                    fail $cell "key $key: '$value' is not a positive length in um"
                }
                set nm [expr {round($value * 1000.0)}]
                if {abs($value * 1000.0 - $nm) > 1e-6 || $nm % $grid != 0} {
                    fail $cell "key $key: $value um is off the 5 nm grid"
                }
                set checked $nm
            }
            ports {
                if {[catch {llength $value} count]} {
                    fail $cell "key $key: garbled port list"
                }
                set wanted [dict get $generators $generator ports]
                if {$count != $wanted} {
                    fail $cell "key $key: $generator takes $wanted port names, not $count"
                }
                foreach port $value {
                    if {![regexp {^[a-z][a-z0-9_]*$} $port]} {
                        fail $cell "key $key: '$port' is not a port name"
                    }
                }
                if {[llength [lsort -unique $value]] != $count} {
                    fail $cell "key $key: port names repeat"
                }
                set checked $value
            }
            matched {
                if {[catch {llength $value} count] || $count < 2} {
                    fail $cell "key $key: a matched set names at least two drain ports"
                }
                if {[llength [lsort -unique $value]] != $count} {
                    fail $cell "key $key: matched names repeat"
                }
                set checked $value
            }
            pairs {
                if {[catch {llength $value} count] || $count < 1} {
                    fail $cell "key $key: an abutment takes a list of cell pairs"
                }
                foreach pair $value {
                    if {[catch {llength $pair} size] || $size != 2} {
                        fail $cell "key $key: '$pair' is not a pair of cells"
                    }
                }
                set checked $value
            }
        }
        dict set result $key $checked
    }
    return [check_limits $cell $result]
}

proc slabias::check_limits {cell params} {
    set generator [dict get $params generator]
    if {[takes $generator device] && [dict get $params device] eq "native"} {
        check_native $cell $params
    }
    set limits {L 500 ring 290 length 1000 width 1000 height 1000}
    if {[family $generator] eq "mos"} {
        dict set limits W 420
    }
    dict for {key least} $limits {
        if {[dict exists $params $key] && [dict get $params $key] < $least} {
            fail $cell "key $key: [um [dict get $params $key]] um is under the least [um $least] um"
        }
    }

    if {[dict exists $params matched]} {
        foreach name [dict get $params matched] {
            if {$name ni [dict get $params ports]} {
                fail $cell "key matched: '$name' is not one of the ports"
            }
        }
    }

    if {[family $generator] eq "resistor"} {
        check_resistor $cell $params
    }
    if {[takes $generator series] && [dict get $params series] > 1 && [dict get $params fingers] != 1} {
        fail $cell "key series: segments in series are drawn as one finger, so fingers must be 1, not [dict get $params fingers]"
    }
    if {$generator eq "mirror_pair" && [dict get $params fingers] % 4 != 0} {
        fail $cell "key fingers: a common-centroid row needs a multiple of 4 fingers for each device"
    }
    if {[takes $generator m]} {
        if {[dict get $params fingers] % 2 != 0} {
            fail $cell "key fingers: the unit is a pair of fingers around one drain, so fingers must be even"
        }
        set units [expr {[dict get $params fingers] / 2}]
        if {$units % 2 == 1 && [dict get $params m] % 2 == 1} {
            if {$generator eq "mirror_ratio"} {
                fail $cell "key m: an odd number of input units needs an even m to share a centroid"
            }
            fail $cell "key m: [expr {$units * [dict get $params m]}] output units cannot be split evenly on both sides of the input"
        }
    }
    return $params
}

# a native finger conducts at V_GS = 0, and only device_row holds its
# dummies off by the body
proc slabias::check_native {cell params} {
    variable models
    set generator [dict get $params generator]
    if {$generator ne "device_row"} {
        fail $cell "key device: $generator cannot hold native dummies off; only device_row draws the native device"
    }
    foreach {key least} {W 420 L 900} {
        if {[dict get $params $key] < $least} {
            fail $cell "key $key: [um [dict get $params $key]] um is under the least [um $least] um of [dict get $models native]"
        }
    }
}

proc slabias::check_resistor {cell params} {
    variable resistor_types
    variable resistor_least_length
    variable grid
    set type [dict get $params type]
    set W [dict get $params W]
    set widths [dict get $resistor_types $type widths]
    if {[llength $widths] && $W ni $widths} {
        fail $cell "key W: $type comes in widths of [join [lmap width $widths {um $width}] {, }] um, not [um $W] um"
    }
    if {![llength $widths] && $W < 420} {
        fail $cell "key W: [um $W] um is under the least 0.420 um of $type"
    }
    set length [expr {[dict get $params squares] * $W}]
    if {abs($length - round($length)) > 1e-6 || round($length) % $grid != 0} {
        fail $cell "key squares: [dict get $params squares] squares of [um $W] um give a length off the 5 nm grid"
    }
    set least [dict get $resistor_least_length $type]
    if {round($length) < $least} {
        fail $cell "key squares: a segment of [um [expr {round($length)}]] um is under the least [um $least] um of $type"
    }
}

proc slabias::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}
