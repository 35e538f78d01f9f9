package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
set cases [file join $root tests cases]

# SYNTHETIC RING
# Fifteen square waves with edges at given times; each edge is a 2 ps ramp between samples.
proc square_table {edge_times stop} {
    set step 1e-12
    set count [expr {int($stop / $step)}]
    set data [dict create time {}]
    for {set n 0} {$n <= $count} {incr n} {
        dict lappend data time [expr {$n * $step}]
    }
    for {set k 0} {$k < 15} {incr k} {
        set edges [lsort -real -index 0 [dict get $edge_times $k]]
        set level [expr {[lindex $edges 0 1] eq "r" ? 0.0 : 1.8}]
        set values {}
        set next 0
        for {set n 0} {$n <= $count} {incr n} {
            set time [expr {$n * $step}]
            while {$next < [llength $edges] && [lindex $edges $next 0] <= $time} {
                set level [expr {[lindex $edges $next 1] eq "r" ? 1.8 : 0.0}]
                incr next
            }
            lappend values $level
        }
        dict set data pb$k $values
    }
    return $data
}

# k=1 edge times with 50 ps slots, from 10.5 ps on, between samples, over three periods; rings may be swapped.
proc ring_edges {{swap 0} {shift {}}} {
    set times [dict create]
    for {set i 0} {$i < 3} {incr i} {
        set ring [expr {$swap && $i > 0 ? 3 - $i : $i}]
        for {set j 0} {$j < 5} {incr j} {
            set k [expr {5 * $ring + $j}]
            set rise [expr {(18 * $j + 20 * $i) % 30}]
            set list {}
            for {set period -1} {$period < 3} {incr period} {
                foreach slot [list $rise [expr {$rise + 15}]] direction {r f} {
                    set time [expr {10.5e-12 + ($slot + 30 * $period) * 50e-12}]
                    if {[dict exists $shift $k$direction]} {
                        set time [expr {$time + [dict get $shift $k$direction]}]
                    }
                    if {$time > 0} {
                        lappend list [list $time $direction]
                    }
                }
            }
            dict set times $k $list
        }
    }
    return $times
}

test slot-table-1 {V(0,0) rises in slot 0 and V(1,3) in slot 14} -body {
    set table [measure::slot_table]
    list [lindex $table 0] [lindex $table 14] [lindex $table 15] [lindex $table 29]
} -result {{0 r} {8 r} {0 f} {8 f}}

test slot-table-2 {the first slots follow the half-period listing} -body {
    lrange [measure::slot_table] 0 4
} -result {{0 r} {12 f} {9 r} {1 f} {13 r}}

test slot-table-3 {every node has one rising and one falling slot} -body {
    lsort -unique [measure::slot_table]
} -match glob -result {{0 f} {0 r} {1 f} *}

test crossings-1 {rising and falling crossings of a sampled ramp} -body {
    set times {0 1 2 3 4}
    set values {0 1 2 1 0}
    list [measure::crossings $times $values 1.5 rise] [measure::crossings $times $values 1.5 fall]
} -result {1.5 2.5}

test crossings-2 {both directions carry their sense} -body {
    measure::crossings {0 1 2 3 4} {0 2 0 2 0} 1.0 both
} -result {{0.5 r} {1.5 f} {2.5 r} {3.5 f}}

# Complement outputs as the inverse of the synthetic phases.
proc with_complements {data} {
    for {set k 0} {$k < 15} {incr k} {
        dict set data pbn$k [lmap value [dict get $data pb$k] {expr {1.8 - $value}}]
    }
    return $data
}

test k1-order-1 {a k=1 ring is in order and its intervals are 50 ps} -body {
    set data [with_complements [square_table [ring_edges] 3.2e-9]]
    set edges [lrange [measure::sampled_edges $data pb pbn 0.9 0.5e-9 3.0e-9] 0 30]
    set intervals [measure::intervals $edges]
    list [measure::k1_order $edges] [format %.2f [measure::min $intervals]] [format %.2f [measure::max $intervals]]
} -result {1 50.00 50.00}

test sampled-edges-1 {rising edges of both outputs give the same order and intervals} -body {
    set data [with_complements [square_table [ring_edges] 3.2e-9]]
    set edges [lrange [measure::sampled_edges $data pb pbn 0.9 0.5e-9 3.0e-9] 0 30]
    set intervals [measure::intervals $edges]
    list [measure::k1_order $edges] [format %.2f [measure::min $intervals]] [format %.2f [measure::max $intervals]]
} -result {1 50.00 50.00}

test sampled-edges-2 {a late complement output shows only on the falling slots} -body {
    set data [with_complements [square_table [ring_edges] 3.2e-9]]
    set late [lrepeat 20 1.8]
    dict set data pbn3 [concat $late [lrange [dict get $data pbn3] 0 end-20]]
    set intervals [measure::intervals [lrange [measure::sampled_edges $data pb pbn 0.9 0.5e-9 3.0e-9] 0 30]]
    list [format %.1f [measure::min $intervals]] [format %.1f [measure::max $intervals]]
} -result {30.0 70.0}

