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

# Four banks, the late ones a given delay after their own
proc banks_of {a b {late 25e-12}} {
    dict create a $a b $b \
        a_late [dict map {flop offset} $a {expr {$offset - $late}}] \
        b_late [dict map {flop offset} $b {expr {$offset - $late}}]
}

test summary-1 {asymmetry, skew and intervals of known offsets} -body {
    set edges [slot_edges]
    set result [sampler::summary [banks_of {true 30e-12 comp 36e-12} {true 32e-12 comp 35e-12}] $edges [ring_of $edges 200e-12] 1.5e-9 -40e-12]
    lmap name {sampler_asym_ps sampler_skew_ps sampler_interval_min_ps sampler_interval_max_ps order_threshold_ps} {
        figure $result $name
    }
} -result {6.0 2.0 44.0 56.0 40.0}

test summary-2 {the worst bank is taken in either order} -body {
    set edges [slot_edges]
    set nodes [ring_of $edges 200e-12]
    set one [sampler::summary [banks_of {true 0 comp 4e-12} {true 0 comp 9e-12}] $edges $nodes 1.5e-9 0]
    set two [sampler::summary [banks_of {true 0 comp 9e-12} {true 0 comp 4e-12}] $edges $nodes 1.5e-9 0]
    list [figure $one sampler_asym_ps] [figure $two sampler_asym_ps] [figure $one sampler_skew_ps] [figure $two sampler_skew_ps]
} -result {9.0 9.0 5.0 5.0}

test summary-3 {the worst flop is taken for skew in either order} -body {
    set edges [slot_edges]
    set nodes [ring_of $edges 200e-12]
    set one [sampler::summary [banks_of {true 3e-12 comp 0} {true 0 comp 7e-12}] $edges $nodes 1.5e-9 0]
    set two [sampler::summary [banks_of {true 7e-12 comp 0} {true 0 comp 3e-12}] $edges $nodes 1.5e-9 0]
    list [figure $one sampler_skew_ps] [figure $two sampler_skew_ps]
} -result {7.0 7.0}

test summary-4 {the order threshold is a magnitude} -body {
    set edges [slot_edges]
    set nodes [ring_of $edges 200e-12]
    set banks [banks_of {true 0 comp 0} {true 0 comp 0}]
    set early [sampler::summary $banks $edges $nodes 1.5e-9 -25e-12]
    set late [sampler::summary $banks $edges $nodes 1.5e-9 25e-12]
    list [dict get $early order_threshold_ps] [dict get $late order_threshold_ps]
} -result {25.0 25.0}

test summary-5 {a bank without a comp offset fails} -body {
    set edges [slot_edges]
    set banks [banks_of {true 0 comp 0} {true 0 comp 0}]
    dict set banks b_late {true 0}
    sampler::summary $banks $edges [ring_of $edges 200e-12] 1.5e-9 0
} -returnCodes error -match glob -result {bank b_late has no comp offset}

test summary-6 {buffer delays and their difference keep their sign} -body {
    set edges [slot_edges]
    set banks [banks_of {true 0 comp 0} {true 0 comp 0}]
    set slow [sampler::summary $banks $edges [ring_of $edges 212e-12] 1.5e-9 0]
    set fast [sampler::summary $banks $edges [ring_of $edges 188e-12] 1.5e-9 0]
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
    set result [sampler::summary [banks_of {true 0 comp 8e-12} {true 0 comp 8e-12} 0] $edges $nodes 1.5e-9 0]
    lmap name {ring_interval_min_ps ring_interval_max_ps sampler_lag_spread_ps} { figure $result $name }
} -result {40.0 60.0 18.0}

test summary-7b {a late bank's own lag does not count as spread} -body {
    set edges [slot_edges]
    set nodes [lmap edge $edges {
        lassign $edge time flop
        list [expr {$time - 200e-12 + ($flop eq "true" ? 5e-12 : -5e-12)}] $flop
    }]
    set result [sampler::summary [banks_of {true 0 comp 8e-12} {true 0 comp 8e-12} 25e-12] $edges $nodes 1.5e-9 0]
    figure $result sampler_lag_spread_ps
} -result {18.0}

test summary-8 {edges without matching ring crossings fail} -body {
    set edges [slot_edges]
    sampler::summary [banks_of {true 0 comp 0} {true 0 comp 0}] $edges [lrange [ring_of $edges 200e-12] 1 end] 1.5e-9 0
} -returnCodes error -match glob -result {30 buffered edges against 29*}

test summary-9 {a half delay of 25 ps splits every slot in two} -body {
    set edges [slot_edges]
    set result [sampler::summary [banks_of {true 30e-12 comp 30e-12} {true 30e-12 comp 30e-12}] $edges [ring_of $edges 200e-12] 1.5e-9 0]
    list [lmap delay [dict get $result late_decision_ps] {format %.1f $delay}] \
        [figure $result half_slot_interval_min_ps] [figure $result half_slot_interval_max_ps]
} -result {{25.0 25.0 25.0 25.0} 25.0 25.0}

test summary-10 {a 17 ps half delay gives 17 and 33 ps steps} -body {
    set edges [slot_edges]
    set result [sampler::summary [banks_of {true 0 comp 0} {true 0 comp 0} 17e-12] $edges [ring_of $edges 200e-12] 1.5e-9 0]
    list [figure $result half_slot_interval_min_ps] [figure $result half_slot_interval_max_ps]
} -result {17.0 33.0}

