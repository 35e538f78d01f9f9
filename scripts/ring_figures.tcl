# Figures of the ring benches core, slope and relock from the tables that their decks wrote.
set here [file dirname [info script]]
source [file join $here measure.tcl]
source [file join $here ring_measure.tcl]

set kind [lindex $argv 0]
set folder $env(SIGNOFF_DIR)
set deck [file join $folder run.sp]
set half [expr {[measure::deck_param $deck vdd] / 2}]

switch -- $kind {
    core {
        set edges [ring::last_edges [measure::read_table [file join $folder core.txt]] $half]
        set order [measure::k1_order $edges]
        measure::figure k1_order $order
        set intervals [measure::intervals $edges]
        measure::figure interval_min_ps [measure::min $intervals]
        measure::figure interval_max_ps [measure::max $intervals]
        if {$order} {
            puts "intervals by slot: [lmap value [ring::slot_intervals $edges] {format %.1f $value}]"
        }
    }
    slope {
        # The two runs lie 1% of detune apart.
        set minus [ring::slot_intervals [ring::last_edges [measure::read_table [file join $folder slope_minus.txt]] $half]]
        set plus [ring::slot_intervals [ring::last_edges [measure::read_table [file join $folder slope_plus.txt]] $half]]
        puts "intervals at -0.5%: [lmap value $minus {format %.1f $value}]"
        puts "intervals at +0.5%: [lmap value $plus {format %.1f $value}]"
        measure::figure interval_slope_ps [ring::largest_change $minus $plus]
    }
    relock {
        set data [measure::read_table [file join $folder relock.txt]]
        set times [measure::column $data time]
        set release [measure::deck_param $deck hold_release]
        set period [expr {1.5e-9 / (1 + [measure::deck_param $deck detune])}]
        set reference [measure::crossings $times [measure::column $data clk_p] $half rise]
        set ring [measure::crossings $times [measure::column $data q0] $half rise]
        set ring [lmap edge $ring {expr {$edge > $release ? $edge : [continue]}}]
        set lock [measure::lock_time $ring $reference $period 5e-12]
        if {$lock eq {}} {
            puts "note: the ring is not locked by the end of the run"
            measure::figure relock_ns [expr {([lindex $times end] - $release) * 1e9}]
        } else {
            measure::figure relock_ns [expr {($lock - $release) * 1e9}]
        }
        measure::figure k1_order [measure::k1_order [ring::last_edges $data $half]]
    }
    default {
        error "unknown ring bench '$kind'; valid: core slope relock"
    }
}
