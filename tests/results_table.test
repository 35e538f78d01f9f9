package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts results_table.tcl]
set cases [file join $root tests cases results]

# ROWS
test rows-names {the three rows in order, the corner and bench blocks left out} -body {
    lmap row [results::rows [list [file join $cases limits.toml]]] {dict get $row name}
} -result {gain window speed}

test rows-limits {min, max with a comment, and the stretch flag are read} -body {
    lassign [results::rows [list [file join $cases limits.toml]]] gain window speed
    list [dict get $gain min] [dict get $window min] [dict get $window max] [dict exists $speed stretch] \
        [dict exists $gain stretch]
} -result {50 -1.5 2 1 0}

test rows-missing {a missing file fails} -body {
    results::rows [list [file join $cases absent.toml]]
} -returnCodes error -match glob -result {cannot read *}

# VALUES
test values-corners {values are grouped by the first word of where} -body {
    set values [results::values [file join $cases values.csv]]
    list [dict get $values window tt] [dict get $values window ss] [dict get $values gain ff]
} -result {{1.5 -0.5} 2.5 61}

test values-garbled {a value that is no number fails} -body {
    results::values [file join $cases garbled.csv]
} -returnCodes error -match glob -result {unread line *}

test values-header {a file without the header fails} -body {
    results::values [file join $cases noheader.csv]
} -returnCodes error -match glob -result {*does not start with the values header}

# TABLE
test table-verdicts {a low ss gain and a high ss window are missed, an unmeasured stretch row says so} -body {
    set table [results::table [results::rows [list [file join $cases limits.toml]]] \
        [results::values [file join $cases values.csv]]]
    lrange [split [string trim $table] "\n"] 2 end
} -result {{| gain | at least 50 dB | 55 | 49 | 61 | missed |} {| window | -1.5 to 2 mV | -0.5 to 1.5 | 2.5 |  | missed |} {| speed | at most 10 |  |  |  | stretch, not measured |}}

test cell-order {least and greatest whatever the order} -body {
    list [results::cell {3 1 2}] [results::cell {1 3 2}] [results::cell {}] [results::cell {7}]
} -result {{1 to 3} {1 to 3} {} 7}

test holds-edges {the limits themselves hold, beyond them not} -body {
    set row [dict create min -1.5 max 2]
    list [results::holds $row -1.5] [results::holds $row 2] [results::holds $row -1.51] [results::holds $row 2.01]
} -result {1 1 0 0}

cleanupTests
