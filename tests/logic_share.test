package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts logic_share.tcl]
set cases [file join $root tests cases]
set work [makeDirectory logic_share_work]

proc body {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [string trim [string range $text [string first {#0} $text] end]]
}

test window-1 {the state at the start, then the changes counted from it} -body {
    set out [file join $work a.vcd]
    logic_share::vcd_window [file join $cases window.vcd] $out 10e-9 30e-9
    split [body $out] "\n"
} -result {{#0} {$dumpvars} 1! {b0101 #} {$end} #5 0! #15 1! {b1111 #} #20}

test window-2 {a window that starts before any change keeps the first dump} -body {
    set out [file join $work b.vcd]
    logic_share::vcd_window [file join $cases window.vcd] $out 0 6e-9
    split [body $out] "\n"
} -result {{#0} {$dumpvars} 0! {b0000 #} {$end} #5 1! #6}

test window-3 {the header is kept} -body {
    set out [file join $work c.vcd]
    logic_share::vcd_window [file join $cases window.vcd] $out 10e-9 30e-9
    set channel [open $out r]
    set text [read $channel]
    close $channel
    regexp {\$var wire 4 # bus \[3:0\] \$end} $text
} -result 1

test window-4 {a window past the end of the file fails} -body {
    logic_share::vcd_window [file join $cases window.vcd] [file join $work d.vcd] 10e-9 60e-9
} -returnCodes error -match glob -result {*before the window's end}

test window-5 {an unread line fails} -body {
    logic_share::vcd_window [file join $cases window_garbled.vcd] [file join $work e.vcd] 0 20e-9
} -returnCodes error -match glob -result {*unread line '?!'}

test window-6 {a missing file fails} -body {
    logic_share::vcd_window [file join $cases no_such.vcd] [file join $work f.vcd] 0 20e-9
} -returnCodes error -match glob -result {no VCD at *}

removeDirectory logic_share_work
# BANK FLOPS
# Rows as report_power -instances prints them; the order flop and the control's flops are not bank flops.
set rows {   Internal  Switching    Leakage      Total
   3.68e-06   1.40e-08   8.59e-12   3.70e-06 sampler/bank\[3\].flop_b_late
   1.00e-06   2.00e-08   8.59e-12   1.00e-05 sampler/bank\[12\].flop_an
   5.00e-06   1.00e-08   8.59e-12   9.00e-06 sampler/flop_order
   2.00e-06   1.00e-08   8.59e-12   2.00e-06 ctrl/_123_}

test banks-known {the Total column of the bank rows alone, in either order} -body {
    set swapped [join [lreverse [split $rows \n]] \n]
    list [format %.3e [logic_share::bank_power $rows 2]] [format %.3e [logic_share::bank_power $swapped 2]]
} -result {1.370e-05 1.370e-05}

test banks-count {a report short of the bank rows fails} -body {
    logic_share::bank_power $rows 120
} -returnCodes error -match glob -result {*2 bank flop rows, not 120*}

test banks-garbled {a garbled bank row fails} -body {
    logic_share::bank_power "   3.68e-06   1.40e-08   x   sampler/bank\\\[3\\\].flop_b" 1
} -returnCodes error -match glob -result {*unread bank flop row*}

# CLOCK PIN
# The clock of the power run must be the bit that the d_cosim wrapper names clk.
test clock-pin {the clock pin is the wrapper's clk bit} -body {
    set channel [open [file join $root rtl mautik_cosim.sv] r]
    set text [read $channel]
    close $channel
    regexp {wire\s+clk\s*=\s*(pins_in\[[0-9]+\]);} $text -> bit
    expr {$bit eq $logic_share::clock_pin}
} -result 1

cleanupTests
