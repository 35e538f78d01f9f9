package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sampler_measure.tcl]

proc near {a b {tolerance 1e-9}} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# The k=1 slots alternate a rising node and a falling one, so the true and comp flops take turns
proc slot_edges {} {
    set edges {}
    for {set slot 0} {$slot < 30} {incr slot} {
        lappend edges [list [expr {$slot * 50e-12}] [expr {$slot % 2 ? "comp" : "true"}]]
    }
    return $edges
}

# Buffered edges a fixed delay after their ring crossings, 200 ps for the true flop and comp_delay for the comp flop
proc ring_of {edges comp_delay} {
    lmap edge $edges {
        lassign $edge time flop
        list [expr {$time - ($flop eq "true" ? 200e-12 : $comp_delay)}] $flop
    }
}

proc figure {result name} {
    format %.1f [dict get $result $name]
}

test figures-1 {reads name = number lines and keeps the last} -body {
    set values [sampler::figures "x = 1\nedge_rise0 = 2.5e-9\nx = 3"]
    list [sampler::value $values edge_rise0] [sampler::value $values x]
} -result {2.5e-9 3}

test figures-2 {a missing figure fails} -body {
    sampler::value [sampler::figures "edge_rise0 = 1e-9"] edge_riseb0
} -returnCodes error -match glob -result {no value for edge_riseb0*}

test figures-3 {a garbled figure fails} -body {
    sampler::value [sampler::figures "q_at = nan%"] q_at
} -returnCodes error -match glob -result {*not a number}

test figures-4 {a failed measure leaves an empty value, which fails} -body {
    sampler::value [sampler::figures "edge_rise3 = "] edge_rise3
} -returnCodes error -match glob -result {*not a number}

test intervals-1 {equal offsets keep 50 ps slots} -body {
    set result [sampler::intervals [slot_edges] {true 1e-11 comp 1e-11} 1.5e-9]
    list [llength $result] [near [sampler::min_of $result] 50e-12 1e-15] [near [sampler::max_of $result] 50e-12 1e-15]
} -result {30 1 1}

test intervals-2 {a comp decision 20 ps later than the true one alternates 70 and 30 ps} -body {
    set result [sampler::intervals [slot_edges] {true 0 comp 20e-12} 1.5e-9]
    list [near [lindex $result 0] 70e-12 1e-15] [near [lindex $result 1] 30e-12 1e-15]
} -result {1 1}

test intervals-3 {the sign of the offsets matters on uneven edges} -body {
    set edges {{0 true} {60e-12 comp} {100e-12 true} {150e-12 comp}}
    set plus [sampler::intervals $edges {true 10e-12 comp -10e-12} 200e-12]
    set minus [sampler::intervals $edges {true -10e-12 comp 10e-12} 200e-12]
    list [lmap v $plus {expr {round($v * 1e12)}}] [lmap v $minus {expr {round($v * 1e12)}}]
} -result {{40 60 30 70} {20 70 30 80}}

test intervals-4 {an edge shifted past the period wraps} -body {
    set result [sampler::intervals {{0 true} {100e-12 comp}} {true -20e-12 comp 0} 200e-12]
    lmap v $result {expr {round($v * 1e12)}}
} -result {80 120}

test intervals-5 {one edge is not enough} -body {
    sampler::intervals {{0 true}} {true 0 comp 0} 1e-9
} -returnCodes error -match glob -result {need two edges*}

test summary-1 {asymmetry, skew and intervals of known offsets} -body {
    set edges [slot_edges]
    set result [sampler::summary {true 30e-12 comp 36e-12} {true 32e-12 comp 35e-12} $edges [ring_of $edges 200e-12] 1.5e-9 -40e-12]
    lmap name {sampler_asym_ps sampler_skew_ps sampler_interval_min_ps sampler_interval_max_ps order_threshold_ps} {
        figure $result $name
    }
} -result {6.0 2.0 44.0 56.0 40.0}

