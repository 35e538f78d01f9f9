package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts ring_measure.tcl]

set table {* process_index -1 ss, 0 tt, +1 ff
.param trim_ring_code = {process_index < -0.5 ? 41 : process_index > 0.5 ? 17 : 30}
.param trim_ring_b5 = {process_index < -0.5 ? 1 : process_index > 0.5 ? 0 : 0}
}

# FIGURES
test figure-known {the value after the name} -body {
    ring::figure "x\nperiod_s = 1.5e-09\nother = 2" period_s
} -result 1.5e-09

test figure-last {a repeated figure gives its last value} -body {
    ring::figure "period_s = 1\nperiod_s = 2" period_s
} -result 2

test figure-prefix {a longer name is not taken for the figure} -body {
    ring::figure "period_s_max = 3\nperiod_s = 4" period_s
} -result 4

test figure-missing {a missing figure fails} -body {
    ring::figure "nothing here" period_s
} -returnCodes error -match glob -result {*missing*}

test figure-garbled {a garbled number fails} -body {
    ring::figure "period_s = 1.5e-0x9" period_s
} -returnCodes error -match glob -result {*not a number*}

# TRIM TABLE
test table-three {each process index takes its own column} -body {
    list [ring::table_value $table trim_ring_code -1] [ring::table_value $table trim_ring_code 0] [ring::table_value $table trim_ring_code 1]
} -result {41 30 17}

test table-missing {a missing parameter fails} -body {
    ring::table_value $table trim_gain_code 0
} -returnCodes error -match glob -result {*no readable*}

test table-garbled {a garbled line fails} -body {
    ring::table_value ".param trim_ring_code = {process_index < -0.5 ? 41 : 17}" trim_ring_code 0
} -returnCodes error -match glob -result {*no readable*}

# FREQUENCY ERROR
test error-sign {a fast ring reads positive and a slow one negative} -body {
    list [format %.3f [ring::error_pct 6.7e8]] [format %.3f [ring::error_pct 6.6e8]]
} -result {0.500 -1.000}

test error-bad {a zero or garbled frequency fails} -body {
    list [catch {ring::error_pct 0}] [catch {ring::error_pct abc}]
} -result {1 1}

# CODE SEARCH
# A made-up ring that gains 0.7% a code from 540 MHz at code 0.
proc fake_ring {start code} {
    return [expr {$start * pow(1.007, $code)}]
}

test search-known {the code nearest the search frequency on a 0.7% ramp} -body {
    lassign [ring::search {fake_ring 540e6}] best freqs runs
    set exact [expr {log($ring::search_hz / 540e6) / log(1.007)}]
    list $best [expr {abs($best - $exact) <= 0.5}] [expr {$runs <= 8}]
} -result {32 1 1}

test search-below {the code below wins when it is nearer} -body {
    # 30.4 codes to the search frequency: code 30 is nearer than 31
    lassign [ring::search [list fake_ring [expr {$ring::search_hz / pow(1.007, 30.4)}]]] best
    set best
} -result 30

test search-above {the code above wins when it is nearer} -body {
    lassign [ring::search [list fake_ring [expr {$ring::search_hz / pow(1.007, 30.6)}]]] best
    set best
} -result 31

test search-ends {a ring out of range picks the end codes} -body {
    lassign [ring::search {fake_ring 800e6}] low
    lassign [ring::search {fake_ring 300e6}] high
    list $low $high
} -result {0 63}

test search-offset {the search frequency sits 1.5% above the injection clock, the error does not} -body {
    list [format %.4f [expr {$ring::search_hz / $ring::target_hz}]] [format %.3f [ring::error_pct $ring::search_hz]]
} -result {1.0150 1.500}

test search-limit {a search stops at its run count} -body {
    ring::search {fake_ring 540e6} 6 3
} -returnCodes error -match glob -result {*more than 3 runs*}

# TRIM BITS
test bits-known {code 37 is 100101} -body {
    ring::bits 37
} -result {1 0 0 1 0 1}

test bits-range {a code past 63 fails} -body {
    ring::bits 64
} -returnCodes error -match glob -result {*out of range*}

cleanupTests
