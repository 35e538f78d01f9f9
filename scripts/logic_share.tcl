# The logic's share of supply power, from the kit's Liberty and the activity of the run itself.

namespace eval logic_share {
    variable liberty sky130_fd_sc_hd__tt_025C_1v80.lib
    # The system clock is the top bit of the d_cosim wrapper's input vector (clk, en, clk_a, clk_b,
    # clk_a_late, clk_b_late, ph[14:0]). A clock put on any other pin makes OpenSTA charge that
    # pin's flops at the clock's rate even where the VCD holds them still.
    variable clock_pin {pins_in[20]}
    variable bank_flops 120
}

# VCD WINDOW
# Copies the header, the state at start as the initial dump, and the changes up to stop.
# Times in the output count from start, and the last timestamp marks the window's end.
proc logic_share::vcd_window {source target start stop} {
    if {![file exists $source]} {
        error "no VCD at $source"
    }
    set channel [open $source r]
    set text [read $channel]
    close $channel
    set split [string first {$enddefinitions} $text]
    if {$split < 0} {
        error "VCD $source has no \$enddefinitions"
    }
    set split [expr {[string first {$end} $text [expr {$split + 15}]] + 4}]
    set header [string range $text 0 [expr {$split - 1}]]
    if {![regexp {\$timescale\s+([0-9]+)\s*([a-z]+)\s+\$end} $header -> count unit]} {
        error "VCD $source has no timescale"
    }
    set scale [expr {$count * [dict get {s 1.0 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15} $unit]}]
    set first [expr {round($start / $scale)}]
    set last [expr {round($stop / $scale)}]

    set state [dict create]
    set changes {}
    set time 0
    foreach line [split [string range $text $split end] "\n"] {
        set line [string trim $line]
        switch -regexp -matchvar match -- $line {
            {^$} - {^\$dumpvars$} - {^\$end$} - {^\$dumpall$} - {^\$dumpon$} - {^\$dumpoff$} - {^\$comment .*\$end$} {}
            {^#([0-9]+)$} {
                set time [lindex $match 1]
                if {$time > $last} break
            }
            {^([01xzXZ])(\S+)$} {
                set id [lindex $match 2]
                set value [lindex $match 1]
                if {$time <= $first} {
                    dict set state $id $value
                } else {
                    lappend changes [list $time "$value$id"]
                }
            }
            {^([bBrR]\S+)\s+(\S+)$} {
                set id [lindex $match 2]
                set value "[lindex $match 1] "
                if {$time <= $first} {
                    dict set state $id $value
                } else {
                    lappend changes [list $time "$value$id"]
                }
            }
            default {
                error "VCD $source holds an unread line '$line'"
            }
        }
    }
    if {$time < $last} {
        error "VCD $source ends at [expr {$time * $scale}] s, before the window's end"
    }

    set channel [open $target w]
    puts $channel $header
    puts $channel "#0"
    puts $channel {$dumpvars}
    dict for {id value} $state {
        puts $channel "$value$id"
    }
    puts $channel {$end}
    set previous -1
    foreach change $changes {
        lassign $change time text
        if {$time != $previous} {
            puts $channel "#[expr {$time - $first}]"
            set previous $time
        }
        puts $channel $text
    }
    puts $channel "#[expr {$last - $first}]"
    close $channel
}

# POWER OF ONE WINDOW
# OpenSTA reads the synthesised logic and the window's VCD. Returns the total of report_power and the part
# of it in the sampler's bank flops, both in W.
proc logic_share::power {netlist vcd folder} {
    variable liberty
    variable clock_pin
    variable bank_flops
    set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib $liberty]
    set script [file join $folder [file rootname [file tail $vcd]].sta]
    set channel [open $script w]
    puts $channel "read_liberty $library"
    puts $channel "read_verilog $netlist"
    puts $channel "link_design mautik_gates"
    puts $channel "create_clock -name clk -period 12 \[get_ports {$clock_pin}\]"
    puts $channel "read_vcd -scope mautik_cosim/gates $vcd"
    puts $channel "report_activity_annotation"
    puts $channel "report_power"
    puts $channel "report_power -instances \[get_cells -hierarchical *bank*flop_*\]"
    close $channel
    set output [exec sta -no_init -exit $script 2>@1]
    if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $output -> internal switching leakage total]} {
        error "OpenSTA printed no power total:\n$output"
    }
    if {![regexp -line {^vcd\s+([0-9]+)$} $output -> annotated] || $annotated == 0} {
        error "OpenSTA took no activity from $vcd"
    }
    if {![regexp -line {^unannotated\s+([0-9]+)$} $output -> left] || $left > 0} {
        error "OpenSTA left pins without activity from $vcd"
    }
    return [list $total [bank_power $output $bank_flops]]
}

# Sum of the Total column over the bank flops' rows of report_power -instances; count rows must be there.
proc logic_share::bank_power {output count} {
    set sum 0.0
    set rows 0
    foreach line [split $output \n] {
        if {![string match {*sampler/bank*.flop_*} $line]} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+$} $line -> internal switching leakage total]
                || ![string is double -strict $total]} {
            error "unread bank flop row '$line'"
        }
        set sum [expr {$sum + $total}]
        incr rows
    }
    if {$rows != $count} {
        error "report_power gave $rows bank flop rows, not $count"
    }
    return $sum
}

# FIGURES
# The active share is the window's total; in power-down the logic's clock is stopped, so the
# window's total is leakage and whatever still toggles, given as current.
proc logic_share::figures {folder deck netlist} {
    set vcd [file join $folder logic.vcd]
    set vdd [measure::deck_param $deck vdd]
    set active [file join $folder logic_active.vcd]
    set down [file join $folder logic_down.vcd]
    vcd_window $vcd $active [measure::deck_param $deck active_start] [measure::deck_param $deck active_stop]
    vcd_window $vcd $down [measure::deck_param $deck down_start] [measure::deck_param $deck down_stop]
    lassign [power $netlist $active $folder] active_w active_banks_w
    lassign [power $netlist $down $folder] down_w down_banks_w
    return [dict create active_mw [expr {$active_w * 1e3}] powerdown_ua [expr {$down_w / $vdd * 1e6}] \
        banks_active_mw [expr {$active_banks_w * 1e3}] banks_powerdown_ua [expr {$down_banks_w / $vdd * 1e6}]]
}
