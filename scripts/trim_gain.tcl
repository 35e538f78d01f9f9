# VTC gain against trim_gain, at the tabulated code and from a search at this corner.

source [file join [file dirname [file normalize [info script]]] trim_code.tcl]

namespace eval trim_gain {
    variable target 6.25        ;# ps/mV, 50 ps per 8 mV
    # The chord at +/-72 mV has the slope of the best-fit line over +/-96 mV, which the step size
    # is judged on, while the pair's compression and the ramps' expansion leave a little curvature.
    variable step 0.072         ;# V, input each side of zero
}

# FIGURE PARSING
proc trim_gain::figure {text name} {
    set value ""
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $line -> found]} { set value $found }
    }
    if {$value eq "" || ![string is double -strict $value]} {
        error "no number for $name in the simulator output"
    }
    return $value
}

# Gain from the detector delay difference (t_a - t_b, in s) at -step and +step.
proc trim_gain::gain {late_minus late_plus} {
    variable step
    return [expr {($late_plus - $late_minus) * 1e12 / (2 * $step * 1000)}]
}

# CODE SEARCH
# Gain falls as the code raises the current, so a bisection finds the first code at or below
# the target, and the better of it and the code below wins. Runs are limited by count.
proc trim_gain::search {measure {low 0} {high 31}} {
    variable target
    set cache [dict create]
    set runs 0
    set lower $low
    set upper $high
    while {$lower < $upper && $runs < 8} {
        set middle [expr {($lower + $upper) / 2}]
        if {![dict exists $cache $middle]} {
            dict set cache $middle [{*}$measure $middle]
            incr runs
        }
        if {[dict get $cache $middle] <= $target} { set upper $middle } else { set lower [expr {$middle + 1}] }
    }
    set best $lower
    foreach code [list $lower [expr {$lower - 1}]] {
        if {$code < $low || $code > $high} continue
        if {![dict exists $cache $code]} { dict set cache $code [{*}$measure $code] }
        if {abs([dict get $cache $code] - $target) < abs([dict get $cache $best] - $target)} { set best $code }
    }
    return [list $best [dict get $cache $best]]
}

# SPAN AND STEPS
# Every code is measured, so the search, the ends and the steps come from the same runs.
proc trim_gain::sweep {measure {codes 32}} {
    set gains [dict create]
    for {set code 0} {$code < $codes} {incr code} {
        dict set gains $code [{*}$measure $code]
    }
    return $gains
}

# Largest step between neighbouring codes, in percent of the smaller gain, and whether every
# code gives less gain than the one below it.
proc trim_gain::steps {gains} {
    set codes [lsort -integer [dict keys $gains]]
    if {[llength $codes] < 2} {
        error "fewer than two codes to compare"
    }
    set worst 0.0
    set monotonic 1
    set previous {}
    foreach code $codes {
        set gain [dict get $gains $code]
        if {![string is double -strict $gain] || $gain <= 0} {
            error "gain '$gain' at code $code is not a positive number"
        }
        if {$previous ne {}} {
            if {$code != $previous_code + 1} {
                error "codes $previous_code and $code are not neighbours"
            }
            if {$gain >= $previous} { set monotonic 0 }
            set step [expr {(max($gain, $previous) / min($gain, $previous) - 1) * 100}]
            if {$step > $worst} { set worst $step }
        }
        set previous $gain
        set previous_code $code
    }
    return [list $worst $monotonic]
}

# Room left beyond the chosen code, in percent of its gain: up to code 0 and down to the top code.
proc trim_gain::spare {gains code} {
    set codes [lsort -integer [dict keys $gains]]
    set chosen [dict get $gains $code]
    set high [dict get $gains [lindex $codes 0]]
    set low [dict get $gains [lindex $codes end]]
    return [list [expr {($high / $chosen - 1) * 100}] [expr {($chosen / $low - 1) * 100}]]
}

