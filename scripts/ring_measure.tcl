namespace eval ring {
    variable target_hz [expr {2e9 / 3.0}]
    variable slots 30
}

# FIGURES FROM A LOG
# Returns the last value printed as "name = number", and fails when there is none.
proc ring::figure {text name} {
    set value ""
    foreach line [split $text \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $line -> number]} {
            if {![string is double -strict $number]} {
                error "figure $name is not a number: $number"
            }
            set value $number
        }
    }
    if {$value eq ""} {
        error "figure $name missing"
    }
    return $value
}

# FREQUENCY ERROR
proc ring::error_pct {freq_hz} {
    variable target_hz
    if {![string is double -strict $freq_hz] || $freq_hz <= 0} {
        error "bad frequency: $freq_hz"
    }
    return [expr {100.0 * ($freq_hz / $target_hz - 1.0)}]
}

# CODE SEARCH
# measure is a command prefix that takes a code and returns the frequency.
# The frequency rises with the code, so a bisection finds the first code at or
# above the target, and the code below it is compared before the choice.
proc ring::search {measure {bits 6} {max_runs 10}} {
    variable target_hz
    set low 0
    set high [expr {1 << $bits}]
    set runs 0
    set freqs [dict create]
    while {$high - $low > 0} {
        set mid [expr {($low + $high) / 2}]
        if {[incr runs] > $max_runs} {
            error "code search took more than $max_runs runs"
        }
        set freq [{*}$measure $mid]
        dict set freqs $mid $freq
        if {$freq >= $target_hz} {
            set high $mid
        } else {
            set low [expr {$mid + 1}]
        }
    }
    set top [expr {(1 << $bits) - 1}]
    set candidates {}
    foreach code [list [expr {$low - 1}] $low] {
        if {$code >= 0 && $code <= $top} {
            lappend candidates $code
        }
    }
    set best ""
    foreach code $candidates {
        if {![dict exists $freqs $code]} {
            if {[incr runs] > $max_runs} {
                error "code search took more than $max_runs runs"
            }
            dict set freqs $code [{*}$measure $code]
        }
        set distance [expr {abs([dict get $freqs $code] - $target_hz)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
    }
    return [list $best $freqs $runs]
}

# TRIM BITS
proc ring::bits {code {bits 6}} {
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $bits)} {
        error "code out of range: $code"
    }
    set result {}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        lappend result [expr {($code >> $bit) & 1}]
    }
    return $result
}

# RING FREQUENCY
# From rising edges of one node in time order, skipping those before settle.
proc ring::frequency {edges {settle 0}} {
    set kept {}
    foreach edge $edges {
        if {![string is double -strict $edge]} {
            error "edge '$edge' is not a number"
        }
        if {$edge >= $settle} {
            lappend kept $edge
        }
    }
    if {[llength $kept] < 10} {
        error "only [llength $kept] ring edges after [expr {$settle * 1e9}] ns"
    }
    set span [expr {[lindex $kept end] - [lindex $kept 0]}]
    if {$span <= 0} {
        error "ring edges out of time order"
    }
    return [expr {([llength $kept] - 1) / $span}]
}

# Frequency of ph3 in a table written as v(ph3) v(mid).
proc ring::table_frequency {table settle} {
    set data [measure::read_table $table]
    set times [measure::column $data time]
    set half [lindex [measure::column $data mid] 0]
    return [frequency [measure::crossings $times [measure::column $data ph3] $half rise] $settle]
}

# Control lines of a free-running run, with the injectors disabled by the deck's inj_on = 0.
proc ring::free_control {name t_stop settle} {
    return "save v(ph3) v(mid)
set wr_singlescale
set wr_vecnames
tran 5p $t_stop $settle
wrdata $name.txt v(ph3) v(mid)"
}

# INTERVALS BY SLOT
# edges are {time node direction} in time order, as measure::sampled_edges gives them. The 31 edges
# from the first give 30 intervals, each filed under the k=1 slot of its earlier edge.
proc ring::slot_intervals {edges} {
    variable slots
    if {[llength $edges] < $slots + 1} {
        error "only [llength $edges] phase edges, 30 intervals need [expr {$slots + 1}]"
    }
    set table {}
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < 5} {incr j} {
            set rise [expr {(18 * $j + 20 * $i) % $slots}]
            dict set table [list [expr {5 * $i + $j}] r] $rise
            dict set table [list [expr {5 * $i + $j}] f] [expr {($rise + $slots / 2) % $slots}]
        }
    }
    set first [lrange [lindex $edges 0] 1 2]
    if {![dict exists $table $first]} {
        error "edge $first is no phase edge"
    }
    set offset [dict get $table $first]
    set result [lrepeat $slots {}]
    for {set n 0} {$n < $slots} {incr n} {
        set slot [expr {($offset + $n) % $slots}]
        set edge [lindex $edges $n]
        if {[dict get $table [lrange $edge 1 2]] != $slot} {
            error "edge $n is [lrange $edge 1 2], not the k=1 edge of slot $slot"
        }
        set next [lindex $edges [expr {$n + 1}] 0]
        lset result $slot [expr {($next - [lindex $edge 0]) * 1e12}]
    }
    return $result
}

