source [file join [file dirname [info script]] common.tcl]
source [file join $root benches rst.tcl]

test list-table {the first row is the header and each cell its own line} -body {
    rst::list_table "Two rows" {{Corner Value} {tt 1.5}}
} -result ".. list-table:: Two rows\n   :header-rows: 1\n\n   * - Corner\n     - Value\n   * - tt\n     - 1.5"

test list-table-widths {widths go under the header option} -body {
    lindex [split [rst::list_table "Widths" {{A B}} "10 20"] \n] 2
} -result {   :widths: 10 20}

test list-table-empty-cell {an empty cell leaves no trailing space} -body {
    lindex [split [rst::list_table "Empty" {{A B} {tt {}}}] \n] end
} -result {     -}

test digits {three significant digits without an exponent, zero and negative values included} -body {
    lmap value {0.000065151 0.0064859 5.8658 378.04 1877.5 -0.5 0} {rst::digits $value}
} -result {0.0000652 0.00649 5.87 378 1878 -0.500 0}
cleanupTests
