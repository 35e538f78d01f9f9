set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts ring_measure.tcl]
source [file join $root scripts trim_code.tcl]

# SETTINGS
# Each side of the lock range is bracketed 25% wide from the free-running frequency and halved
# six times, to 0.4%. A detune locks when the ring keeps the clock period within 0.1% and its
# phase within 5 ps over five periods from 32 ns, 31 ns after hold falls.
set steps 6
set reach 0.25
set settle 7e-9
set t_stop 35e-9

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "lock_centre: $name is not set"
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
        puts stderr "lock_centre: cannot read $file"
        exit 2
    }
}

# TABULATED CODE
if {[catch {
    set in [open [file join $root spice trim_table.spice]]
    set table [read $in]
    close $in
    set code [trim_code::lookup $table trim_ring_code $process_index $vdd $temp]
} message]} {
    puts stderr "lock_centre: $message"
    exit 2
}

# FREE-RUNNING FREQUENCY
# The injectors are in place but disabled, as the trim search measures the ring.
if {[catch {
    ring::run $run_dir free [ring::deck "free-running Cyc-CRO at trim_ring code $code" $header $netlist \
        $root $code {detune 0 inj_delay 0 inj_on 0} [ring::free_control free $t_stop $settle]]
    set free [ring::table_frequency [file join $run_dir free.txt] $settle]
} message]} {
    puts stderr "lock_centre: $message"
    exit 1
}
puts "free_mhz = [format %.3f [expr {$free / 1e6}]]"

# LOCK AT ONE DETUNE
# detune is taken against the free-running frequency here, and turned into the clock's.
set results [dict create]
proc locked {offset} {
    global header netlist root run_dir code free results
    set key [format %.6f $offset]
    if {[dict exists $results $key]} {
        return [dict get $results $key]
    }
    set detune [expr {$free * (1 + $offset) / $ring::target_hz - 1}]
    # The run lasts seven clock periods past 36 ns, so the measures fit at the slowest clock.
    set stop [expr {max(45e-9, 36e-9 + 7 * 1.5e-9 / (1 + $detune))}]
    set control "save v(ph0) v(clk_p) v(mid)
tran 5p $stop
meas tran r_first when v(ph0)=v(mid) rise=1 from=32n
meas tran r_last when v(ph0)=v(mid) rise=6 from=32n
meas tran c_first when v(clk_p)=v(mid) rise=1 from=r_first
meas tran c_last when v(clk_p)=v(mid) rise=6 from=r_first
let period_error = abs((r_last - r_first) / (c_last - c_first) - 1)
let drift = abs((c_last - r_last) - (c_first - r_first))
let locked = (period_error lt 1e-3) and (drift lt 5e-12)
echo \"locked = \$&locked\""
    set name lock_[expr {[dict size $results] + 1}]
    if {[catch {
        set log [ring::run $run_dir $name [ring::deck "Cyc-CRO at trim_ring code $code, clock $key off free-running" \
            $header $netlist $root $code [dict create detune $detune inj_delay 0] $control]]
        set value [expr {[ring::figure $log locked] != 0}]
    } message]} {
        puts stderr "lock_centre: $message"
        exit 1
    }
    puts [format "clock %+.2f%% from free-running: %s" [expr {100 * $offset}] [expr {$value ? "locked" : "not locked"}]]
    dict set results $key $value
    return $value
}

# EDGES AND CENTRE
if {[catch {
    set high [ring::lock_edge locked 0.0 $reach $steps]
    set low [ring::lock_edge locked 0.0 [expr {-$reach}] $steps]
} message]} {
    puts stderr "lock_centre: $message"
    exit 1
}
puts "lock_range_low_pct = [format %.3f [expr {100 * $low}]]"
puts "lock_range_high_pct = [format %.3f [expr {100 * $high}]]"
puts "lock_range_centre_pct = [format %.3f [expr {50 * ($low + $high)}]]"
puts "lock_runs = [dict size $results]"
