set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts ring_measure.tcl]
source [file join $root scripts trim_code.tcl]

# SETTINGS
# The ring runs from 1 ns and its frequency is averaged over the last 28 ns of each run, about
# five beats of the ring against the clock at 30% detune.
set max_runs 10
set settle 7e-9
set t_stop 35e-9
set spread_codes {0 32 63}

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "trim_ring: $name is not set"
        exit 2
    }
    return $::env($name)
}

set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set run_dir [need SIGNOFF_DIR]
set process_index [need SIGNOFF_PROCESS_INDEX]
set vdd [need SIGNOFF_VDD]
foreach file [list $header $netlist] {
    if {![file readable $file]} {
        puts stderr "trim_ring: cannot read $file"
        exit 2
    }
}

# FREE-RUNNING FREQUENCY AT A CODE
# One deck runs the clock 30% above and 30% below 666.67 MHz.
proc ring_frequency {table} {
    global settle
    set data [measure::read_table $table]
    set times [measure::column $data time]
    set half [expr {[lindex [measure::column $data mid] 0]}]
    set edges [measure::crossings $times [measure::column $data ph3] $half rise]
    set edges [lmap edge $edges {expr {$edge >= $settle ? $edge : [continue]}}]
    if {[llength $edges] < 10} {
        error "only [llength $edges] ring edges in $table"
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

set frequencies [dict create]
proc measure_code {code} {
    global header netlist root run_dir t_stop settle frequencies
    if {[dict exists $frequencies $code]} {
        return [dict get $frequencies $code]
    }
    set name ring_code_$code
    set control "save v(ph3) v(mid)
set wr_singlescale
set wr_vecnames
tran 5p $t_stop $settle
wrdata ${name}_above.txt v(ph3) v(mid)
alterparam detune = -0.3
reset
tran 5p $t_stop $settle
wrdata ${name}_below.txt v(ph3) v(mid)"
    set text [ring::deck "free-running Cyc-CRO at trim_ring code $code" $header $netlist $root $code \
        {detune 0.3 inj_delay 0} $control]
    if {[catch {
        ring::run $run_dir $name $text
        set above [ring_frequency [file join $run_dir ${name}_above.txt]]
        set below [ring_frequency [file join $run_dir ${name}_below.txt]]
        set freq [ring::free_frequency $above $below]
    } message]} {
        puts stderr "trim_ring: code $code: $message"
        exit 1
    }
    puts [format "code %d: %.2f MHz (%.2f at +30%%, %.2f at -30%%)" $code [expr {$freq / 1e6}] \
        [expr {$above / 1e6}] [expr {$below / 1e6}]]
    dict set frequencies $code $freq
    return $freq
}

# TABULATED CODE
set table_file [file join $root spice trim_table.spice]
if {[catch {
    set in [open $table_file]
    set table [read $in]
    close $in
    set table_code [trim_code::lookup $table trim_ring_code $process_index $vdd]
} message]} {
    puts stderr "trim_ring: $message"
    exit 2
}

# SEARCH AND FIGURES
if {[catch {ring::search measure_code 6 $max_runs} result]} {
    puts stderr "trim_ring: $result"
    exit 1
}
set best [lindex $result 0]
puts "ring_code_best = $best"
puts "ring_code_table = $table_code"
puts "freq_best_mhz = [format %.4f [expr {[measure_code $best] / 1e6}]]"
puts "freq_error_pct = [format %.4f [ring::error_pct [measure_code $table_code]]]"

# SPREAD OVER THE TRIM RANGE
foreach code $spread_codes {
    puts "freq_code${code}_mhz = [format %.2f [expr {[measure_code $code] / 1e6}]]"
}
puts "trim_runs = [dict size $frequencies]"