test summary-11 {each late decision is its own bank's and keeps its sign} -body {
    set edges [slot_edges]
    set banks [dict create a {true 30e-12 comp 32e-12} b {true 31e-12 comp 33e-12} \
        a_late {true 5e-12 comp 12e-12} b_late {true 40e-12 comp 4e-12}]
    set result [sampler::summary $banks $edges [ring_of $edges 200e-12] 1.5e-9 0]
    lmap delay [dict get $result late_decision_ps] {format %.1f $delay}
} -result {25.0 20.0 -9.0 29.0}

test summary-12 {the late banks count for asymmetry and skew in either order} -body {
    set edges [slot_edges]
    set nodes [ring_of $edges 200e-12]
    set one [dict create a {true 0 comp 0} b {true 0 comp 0} a_late {true -25e-12 comp -14e-12} b_late {true -20e-12 comp -25e-12}]
    set two [dict create a {true 0 comp 0} b {true 0 comp 0} a_late {true -20e-12 comp -25e-12} b_late {true -25e-12 comp -14e-12}]
    lmap banks [list $one $two] {
        set result [sampler::summary $banks $edges $nodes 1.5e-9 0]
        list [figure $result sampler_asym_ps] [figure $result sampler_skew_ps]
    }
} -result {{11.0 11.0} {11.0 11.0}}

test summary-13 {a missing late bank fails} -body {
    set edges [slot_edges]
    sampler::summary [dict create a {true 0 comp 0} b {true 0 comp 0} a_late {true 0 comp 0}] $edges [ring_of $edges 200e-12] 1.5e-9 0
} -returnCodes error -result {no bank b_late}

test main-1 {an unknown mode fails before any simulation} -body {
    sampler::main ring
} -returnCodes error -result {unknown mode 'ring': sampler or half_delay}

# One flop run's output, every path 20 ps before its clock line
proc flop_output {args} {
    set values [dict create trip_a 1.30e-9 trip_b 1.40e-9 det_rise_a 1.33e-9 det_rise_b 1.43e-9 \
        edge_a 1.55e-9 edge_b 1.65e-9 edge_a_late 1.575e-9 edge_b_late 1.675e-9 q_order 0]
    foreach {path line} {at a ac a bt b bc b alt a_late alc a_late blt b_late blc b_late} {
        dict set values d_$path [expr {[dict get $values edge_$line] - 20e-12}]
        dict set values q_$path 1
    }
    dict for {name value} $args { dict set values $name $value }
    set text ""
    dict for {name value} $values { append text "$name = $value\n" }
    return [sampler::figures $text]
}

test flops-1 {offsets are taken from each path's own detector trip} -body {
    set result [sampler::decisions [flop_output]]
    lmap path {at bt alt blt order} { format %.1f [expr {[lindex [dict get $result $path] 1] * 1e12}] }
} -result {-230.0 -230.0 -255.0 -255.0 100.0}

test flops-2 {a path's capture and the order flop are read from their own outputs} -body {
    set result [sampler::decisions [flop_output q_alc 0 q_order 1]]
    lmap path {alc blc order} { lindex [dict get $result $path] 0 }
} -result {0 1 1}

test flops-3 {a missing path fails} -body {
    set values [flop_output]
    dict unset values d_blc
    sampler::decisions $values
} -returnCodes error -match glob -result {no value for d_blc*}

test flops-4 {centres put each D edge on its own clock line, late lines later} -body {
    set result [sampler::centres [flop_output]]
    lmap key {x_at x_bt x_alt x_blc y} { format %.1f [expr {[dict get $result $key] * 1e12}] }
} -result {20.0 20.0 20.0 20.0 0.0}

test flops-5 {centres follow a moved clock line} -body {
    set result [sampler::centres [flop_output edge_a_late 1.60e-9]]
    lmap key {x_at x_alt x_alc} { format %.1f [expr {[dict get $result $key] * 1e12}] }
} -result {20.0 45.0 45.0}

test flops-6 {a garbled clock line fails} -body {
    sampler::centres [flop_output edge_b_late nan]
} -returnCodes error -match glob -result {edge_b_late is 'nan', not a number}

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

test half-1 {late decisions in the order A true, A comp, B true, B comp, with their sign} -body {
    set banks [dict create a {true 30e-12 comp 32e-12} b {true 31e-12 comp 33e-12} \
        a_late {true 5e-12 comp 12e-12} b_late {true 14e-12 comp 40e-12}]
    lmap delay [sampler::late_decisions $banks] {format %.1f [expr {$delay * 1e12}]}
} -result {25.0 20.0 17.0 -7.0}

test half-2 {a late bank without its comp offset fails} -body {
    sampler::late_decisions [dict create a {true 0 comp 0} b {true 0 comp 0} a_late {true 0} b_late {true 0 comp 0}]
} -returnCodes error -result {bank a_late has no comp offset}

test half-3 {half delays of the clock lines, A then B, with their sign} -body {
    lmap delay [sampler::line_delays [flop_output edge_a_late 1.58e-9 edge_b_late 1.642e-9]] {
        format %.1f [expr {$delay * 1e12}]
    }
} -result {30.0 -8.0}

test half-4 {a missing clock line fails} -body {
    set values [flop_output]
    dict unset values edge_b
    sampler::line_delays $values
} -returnCodes error -match glob -result {no value for edge_b*}

cleanupTests