# LOCKED EDGES
# The last 31 sampled edges of a table with clk_p, q0..q14 and qb0..qb14, from its last two clock periods.
proc ring::last_edges {data half} {
    set times [measure::column $data time]
    set clock [measure::crossings $times [measure::column $data clk_p] $half rise]
    if {[llength $clock] < 3} {
        error "fewer than three clock edges in the table"
    }
    set period [expr {[lindex $clock end] - [lindex $clock end-1]}]
    set stop [expr {[lindex $times end] - 0.05e-9}]
    set edges [measure::sampled_edges $data q qb $half [expr {$stop - 2 * $period}] $stop]
    return [lrange $edges end-30 end]
}

# Largest distance of an interval from the 50 ps slot; a ring out of the k=1 order has no slots to judge.
proc ring::unevenness {edges} {
    if {![measure::k1_order $edges]} {
        error "the locked ring is not in the k=1 order"
    }
    set worst 0.0
    foreach interval [measure::intervals $edges] {
        set worst [expr {max($worst, abs($interval - 50.0))}]
    }
    return $worst
}

# The largest change of any interval between two lists of the same slots.
proc ring::largest_change {first second} {
    if {[llength $first] != [llength $second] || ![llength $first]} {
        error "[llength $first] intervals against [llength $second]"
    }
    set largest 0.0
    foreach a $first b $second {
        if {![string is double -strict $a] || ![string is double -strict $b]} {
            error "interval '$a' or '$b' is not a number"
        }
        set largest [expr {max($largest, abs(double($a) - $b))}]
    }
    return $largest
}

# LOCK EDGE
# locked is a command prefix that takes a detune and returns 1 or 0. The detune inside must lock
# and the one outside must not; each step halves the bracket, and the last locked detune is returned.
proc ring::lock_edge {locked inside outside steps} {
    if {$steps < 1} {
        error "a lock edge needs one step or more"
    }
    if {![{*}$locked $inside]} {
        error "the ring does not lock at detune $inside"
    }
    if {[{*}$locked $outside]} {
        error "the ring still locks at detune $outside"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($inside + $outside) / 2.0}]
        if {[{*}$locked $middle]} {
            set inside $middle
        } else {
            set outside $middle
        }
    }
    return $inside
}

# DECKS OF THE COMMAND BENCHES
# The ring fixture with the kit header, the cell netlist and the core, at a trim code, with hold
# falling at 1 ns and the analysis in control. inj_on = 0 in params holds the core's en low, which
# stops the clock at the first gate of the injection cell and opens the injectors' header and footer.
proc ring::deck {title header netlist root code params control} {
    if {![dict exists $params inj_on]} {
        dict set params inj_on 1
    }
    set text "* $title\n\n"
    foreach bit {5 4 3 2 1 0} value [bits $code] {
        append text ".func trim_ring_b${bit}() {$value}\n"
    }
    foreach bit {4 3 2 1 0} value {1 0 0 0 0} {
        append text ".func trim_gain_b${bit}() {$value}\n"
    }
    dict for {name value} $params {
        append text ".param $name = $value\n"
    }
    append text "\n"
    foreach file [list $header $netlist [file join $root spice cro.spice] [file join $root benches ring_fixture.spice]] {
        append text ".include \"$file\"\n"
    }
    append text "
* CONTROLS
ven en_src 0 {vdd}
ren en_src en 1k
vinj inj_src 0 {vdd*inj_on}
rinj inj_src inj_en 1k
vhold hold_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
rhold hold_src hold 1k

.control
$control
.endc
.end
"
    return $text
}

# Runs one deck in folder under name and returns its log. ngspice runs in folder, so the tables
# that the deck writes land beside it.
proc ring::run {folder name text} {
    set path [file join [file normalize $folder] $name]
    set out [open $path.sp w]
    puts $out $text
    close $out
    set here [pwd]
    cd [file dirname $path]
    set failed [catch {exec ngspice -b $path.sp > $path.log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $name: $message"
    }
    set in [open $path.log]
    set log [read $in]
    close $in
    return $log
}
