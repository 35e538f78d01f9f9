package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bias.tcl]

# SYNTHETIC LINES
# A line steps at 6 ns and settles exponentially by half a volt onto 1 V, under a ripple
# of 0.2 V at the 1.5 ns injection period that the window means must remove.
proc line {tau {ripple 0.2} {from 0.5}} {
    set times {}
    set values {}
    for {set n 0} {$n <= 6000} {incr n} {
        set time [expr {$n * 5e-12}]
        lappend times $time
        if {$time < 6e-9} {
            lappend values [expr {1.0 + $from}]
        } else {
            set age [expr {$time - 6e-9}]
            lappend values [expr {1.0 + $from * exp(-$age / $tau) + $ripple * sin(6.283185307 * $age / 1.5e-9)}]
        }
    }
    return [list $times $values]
}

# SETTLING
# With tau = 1 ns the window means are 12.9 mV off in [3, 4.5] ns and 2.9 mV off in [4.5, 6] ns,
# and with tau = 2 ns 17.5 mV off in [6, 7.5] ns and 8.3 mV off in [7.5, 9] ns,
# so the first windows inside 10 mV are centred at 5.25 and 8.25 ns.
test settle-known {exponential under ripple settles in the fourth window} -body {
    lassign [line 1e-9] times values
    format %.3f [expr {[bias::settle_time $times $values 6e-9 1.5e-9] * 1e9}]
} -result 5.250

test settle-slower {twice the time constant settles later} -body {
    lassign [line 2e-9] times values
    format %.3f [expr {[bias::settle_time $times $values 6e-9 1.5e-9] * 1e9}]
} -result 8.250

test settle-below {a line rising from below settles the same way} -body {
    lassign [line 1e-9 0.2 -0.5] times values
    format %.3f [expr {[bias::settle_time $times $values 6e-9 1.5e-9] * 1e9}]
} -result 5.250

test settle-no-ripple {the same line without ripple gives the same figure} -body {
    lassign [line 1e-9 0.0] times values
    format %.3f [expr {[bias::settle_time $times $values 6e-9 1.5e-9] * 1e9}]
} -result 5.250

# SLOWEST LINE
test slowest-first {the slower line sets the figure when it comes first} -body {
    lassign [line 2e-9] times slow
    lassign [line 1e-9] times fast
    format %.3f [expr {[bias::slowest $times [list $slow $fast] 6e-9 1.5e-9] * 1e9}]
} -result 8.250

test slowest-second {the slower line sets the figure when it comes second} -body {
    lassign [line 2e-9] times slow
    lassign [line 1e-9] times fast
    format %.3f [expr {[bias::slowest $times [list $fast $slow] 6e-9 1.5e-9] * 1e9}]
} -result 8.250

# BAD INPUT
test settle-late-start {a start after the end of the table fails} -body {
    lassign [line 1e-9] times values
    bias::settle_time $times $values 40e-9 1.5e-9
} -returnCodes error -match glob -result {the table holds nothing after*}

test settle-width {a window width of zero fails} -body {
    lassign [line 1e-9] times values
    bias::settle_time $times $values 6e-9 0
} -returnCodes error -match glob -result {window width*}

test main-missing {a run folder without the table fails} -setup {
    set folder [makeDirectory bias_missing]
    set ::env(SIGNOFF_DIR) $folder
} -body {
    bias::main
} -cleanup {
    removeDirectory bias_missing
} -returnCodes error -match glob -result {no table at*}

test main-garbled {a table with a non-number fails} -setup {
    set folder [makeDirectory bias_garbled]
    set ::env(SIGNOFF_DIR) $folder
    makeFile ".param inj_period=1.5n\n.param vdd=1.8\n" run.sp $folder
    makeFile " time en vbn_ring vbp_ring vbp_vtc\n 0 0 1.8 1.8 1.8\n 1e-9 1.8 nan 1.8 1.8\n 2e-9 1.8 1.0 1.0 1.0\n" bias.txt $folder
} -body {
    bias::main
} -cleanup {
    removeDirectory bias_garbled
} -returnCodes error -match glob -result {*holds 'nan'*}

cleanupTests
