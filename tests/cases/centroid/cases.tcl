namespace eval centroid_cases {
    variable model sky130_fd_pr__nfet_g5v0d10v5
    variable head {timestamp 1
version 8.3
tech sky130A
style ngspice()
scale 1000 1 500000
port "a" 1 0 200 4 204 m1
port "b" 2 0 210 4 214 m1
port "c" 3 0 220 4 224 m1
port "s" 4 0 230 4 234 m1
}
}

# coordinates in 5 nm units
proc centroid_cases::device {x y net {l 100} {w 80}} {
    variable model
    return "device msubckt $model $x $y [expr {$x + 1}] [expr {$y + 1}] l=$l w=$w \"vsub\" \"g\" [expr {2 * $l}] 0 \"$net\" $w 0 \"s\" $w 0\n"
}

proc centroid_cases::record {text} {
    variable model
    return "device msubckt $model $text\n"
}

proc centroid_cases::write {folder name lines {top ""}} {
    variable head
    if {$top eq ""} {
        set top $head
    }
    set handle [open [file join $folder $name.ext] w]
    puts -nonewline $handle "$top[join $lines {}]"
    close $handle
}

proc centroid_cases::write_all {folder} {
    variable head
    file mkdir $folder
    set dummy [record {300 0 301 1 l=100 w=80 "vsub" "s" 200 0 "s" 80 0 "s" 80 0}]
    set three [list [device 0 0 a] [device 200 0 a] [device 102 0 b] [device 101 0 c]]

    # gate centres: a at x 50 and 250, b at 150, so both at (150, 40)
    write $folder hand [list [device 0 0 a] [device 200 0 a] [device 100 0 b] $dummy]
    write $folder limit_pass [list [device 0 0 a] [device 200 0 a] [device 101 0 b]]
    write $folder limit_fail [list [device 0 0 a] [device 200 0 a] [device 102 0 b]]
    write $folder limit_fail_y [list [device 0 0 a] [device 200 0 a] [device 100 2 b]]
    write $folder three $three
    write $folder three_reversed [lreverse $three]
    write $folder no_devices {}
    write $folder empty_group [list [device 0 0 a] [device 200 0 a]]
    write $folder joined [list [device 0 0 a] [device 100 0 b] \
        [record {200 0 201 1 l=100 w=80 "vsub" "g" 200 0 "a" 80 0 "b" 80 0}]]
    write $folder wrong_size [list [device 0 0 a] [device 100 0 b 100 84]]
    write $folder garbled_coords [list [device 0 0 a] \
        [record {1x0 0 101 1 l=100 w=80 "vsub" "g" 200 0 "b" 80 0 "s" 80 0}]]
    write $folder short_record [list [device 0 0 a] [record {100 0 101 1 l=100 w=80 "vsub" "g" 200 0}]]
    write $folder no_length [list [device 0 0 a] \
        [record {100 0 101 1 w=80 "vsub" "g" 200 0 "b" 80 0 "s" 80 0}]]
    write $folder wrong_scale [list [device 0 0 a] [device 100 0 b]] \
        [string map {"scale 1000 1 500000" "scale 1000 1 1000000"} $head]
}
