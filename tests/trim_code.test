package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_code.tcl]

# TABLE
set table {* process_index -1 ss, 0 tt, +1 ff
.param trim_ring_code = {process_index < -0.5 ? (47) : process_index > 0.5 ? (vdd < 1.8 ? 58 : (44)) : (vdd < 1.89 ? 33 : (21))}
.param trim_gain_code = {process_index < -0.5 ? (26) : process_index > 0.5 ? (4) : (13)}}

test ring-slow {slow corner} -body {
    trim_code::lookup $table trim_ring_code -1 1.62
} -result 47

test ring-typical {typical corner at its own supply} -body {
    trim_code::lookup $table trim_ring_code 0 1.8
} -result 33

test ring-typical-high {typical process at high supply reads its crossed point} -body {
    trim_code::lookup $table trim_ring_code 0 1.98
} -result 21

test ring-fast {fast corner at its own supply} -body {
    trim_code::lookup $table trim_ring_code 1 1.98
} -result 44

test ring-fast-low {fast process at low supply reads its crossed point} -body {
    trim_code::lookup $table trim_ring_code 1 1.62
} -result 58

test gain-line {the gain line is not the ring line} -body {
    trim_code::lookup $table trim_gain_code 1 1.62
} -result 4

# BAD INPUT
test missing-line {a table without the line fails} -body {
    trim_code::lookup {.param trim_ring_code = {33}} trim_gain_code 0 1.8
} -returnCodes error -match glob -result {*no readable trim_gain_code*}

test garbled-line {a line with other names fails} -body {
    trim_code::lookup {.param trim_ring_code = {temper < 0 ? 30 : 33}} trim_ring_code 0 1.8
} -returnCodes error -match glob -result {*more than numbers*}

test bad-supply {a supply that is not a number fails} -body {
    trim_code::lookup $table trim_ring_code 0 high
} -returnCodes error -match glob -result {*not a number*}

test fraction {a code that is not a whole number fails} -body {
    trim_code::lookup {.param trim_ring_code = {process_index < 0 ? 1.5 : 2}} trim_ring_code -1 1.62
} -returnCodes error -match glob -result {*gives trim_ring_code*}

cleanupTests
