package require tcltest
namespace import ::tcltest::*

set script [file join [file dirname [file normalize [info script]]] .. scripts wake.tcl]

# A wake table: en rises at 2 ns, the ring lines settle with a 2 ns time constant, and the ring runs
# in the k=1 order, 50 ps a slot, locked to the injection clock from the start. The 30 buffered
# phases follow it inside the window, from 10 ns to 31.5 ns, and are parked high outside it.
# ring_period detunes the ring; shifts moves single slots in ps; code is read at 30 ns.
proc level {time edge period} {
    set w [expr {fmod($time - $edge, $period)}]
    if {$w < 0} {set w [expr {$w + $period}]}
    if {$w < 20e-12} {return [expr {1.8 * $w / 20e-12}]}
    if {$w < $period / 2} {return 1.8}
    if {$w < $period / 2 + 20e-12} {return [expr {1.8 * (1 - ($w - $period / 2) / 20e-12)}]}
    return 0.0
}

proc write_wake {folder {ring_period 1.5e-9} {shifts {}} {code 3}} {
    set period 1.5e-9
    set t_en 2e-9
    set names {en vbn_ring vbp_ring clk_inj_p win ph0}
    set edges {}
    for {set k 0} {$k < 15} {incr k} {
        set i [expr {$k / 5}]
        set j [expr {$k % 5}]
        set rise [expr {(18 * $j + 20 * $i) % 30}]
        foreach name [list pb$k pbn$k] slot [list $rise [expr {($rise + 15) % 30}]] {
            set edge [expr {0.3e-9 + $slot * 50e-12}]
            if {[dict exists $shifts $slot]} {
                set edge [expr {$edge + [dict get $shifts $slot] * 1e-12}]
            }
            lappend names $name
            lappend edges $edge
        }
    }
    lappend names valid code4 code3 code2 code1 code0
    set bits [lmap bit {4 3 2 1 0} {expr {(($code & 31) >> $bit) & 1 ? 1.8 : 0.0}}]

    set out [open [file join $folder wake.txt] w]
    puts $out "time [lmap name $names {string cat v( $name )}]"
    for {set n 0} {$n <= 3200} {incr n} {
        set time [expr {$n * 10e-12}]
        set after [expr {max(0.0, $time - $t_en)}]
        set en [expr {$time < $t_en ? 0.0 : 1.8}]
        set settle [expr {exp(-$after / 2e-9)}]
        set open [expr {$time >= 10e-9 && $time < 31.5e-9}]
        set row [list $time $en [expr {0.6 - 0.6 * $settle}] [expr {1.2 + 0.6 * $settle}] [level $time 0.1e-9 $period] \
            [expr {$open ? 1.8 : 0.0}] [expr {$time < $t_en ? 0.0 : [level $time 0.3e-9 $ring_period]}]]
        foreach edge $edges {
            lappend row [expr {$open ? [level $time $edge $ring_period] : 1.8}]
        }
        set valid [expr {$time >= 30e-9 && $time < 31e-9 ? 1.8 : 0.0}]
        lappend row $valid {*}$bits
        puts $out $row
    }
    close $out

    set deck [open [file join $folder run.sp] w]
    puts $deck "* wake\n.param vdd=1.8\n.param vin = 24m\n.param inj_period = 1.5n\n.end"
    close $deck
}

proc run_wake {folder} {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh $::script 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    return [list $code $output]
}

proc figure_of {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return missing
    }
    return $value
}

# LOCKED AND EVEN
test wake-even {an even, locked ring in k=1 order} -setup {
    set dir [makeDirectory wake_even]
    write_wake $dir
} -body {
    lassign [run_wake $dir] code output
    list $code [figure_of $output k1_order] \
        [expr {abs([figure_of $output interval_min_ps] - 50) < 0.5}] \
        [expr {abs([figure_of $output interval_max_ps] - 50) < 0.5}] \
        [expr {[figure_of $output lock_ns] < 2}] \
        [expr {abs([figure_of $output first_code_ns] - 28) < 0.1}]
} -cleanup {
    removeDirectory wake_even
} -result {0 1 1 1 1 1}

# vbn_ring rises to 0.6 V with a 2 ns time constant and enters its 1% band 9.2 ns after en, read on
# 1.5 ns window means; vbp_ring, with a band twice as wide, is in by 7.8 ns.
test wake-bias {ring lines settle near 9.2 ns after en} -setup {
    set dir [makeDirectory wake_bias]
    write_wake $dir
} -body {
    lassign [run_wake $dir] code output
    set settle [figure_of $output bias_settle_ns]
    expr {$settle > 8.5 && $settle < 11.5}
} -cleanup {
    removeDirectory wake_bias
} -result 1

# One slot 10 ps late makes one interval 60 ps and the next 40 ps.
test wake-uneven {a late slot shows in both interval figures} -setup {
    set dir [makeDirectory wake_uneven]
    write_wake $dir 1.5e-9 {7 10}
} -body {
    lassign [run_wake $dir] code output
    list [expr {abs([figure_of $output interval_min_ps] - 40) < 0.5}] \
        [expr {abs([figure_of $output interval_max_ps] - 60) < 0.5}]
} -cleanup {
    removeDirectory wake_uneven
} -result {1 1}

# UNLOCKED AND WRONG CODE
test wake-unlocked {a ring 2% slow never locks} -setup {
    set dir [makeDirectory wake_unlocked]
    write_wake $dir 1.53e-9
} -body {
    lassign [run_wake $dir] code output
    list [string match {*not locked*} $output] [expr {abs([figure_of $output lock_ns] - 30) < 0.1}]
} -cleanup {
    removeDirectory wake_unlocked
} -result {1 1}

test wake-wrong-code {a code 2 LSB off gives no first-code figure} -setup {
    set dir [makeDirectory wake_code]
    write_wake $dir 1.5e-9 {} 5
} -body {
    lassign [run_wake $dir] code output
    list [figure_of $output first_code_ns] [string match {*no valid code*} $output]
} -cleanup {
    removeDirectory wake_code
} -result {missing 1}

test wake-negative-code {a negative code reads signed} -setup {
    set dir [makeDirectory wake_negative]
    write_wake $dir 1.5e-9 {} -3
} -body {
    lassign [run_wake $dir] code output
    string match {*: -3*} $output
} -cleanup {
    removeDirectory wake_negative
} -result 1

# MISSING INPUT
test wake-no-table {a run folder without its table fails} -setup {
    set dir [makeDirectory wake_empty]
} -body {
    lindex [run_wake $dir] 0
} -cleanup {
    removeDirectory wake_empty
} -result 1

cleanupTests
