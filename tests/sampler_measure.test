package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sampler_measure.tcl]

proc near {a b {tolerance 1e-9}} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# Rising edges on even 50 ps slots and falling edges on odd ones, as in the k=1 mode
proc slot_edges {} {
    set edges {}
    for {set slot 0} {$slot < 30} {incr slot} {
        lappend edges [list [expr {$slot * 50e-12}] [expr {$slot % 2 ? "fall" : "rise"}]]
    }
    return $edges
}

test figures-1 {reads name = number lines and keeps the last} -body {
    set values [sampler::figures "x = 1\nedge_rise0 = 2.5e-9\nx = 3"]
    list [sampler::value $values edge_rise0] [sampler::value $values x]
} -result {2.5e-9 3}

test figures-2 {a missing figure fails} -body {
    sampler::value [sampler::figures "edge_rise0 = 1e-9"] edge_fall0
} -returnCodes error -match glob -result {no value for edge_fall0*}

test figures-3 {a garbled figure fails} -body {
    sampler::value [sampler::figures "q_ar = nan%"] q_ar
} -returnCodes error -match glob -result {*not a number}

test figures-4 {a failed measure leaves an empty value, which fails} -body {
    sampler::value [sampler::figures "edge_rise3 = "] edge_rise3
} -returnCodes error -match glob -result {*not a number}

test intervals-1 {equal offsets keep 50 ps slots} -body {
    set result [sampler::intervals [slot_edges] {rise 1e-11 fall 1e-11} 1.5e-9]
    list [llength $result] [near [sampler::min_of $result] 50e-12 1e-15] [near [sampler::max_of $result] 50e-12 1e-15]
} -result {30 1 1}

test intervals-2 {a falling decision 20 ps later than the rising one alternates 70 and 30 ps} -body {
    set result [sampler::intervals [slot_edges] {rise 0 fall 20e-12} 1.5e-9]
    list [near [lindex $result 0] 70e-12 1e-15] [near [lindex $result 1] 30e-12 1e-15]
} -result {1 1}

test intervals-3 {the sign of the offsets matters on uneven edges} -body {
    set edges {{0 rise} {60e-12 fall} {100e-12 rise} {150e-12 fall}}
    set plus [sampler::intervals $edges {rise 10e-12 fall -10e-12} 200e-12]
    set minus [sampler::intervals $edges {rise -10e-12 fall 10e-12} 200e-12]
    list [lmap v $plus {expr {round($v * 1e12)}}] [lmap v $minus {expr {round($v * 1e12)}}]
} -result {{40 60 30 70} {20 70 30 80}}

test intervals-4 {an edge shifted past the period wraps} -body {
    set result [sampler::intervals {{0 rise} {100e-12 fall}} {rise -20e-12 fall 0} 200e-12]
    lmap v $result {expr {round($v * 1e12)}}
} -result {80 120}

test intervals-5 {one edge is not enough} -body {
    sampler::intervals {{0 rise}} {rise 0 fall 0} 1e-9
} -returnCodes error -match glob -result {need two edges*}

test summary-1 {asymmetry, skew and intervals of known offsets} -body {
    set result [sampler::summary {rise 30e-12 fall 36e-12} {rise 32e-12 fall 35e-12} [slot_edges] 1.5e-9 -40e-12]
    lmap name {sampler_asym_ps sampler_skew_ps sampler_interval_min_ps sampler_interval_max_ps order_threshold_ps} {
        format %.1f [dict get $result $name]
    }
} -result {6.0 2.0 44.0 56.0 40.0}

test summary-2 {the worst bank is taken in either order} -body {
    set one [sampler::summary {rise 0 fall 4e-12} {rise 0 fall 9e-12} [slot_edges] 1.5e-9 0]
    set two [sampler::summary {rise 0 fall 9e-12} {rise 0 fall 4e-12} [slot_edges] 1.5e-9 0]
    list [format %.1f [dict get $one sampler_asym_ps]] [format %.1f [dict get $two sampler_asym_ps]] \
        [format %.1f [dict get $one sampler_skew_ps]] [format %.1f [dict get $two sampler_skew_ps]]
} -result {9.0 9.0 5.0 5.0}

test summary-3 {the worst polarity is taken for skew in either order} -body {
    set one [sampler::summary {rise 3e-12 fall 0} {rise 0 fall 7e-12} [slot_edges] 1.5e-9 0]
    set two [sampler::summary {rise 7e-12 fall 0} {rise 0 fall 3e-12} [slot_edges] 1.5e-9 0]
    list [format %.1f [dict get $one sampler_skew_ps]] [format %.1f [dict get $two sampler_skew_ps]]
} -result {7.0 7.0}

test summary-4 {the order threshold is a magnitude} -body {
    set early [sampler::summary {rise 0 fall 0} {rise 0 fall 0} [slot_edges] 1.5e-9 -25e-12]
    set late [sampler::summary {rise 0 fall 0} {rise 0 fall 0} [slot_edges] 1.5e-9 25e-12]
    list [dict get $early order_threshold_ps] [dict get $late order_threshold_ps]
} -result {25.0 25.0}

test summary-5 {a bank without a falling offset fails} -body {
    sampler::summary {rise 0} {rise 0 fall 0} [slot_edges] 1.5e-9 0
} -returnCodes error -match glob -result {*no fall offset}

test ring-1 {ring edges need all 30 crossings} -body {
    set text ""
    for {set k 0} {$k < 15} {incr k} { append text "edge_rise$k = 1e-9\n" }
    sampler::ring_edges [sampler::figures $text]
} -returnCodes error -match glob -result {no value for edge_fall0*}

cleanupTests
