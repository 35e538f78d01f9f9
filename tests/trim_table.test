package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_code.tcl]
source [file join $root scripts trim_table.tcl]

# SEARCH OUTPUT
# Made-up codes that differ at every point (ring 10 to 62 in steps of 2, gain 1 to 27), so a point read from the
# wrong process, supply or temperature shows. Each process is searched at its corner with typical passives; the
# gain searches at the slow and fast corners of the specification, with their own passives, give 30 and 31.
set typical_corner {ss ss_cold_low tt tt_cold_high ff ff_hot_low}
set output "trim_gain ss: gain_code_best=30\ntrim_gain ff: gain_code_best=31\n"
set expected {}
set n 0
foreach {process index vdd temp} [points] {
    set corner [dict get $typical_corner $process]
    set ring [expr {10 + 2 * $n}]
    set gain [expr {1 + $n}]
    append output "trim $corner temp=[format %.1f $temp] vdd=$vdd: ring_code_best=$ring, freq_error_pct=0.1\n"
    append output "trim_gain $corner temp=[format %.1f $temp] vdd=$vdd: gain_code_best=$gain\n"
    if {$process eq "ss" && $vdd == 1.62 && $temp == -20} {
        set gain 30
    }
    if {$process eq "ff" && $vdd == 1.98 && $temp == 100} {
        set gain 31
    }
    lappend expected $index $vdd $temp $ring $gain
    incr n
}
set text [join [table_lines [points] $output] \n]

test point-count {three processes at three supplies and three temperatures} -body {
    expr {[llength [points]] / 4}
} -result 27

foreach {index vdd temp ring gain} $expected {
    test ring-$index-$vdd-$temp "ring code at process $index, $vdd V, $temp C" -body {
        trim_code::lookup $text trim_ring_code $index $vdd $temp
    } -result $ring
    test gain-$index-$vdd-$temp "gain code at process $index, $vdd V, $temp C" -body {
        trim_code::lookup $text trim_gain_code $index $vdd $temp
    } -result $gain
    test ring-bits-$index-$vdd-$temp "ring bits at process $index, $vdd V, $temp C" -body {
        set code 0
        for {set bit 5} {$bit >= 0} {incr bit -1} {
            set code [expr {2 * $code + [trim_code::lookup $text trim_ring_b$bit $index $vdd $temp]}]
        }
        set code
    } -result $ring
    test gain-bits-$index-$vdd-$temp "gain bits at process $index, $vdd V, $temp C" -body {
        set code 0
        for {set bit 4} {$bit >= 0} {incr bit -1} {
            set code [expr {2 * $code + [trim_code::lookup $text trim_gain_b$bit $index $vdd $temp]}]
        }
        set code
    } -result $gain
}

# BETWEEN POINTS
# The controller applies the nearest point: 60 C reads 27 C, 70 C reads 100 C, 1.7 V reads 1.62 V, 1.9 V reads 1.98 V.
test between-temperature {a temperature between points reads the nearer one} -body {
    list [trim_code::lookup $text trim_ring_code 0 1.8 60] [trim_code::lookup $text trim_ring_code 0 1.8 27] \
        [trim_code::lookup $text trim_ring_code 0 1.8 70] [trim_code::lookup $text trim_ring_code 0 1.8 100]
} -result {36 36 38 38}

test between-supply {a supply between points reads the nearer one} -body {
    list [trim_code::lookup $text trim_ring_code 1 1.7 -20] [trim_code::lookup $text trim_ring_code 1 1.62 -20] \
        [trim_code::lookup $text trim_ring_code 1 1.9 -20] [trim_code::lookup $text trim_ring_code 1 1.98 -20]
} -result {46 46 58 58}

# BAD OUTPUT
test missing-point {a point with no search line fails} -body {
    table_lines [points] [string map {"trim tt_cold_high temp=100.0 vdd=1.98:" "trim tt_cold_high temp=90.0 vdd=1.98:"} $output]
} -returnCodes error -match glob -result {*printed nothing at tt_cold_high, 1.98 V, 100 C*}

test missing-corner {a missing gain search at a corner of the specification fails} -body {
    table_lines [points] [string map {"trim_gain ff:" "trim_gain fs:"} $output]
} -returnCodes error -match glob -result {*trim_gain printed nothing at ff}

test corner-gain {the slow corner's gain code comes from its own passives, the typical one's from the search} -body {
    list [trim_code::lookup $text trim_gain_code -1 1.62 -20] [trim_code::lookup $text trim_gain_code 0 1.8 27] \
        [trim_code::lookup $text trim_gain_code -1 1.62 27]
} -result {30 14 2}

test missing-code {a search line without its code fails} -body {
    table_lines [points] [string map {"gain_code_best=9\n" "gain_code=9\n"} $output]
} -returnCodes error -match glob -result {*printed no gain_code_best*}

cleanupTests
