source [file join [file dirname [info script]] common.tcl]
source [file join $root benches curvature.tcl]

set script [file join $root benches curvature.tcl]
set curvature_cases [file join $cases curvature]

proc sweep {formula} {
    set temps {}
    set currents {}
    for {set temp 0} {$temp <= 100} {incr temp} {
        lappend temps [expr {double($temp)}]
        lappend currents [expr $formula]
    }
    return [list $temps $currents]
}

# I_t(27) = 0.99920650e-5, so the curvature is 2 (-1.5e-11) / I_t(27) =
# -3.0024 ppm/K^2 and the span 3.75e-8 / I_t(27) = 0.37530 %
test curvature-down {a parabola that opens down: its top at 50 C, its ends at 0 and 100 C} -body {
    curvature::figures {*}[sweep {1e-5 * (1 - 1.5e-6 * ($temp - 50) ** 2)}]
} -result {vertex_c 50 curvature_ppm_k2 -3.002 parabola_span_pct 0.3753 variation_pct 0.3753}

# I_t(27) = 1.000018e-5, the least 1e-5 at 30 C and the greatest 1.0098e-5
# at 100 C: 4.0000 ppm/K^2 and 0.97998 %
test curvature-up {a parabola that opens up: its bottom at 30 C, its top at 100 C} -body {
    curvature::figures {*}[sweep {1e-5 * (1 + 2e-6 * ($temp - 30) ** 2)}]
} -result {vertex_c 30 curvature_ppm_k2 4 parabola_span_pct 0.98 variation_pct 0.98}

# vertex at -1e-4 / (2 (-1e-7)) = 500 C, so the span is taken between the
# ends, 1e-5 and 1.009e-5, over I_t(27) = 1.0026271e-5: 0.89764 %, and the
# curvature is 2 (-1e-12) / I_t(27) = -0.19948 ppm/K^2
test curvature-vertex-outside {a vertex beyond the sweep leaves the span to the sweep's ends} -body {
    curvature::figures {*}[sweep {1e-5 * (1 + 1e-4 * $temp - 1e-7 * $temp ** 2)}]
} -result {vertex_c 500 curvature_ppm_k2 -0.1995 parabola_span_pct 0.8976 variation_pct 0.8976}

# 1.001e-5 at 50 C against 0.99625e-5 at both ends, over 0.99920650e-5
test curvature-residual {the variation keeps a point off the parabola that the fit smooths} -body {
    lassign [sweep {1e-5 * (1 - 1.5e-6 * ($temp - 50) ** 2)}] temps currents
    lset currents 50 1.001e-5
    dict get [curvature::figures $temps $currents] variation_pct
} -result 0.4754

test curvature-line {a straight line has no vertex and is refused} -body {
    refusal {curvature::figures {*}[sweep {1e-5 * (1 + 1e-4 * $temp)}]}
} -result {curvature: the fit has no curvature and no vertex}

test curvature-negative {a current that is not positive at 27 C is refused} -body {
    refusal {curvature::figures {*}[sweep {-1e-5 * (1 - 1.5e-6 * ($temp - 50) ** 2)}]}
} -result {curvature: I_t at 27 C is -9.99207e-06, not positive}

test curvature-two-points {two points do not fix a parabola} -body {
    refusal {curvature::run [file join $curvature_cases two_points.dat]}
} -result {curvature: a parabola needs at least three points, not 2}

test curvature-columns {a waveform with other columns is refused} -body {
    refusal {curvature::run [file join $curvature_cases wrong_columns.dat]}
} -match glob -result {*wrong_columns.dat has columns 'temp i(vit)', not 'temp-sweep i(vit)'}

test curvature-script {the script prints the figures of a hand-made waveform and exits 0} -body {
    exec tclsh $script [file join $curvature_cases hand_parabola.dat]
} -result "vertex_c = 50\ncurvature_ppm_k2 = -3.002\nparabola_span_pct = 0.3753\nvariation_pct = 0.3753"

test curvature-script-missing {the script exits 1 on a missing waveform} -body {
    list [catch {exec tclsh $script [file join $curvature_cases absent.dat]} output] \
        [lindex $::errorCode 2] [string match "*absent.dat*" $output]
} -result {1 1 1}

test curvature-script-usage {the script refuses a call without a waveform} -body {
    list [catch {exec tclsh $script} output] [lindex $::errorCode 2] $output
} -result {1 2 {usage: tclsh benches/curvature.tcl TEMP.DAT}}

cleanupTests
