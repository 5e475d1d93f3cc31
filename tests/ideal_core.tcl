namespace eval ideal {
    variable t0 50.0
    variable kelvin 273.15
    variable thermal 8.617333262e-5
}

# {ohms a1 a2}, 50 C
proc ideal::resistor {spec t} {
    variable t0
    lassign $spec ohms a1 a2
    set d [expr {$t - $t0}]
    return [expr {$ohms * (1 + $a1 * $d + $a2 * $d * $d)}]
}

proc ideal::power {value exponent t} {
    variable t0
    variable kelvin
    return [expr {$value * pow(($t + $kelvin) / ($t0 + $kelvin), $exponent)}]
}

# mu U_T^2
proc ideal::specific {core name t} {
    return [power [dict get $core $name] [expr {[dict get $core exponent_p] + 2}] $t]
}

proc ideal::level {ic} {
    set root [expr {sqrt($ic)}]
    return [expr {log(exp($root) - 1)}]
}

# root in ln x
proc ideal::bisect {function low high} {
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[{*}$function [expr {exp($middle)}]] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {exp(0.5 * ($low + $high))}]
}

proc ideal::ekv_error {core t i1 m} {
    variable thermal
    variable kelvin
    set ut [expr {$thermal * ($t + $kelvin)}]
    set difference [expr {[level [expr {$m * $i1 / [specific $core is4 $t]}]] \
        - [level [expr {$i1 / [specific $core is3 $t]}]]}]
    set r [resistor [dict get $core rw] $t]
    if {[dict get $core form] eq "normal"} {
        return [expr {2 * $ut * $difference - $r * $i1}]
    }
    return [expr {2 * $ut * $difference + $r * $m * $i1}]
}

# Solve the top mirror in closed form or by bisection here, to avoid checking
# the sizing's mirror solver against itself.
proc ideal::ratio {core t i1} {
    set r [resistor [dict get $core rw] $t]
    if {[dict get $core law] eq "ekv"} {
        return [bisect [list ideal::ekv_error $core $t $i1] -20 20]
    }
    set beta [power [dict get $core beta3] [dict get $core exponent_p] $t]
    set sigma [dict get $core sigma]
    set a [expr {$r * sqrt($beta * $i1 / 2)}]
    if {[dict get $core form] eq "normal"} {
        # sqrt(sigma m) - 1 = R3 sqrt(beta3 I_1 / 2)
        return [expr {pow(1 + $a, 2) / $sigma}]
    }
    # 1 - sqrt(sigma m) = m R2 sqrt(beta3 I_1 / 2), a quadratic in sqrt(m)
    set root [expr {(-sqrt($sigma) + sqrt($sigma + 4 * $a)) / (2 * $a)}]
    return [expr {$root * $root}]
}

# alpha is dV_T/dT in V/K
proc ideal::lower_error {core t i1} {
    variable t0
    set m [ratio $core $t $i1]
    set vt [expr {[dict get $core vt] + [dict get $core alpha] * ($t - $t0)}]
    set beta [power [dict get $core beta1] [dict get $core exponent_n] $t]
    return [expr {$m * $i1 * [resistor [dict get $core r1] $t] - $vt - sqrt(2 * $i1 / $beta)}]
}

# {it i1 m vr1}
proc ideal::solve {core t} {
    set low [expr {log(1e-8)}]
    set previous [lower_error $core $t 1e-8]
    if {$previous >= 0} {
        error "ideal: the core conducts at 10 nA already"
    }
    for {set x $low} {$x < log(1e-3)} {set x [expr {$x + 0.1}]} {
        set here [lower_error $core $t [expr {exp($x + 0.1)}]]
        if {$here >= 0} {
            set i1 [bisect [list ideal::lower_error $core $t] $x [expr {$x + 0.1}]]
            set m [ratio $core $t $i1]
            return [dict create it [expr {(1 + $m) * $i1}] i1 $i1 m $m \
                vr1 [expr {$m * $i1 * [resistor [dict get $core r1] $t]}]]
        }
    }
    error "ideal: no conducting state up to 1 mA"
}

proc ideal::coefficients {core} {
    variable t0
    variable kelvin
    set kelvins [expr {$t0 + $kelvin}]
    set k_vt [expr {[dict get $core alpha] / [dict get $core vt]}]
    set result [dict create vt [dict get $core vt] k_vt $k_vt kk_vt [expr {-$k_vt * $k_vt}]]
    foreach {name exponent} [list n [dict get $core exponent_n] p [dict get $core exponent_p]] {
        dict set result k_mu_$name [expr {$exponent / $kelvins}]
        dict set result kk_mu_$name [expr {-$exponent / ($kelvins * $kelvins)}]
    }
    foreach name {r1 rw} {
        lassign [dict get $core $name] ohms a1 a2
        dict set result k_$name $a1
        dict set result kk_$name [expr {2 * $a2 - $a1 * $a1}]
    }
    return $result
}

# central differences at 50 C
proc ideal::slopes {core {h 0.5}} {
    variable t0
    set cold [dict get [solve $core [expr {$t0 - $h}]] it]
    set centre [dict get [solve $core $t0] it]
    set hot [dict get [solve $core [expr {$t0 + $h}]] it]
    return [list [expr {($hot - $cold) / (2 * $h)}] [expr {($hot - 2 * $centre + $cold) / ($h * $h)}]]
}
