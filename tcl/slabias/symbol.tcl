proc slabias::symbol {params} {
    set name [dict get $params name]
    set generator [dict get $params generator]
    if {![takes $generator ports]} {
        fail $name "no symbol for generator $generator"
    }
    set ports [dict get $params ports]
    set count [llength $ports]

    # spice_primitive keeps xschem from writing an empty .subckt for the
    # cell, which would clash with the one in build/spice
    set lines [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" \
        "K {type=subcircuit" {format="@name @pinlist @symname"} {template="name=x1"} \
        "spice_primitive=true" "}" "V {}" "S {}" "E {}"]

    # outline, 20 units a pin
    set bottom [expr {20 * $count}]
    lappend lines "P 4 5 -60 -20 60 -20 60 $bottom -60 $bottom -60 -20 {}"
    lappend lines "T {$name} -60 -50 0 0 0.3 0.3 {}" "T {@name} 65 -20 0 0 0.2 0.2 {}"

    # pins in @pinlist order
    set y 0
    foreach port $ports {
        lappend lines "B 5 -82.5 [expr {$y - 2.5}] -77.5 [expr {$y + 2.5}] {name=$port dir=inout}" \
            "L 7 -80 $y -60 $y {}" \
            "T {$port} -55 [expr {$y - 4}] 0 0 0.2 0.2 {}"
        incr y 20
    }
    return [join $lines \n]
}
