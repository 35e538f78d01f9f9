package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_code.tcl]

# TABLE
# Codes differ at every point read, so a point read at the wrong process, supply or temperature shows.
set table {* process_index -1 ss, 0 tt, +1 ff
.func trim_ring_code() {process_index < -0.5 ? (vdd < 1.71 ? (temper < 3.5 ? 47 : (52)) : (40)) : process_index > 0.5 ? (vdd < 1.8 ? (temper < 63.5 ? 50 : 58) : (temper < 3.5 ? 20 : (44))) : (vdd < 1.89 ? 33 : (temper < 63.5 ? 21 : 38))}
.func trim_gain_code() {process_index < -0.5 ? (26) : process_index > 0.5 ? (4) : (13)}}

test ring-slow-cold {slow process at low supply and low temperature} -body {
    trim_code::lookup $table trim_ring_code -1 1.62 -20
} -result 47

test ring-slow-hot {slow process at low supply and high temperature} -body {
    trim_code::lookup $table trim_ring_code -1 1.62 100
} -result 52

test ring-slow-high {slow process at high supply} -body {
    trim_code::lookup $table trim_ring_code -1 1.98 -20
} -result 40

test ring-typical {typical corner at its own supply and temperature} -body {
    trim_code::lookup $table trim_ring_code 0 1.8 27
} -result 33

test ring-typical-high-cold {typical process at high supply and low temperature} -body {
    trim_code::lookup $table trim_ring_code 0 1.98 -20
} -result 21

test ring-typical-high-hot {typical process at high supply and high temperature} -body {
    trim_code::lookup $table trim_ring_code 0 1.98 100
} -result 38

test ring-fast-cold {fast process at high supply and low temperature} -body {
    trim_code::lookup $table trim_ring_code 1 1.98 -20
} -result 20

test ring-fast {fast corner at its own supply and temperature} -body {
    trim_code::lookup $table trim_ring_code 1 1.98 100
} -result 44

test ring-fast-low {fast process at low supply and high temperature} -body {
    trim_code::lookup $table trim_ring_code 1 1.62 100
} -result 58

test gain-line {the gain line is not the ring line} -body {
    trim_code::lookup $table trim_gain_code 1 1.62 100
} -result 4

# BAD INPUT
test missing-line {a table without the line fails} -body {
    trim_code::lookup {.func trim_ring_code() {33}} trim_gain_code 0 1.8 27
} -returnCodes error -match glob -result {*no readable trim_gain_code*}

test param-line {a table of .param lines, which cannot read the temperature, fails} -body {
    trim_code::lookup {.param trim_ring_code = {33}} trim_ring_code 0 1.8 27
} -returnCodes error -match glob -result {*no readable trim_ring_code*}

test garbled-line {a line with other names fails} -body {
    trim_code::lookup {.func trim_ring_code() {vcc < 1.8 ? 30 : 33}} trim_ring_code 0 1.8 27
} -returnCodes error -match glob -result {*more than numbers*}

test bad-supply {a supply that is not a number fails} -body {
    trim_code::lookup $table trim_ring_code 0 high 27
} -returnCodes error -match glob -result {*not a number*}

test bad-temperature {a temperature that is not a number fails} -body {
    trim_code::lookup $table trim_ring_code 0 1.8 hot
} -returnCodes error -match glob -result {*not a number*}

test fraction {a code that is not a whole number fails} -body {
    trim_code::lookup {.func trim_ring_code() {process_index < 0 ? 1.5 : 2}} trim_ring_code -1 1.62 -20
} -returnCodes error -match glob -result {*gives trim_ring_code*}

cleanupTests
