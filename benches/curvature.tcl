set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require slabias

namespace eval curvature {
    variable usage "usage: tclsh benches/curvature.tcl TEMP.DAT"
    variable columns {temp-sweep i(vit)}
    variable nominal_temp 27.0
}

# x is centred on its mean to keep the normal equations well conditioned
proc curvature::fit_parabola {xs ys} {
    set count [llength $xs]
    if {$count < 3 || $count != [llength $ys]} {
        error "curvature: a parabola needs at least three points, not $count"
    }
    set mean 0.0
    foreach x $xs {
        set mean [expr {$mean + $x / double($count)}]
    }

    set sums [lrepeat 5 0.0]
    set moments [lrepeat 3 0.0]
    foreach x $xs y $ys {
        set u [expr {$x - $mean}]
        for {set power 0} {$power < 5} {incr power} {
            lset sums $power [expr {[lindex $sums $power] + $u ** $power}]
        }
        for {set power 0} {$power < 3} {incr power} {
            lset moments $power [expr {[lindex $moments $power] + $y * $u ** $power}]
        }
    }
    set matrix [lmap row {0 1 2} {
        lmap column {0 1 2} {lindex $sums [expr {$row + $column}]}
    }]
    lassign [solve3 $matrix $moments] a b c

    # back from u to x
    return [list [expr {$a - $b * $mean + $c * $mean * $mean}] \
        [expr {$b - 2.0 * $c * $mean}] $c]
}

proc curvature::determinant {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

proc curvature::solve3 {matrix vector} {
    set whole [determinant $matrix]
    if {$whole == 0} {
        error "curvature: the sweep does not fix a parabola"
    }
    set result {}
    foreach column {0 1 2} {
        set swapped $matrix
        foreach row {0 1 2} {
            lset swapped $row $column [lindex $vector $row]
        }
        lappend result [expr {[determinant $swapped] / $whole}]
    }
    return $result
}

proc curvature::figures {temps currents} {
    variable nominal_temp
    lassign [fit_parabola $temps $currents] a b c
    set nominal [slabias::value_at $temps $currents $nominal_temp]
    if {$nominal <= 0} {
        error "curvature: I_t at [format %g $nominal_temp] C is [format %g $nominal], not positive"
    }

    # rounding leaves a straight line a curvature of about 1e-12 ppm/K^2
    if {abs(2.0 * $c / $nominal * 1e6) < 1e-6} {
        error "curvature: the fit has no curvature and no vertex"
    }

    set first [lindex $temps 0]
    set last [lindex $temps end]
    set vertex [expr {-$b / (2.0 * $c)}]
    set fitted {}
    foreach temp [list $first $last $vertex] {
        if {$temp >= $first && $temp <= $last} {
            lappend fitted [expr {$a + $b * $temp + $c * $temp * $temp}]
        }
    }
    set fitted [lsort -real $fitted]
    set measured [lsort -real $currents]

    set figures [dict create \
        vertex_c $vertex \
        curvature_ppm_k2 [expr {2.0 * $c / $nominal * 1e6}] \
        parabola_span_pct [expr {([lindex $fitted end] - [lindex $fitted 0]) / $nominal * 100.0}] \
        variation_pct [expr {([lindex $measured end] - [lindex $measured 0]) / $nominal * 100.0}]]
    dict map {name value} $figures {format %.4g $value}
}

proc curvature::run {path} {
    variable columns
    set waveform [slabias::read_waveform $path $columns]
    return [figures {*}[dict values $waveform]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr $curvature::usage
        exit 2
    }
    if {[catch {curvature::run [lindex $argv 0]} figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
