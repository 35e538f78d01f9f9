package require tcltest
namespace import ::tcltest::*

set script [file join [file dirname [file normalize [info script]]] .. scripts ring_figures.tcl]

# A wrdata table of clk_p and the 30 buffer outputs over 4 ns: every output rises at its k=1 slot,
# 50 ps a slot, with 20 ps ramps; shifts moves the rising output of single slots in ps.
proc ramp {time edge period} {
    set w [expr {fmod($time - $edge, $period)}]
    if {$w < 0} {set w [expr {$w + $period}]}
    if {$w >= $period / 2} {set w [expr {$w - $period}]}
    if {abs($w) < $period / 4} {
        set v [expr {0.5 + $w / 20e-12}]
    } elseif {$w > 0} {
        set v [expr {0.5 + ($period / 2 - $w) / 20e-12}]
    } else {
        set v [expr {0.5 - ($w + $period / 2) / 20e-12}]
    }
    return [expr {1.8 * min(1.0, max(0.0, $v))}]
}

proc write_table {path {shifts {}} {swap {}}} {
    set period 1.5e-9
    set names {clk_p}
    set edges [list 0.2e-9]
    for {set k 0} {$k < 15} {incr k} {
        set i [expr {$k / 5}]
        set j [expr {$k % 5}]
        set rise [expr {(18 * $j + 20 * $i) % 30}]
        foreach name [list q$k qb$k] slot [list $rise [expr {($rise + 15) % 30}]] {
            if {[dict exists $swap $slot]} {
                set slot [dict get $swap $slot]
            }
            set edge [expr {0.3e-9 + $slot * 50e-12}]
            if {[dict exists $shifts $slot]} {
                set edge [expr {$edge + [dict get $shifts $slot] * 1e-12}]
            }
            lappend names $name
            lappend edges $edge
        }
    }
    set out [open $path w]
    puts $out "time [lmap name $names {string cat v( $name )}]"
    for {set n 0} {$n <= 800} {incr n} {
        set time [expr {$n * 5e-12}]
        puts $out "$time [lmap edge $edges {ramp $time $edge $period}]"
    }
    close $out
}

proc run_figures {kind folder} {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh $::script $kind 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    return [list $code $output]
}

proc figure_of {output name} {
    regexp -line "^$name = (\\S+)\$" $output -> value
    return $value
}

proc make_run {} {
    set folder [makeDirectory ring_run]
    set out [open [file join $folder run.sp] w]
    puts $out ".param vdd=1.8\n.param detune = 0\n.param hold_release = 4n"
    close $out
    return $folder
}

# CORE
test core-known {one rising output 10 ps late gives intervals of 60 and 40 ps} -setup {
    set folder [make_run]
    write_table [file join $folder core.txt] {12 10}
} -body {
    lassign [run_figures core $folder] code output
    list $code [figure_of $output k1_order] [format %.1f [figure_of $output interval_min_ps]] \
        [format %.1f [figure_of $output interval_max_ps]]
} -cleanup {
    removeDirectory ring_run
} -result {0 1 40.0 60.0}

test core-order {two slots traded break the k=1 order} -setup {
    set folder [make_run]
    write_table [file join $folder core.txt] {} {5 6 6 5}
} -body {
    lassign [run_figures core $folder] code output
    list $code [figure_of $output k1_order]
} -cleanup {
    removeDirectory ring_run
} -result {0 0}

test core-missing {a run without its table fails} -setup {
    set folder [make_run]
} -body {
    lindex [run_figures core $folder] 0
} -cleanup {
    removeDirectory ring_run
} -result 1

# SLOPE
test slope-known {an edge 4 ps later in one run changes two intervals by 4 ps} -setup {
    set folder [make_run]
    write_table [file join $folder slope_minus.txt] {20 -2}
    write_table [file join $folder slope_plus.txt] {20 2}
} -body {
    lassign [run_figures slope $folder] code output
    list $code [format %.1f [figure_of $output interval_slope_ps]]
} -cleanup {
    removeDirectory ring_run
} -result {0 4.0}

test slope-garbled {a garbled table fails} -setup {
    set folder [make_run]
    write_table [file join $folder slope_minus.txt]
    set out [open [file join $folder slope_plus.txt] w]
    puts $out "time v(clk_p)\n0 x\n1 y"
    close $out
} -body {
    lindex [run_figures slope $folder] 0
} -cleanup {
    removeDirectory ring_run
} -result 1

test kind-unknown {an unknown bench fails} -setup {
    set folder [make_run]
} -body {
    lindex [run_figures wake $folder] 0
} -cleanup {
    removeDirectory ring_run
} -result 1

cleanupTests