test k1-order-2 {rings 1 and 2 traded, as in k=2, fail the order} -body {
    set data [with_complements [square_table [ring_edges 1] 3.2e-9]]
    measure::k1_order [lrange [measure::sampled_edges $data pb pbn 0.9 0.5e-9 3.0e-9] 0 30]
} -result 0

test k1-order-3 {too few edges cannot be judged} -body {
    measure::k1_order {{1e-9 0 r}}
} -returnCodes error -match glob -result {only 1 phase edges*}

test intervals-1 {an edge 10 ps late makes 60 then 40 ps} -body {
    set data [with_complements [square_table [ring_edges 0 {4r 10e-12}] 3.2e-9]]
    set intervals [measure::intervals [lrange [measure::sampled_edges $data pb pbn 0.9 0.5e-9 3.0e-9] 0 30]]
    list [format %.1f [measure::min $intervals]] [format %.1f [measure::max $intervals]]
} -result {40.0 60.0}

test intervals-2 {an edge 15 ps early makes 35 then 65 ps} -body {
    set data [with_complements [square_table [ring_edges 0 {7f -15e-12}] 3.2e-9]]
    set intervals [measure::intervals [lrange [measure::sampled_edges $data pb pbn 0.9 0.5e-9 3.0e-9] 0 30]]
    list [format %.1f [measure::min $intervals]] [format %.1f [measure::max $intervals]]
} -result {35.0 65.0}

test extremes-1 {min and max in either order} -body {
    list [measure::min {3 1 2}] [measure::max {3 1 2}] [measure::min {1 3 2}] [measure::max {2 1 3}]
} -result {1 3 1 3}

test extremes-2 {no values is an error} -body {
    measure::min {}
} -returnCodes error -result {no values}

# LOCK
proc lock_case {phases} {
    set reference {}
    for {set n 0} {$n < 30} {incr n} {
        lappend reference [expr {$n * 1.5e-9}]
    }
    set ring {}
    foreach phase $phases n [lrange [lsearch -all $phases *] 0 end] {
        lappend ring [expr {($n + 1) * 1.5e-9 + $phase}]
    }
    return [list $ring $reference]
}

test lock-1 {lock at the first edge within 5 ps of the final phase} -body {
    lassign [lock_case {300e-12 200e-12 120e-12 60e-12 30e-12 12e-12 4e-12 1e-12 0 0 0 0 0 0 0}] ring reference
    format %.4f [expr {[measure::lock_time $ring $reference 1.5e-9 5e-12] / 1.5e-9}]
} -result 7.0027

test lock-2 {a ring that keeps slipping never locks} -body {
    set phases {}
    for {set n 0} {$n < 15} {incr n} {lappend phases [expr {$n * 20e-12}]}
    lassign [lock_case $phases] ring reference
    measure::lock_time $ring $reference 1.5e-9 5e-12
} -result {}

test lock-3 {a phase near the period wraps to a small error} -body {
    lassign [lock_case {600e-12 1499e-12 1e-12 0 0 0 0 0 0 0 0 0}] ring reference
    format %.4f [expr {[measure::lock_time $ring $reference 1.5e-9 5e-12] / 1.5e-9}]
} -result 2.9993

test settle-1 {settling into a band around the final value} -body {
    measure::settle_time {0 1 2 3 4 5} {0 0.5 0.9 0.99 1.0 1.0} 0.02
} -result 3

test window-means-1 {ripple averages out over whole windows} -body {
    set times {}
    set values {}
    for {set n 0} {$n <= 400} {incr n} {
        lappend times [expr {$n * 0.01}]
        lappend values [expr {1.0 + 0.1 * sin(2 * acos(-1) * $n * 0.01)}]
    }
    lassign [measure::window_means $times $values 1.0] centres means
    list [llength $means] [lmap mean $means {format %.3f $mean}] [lindex $centres 0]
} -result {4 {1.000 1.000 1.000 1.000} 0.5}

test window-means-2 {a table shorter than two windows fails} -body {
    measure::window_means {0 1 2} {0 0 0} 1.5
} -returnCodes error -result {the table is shorter than two windows}

# CODES
test signed-1 {five-bit two's complement} -body {
    list [measure::signed {0 1 1 1 1}] [measure::signed {1 0 0 0 1}] [measure::signed {1 1 1 1 1}] [measure::signed {0 0 0 0 0}]
} -result {15 -15 -1 0}

