package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]
source [file join [file dirname [file normalize [info script]]] .. scripts ring_measure.tcl]

# DECK
# The ring fixture drives its trim pins from the functions trim_ring_bN() and trim_gain_bN(), so a search's deck
# defines them for its code.
test deck-code {a search deck sets its code's bits as the fixture's trim functions} -body {
    set text [ring::deck title header.spice cells.spice /root 37 {detune 0} "tran 5p 1n"]
    lmap bit {5 4 3 2 1 0} {
        set value none
        regexp -line "^\\.func trim_ring_b${bit}\\(\\) \\{(\[01\])\\}$" $text -> value
        set value
    }
} -result {1 0 0 1 0 1}

test deck-gain {a search deck sets a gain code for the bias's VTC lines} -body {
    set text [ring::deck title header.spice cells.spice /root 37 {detune 0} "tran 5p 1n"]
    llength [regexp -all -line -inline {^\.func trim_gain_b[0-4]\(\) \{[01]\}$} $text]
} -result 5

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

test search-known {the code nearest 666.67 MHz on a 0.7% ramp} -body {
    lassign [ring::search {fake_ring 540e6}] best freqs runs
    set exact [expr {log($ring::target_hz / 540e6) / log(1.007)}]
    list $best [expr {abs($best - $exact) <= 0.5}] [expr {$runs <= 8}]
} -result {30 1 1}

test search-below {the code below wins when it is nearer} -body {
    # 30.4 codes to the target: code 30 is nearer than 31
    lassign [ring::search [list fake_ring [expr {$ring::target_hz / pow(1.007, 30.4)}]]] best
    set best
} -result 30

test search-above {the code above wins when it is nearer} -body {
    lassign [ring::search [list fake_ring [expr {$ring::target_hz / pow(1.007, 30.6)}]]] best
    set best
} -result 31

test search-ends {a ring out of range picks the end codes} -body {
    lassign [ring::search {fake_ring 800e6}] low
    lassign [ring::search {fake_ring 300e6}] high
    list $low $high
} -result {0 63}

test search-target {the search aims at the injection clock itself} -body {
    lassign [ring::search [list fake_ring [expr {$ring::target_hz / pow(1.007, 17)}]]] best
    list $best [format %.4f [ring::error_pct $ring::target_hz]]
} -result {17 0.0000}

test search-limit {a search stops at its run count} -body {
    ring::search {fake_ring 540e6} 6 3
} -returnCodes error -match glob -result {*more than 3 runs*}

# RING FREQUENCY
test frequency-known {edges 1.5 ns apart give 666.67 MHz, and 3 ns apart half that} -body {
    set fast {}
    set slow {}
    for {set n 0} {$n < 12} {incr n} {
        lappend fast [expr {1e-9 + 1.5e-9 * $n}]
        lappend slow [expr {1e-9 + 3e-9 * $n}]
    }
    list [format %.2f [expr {[ring::frequency $fast] / 1e6}]] [format %.2f [expr {[ring::frequency $slow] / 1e6}]]
} -result {666.67 333.33}

test frequency-settle {edges before settle are left out} -body {
    set edges {0.1e-9 0.3e-9}
    for {set n 0} {$n < 10} {incr n} {
        lappend edges [expr {2e-9 + 2e-9 * $n}]
    }
    format %.1f [expr {[ring::frequency $edges 1e-9] / 1e6}]
} -result 500.0

test frequency-few {fewer than ten edges after settle fail} -body {
    ring::frequency {1e-9 2e-9 3e-9 4e-9 5e-9 6e-9 7e-9 8e-9 9e-9 10e-9 11e-9} 2.5e-9
} -returnCodes error -match glob -result {only 9 ring edges*}

test frequency-garbled {a garbled edge or edges out of order fail} -body {
    list [catch {ring::frequency {1e-9 x 3e-9 4e-9 5e-9 6e-9 7e-9 8e-9 9e-9 10e-9}}] \
        [catch {ring::frequency {10e-9 9e-9 8e-9 7e-9 6e-9 5e-9 4e-9 3e-9 2e-9 1e-9}}]
} -result {1 1}

