# Figures of mautik from ngspice wrdata tables.

namespace eval measure {
    variable slot_ps 50.0
    variable slots 30
}

# TABLE INPUT
# wrdata with wr_singlescale and wr_vecnames: a header of names, then one row per time point.
proc measure::read_table {path} {
    if {![file exists $path]} {
        error "no table at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "table $path has no data"
    }
    set names {}
    foreach word [lindex $lines 0] {
        regsub -nocase {^v\((.*)\)$} $word {\1} word
        lappend names [string tolower $word]
    }
    if {[lindex $names 0] ne "time"} {
        error "table $path does not start with a time column"
    }
    set columns [llength $names]
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $columns} {
            error "table $path row $row has [llength $line] values, not $columns"
        }
        foreach name $names value $line {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "table $path row $row holds '$value'"
            }
            dict lappend data $name $value
        }
    }
    return $data
}

proc measure::column {data name} {
    if {![dict exists $data $name]} {
        error "no column $name"
    }
    return [dict get $data $name]
}

# EDGES
# Linear interpolation of every crossing of level; direction is rise, fall or both.
proc measure::crossings {times values level {direction both}} {
    set result {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$previous < $level && $value >= $level}]
        set down [expr {$previous > $level && $value <= $level}]
        if {($up && $direction ne "fall") || ($down && $direction ne "rise")} {
            set fraction [expr {($level - $previous) / double($value - $previous)}]
            set edge [expr {$previous_time + $fraction * ($time - $previous_time)}]
            if {$direction eq "both"} {
                lappend result [list $edge [expr {$up ? "r" : "f"}]]
            } else {
                lappend result $edge
            }
        }
        set previous_time $time
        set previous $value
    }
    return $result
}

# K=1 PHASE ORDER
# Slot s holds one edge of node k = 5 i + j: rising in slot (18 j + 20 i) mod 30, falling 15 slots later.
proc measure::slot_table {} {
    variable slots
    set table [lrepeat $slots {}]
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < 5} {incr j} {
            set rise [expr {(18 * $j + 20 * $i) % $slots}]
            set fall [expr {($rise + $slots / 2) % $slots}]
            lset table $rise [list [expr {5 * $i + $j}] r]
            lset table $fall [list [expr {5 * $i + $j}] f]
        }
    }
    return $table
}

# The edges that the sampler decides on: rising edges of the true outputs stand for the nodes'
# rising edges, and rising edges of the complement outputs for their falling edges.
proc measure::sampled_edges {data true complement level start stop} {
    set times [column $data time]
    set edges {}
    for {set k 0} {$k < 15} {incr k} {
        foreach name [list $true$k $complement$k] direction {r f} {
            foreach time [crossings $times [column $data $name] $level rise] {
                if {$time >= $start && $time <= $stop} {
                    lappend edges [list $time $k $direction]
                }
            }
        }
    }
    return [lsort -real -index 0 $edges]
}

# End of the last window in which the phase buffers ran: the last fall of win, less a margin, since the
# outputs park high once it falls.
proc measure::window_end {times win level {margin 0.2e-9}} {
    set falls [crossings $times $win $level fall]
    if {![llength $falls]} {
        error "the window never closes in the table"
    }
    return [expr {[lindex $falls end] - $margin}]
}

# 1 when the first 30 edges follow the slot table from wherever they start.
proc measure::k1_order {edges} {
    variable slots
    if {[llength $edges] < $slots} {
        error "only [llength $edges] phase edges, one period needs $slots"
    }
    set table [slot_table]
    set first [lrange [lindex $edges 0] 1 2]
    set offset [lsearch -exact $table $first]
    for {set n 0} {$n < $slots} {incr n} {
        set expected [lindex $table [expr {($offset + $n) % $slots}]]
        if {[lrange [lindex $edges $n] 1 2] ne $expected} {
            return 0
        }
    }
    return 1
}

# The 30 intervals from the first edge on, in ps.
proc measure::intervals {edges} {
    variable slots
    if {[llength $edges] < $slots + 1} {
        error "only [llength $edges] phase edges, 30 intervals need [expr {$slots + 1}]"
    }
    set result {}
    for {set n 0} {$n < $slots} {incr n} {
        set early [lindex $edges $n 0]
        set late [lindex $edges [expr {$n + 1}] 0]
        lappend result [expr {($late - $early) * 1e12}]
    }
    return $result
}

proc measure::min {values} {
    if {![llength $values]} {error "no values"}
    return [tcl::mathfunc::min {*}$values]
}

proc measure::max {values} {
    if {![llength $values]} {error "no values"}
    return [tcl::mathfunc::max {*}$values]
}

# LOCK
# Lock is the first ring edge from which every later edge keeps its phase against the reference
# within tolerance of the final phase, taken modulo the reference period. Fewer than least
# steady edges at the end means no lock, and gives an empty result.
proc measure::lock_time {ring reference period tolerance {least 8}} {
    if {[llength $ring] < $least || [llength $reference] < 2} {
        error "too few edges to judge lock"
    }
    set phases {}
    foreach edge $ring {
        set nearest [lindex $reference 0]
        foreach candidate $reference {
            if {$candidate > $edge} break
            set nearest $candidate
        }
        set phase [expr {fmod($edge - $nearest, $period)}]
        if {$phase < 0} {set phase [expr {$phase + $period}]}
        lappend phases $phase
    }
    set final [lindex $phases end]
    set steady 0
    for {set n [expr {[llength $phases] - 1}]} {$n >= 0} {incr n -1} {
        set error [expr {abs([lindex $phases $n] - $final)}]
        set error [expr {min($error, $period - $error)}]
        if {$error > $tolerance} break
        incr steady
    }
    if {$steady < $least} {
        return {}
    }
    return [lindex $ring [expr {$n + 1}]]
}

