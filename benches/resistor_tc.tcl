set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches curvature.tcl]

namespace eval resistor_tc {
    variable usage "usage: tclsh benches/resistor_tc.tcl TEMP.DAT NAME..."
    variable nominal_temp 27.0
    variable curvature_temp 50.0
    variable report_temps {0.0 27.0 100.0}
}

# R(T) = a + b T + c T^2 fitted over the sweep; tc1 and tc2 about 27 C, and
# -ln R'' = (R'/R)^2 - R''/R at 50 C, where the reference is compensated
proc resistor_tc::figures {temps values} {
    variable nominal_temp
    variable curvature_temp
    variable report_temps
    foreach value $values {
        if {$value <= 0} {
            error "resistor_tc: a resistance of [format %g $value] ohm is not positive"
        }
    }
    lassign [curvature::fit_parabola $temps $values] a b c
    set figures {}
    foreach temp $report_temps {
        dict set figures r_[expr {int($temp)}]_kohm [expr {[slabias::value_at $temps $values $temp] / 1e3}]
    }
    set nominal [expr {$a + $b * $nominal_temp + $c * $nominal_temp ** 2}]
    dict set figures tc1_ppm_k [expr {($b + 2.0 * $c * $nominal_temp) / $nominal * 1e6}]
    dict set figures tc2_ppm_k2 [expr {$c / $nominal * 1e6}]
    set value [expr {$a + $b * $curvature_temp + $c * $curvature_temp ** 2}]
    set slope [expr {($b + 2.0 * $c * $curvature_temp) / $value}]
    dict set figures minus_ln_r2_ppm_k2 [expr {($slope * $slope - 2.0 * $c / $value) * 1e6}]
    dict map {name value} $figures {format %.5g $value}
}

# figures named NAME_FIGURE for each column r_NAME
proc resistor_tc::run {path names} {
    if {[llength $names] == 0} {
        error $resistor_tc::usage
    }
    set columns [list temp-sweep {*}[lmap name $names {string cat r_ $name}]]
    set waveform [slabias::read_waveform $path $columns]
    set temps [dict get $waveform temp-sweep]
    set result {}
    foreach name $names {
        dict for {figure value} [figures $temps [dict get $waveform r_$name]] {
            dict set result ${name}_$figure $value
        }
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set status [catch {
        if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
            error "resistor_tc: SIGNOFF_DIR is not set"
        }
        resistor_tc::run [file join $env(SIGNOFF_DIR) resistors_temp.dat] $argv
    } figures]
    if {$status} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
