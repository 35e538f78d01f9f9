# Figures of the wake bench from the table that its deck wrote.
source [file join [file dirname [info script]] measure.tcl]

set folder $env(SIGNOFF_DIR)
set deck [file join $folder run.sp]
set data [measure::read_table [file join $folder wake.txt]]
set times [measure::column $data time]
set vdd [measure::deck_param $deck vdd]
set half [expr {$vdd / 2}]
set vin [measure::deck_param $deck vin]
set period [measure::deck_param $deck inj_period]

# ENABLE AND BIAS
set t_en [lindex [measure::crossings $times [measure::column $data en] $half rise] 0]
if {$t_en eq {}} {
    error "en never rises"
}
# Each line is averaged over injection periods and held to 1% of its final value.
set settled $t_en
foreach line {vbn_ring vbp_ring} {
    lassign [measure::window_means $times [measure::column $data $line] $period] centres means
    set band [expr {0.01 * abs([lindex $means end])}]
    set settled [expr {max($settled, [measure::settle_time $centres $means $band])}]
}
measure::figure bias_settle_ns [expr {($settled - $t_en) * 1e9}]

# LOCK
# Taken on the ring node V(0,0) itself, since the phase buffers' outputs run only inside the window.
set reference [measure::crossings $times [measure::column $data clk_inj_p] $half rise]
set ring [measure::crossings $times [measure::column $data ph0] $half rise]
set ring [lmap edge $ring {expr {$edge > $t_en ? $edge : [continue]}}]
set lock [measure::lock_time $ring $reference $period 5e-12]
if {$lock eq {}} {
    puts "note: the ring is not locked by the end of the run"
    measure::figure lock_ns [expr {([lindex $times end] - $t_en) * 1e9}]
} else {
    measure::figure lock_ns [expr {($lock - $t_en) * 1e9}]
}

# ORDER AND INTERVALS
# Over the last two periods of the last window, as the banks see them.
set stop [measure::window_end $times [measure::column $data win] $half]
set edges [measure::sampled_edges $data pb pbn $half [expr {$stop - 2 * $period}] $stop]
set edges [lrange $edges end-30 end]
measure::figure k1_order [measure::k1_order $edges]
set intervals [measure::intervals $edges]
measure::figure interval_min_ps [measure::min $intervals]
measure::figure interval_max_ps [measure::max $intervals]

# FIRST CODE
set expected [expr {$vin / 8e-3}]
set first {}
foreach entry [measure::codes $data $half 2e-9] {
    lassign $entry time code
    puts "code at [format %.2f [expr {($time - $t_en) * 1e9}]] ns: $code"
    if {$first eq {} && abs($code - $expected) <= 1} {
        set first $time
    }
}
# With no right code the figure is left out, so its rows read as not measured and fail.
if {$first eq {}} {
    puts "note: no valid code within 1 LSB of [format %.1f $expected] by the end of the run"
} else {
    measure::figure first_code_ns [expr {($first - $t_en) * 1e9}]
}
