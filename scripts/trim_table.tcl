# Writes spice/trim_table.spice from the trim searches at each process, supply and temperature corner.

# TABLE POINTS
# Each process at the low, typical and high supply and temperature of the specification's range. The table has no
# key for the resistors and capacitors, so a point is searched with typical ones, at a corner of the crossings
# configuration that has the process's devices and typical passives, with its supply and temperature set. Only the
# gain codes at the slow and fast corners of the specification, whose passives are not typical, come from the
# converter's configuration with the passives of that corner, since its transfer rows are judged there. The decks read the table through functions of
# process_index, vdd and temper, which is how the controller applies it.
# process, process_index, corner with typical passives, corner of the specification with other passives (- where
# they are typical) and its supply and temperature
set processes {
    ss -1 ss_cold_low  ss 1.62 -20
    tt  0 tt_cold_high -  1.8  27
    ff  1 ff_hot_low   ff 1.98 100
}
set supplies {1.62 1.8 1.98}
set temperatures {-20 27 100}

proc points {} {
    global processes supplies temperatures
    set points {}
    foreach {process index typical corner corner_vdd corner_temp} $processes {
        foreach vdd $supplies {
            foreach temp $temperatures {
                lappend points $process $index $vdd $temp
            }
        }
    }
    return $points
}

# The run that gives a bench's code at a point: a corner name, and its supply and temperature where they are set.
proc origin {bench process vdd temp} {
    global processes
    foreach {name index typical corner corner_vdd corner_temp} $processes {
        if {$name ne $process} {
            continue
        }
        if {$bench eq "trim_gain" && $corner ne "-" && $vdd == $corner_vdd && $temp == $corner_temp} {
            return [list $corner {} {}]
        }
        return [list $typical $vdd $temp]
    }
    error "no process $process"
}

# signoff prints a run at its corner as "BENCH CORNER: figures", and with its supply and temperature set as
# "BENCH CORNER temp=T vdd=V: figures".
proc best {output bench corner vdd temp name} {
    set figures ""
    foreach line [split $output \n] {
        if {$vdd eq "" && [regexp "^$bench $corner: (.*)\$" $line -> found]} {
            set figures $found
            break
        }
        if {$vdd ne "" && [regexp "^$bench $corner temp=(\[-0-9.\]+) vdd=(\[0-9.\]+): (.*)\$" $line -> t v found]
                && $t == $temp && $v == $vdd} {
            set figures $found
            break
        }
    }
    set where [expr {$vdd eq "" ? $corner : "$corner, $vdd V, $temp C"}]
    if {$figures eq ""} {
        error "bench $bench printed nothing at $where"
    }
    if {![regexp "(?:^|, )$name=(\[0-9\]+)(?:,|\$)" $figures -> code]} {
        error "bench $bench at $where printed no $name"
    }
    return $code
}

# TABLE
# Within a process the supply and temperature points are split halfway between their values.
proc halfway {entries variable} {
    set entries [lsort -real -index 0 $entries]
    set expression [lindex $entries end 1]
    for {set i [expr {[llength $entries] - 2}]} {$i >= 0} {incr i -1} {
        lassign [lindex $entries $i] value code
        set split [format %.4g [expr {($value + [lindex $entries [expr {$i + 1}] 0]) / 2.0}]]
        set expression "$variable < $split ? $code : ($expression)"
    }
    return $expression
}

proc by_process {table index {bit {}}} {
    set by_supply [dict create]
    foreach {point_index vdd temp code} $table {
        if {$point_index != $index} {
            continue
        }
        dict lappend by_supply $vdd [list $temp [expr {$bit eq {} ? $code : ($code >> $bit) & 1}]]
    }
    set entries {}
    dict for {vdd temps} $by_supply {
        lappend entries [list $vdd ([halfway $temps temper])]
    }
    return [halfway $entries vdd]
}

proc choose {table {bit {}}} {
    set slow [by_process $table -1 $bit]
    set typical [by_process $table 0 $bit]
    set fast [by_process $table 1 $bit]
    return "{process_index < -0.5 ? ($slow) : process_index > 0.5 ? ($fast) : ($typical)}"
}

# SEARCHES
# Both searches at every point with typical passives, all at once, then the gain search at the corners of the
# specification with other passives, without mismatch. signoff exits non-zero when the tabulated codes
# miss a row, which is why the table is remade, so only a search that printed no code stops it.
proc search {} {
    global processes supplies temperatures
    file mkdir build/trim_table
    set typical_corners [lmap {name index typical corner corner_vdd corner_temp} $processes {set typical}]
    set corners [lmap {name index typical corner corner_vdd corner_temp} $processes {
        expr {$corner eq "-" ? [continue] : $corner}
    }]
    catch {exec signoff sim signoff/crossings.toml trim trim_gain --corner [join $typical_corners ,] --samples 0 -j 8 \
        --at vdd=[join $supplies ,] --at temp=[join $temperatures ,] --out build/signoff/trim_table \
        > build/trim_table/search.log 2>@1}
    catch {exec signoff sim signoff/mautik.toml trim_gain --corner [join $corners ,] --samples 0 -j [llength $corners] \
        --out build/signoff/trim_table_corners > build/trim_table/corners.log 2>@1}
    set output ""
    foreach log {search corners} {
        set channel [open build/trim_table/$log.log]
        append output [read $channel]
        close $channel
    }
    puts $output
    return $output
}

# TABLE FILE
proc table_lines {points output} {
    set ring {}
    set gain {}
    set points_read {}
    foreach {process index vdd temp} $points {
        set ring_code [best $output trim {*}[origin trim $process $vdd $temp] ring_code_best]
        set gain_code [best $output trim_gain {*}[origin trim_gain $process $vdd $temp] gain_code_best]
        lappend ring $index $vdd $temp $ring_code
        lappend gain $index $vdd $temp $gain_code
        lappend points_read [format "* %-2s %4s V %4s C  trim_ring %2d  trim_gain %2d" $process $vdd $temp $ring_code $gain_code]
    }

    set lines {}
    lappend lines "* Generated by scripts/trim_table.tcl (make trim) from the trim benches; edit the generator, not this file."
    lappend lines "* process_index -1 ss, 0 tt, +1 ff; vdd and temper pick the supply and temperature point of a process,"
    lappend lines "* each split halfway to its neighbour. A deck drives each trim pin from a B source as vdd times its bit."
    lappend lines {*}$points_read
    lappend lines ".func trim_ring_code() [choose $ring]"
    lappend lines ".func trim_gain_code() [choose $gain]"
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend lines ".func trim_ring_b${bit}() [choose $ring $bit]"
    }
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend lines ".func trim_gain_b${bit}() [choose $gain $bit]"
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd [file dirname [file dirname [file normalize [info script]]]]
    set lines [table_lines [points] [search]]
    set channel [open spice/trim_table.spice w]
    puts $channel [join $lines "\n"]
    close $channel
    puts [join [lrange $lines 0 [expr {[llength [points]] / 4 + 2}]] "\n"]
    puts "wrote spice/trim_table.spice"
}
