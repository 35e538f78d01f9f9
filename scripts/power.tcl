# Figures of the power bench from the table that its deck wrote.
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] logic_share.tcl]

set folder $env(SIGNOFF_DIR)
set deck [file join $folder run.sp]
set data [measure::read_table [file join $folder power.txt]]
set times [measure::column $data time]
set vdd [measure::deck_param $deck vdd]
set half [expr {$vdd / 2}]
set vin [measure::deck_param $deck vin]
set period [measure::deck_param $deck inj_period]

# SUPPLY CURRENT
set supply [lmap analog [measure::column $data ianalog] digital [measure::column $data idigital] {
    expr {$analog + $digital}
}]
set active [measure::mean $times $supply [measure::deck_param $deck active_start] [measure::deck_param $deck active_stop]]
set down [measure::mean $times $supply [measure::deck_param $deck down_start] [measure::deck_param $deck down_stop]]
measure::figure transistor_active_mw [expr {$active * $vdd * 1e3}]
measure::figure transistor_powerdown_ua [expr {$down * 1e6}]

# SAMPLER FLOPS
# The eight transistor flops of phase 0 stand for all 15 phases.
set flop [measure::column $data iflop]
set sampler_active_mw [expr {15 * [measure::mean $times $flop [measure::deck_param $deck active_start] \
    [measure::deck_param $deck active_stop]] * $vdd * 1e3}]
set sampler_down_ua [expr {15 * [measure::mean $times $flop [measure::deck_param $deck down_start] \
    [measure::deck_param $deck down_stop]] * 1e6}]
measure::figure sampler_active_mw $sampler_active_mw
measure::figure sampler_powerdown_ua $sampler_down_ua

# LOGIC SHARE
# The logic runs as its kit-cell netlist in d_cosim and draws nothing in ngspice, so its share is added from
# Liberty, less the bank flops, which the transistor flops above stand for.
set logic [logic_share::figures $folder $deck build/rtl/mautik_synth.v]
set logic_active_mw [expr {[dict get $logic active_mw] - [dict get $logic banks_active_mw]}]
set logic_down_ua [expr {[dict get $logic powerdown_ua] - [dict get $logic banks_powerdown_ua]}]
measure::figure logic_active_mw $logic_active_mw
measure::figure logic_powerdown_ua $logic_down_ua
measure::figure liberty_banks_active_mw [dict get $logic banks_active_mw]
measure::figure sampler_logic_mw [expr {$sampler_active_mw + $logic_active_mw}]
measure::figure active_mw [expr {$active * $vdd * 1e3 + $sampler_active_mw + $logic_active_mw}]
measure::figure powerdown_ua [expr {$down * 1e6 + $sampler_down_ua + $logic_down_ua}]

# SECOND WAKE
set rises [measure::crossings $times [measure::column $data en] $half rise]
if {[llength $rises] != 2} {
    error "en rises [llength $rises] times, the bench wakes twice"
}
set second [lindex $rises 1]
set expected [expr {$vin / 8e-3}]
set first {}
foreach entry [measure::codes $data $half 2e-9] {
    lassign $entry time code
    if {$time > $second && $first eq {} && abs($code - $expected) <= 1} {
        set first $time
    }
}
# With no right code the figure is left out, so its row reads as not measured and fails.
if {$first eq {}} {
    puts "note: no valid code within 1 LSB after the second wake by the end of the run"
} else {
    measure::figure second_wake_ns [expr {($first - $second) * 1e9}]
}
set stop [measure::window_end $times [measure::column $data win] $half]
set edges [lrange [measure::sampled_edges $data pb pbn $half [expr {$stop - 2 * $period}] $stop] end-30 end]
measure::figure second_k1_order [measure::k1_order $edges]
