# Figures of the transfer bench from the table that its deck wrote.
source [file join [file dirname [info script]] measure.tcl]

set folder $env(SIGNOFF_DIR)
set deck [file join $folder run.sp]
set data [measure::read_table [file join $folder transfer.txt]]
set times [measure::column $data time]
set half [expr {[measure::deck_param $deck vdd] / 2}]
set start [measure::deck_param $deck vin_start]
set step [measure::deck_param $deck vin_step]
set count [expr {int([measure::deck_param $deck vin_count])}]
set warmup [expr {int([measure::deck_param $deck warmup])}]

# CODES AGAINST THE APPLIED INPUT
# The input is read from the pins at each code, so a stimulus that missed its frame shows.
set inputs {}
set codes {}
foreach entry [lrange [measure::codes $data $half 2e-9] $warmup end] {
    lassign $entry time code
    set vin [expr {[measure::value_at $times [measure::column $data vfb] [expr {$time - 14e-9}]]
                   - [measure::value_at $times [measure::column $data vref] [expr {$time - 14e-9}]]}]
    lappend inputs [expr {$vin * 1e3}]
    lappend codes $code
    puts [format "vin %8.2f mV  code %3d" [expr {$vin * 1e3}] $code]
}
if {[llength $codes] != $count + 2} {
    error "[llength $codes] codes, the bench applies [expr {$count + 2}] inputs"
}
for {set n 0} {$n < $count} {incr n} {
    set applied [expr {($start + $n * $step) * 1e3}]
    if {abs([lindex $inputs $n] - $applied) > 1.0} {
        error "frame $n saw [lindex $inputs $n] mV, not $applied mV"
    }
}

# FIGURES
set result [measure::transfer [lrange $inputs 0 [expr {$count - 1}]] [lrange $codes 0 [expr {$count - 1}]] 8.0]
foreach name {error_lsb lsb_mv monotonic inl_lsb} {
    measure::figure $name [dict get $result $name]
}
measure::figure overload_pos_code [lindex $codes $count]
measure::figure overload_neg_code [lindex $codes [expr {$count + 1}]]
