set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts deck.tcl]

# INPUT SEQUENCE
# 17 inputs from -96 to +96 mV, then two overloads. Each part wakes the converter on its own, so
# the parts run side by side and no single run is long.
set start -0.096
set step 0.012
set count 17
set overload 0.4
set frames_per_part 5

set inputs {}
for {set n 0} {$n < $count} {incr n} {
    lappend inputs [expr {$start + $n * $step}]
}
lappend inputs $overload [expr {-$overload}]

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set folder [need SIGNOFF_DIR]
set inj_delay [expr {[info exists ::env(SIGNOFF_INJ_DELAY)] ? $::env(SIGNOFF_INJ_DELAY) : 0}]
set vdd [measure::number [need SIGNOFF_VDD]]
set half [expr {$vdd / 2}]

# DECKS
set template [file join $root benches transfer.sp]
set channel [open $template r]
set title [gets $channel]
close $channel
set body [join [lrange [split [deck::inline $template $root [deck::subcircuits $netlist]] "\n"] 1 end] "\n"]

set parts {}
for {set first 0} {$first < [llength $inputs]} {incr first $frames_per_part} {
    lappend parts [lrange $inputs $first [expr {$first + $frames_per_part - 1}]]
}

set folders {}
set index 0
foreach part $parts {
    set part_folder [file join $folder part$index]
    file mkdir $part_folder
    set text "$title\n.include \"$header\"\n.include \"$netlist\"\n"
    append text ".param inj_delay=$inj_delay\n"
    append text ".param frames=[llength $part]\n"
    for {set n 1} {$n <= $frames_per_part} {incr n} {
        append text ".param vin$n=[lindex $part [expr {min($n, [llength $part]) - 1}]]\n"
    }
    append text $body
    set channel [open [file join $part_folder run.sp] w]
    puts $channel $text
    close $channel
    lappend folders $part_folder
    incr index
}

deck::run_all $folders

# CODES AGAINST THE APPLIED INPUT
# The input is read from the pins 14 ns before each code, so a stimulus that missed its frame shows.
set measured {}
set codes {}
foreach part $parts part_folder $folders {
    set data [measure::read_table [file join $part_folder transfer.txt]]
    set times [measure::column $data time]
    set found [measure::codes $data $half 2e-9]
    if {[llength $found] != [llength $part]} {
        error "[file tail $part_folder] gave [llength $found] codes for [llength $part] inputs"
    }
    foreach entry $found applied $part {
        lassign $entry time code
        set read_at [expr {$time - 14e-9}]
        set vin [expr {[measure::value_at $times [measure::column $data vfb] $read_at]
                       - [measure::value_at $times [measure::column $data vref] $read_at]}]
        if {abs($vin - $applied) > 1e-3} {
            error "[file tail $part_folder] saw [format %.2f [expr {$vin * 1e3}]] mV, not [format %.2f [expr {$applied * 1e3}]] mV"
        }
        lappend measured [expr {$vin * 1e3}]
        lappend codes $code
        puts [format "vin %8.2f mV  code %3d" [expr {$vin * 1e3}] $code]
    }
}

# FIGURES
set last [expr {$count - 1}]
set result [measure::transfer [lrange $measured 0 $last] [lrange $codes 0 $last] 8.0]
foreach name {error_lsb lsb_mv monotonic inl_lsb} {
    measure::figure $name [dict get $result $name]
}
measure::figure overload_pos_code [lindex $codes $count]
measure::figure overload_neg_code [lindex $codes [expr {$count + 1}]]
