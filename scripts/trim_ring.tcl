set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts ring_measure.tcl]

# SETTINGS
# One run is the ring held while the bias settles from its operating point,
# released at 1 ns and timed over three periods after 8 ns.
set max_runs 10
set t_stop 18e-9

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
foreach file [list $header $netlist] {
    if {![file readable $file]} {
        puts stderr "trim_ring: cannot read $file"
        exit 2
    }
}

# DECK
proc deck_text {code} {
    global header netlist root t_stop
    set text "* free-running Cyc-CRO at trim_ring code $code\n"
    append text ".include \"$header\"\n.include \"$netlist\"\n"
    append text ".include \"[file join $root spice cro.spice]\"\n\n"
    append text "* SUPPLIES
vring vdd_ring 0 {vdd}
vbuf vdd_buf 0 {vdd}
vbias vdd_bias 0 {vdd}
vlogic vddd 0 {vdd}
vvtc vdd_vtc 0 {vdd}
vref_sup ref_sup 0 {vdd}
iref ref_sup iref 10u
cref iref 0 1p
vmid mid 0 {vdd/2}

* CONTROLS
* The injection cell's en is held low, so its injectors are stopped and the ring runs free.
ven en_src 0 {vdd}
ren en_src en 1k
vinj inj_src 0 0
rinj inj_src inj_en 1k
vhold hold_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
rhold hold_src hold 1k
vclkp clkp_src 0 0
rclkp clkp_src clk_p 500
vclkn clkn_src 0 {vdd}
rclkn clkn_src clk_n 500

* TRIM PINS\n"
    foreach bit {5 4 3 2 1 0} value [ring::bits $code] {
        append text "vr$bit r$bit 0 [expr {$value ? "{vdd}" : "0"}]\nrr$bit r$bit trim_ring$bit 1k\n"
    }
    foreach bit {4 3 2 1 0} value {1 0 0 0 0} {
        append text "vg$bit g$bit 0 [expr {$value ? "{vdd}" : "0"}]\nrg$bit g$bit trim_gain$bit 1k\n"
    }
    append text "
* BIAS AND CORE
xbias iref en trim_ring5 trim_ring4 trim_ring3 trim_ring2 trim_ring1 trim_ring0 trim_gain4 trim_gain3 trim_gain2 trim_gain1 trim_gain0 vbp vbn vbp_vtc vdd_bias 0 bias
xdut ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 vbp vbn clk_p clk_n inj_en hold vdd_ring 0 cro
xvtcload 0 vbp_vtc vdd_vtc vdd_vtc sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PHASE BUFFERS
* Each output carries two flop D pins and 5f of wire, as in the top level.\n"
    for {set n 0} {$n < 15} {incr n} {
        append text "xbuf$n ph$n en q$n qb$n vdd_buf 0 phase_buf\n"
        append text "cwq$n q$n 0 8.36f\ncwqb$n qb$n 0 8.36f\n"
    }
    append text "
.control
tran 5p $t_stop
meas tran t_first when v(ph3)=v(mid) rise=1 from=8n
meas tran t_last when v(ph3)=v(mid) rise=4 from=8n
let period = (t_last - t_first) / 3
echo \"period_s = \$&period\"
.endc
.end
"
    return $text
}

# ONE RUN
set run_count 0
proc measure {code} {
    global run_dir run_count
    incr run_count
    set name [file join $run_dir ring_code_$code]
    set out [open $name.sp w]
    puts $out [deck_text $code]
    close $out
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        puts stderr "trim_ring: ngspice failed at code $code: $message"
        exit 1
    }
    set in [open $name.log]
    set log [read $in]
    close $in
    if {[catch {ring::figure $log period_s} period] || $period <= 0} {
        puts stderr "trim_ring: no period at code $code ($period)"
        exit 1
    }
    set freq [expr {1.0 / $period}]
    puts "code $code: [format %.4f [expr {$freq / 1e6}]] MHz"
    return $freq
}

# TABULATED CODE
set table_file [file join $root spice trim_table.spice]
if {[catch {
    set in [open $table_file]
    set table [read $in]
    close $in
    set table_code [ring::table_value $table trim_ring_code $process_index]
} message]} {
    puts stderr "trim_ring: $message"
    exit 2
}

# SEARCH AND FIGURES
lassign [ring::search measure 6 [expr {$max_runs - 1}]] best freqs
if {[dict exists $freqs $table_code]} {
    set table_freq [dict get $freqs $table_code]
} else {
    set table_freq [measure $table_code]
}
puts "ring_code_best = $best"
puts "ring_code_table = $table_code"
puts "freq_best_mhz = [format %.4f [expr {[dict get $freqs $best] / 1e6}]]"
puts "freq_error_pct = [format %.4f [ring::error_pct $table_freq]]"
puts "trim_runs = $run_count"