# INTERVALS BY SLOT
# k=1 edges 50 ps apart from slot 7 on, as {time node direction}; shifts moves single slots in ps.
proc k1_edges {{shifts {}}} {
    set table {}
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < 5} {incr j} {
            set rise [expr {(18 * $j + 20 * $i) % 30}]
            dict set table $rise [list [expr {5 * $i + $j}] r]
            dict set table [expr {($rise + 15) % 30}] [list [expr {5 * $i + $j}] f]
        }
    }
    set edges {}
    for {set n 0} {$n <= 30} {incr n} {
        set slot [expr {(7 + $n) % 30}]
        set time [expr {(7 + $n) * 50e-12}]
        if {[dict exists $shifts $slot] && $n < 30} {
            set time [expr {$time + [dict get $shifts $slot] * 1e-12}]
        }
        lappend edges [list $time {*}[dict get $table $slot]]
    }
    return $edges
}

test slot-known {an edge 10 ps late lengthens its earlier slot and shortens its own} -body {
    set intervals [ring::slot_intervals [k1_edges {12 10}]]
    list [format %.1f [lindex $intervals 11]] [format %.1f [lindex $intervals 12]] \
        [format %.1f [lindex $intervals 0]] [llength $intervals]
} -result {60.0 40.0 50.0 30}

test slot-order {a slot is filed under its own index wherever the window starts} -body {
    set intervals [ring::slot_intervals [k1_edges {29 -5}]]
    list [format %.1f [lindex $intervals 28]] [format %.1f [lindex $intervals 29]]
} -result {45.0 55.0}

test slot-swapped {two edges out of the k=1 order fail} -body {
    set edges [k1_edges]
    set swapped [lreplace $edges 4 5 [list [lindex $edges 4 0] {*}[lrange [lindex $edges 5] 1 2]] \
        [list [lindex $edges 5 0] {*}[lrange [lindex $edges 4] 1 2]]]
    ring::slot_intervals $swapped
} -returnCodes error -match glob -result {*not the k=1 edge*}

# UNEVENNESS
test uneven-known {the worst interval off 50 ps, long or short, in either order of the shifts} -body {
    list [format %.1f [ring::unevenness [k1_edges]]] [format %.1f [ring::unevenness [k1_edges {12 10 20 -4}]]] \
        [format %.1f [ring::unevenness [k1_edges {20 -4 12 10}]]] [format %.1f [ring::unevenness [k1_edges {12 -20}]]]
} -result {0.0 10.0 10.0 20.0}

test uneven-order {a ring out of the k=1 order fails} -body {
    set edges [k1_edges]
    set swapped [lreplace $edges 4 5 [list [lindex $edges 4 0] {*}[lrange [lindex $edges 5] 1 2]] \
        [list [lindex $edges 5 0] {*}[lrange [lindex $edges 4] 1 2]]]
    ring::unevenness $swapped
} -returnCodes error -match glob -result {*not in the k=1 order*}

test slot-short {fewer than 31 edges fail} -body {
    ring::slot_intervals [lrange [k1_edges] 0 19]
} -returnCodes error -match glob -result {*only 20 phase edges*}

# LARGEST CHANGE
test change-known {the largest change in either order} -body {
    list [ring::largest_change {50 50 60} {50 52 55}] [ring::largest_change {50 52 55} {50 50 60}]
} -result {5.0 5.0}

test change-bad {lists of different lengths or garbled values fail} -body {
    list [catch {ring::largest_change {50 50} {50}}] [catch {ring::largest_change {50 x} {50 50}}]
} -result {1 1}

# LOCK EDGE
# A made-up ring that locks from 11% below to 9.3% above its free-running frequency.
proc fake_lock {detune} {
    expr {$detune > -0.11 && $detune < 0.093}
}

test edge-known {each side lands within one step below its edge} -body {
    set high [ring::lock_edge fake_lock 0.0 0.25 6]
    set low [ring::lock_edge fake_lock 0.0 -0.25 6]
    list [expr {$high < 0.093 && $high > 0.093 - 0.25 / 64}] [expr {$low > -0.11 && $low < -0.11 + 0.25 / 64}]
} -result {1 1}

test edge-unlocked {a bracket whose inside does not lock fails} -body {
    ring::lock_edge fake_lock 0.2 0.25 6
} -returnCodes error -match glob -result {*does not lock*}

test edge-open {a bracket whose outside still locks fails} -body {
    ring::lock_edge fake_lock 0.0 0.05 6
} -returnCodes error -match glob -result {*still locks*}

# TRIM BITS
test bits-known {code 37 is 100101} -body {
    ring::bits 37
} -result {1 0 0 1 0 1}

test bits-range {a code past 63 fails} -body {
    ring::bits 64
} -returnCodes error -match glob -result {*out of range*}

cleanupTests
