package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_code.tcl]
source [file join $root scripts trim_table.tcl]

# SEARCH OUTPUT
# Codes differ at every point, so a point read from the wrong corner or supply shows.
set output {trim ss: ring_code_best=47, freq_error_pct=0.1
trim tt: ring_code_best=33, freq_error_pct=-0.2
trim ff: ring_code_best=44, freq_error_pct=0.3
trim ff_hot_low: ring_code_best=58, freq_error_pct=0.1
trim tt_cold_high: ring_code_best=21, freq_error_pct=0.0
trim_gain ss: gain_code_best=26
trim_gain tt: gain_code_best=13
trim_gain ff: gain_code_best=4
trim_gain ff_hot_low: gain_code_best=9
trim_gain tt_cold_high: gain_code_best=17
}
set text [join [table_lines $points $output] \n]

set expected {
    -1 1.62 47 26
     0 1.8  33 13
     1 1.98 44 4
     1 1.62 58 9
     0 1.98 21 17
}

foreach {index vdd ring gain} $expected {
    test ring-$index-$vdd "ring code at process $index, $vdd V" -body {
        trim_code::lookup $text trim_ring_code $index $vdd
    } -result $ring
    test gain-$index-$vdd "gain code at process $index, $vdd V" -body {
        trim_code::lookup $text trim_gain_code $index $vdd
    } -result $gain
    test ring-bits-$index-$vdd "ring bits at process $index, $vdd V" -body {
        set code 0
        for {set bit 5} {$bit >= 0} {incr bit -1} {
            set code [expr {2 * $code + [trim_code::lookup $text trim_ring_b$bit $index $vdd]}]
        }
        set code
    } -result $ring
}

# BAD OUTPUT
test missing-corner {a point with no search line fails} -body {
    table_lines $points [string map {"trim tt_cold_high:" "trim other:"} $output]
} -returnCodes error -match glob -result {*printed nothing at tt_cold_high*}

test missing-code {a search line without its code fails} -body {
    table_lines $points [string map {"gain_code_best=9" "gain_code=9"} $output]
} -returnCodes error -match glob -result {*printed no gain_code_best*}

cleanupTests