# Time at which a signal last enters a band around its final value and stays.
proc measure::settle_time {times values band} {
    set final [lindex $values end]
    set settled [lindex $times end]
    for {set n [expr {[llength $values] - 1}]} {$n >= 0} {incr n -1} {
        if {abs([lindex $values $n] - $final) > $band} break
        set settled [lindex $times $n]
    }
    return $settled
}

# Means over consecutive windows of a given width, as {times means}, so ring ripple averages out.
proc measure::window_means {times values width} {
    set centres {}
    set means {}
    set start [lindex $times 0]
    while {$start + $width <= [lindex $times end]} {
        lappend centres [expr {$start + $width / 2}]
        lappend means [mean $times $values $start [expr {$start + $width}]]
        set start [expr {$start + $width}]
    }
    if {[llength $means] < 2} {
        error "the table is shorter than two windows"
    }
    return [list $centres $means]
}

# CODES
# Two's complement of bits given most significant first.
proc measure::signed {bits} {
    set value 0
    foreach bit $bits {
        set value [expr {2 * $value + $bit}]
    }
    set width [llength $bits]
    if {[lindex $bits 0]} {
        set value [expr {$value - (1 << $width)}]
    }
    return $value
}

# Codes as {time code}: the bits are read at a delay after each rising edge of valid.
proc measure::codes {data threshold delay} {
    set times [column $data time]
    set result {}
    foreach edge [crossings $times [column $data valid] $threshold rise] {
        set bits {}
        foreach name {code4 code3 code2 code1 code0} {
            lappend bits [expr {[value_at $times [column $data $name] [expr {$edge + $delay}]] > $threshold}]
        }
        lappend result [list $edge [signed $bits]]
    }
    return $result
}

proc measure::value_at {times values time} {
    set n [lsearch -sorted -real -bisect $times $time]
    if {$n == [llength $times] - 1 && $time == [lindex $times end]} {
        return [lindex $values end]
    }
    if {$n < 0 || $n >= [llength $times] - 1} {
        error "time $time lies outside the table"
    }
    set t0 [lindex $times $n]
    set t1 [lindex $times [expr {$n + 1}]]
    set v0 [lindex $values $n]
    set v1 [lindex $values [expr {$n + 1}]]
    if {$t1 == $t0} {return $v1}
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# TRANSFER
proc measure::line_fit {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "a line needs two or more points in pairs"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set intercept [expr {($sy - $slope * $sx) / $n}]
    return [list $slope $intercept]
}

# Inputs in mV and codes; the ideal step is lsb_mv.
proc measure::transfer {inputs codes lsb_mv} {
    if {[llength $inputs] != [llength $codes] || [llength $inputs] < 2} {
        error "[llength $inputs] inputs against [llength $codes] codes"
    }
    set error 0.0
    foreach input $inputs code $codes {
        set error [expr {max($error, abs($code - $input / double($lsb_mv)))}]
    }
    lassign [line_fit $inputs $codes] slope intercept
    if {$slope <= 0} {
        error "the codes do not rise with the input"
    }
    set inl 0.0
    foreach input $inputs code $codes {
        set inl [expr {max($inl, abs($code - ($slope * $input + $intercept)))}]
    }
    set monotonic 1
    set pairs [lsort -real -index 0 [lmap input $inputs code $codes {list $input $code}]]
    for {set n 1} {$n < [llength $pairs]} {incr n} {
        if {[lindex $pairs $n 1] < [lindex $pairs [expr {$n - 1}] 1]} {
            set monotonic 0
        }
    }
    return [dict create error_lsb $error lsb_mv [expr {1.0 / $slope}] monotonic $monotonic inl_lsb $inl]
}

# POWER
# Mean of a sampled signal over a window, by trapezoids.
proc measure::mean {times values start stop} {
    if {$stop <= $start} {
        error "empty window"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "window $start to $stop lies outside the table"
    }
    set area 0.0
    set previous_time $start
    set previous [value_at $times $values $start]
    set first [expr {[lsearch -sorted -real -bisect $times $start] + 1}]
    foreach time [lrange $times $first end] value [lrange $values $first end] {
        if {$time >= $stop} break
        set area [expr {$area + 0.5 * ($value + $previous) * ($time - $previous_time)}]
        set previous_time $time
        set previous $value
    }
    set last [value_at $times $values $stop]
    set area [expr {$area + 0.5 * ($last + $previous) * ($stop - $previous_time)}]
    return [expr {$area / ($stop - $start)}]
}

# OUTPUT
proc measure::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# DECK PARAMETERS
# A bench keeps its stimulus values in .param lines; the figures read them from the deck that ran.
proc measure::deck_param {path name} {
    if {![file exists $path]} {
        error "no deck at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set value {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$" $line -> found]} {
            set value $found
        }
    }
    if {$value eq {}} {
        error "deck $path sets no $name"
    }
    return [number $value]
}

# A SPICE number with its scale suffix.
proc measure::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower $text]
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} $text -> mantissa suffix]} {
        error "'$text' is no number"
    }
    if {![string is double -strict $mantissa]} {
        error "'$text' is no number"
    }
    if {$suffix eq {}} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales $suffix]}]
}
