set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $root sizing sizing.tcl]

namespace eval attempt {
    variable keys {about short place cells solve}
    variable target_it 10e-6
    variable slope_temp 50.0
}

proc attempt::read_attempt {path} {
    variable keys
    set body {}
    foreach line [split [slabias::read_text $path "attempt file"] \n] {
        if {[string match {#*} [string trimleft $line]]} continue
        append body $line \n
    }
    if {[catch {dict size $body}]} {
        error "attempt: garbled attempt file $path"
    }
    set repeated [slabias::repeated_key $body]
    if {$repeated ne ""} {
        error "attempt: $path gives the key $repeated twice"
    }
    dict for {key value} $body {
        if {$key ni $keys} {
            error "attempt: $path has the unknown key $key"
        }
    }
    if {![dict exists $body about]} {
        error "attempt: $path has no key about"
    }
    set attempt [dict merge {short {} place {} cells {} solve {}} $body]
    if {[catch {dict size [dict get $attempt place]}]} {
        error "attempt: $path: the key place is no dict of instances"
    }
    dict for {instance words} [dict get $attempt place] {
        if {![regexp -nocase {^x\S+$} $instance] || [llength $words] < 2} {
            error "attempt: $path: place gives $instance no subcircuit instance with its nets and cell"
        }
    }
    if {[catch {dict size [dict get $attempt cells]}]} {
        error "attempt: $path: the key cells is no dict of cell keys"
    }
    dict for {cell overrides} [dict get $attempt cells] {
        if {[catch {dict size $overrides}]} {
            error "attempt: $path: the keys of $cell are no dict"
        }
    }
    set solve [dict get $attempt solve]
    if {[llength $solve] ni {0 2}} {
        error "attempt: $path: solve names the current's resistor cell and the slope's, not '$solve'"
    }
    foreach cell $solve {
        if {![dict exists $attempt cells $cell squares]} {
            error "attempt: $path: solve names $cell, whose squares the attempt does not give"
        }
    }
    return $attempt
}

# subcircuit name to its lines, in the order of the file
proc attempt::subcircuits {text} {
    set circuits [dict create]
    set name ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> found]} {
            if {$name ne ""} {
                error "attempt: subcircuit $found opens inside $name"
            }
            set name $found
            if {[dict exists $circuits $name]} {
                error "attempt: subcircuit $name is given twice"
            }
            dict set circuits $name [list $line]
            continue
        }
        if {$name eq ""} continue
        dict lappend circuits $name $line
        if {[regexp -nocase {^\.ends} $line]} {
            set name ""
        }
    }
    if {$name ne ""} {
        error "attempt: subcircuit $name has no .ends"
    }
    return $circuits
}

# an instance of the top cell replaced, or added before its end
proc attempt::place_instance {lines instance words} {
    set line [join [concat [list $instance] $words] " "]
    set index [lsearch -regexp -nocase $lines "^[string map {. \\.} $instance]\\s"]
    if {$index >= 0} {
        return [lreplace $lines $index $index $line]
    }
    set end [lsearch -regexp -nocase $lines {^\.ends}]
    return [linsert $lines $end $line]
}

# an instance shorted between its first two nets, which merge into the first
proc attempt::short_instance {lines instance} {
    set index [lsearch -regexp -nocase $lines "^[string map {. \\.} $instance]\\s"]
    if {$index < 0} {
        error "attempt: the top cell has no instance $instance to short"
    }
    lassign [regexp -all -inline {\S+} [lindex $lines $index]] name kept dropped
    set lines [lreplace $lines $index $index]
    return [lmap line $lines {
        if {[string match .* $line] || [string match {\**} $line]} {
            set line
        } else {
            join [lmap word [regexp -all -inline {\S+} $line] {
                expr {$word eq $dropped ? $kept : $word}
            }] " "
        }
    }]
}

proc attempt::placed {lines} {
    set cells {}
    foreach line $lines {
        if {[regexp -nocase {^x\S*\s} $line]} {
            lappend cells [lindex [regexp -all -inline {\S+} $line] end]
        }
    }
    return [lsort -unique $cells]
}

