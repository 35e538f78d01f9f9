# Settling of the bias lines after en, from the table that the bias deck wrote.
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval bias {
    variable band 0.01          ;# of the final mean
}

# SETTLING
# A line is averaged over whole injection periods from en on, and the figure is the centre of
# the first window from which every later mean stays within the band of the last one.
proc bias::settle_time {times values start period} {
    variable band
    if {$period <= 0} {
        error "window width $period is not positive"
    }
    set first [lsearch -sorted -real -bisect $times $start]
    if {$first < 0 || $first >= [llength $times] - 1} {
        error "the table holds nothing after [format %.4g $start] s"
    }
    if {[lindex $times $first] < $start} {
        incr first
    }
    lassign [measure::window_means [lrange $times $first end] [lrange $values $first end] $period] \
        centres means
    set limit [expr {$band * abs([lindex $means end])}]
    return [expr {[measure::settle_time $centres $means $limit] - $start}]
}

# The slower line sets the figure.
proc bias::slowest {times lines start period} {
    set worst {}
    foreach values $lines {
        set time [settle_time $times $values $start $period]
        if {$worst eq {} || $time > $worst} {
            set worst $time
        }
    }
    return $worst
}

proc bias::main {} {
    global env
    set folder $env(SIGNOFF_DIR)
    set data [measure::read_table [file join $folder bias.txt]]
    set period [measure::deck_param [file join $folder run.sp] inj_period]
    set times [measure::column $data time]
    set vdd [measure::deck_param [file join $folder run.sp] vdd]

    set t_en [lindex [measure::crossings $times [measure::column $data en] [expr {$vdd / 2}] rise] 0]
    if {$t_en eq {}} {
        error "en never rises"
    }

    set ring [list [measure::column $data vbn_ring] [measure::column $data vbp_ring]]
    measure::figure bias_settle_ns [expr {[slowest $times $ring $t_en $period] * 1e9}]
    set vtc [measure::column $data vbp_vtc]
    measure::figure vtc_settle_ns [expr {[settle_time $times $vtc $t_en $period] * 1e9}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch bias::main message]} {
        puts stderr "bias: $message"
        exit 1
    }
}
