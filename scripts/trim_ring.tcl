set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts ring_measure.tcl]
source [file join $root scripts trim_code.tcl]

# SETTINGS
# The ring runs from 1 ns, and its frequency is taken from the edges over the last 28 ns of each run.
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
set temp [need SIGNOFF_TEMP]
foreach file [list $header $netlist] {
    if {![file readable $file]} {
        puts stderr "trim_ring: cannot read $file"
        exit 2
    }
}

# FREE-RUNNING FREQUENCY AT A CODE
# The injectors are in place but disabled, so nothing pulls the ring.
set frequencies [dict create]
proc measure_code {code} {
    global header netlist root run_dir t_stop settle frequencies
    if {[dict exists $frequencies $code]} {
        return [dict get $frequencies $code]
    }
    set name ring_code_$code
    set text [ring::deck "free-running Cyc-CRO at trim_ring code $code" $header $netlist $root $code \
        {detune 0 inj_delay 0 inj_on 0} [ring::free_control $name $t_stop $settle]]
    if {[catch {
        ring::run $run_dir $name $text
        set freq [ring::table_frequency [file join $run_dir $name.txt] $settle]
    } message]} {
        puts stderr "trim_ring: code $code: $message"
        exit 1
    }
    puts [format "code %d: %.2f MHz" $code [expr {$freq / 1e6}]]
    dict set frequencies $code $freq
    return $freq
}

# TABULATED CODE
set table_file [file join $root spice trim_table.spice]
if {[catch {
    set in [open $table_file]
    set table [read $in]
    close $in
    set table_code [trim_code::lookup $table trim_ring_code $process_index $vdd $temp]
} message]} {
    puts stderr "trim_ring: $message"
    exit 2
}

# LOCKED INTERVALS AT A CODE
# The ring locked at 666.67 MHz, its intervals read at the phase buffer outputs after 35 ns.
proc unevenness {code} {
    global header netlist root run_dir vdd
    set name locked_code_$code
    set nodes {clk_p}
    for {set n 0} {$n < 15} {incr n} {
        lappend nodes q$n qb$n
    }
    set vectors [join [lmap node $nodes {string cat v( $node )}]]
    set control "save $vectors
set wr_singlescale
set wr_vecnames
tran 5p 40n 35n
wrdata $name.txt $vectors"
    if {[catch {
        ring::run $run_dir $name [ring::deck "Cyc-CRO locked at trim_ring code $code" $header $netlist $root $code \
            {detune 0 inj_delay 0} $control]
        set worst [ring::unevenness [ring::last_edges [measure::read_table [file join $run_dir $name.txt]] \
            [expr {$vdd / 2.0}]]]
    } message]} {
        puts stderr "trim_ring: code $code locked: $message"
        exit 1
    }
    puts [format "code %d locked: intervals within %.1f ps of 50 ps" $code $worst]
    return $worst
}

# SEARCH AND FIGURES
# Of the codes next to the free-running target whose frequency lies within the trim limit, the one that
# locks most evenly is chosen. The disabled injectors load their nodes differently from running ones,
# and the phase buffers' rise and fall delays add their own pattern, so the two codes can differ.
set limit_pct 0.5
if {[catch {ring::search measure_code 6 $max_runs} result]} {
    puts stderr "trim_ring: $result"
    exit 1
}
set nearest [lindex $result 0]
set best ""
foreach code [list [expr {$nearest - 1}] $nearest [expr {$nearest + 1}]] {
    if {$code < 0 || $code > 63 || abs([ring::error_pct [measure_code $code]]) > $limit_pct} {
        continue
    }
    set worst [unevenness $code]
    if {$best eq "" || $worst < $best_worst} {
        set best $code
        set best_worst $worst
    }
}
if {$best eq ""} {
    set best $nearest
    set best_worst [unevenness $nearest]
}
puts "ring_code_nearest = $nearest"
puts "ring_code_best = $best"
puts "ring_code_table = $table_code"
puts "locked_unevenness_ps = [format %.2f $best_worst]"
puts "freq_best_mhz = [format %.4f [expr {[measure_code $best] / 1e6}]]"
puts "freq_error_pct = [format %.4f [ring::error_pct [measure_code $table_code]]]"

# SPREAD OVER THE TRIM RANGE
foreach code $spread_codes {
    puts "freq_code${code}_mhz = [format %.2f [expr {[measure_code $code] / 1e6}]]"
}
puts "trim_runs = [dict size $frequencies]"