test codes-1 {codes are read after valid rises} -body {
    set data [dict create time {0 1 2 3 4 5 6} valid {0 0 1.8 1.8 0 0 0} \
        code4 {1.8 1.8 1.8 1.8 1.8 0 0} code3 {1.8 1.8 1.8 1.8 1.8 0 0} code2 {0 0 1.8 1.8 1.8 0 0} \
        code1 {0 0 0 0 0 0 0} code0 {1.8 1.8 1.8 1.8 1.8 0 0}]
    measure::codes $data 0.9 1.0
} -result {{1.5 -3}}

# TRANSFER
proc ramp_inputs {} {
    set inputs {}
    for {set n 0} {$n < 17} {incr n} {lappend inputs [expr {-96.0 + 12.0 * $n}]}
    return $inputs
}

test transfer-1 {ideal 8 mV codes} -body {
    set inputs [ramp_inputs]
    set codes [lmap input $inputs {expr {round($input / 8.0)}}]
    set result [measure::transfer $inputs $codes 8.0]
    list [expr {abs([dict get $result lsb_mv] - 8.0) < 0.3}] [dict get $result monotonic] \
        [expr {[dict get $result error_lsb] <= 0.5}] [expr {[dict get $result inl_lsb] <= 0.6}]
} -result {1 1 1 1}

test transfer-2 {codes at twice the gain show a 4 mV step and a large error} -body {
    set inputs [ramp_inputs]
    set codes [lmap input $inputs {expr {max(-15, min(15, round($input / 4.0)))}}]
    set result [measure::transfer $inputs $codes 8.0]
    list [expr {[dict get $result lsb_mv] < 6}] [expr {[dict get $result error_lsb] >= 6}]
} -result {1 1}

test transfer-3 {a code that falls is not monotonic} -body {
    set inputs [ramp_inputs]
    set codes [lmap input $inputs {expr {round($input / 8.0)}}]
    lset codes 9 [expr {[lindex $codes 8] - 1}]
    dict get [measure::transfer $inputs $codes 8.0] monotonic
} -result 0

test transfer-4 {codes falling with the input are an error} -body {
    set inputs [ramp_inputs]
    measure::transfer $inputs [lmap input $inputs {expr {-round($input / 8.0)}}] 8.0
} -returnCodes error -result {the codes do not rise with the input}

test transfer-5 {unequal lists are an error} -body {
    measure::transfer {1 2 3} {1 2} 8.0
} -returnCodes error -match glob -result {3 inputs against 2 codes}

# POWER
test mean-1 {a constant and a ramp} -body {
    list [measure::mean {0 1 2 3} {2 2 2 2} 0.5 2.5] [measure::mean {0 1 2 3} {0 1 2 3} 1 3]
} -result {2.0 2.0}

test mean-2 {a window outside the table is an error} -body {
    measure::mean {0 1 2 3} {0 1 2 3} 1 4
} -returnCodes error -match glob -result {window*outside the table}

# INPUT FILES
test table-1 {a table with vector names} -body {
    set data [measure::read_table [file join $cases table_good.txt]]
    list [dict keys $data] [measure::column $data pb0]
} -result {{time en pb0} {0 0.9 1.8}}

test table-2 {a value that is no number fails} -body {
    measure::read_table [file join $cases table_garbled.txt]
} -returnCodes error -match glob -result {*row 3 holds 'nan'}

test table-3 {a short row fails} -body {
    measure::read_table [file join $cases table_ragged.txt]
} -returnCodes error -match glob -result {*row 3 has 2 values, not 3}

test table-4 {a missing table fails} -body {
    measure::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {no table at *}

test table-5 {a missing column fails} -body {
    measure::column [measure::read_table [file join $cases table_good.txt]] pb1
} -returnCodes error -result {no column pb1}

test param-1 {the last setting of a parameter wins, with its scale} -body {
    set deck [file join $cases deck_params.sp]
    lmap name {vdd vin inj_period} {format %.4g [measure::deck_param $deck $name]}
} -result {1.62 0.04 1.5e-09}

test param-2 {a parameter the deck lacks fails} -body {
    measure::deck_param [file join $cases deck_params.sp] overload
} -returnCodes error -match glob -result {deck * sets no overload}

test number-1 {scale suffixes} -body {
    lmap text {10meg 2.5u -3m 7} {format %.4g [measure::number $text]}
} -result {1e+07 2.5e-06 -0.003 7}

test number-2 {an expression is no number} -body {
    measure::number {{8*inj_period}}
} -returnCodes error -match glob -result {*is no number}

test window-end-1 {the last fall of the window, less the margin, of two windows} -body {
    set times {0 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9 7e-9}
    set win {0 1.8 1.8 0 0 1.8 1.8 0}
    list [format %.3g [measure::window_end $times $win 0.9]] [format %.3g [measure::window_end $times $win 0.9 0]]
} -result {6.3e-09 6.5e-09}

test window-end-2 {a window that never closes fails} -body {
    measure::window_end {0 1e-9 2e-9} {0 1.8 1.8} 0.9
} -returnCodes error -match glob -result {*never closes*}

cleanupTests