# DECK
proc trim_gain::deck {header netlist vdd code vin} {
    set bits {}
    for {set bit 4} {$bit >= 0} {incr bit -1} { lappend bits [expr {($code >> $bit) & 1}] }
    set lines [list "vtc gain at trim_gain $code, vin $vin" \
        ".include \"$header\"" ".include \"$netlist\"" \
        "vdda vdda 0 $vdd" "vdda_vtc vdda_vtc 0 $vdd" "vss vss 0 0" \
        "iref 0 iref 10u" "ven en_s 0 $vdd" "ren en_s en 1k"]
    set gain_nodes {}
    foreach bit {4 3 2 1 0} level $bits {
        lappend lines "vgain$bit g${bit}_s 0 [expr {$level * $vdd}]" "rgain$bit g${bit}_s g$bit 1k"
        lappend gain_nodes g$bit
    }
    # The ring trim only sets the ring lines, which the vtc does not use.
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend lines "vring$bit r${bit}_s 0 [expr {$bit == 5 ? $vdd : 0}]" "rring$bit r${bit}_s r$bit 1k"
    }
    lappend lines "xbias iref en r5 r4 r3 r2 r1 r0 [join $gain_nodes] vbp_ring vbn_ring vbp_vtc vdda vss bias" \
        "vfb_source vfb_s 0 [expr {0.6 + $vin}]" "rfb vfb_s vfb 500" \
        "vref_source vref_s 0 0.6" "rref vref_s vref 500" \
        "vreset reset_s 0 pwl(0 $vdd 1n $vdd 1.03n 0)" "rreset reset_s ramp_reset 200" \
        "xdut vfb vref ramp_reset vbp_vtc det_a det_b vdda_vtc vss vtc" \
        "cdet_a det_a 0 38.7f" "cdet_b det_b 0 40.4f" \
        ".control" "set num_threads=1" "save v(det_a) v(det_b)" "tran 1p 4n 0 5p" \
        "meas tran t_a when v(det_a)=0.9 rise=1" "meas tran t_b when v(det_b)=0.9 rise=1" \
        "let late = t_a - t_b" "echo \"late_s = \$&late\"" ".endc" ".end"
    return [join $lines \n]\n
}

proc trim_gain::simulate {code vin} {
    global env
    set name [file join $env(SIGNOFF_DIR) gain_${code}_[expr {$vin < 0 ? "minus" : "plus"}].sp]
    set out [open $name w]
    puts -nonewline $out [deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_VDD) $code $vin]
    close $out
    if {[catch {exec ngspice -b $name 2>@1} text]} {
        error "ngspice failed on $name: [lindex [split $text \n] end]"
    }
    if {[regexp -line {^\s*Error} $text]} {
        error "ngspice reported an error on $name"
    }
    return [figure $text late_s]
}

proc trim_gain::measure {code} {
    variable step
    return [gain [simulate $code -$step] [simulate $code $step]]
}

proc trim_gain::main {} {
    global env
    set root [file dirname [file dirname [file normalize [info script]]]]
    set table [open [file join $root spice trim_table.spice]]
    set code [trim_code::lookup [read $table] trim_gain_code $env(SIGNOFF_PROCESS_INDEX) $env(SIGNOFF_VDD) \
        $env(SIGNOFF_TEMP)]
    close $table
    set gains [sweep trim_gain::measure]
    puts "gain_ps_per_mv = [format %.4g [dict get $gains $code]]"

    lassign [search [list dict get $gains]] best best_gain
    puts "gain_code_best = $best"
    puts "gain_best_ps_per_mv = [format %.4g $best_gain]"

    puts "gain_code0_ps_per_mv = [format %.4g [dict get $gains 0]]"
    puts "gain_code31_ps_per_mv = [format %.4g [dict get $gains 31]]"
    lassign [spare $gains $best] above below
    puts "gain_spare_high_pct = [format %.3g $above]"
    puts "gain_spare_low_pct = [format %.3g $below]"
    lassign [steps $gains] worst monotonic
    puts "gain_step_max_pct = [format %.3g $worst]"
    puts "gain_monotonic = $monotonic"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch trim_gain::main message]} {
        puts stderr "trim_gain: $message"
        exit 1
    }
}