proc attempt::cell_params {cells_folder cell overrides} {
    set path [file join $cells_folder $cell.dict]
    set body {}
    foreach line [split [slabias::read_text $path "parameter file"] \n] {
        if {[string match {#*} [string trimleft $line]]} continue
        append body $line \n
    }
    if {[catch {dict size $body}]} {
        error "attempt: garbled parameter dict in $path"
    }
    dict for {key value} $overrides {
        if {![dict exists $body $key]} {
            error "attempt: $cell has no key $key to change"
        }
    }
    return [slabias::check $cell [dict merge $body $overrides]]
}

# candidate netlist from the schematic's netlist, with the attempt's
# shorts and cell keys
proc attempt::netlist {attempt schematic cells_folder} {
    set circuits [subcircuits [slabias::read_text $schematic "schematic netlist"]]
    if {![dict exists $circuits tcrs]} {
        error "attempt: $schematic holds no subcircuit tcrs"
    }
    set top [dict get $circuits tcrs]
    foreach instance [dict get $attempt short] {
        set top [short_instance $top $instance]
    }
    dict for {instance words} [dict get $attempt place] {
        set top [place_instance $top $instance $words]
    }
    set placed [placed $top]
    dict for {cell overrides} [dict get $attempt cells] {
        if {$cell ni $placed} {
            error "attempt: the top cell places no $cell"
        }
    }

    set lines $top
    foreach cell $placed {
        if {[dict exists $attempt cells $cell]} {
            set params [cell_params $cells_folder $cell [dict get $attempt cells $cell]]
            lappend lines "* from cells/$cell.dict with the attempt's keys [dict get $attempt cells $cell]"
            lappend lines {*}[lrange [split [slabias::netlist $params] \n] 1 end]
        } elseif {[dict exists $circuits $cell]} {
            lappend lines {*}[dict get $circuits $cell]
        } else {
            error "attempt: $schematic holds no subcircuit $cell"
        }
    }
    return [join $lines \n]\n
}

proc attempt::write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path.new w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.new $path
}

# the attempt's netlist with the solved cells' squares set apart from the
# 5 nm grid
proc attempt::sweep_text {attempt schematic cells_folder squares} {
    set trial $attempt
    foreach cell [dict get $attempt solve] {
        dict set trial cells $cell squares 100
    }
    set text [netlist $trial $schematic $cells_folder]
    foreach cell [dict get $attempt solve] value $squares {
        set params [cell_params $cells_folder $cell [dict get $trial cells $cell]]
        set length [format %.6f [expr {$value * [dict get $params W] / 1000.0}]]
        set open [string first ".subckt $cell " $text]
        set close [string first ".ends $cell" $text $open]
        if {$open < 0 || $close < 0} {
            error "attempt: the netlist holds no subcircuit $cell to resize"
        }
        set body [string range $text $open $close]
        if {![regexp {l=[0-9.]+} $body]} {
            error "attempt: subcircuit $cell has no length to resize"
        }
        set body [regsub -all {l=[0-9.]+} $body "l=$length"]
        set text [string replace $text $open $close $body]
    }
    return $text
}

# I_t over 0 to 100 C at tt
proc attempt::sweep {folder attempt schematic cells_folder squares} {
    set text [sweep_text $attempt $schematic $cells_folder $squares]
    sizing::run $folder "attempt sweep" [join [list $text "Vdd vdd 0 5" "Vit vdd vp 0" "Xdut vp 0 tcrs"] \n] \
        [list "dc temp 0 100 1" "wrdata sweep.dat i(vit)"]
    set table [sizing::read_table [file join $folder sweep.dat]]
    return [list [sizing::column $table temp-sweep] [sizing::column $table i(vit)]]
}

# current error, slope at 50 C in ppm/K, I_t at 27 C and variation in %
proc attempt::residuals {temps currents} {
    variable target_it
    variable slope_temp
    set it27 [sizing::interpolate $temps $currents 27]
    set slope [expr {[sizing::slope_at $temps $currents $slope_temp] \
        / [sizing::interpolate $temps $currents $slope_temp] * 1e6}]
    return [list [expr {$it27 / $target_it - 1}] $slope $it27 [sizing::variation $temps $currents]]
}

proc attempt::simulated {folder attempt schematic cells_folder squares} {
    return [residuals {*}[sweep $folder $attempt $schematic $cells_folder $squares]]
}

proc attempt::converged {f1 f2} {
    return [expr {abs($f1) < 2e-5 && abs($f2) < 0.05}]
}

# Newton steps on the two squares; measure is a command prefix that takes
# the squares and gives the residuals
proc attempt::newton {measure start} {
    set x $start
    for {set step 0} {$step < 12} {incr step} {
        lassign [{*}$measure $x] f1 f2 it var
        puts [format "step %d: squares %.3f %.3f, I_t %.4f uA, slope %.2f ppm/K, variation %.4f %%" \
            $step {*}$x [expr {$it * 1e6}] $f2 $var]
        if {[converged $f1 $f2]} {
            return $x
        }
        set columns {}
        foreach index {0 1} {
            set moved $x
            lset moved $index [expr {[lindex $x $index] * 1.01}]
            lassign [{*}$measure $moved] g1 g2
            lappend columns [list [expr {($g1 - $f1) / ([lindex $x $index] * 0.01)}] \
                [expr {($g2 - $f2) / ([lindex $x $index] * 0.01)}]]
        }
        lassign $columns column0 column1
        lassign $column0 a c
        lassign $column1 b d
        set determinant [expr {$a * $d - $b * $c}]
        if {$determinant == 0} {
            error "attempt: the current and the slope do not move apart with the squares"
        }
        set dx0 [expr {-($d * $f1 - $b * $f2) / $determinant}]
        set dx1 [expr {-($a * $f2 - $c * $f1) / $determinant}]

        # a full step from a far start can ask for negative squares, so no
        # square moves by more than 40 % in one step
        set scale 1.0
        foreach value $x change [list $dx0 $dx1] {
            if {abs($change) > 0.4 * $value} {
                set scale [expr {min($scale, 0.4 * $value / abs($change))}]
            }
        }
        set x [list [expr {[lindex $x 0] + $scale * $dx0}] [expr {[lindex $x 1] + $scale * $dx1}]]
    }
    error "attempt: no solution within 12 steps"
}

# quarter squares of R1 and half squares of R3 are the finest steps that
# keep 0.42 and 0.69 um segments on the 5 nm grid in a decimal dict; of
# the grid neighbours the least slope is kept, the first of equals
proc attempt::grid_pick {measure x} {
    set best {}
    set low1 [expr {floor([lindex $x 0] * 4) / 4.0}]
    set low3 [expr {floor([lindex $x 1] * 2) / 2.0}]
    foreach squares1 [list [expr {$low1 - 0.25}] $low1 [expr {$low1 + 0.25}] [expr {$low1 + 0.5}]] {
        foreach squares3 [list $low3 [expr {$low3 + 0.5}]] {
            set trial [list $squares1 $squares3]
            lassign [{*}$measure $trial] f1 f2 it var
            puts [format "grid: squares %g %g, I_t %.4f uA, slope %.2f ppm/K, variation %.4f %%" \
                {*}$trial [expr {$it * 1e6}] $f2 $var]
            if {$best eq "" || abs($f2) < abs([lindex $best 1])} {
                set best [list $trial $f2 $it $var]
            }
        }
    }
    return $best
}

# R1 for 10 uA at 27 C and R3 for zero slope at 50 C
proc attempt::solve {attempt schematic cells_folder folder} {
    lassign [dict get $attempt solve] current_cell slope_cell
    set measure [list attempt::simulated $folder/run $attempt $schematic $cells_folder]
    set start [list [dict get $attempt cells $current_cell squares] [dict get $attempt cells $slope_cell squares]]
    set x [newton $measure $start]
    lassign [grid_pick $measure $x] rounded f2 it var
    puts [format "solved: %s squares %g, %s squares %g, I_t %.4f uA, slope %.2f ppm/K, variation %.4f %%" \
        $current_cell [lindex $rounded 0] $slope_cell [lindex $rounded 1] [expr {$it * 1e6}] $f2 $var]
    return [list $rounded $it $var]
}

proc attempt::with_squares {attempt squares} {
    foreach cell [dict get $attempt solve] value $squares {
        dict set attempt cells $cell squares $value
    }
    return $attempt
}

# attempt file text, which read_attempt reads back
proc attempt::format_attempt {attempt} {
    set lines [list "about {[dict get $attempt about]}" "short {[dict get $attempt short]}" "place \{"]
    dict for {instance words} [dict get $attempt place] {
        lappend lines "    $instance {$words}"
    }
    lappend lines "\}" "cells \{"
    dict for {cell overrides} [dict get $attempt cells] {
        lappend lines "    $cell {$overrides}"
    }
    lappend lines "\}" "solve {[dict get $attempt solve]}"
    return [join $lines \n]\n
}

# the candidate's netlist with its solved squares, its attempt file and
# the solver's figures at tt
proc attempt::candidate {attempt schematic cells_folder folder} {
    set solved [dict create it_ua "" variation_pct ""]
    if {[llength [dict get $attempt solve]]} {
        lassign [solve $attempt $schematic $cells_folder $folder/solve] squares it var
        set attempt [with_squares $attempt $squares]
        set solved [dict create it_ua [format %.6g [expr {$it * 1e6}]] variation_pct [format %.6g $var]]
    }
    write [file join $folder candidate.attempt] [format_attempt $attempt]
    write [file join $folder solved.dict] [join [lmap {key value} $solved {list $key $value}] \n]\n
    write [file join $folder tcrs.spice] [netlist $attempt $schematic $cells_folder]
}

proc attempt::usage {} {
    puts stderr [join {
        "usage: tclsh benches/characterise/attempts/attempt.tcl netlist ATTEMPT SCHEMATIC OUT"
        "       tclsh benches/characterise/attempts/attempt.tcl solve ATTEMPT SCHEMATIC FOLDER"
        "       tclsh benches/characterise/attempts/attempt.tcl candidate ATTEMPT SCHEMATIC FOLDER"
    } \n]
    exit 2
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set status [catch {
        if {[llength $argv] != 4} attempt::usage
        lassign $argv command path schematic out
        set attempt [attempt::read_attempt $path]
        set cells_folder [file join $root cells]
        switch -- $command {
            netlist {
                attempt::write $out [attempt::netlist $attempt $schematic $cells_folder]
            }
            solve {
                if {![llength [dict get $attempt solve]]} {
                    error "attempt: $path names no cells to solve"
                }
                attempt::solve $attempt $schematic $cells_folder [file normalize $out]
            }
            candidate {
                attempt::candidate $attempt $schematic $cells_folder [file normalize $out]
            }
            default attempt::usage
        }
    } message]
    if {$status} {
        puts stderr $message
        exit 1
    }
}