test summary-2 {the worst bank is taken in either order} -body {
    set edges [slot_edges]
    set nodes [ring_of $edges 200e-12]
    set one [sampler::summary {true 0 comp 4e-12} {true 0 comp 9e-12} $edges $nodes 1.5e-9 0]
    set two [sampler::summary {true 0 comp 9e-12} {true 0 comp 4e-12} $edges $nodes 1.5e-9 0]
    list [figure $one sampler_asym_ps] [figure $two sampler_asym_ps] [figure $one sampler_skew_ps] [figure $two sampler_skew_ps]
} -result {9.0 9.0 5.0 5.0}

test summary-3 {the worst flop is taken for skew in either order} -body {
    set edges [slot_edges]
    set nodes [ring_of $edges 200e-12]
    set one [sampler::summary {true 3e-12 comp 0} {true 0 comp 7e-12} $edges $nodes 1.5e-9 0]
    set two [sampler::summary {true 7e-12 comp 0} {true 0 comp 3e-12} $edges $nodes 1.5e-9 0]
    list [figure $one sampler_skew_ps] [figure $two sampler_skew_ps]
} -result {7.0 7.0}

test summary-4 {the order threshold is a magnitude} -body {
    set edges [slot_edges]
    set nodes [ring_of $edges 200e-12]
    set early [sampler::summary {true 0 comp 0} {true 0 comp 0} $edges $nodes 1.5e-9 -25e-12]
    set late [sampler::summary {true 0 comp 0} {true 0 comp 0} $edges $nodes 1.5e-9 25e-12]
    list [dict get $early order_threshold_ps] [dict get $late order_threshold_ps]
} -result {25.0 25.0}

test summary-5 {a bank without a comp offset fails} -body {
    set edges [slot_edges]
    sampler::summary {true 0} {true 0 comp 0} $edges [ring_of $edges 200e-12] 1.5e-9 0
} -returnCodes error -match glob -result {*no comp offset}

test summary-6 {buffer delays and their difference keep their sign} -body {
    set edges [slot_edges]
    set slow [sampler::summary {true 0 comp 0} {true 0 comp 0} $edges [ring_of $edges 212e-12] 1.5e-9 0]
    set fast [sampler::summary {true 0 comp 0} {true 0 comp 0} $edges [ring_of $edges 188e-12] 1.5e-9 0]
    lmap result [list $slow $fast] {
        lmap name {buffer_true_delay_ps buffer_comp_delay_ps buffer_delay_difference_ps} { figure $result $name }
    }
} -result {{200.0 212.0 -12.0} {200.0 188.0 12.0}}

test summary-7 {the ring's own intervals and the sampler's added spread are told apart} -body {
    set edges [slot_edges]
    # Ring crossings uneven by 10 ps, every buffered edge 200 ps later
    set nodes [lmap edge $edges {
        lassign $edge time flop
        list [expr {$time - 200e-12 + ($flop eq "true" ? 5e-12 : -5e-12)}] $flop
    }]
    set result [sampler::summary {true 0 comp 8e-12} {true 0 comp 8e-12} $edges $nodes 1.5e-9 0]
    lmap name {ring_interval_min_ps ring_interval_max_ps sampler_lag_spread_ps} { figure $result $name }
} -result {40.0 60.0 18.0}

test summary-8 {edges without matching ring crossings fail} -body {
    set edges [slot_edges]
    sampler::summary {true 0 comp 0} {true 0 comp 0} $edges [lrange [ring_of $edges 200e-12] 1 end] 1.5e-9 0
} -returnCodes error -match glob -result {30 buffered edges against 29*}

test ring-1 {ring edges need all 30 crossings} -body {
    set text ""
    for {set k 0} {$k < 15} {incr k} { append text "edge_rise$k = 1e-9\n" }
    sampler::ring_edges [sampler::figures $text]
} -returnCodes error -match glob -result {no value for edge_riseb0*}

test ring-2 {ring crossings pair a rise with the true flop and a fall with the comp flop} -body {
    set text ""
    for {set k 0} {$k < 15} {incr k} { append text "node_rise$k = ${k}e-10\nnode_fall$k = 2${k}e-10\n" }
    lrange [sampler::ring_nodes [sampler::figures $text]] 0 3
} -result {{0e-10 true} {20e-10 comp} {1e-10 true} {21e-10 comp}}

cleanupTests
