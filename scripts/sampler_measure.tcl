namespace eval sampler {
    variable bracket 160e-12    ;# s, each side of the edge of a path's clock line
    variable steps 9
    # A ring node's full swing at tt, for the half_delay bench, which runs no ring and reads only the clock lines
    variable node_edge 385e-12
    # Path, the bank whose flop it decides, and that flop
    variable paths {
        at a true    ac a comp    bt b true    bc b comp
        alt a_late true    alc a_late comp    blt b_late true    blc b_late comp
    }
}

# SIMULATOR OUTPUT
proc sampler::figures {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc sampler::value {values name} {
    if {![dict exists $values $name]} {
        error "no value for $name in the simulator output"
    }
    set value [dict get $values $name]
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        error "$name is '$value', not a number"
    }
    return $value
}

# EFFECTIVE INTERVALS
# Each edge is {time flop}, flop being true or comp. The logic sees an edge where the detector trips, so offset(flop) is added.
proc sampler::points {edges offsets period} {
    if {[llength $edges] < 2 || $period <= 0} {
        error "need two edges or more and a positive period"
    }
    set points {}
    foreach edge $edges {
        lassign $edge time polarity
        set shifted [expr {$time + [dict get $offsets $polarity]}]
        lappend points [expr {$shifted - floor($shifted / $period) * $period}]
    }
    return $points
}

proc sampler::gaps {points period} {
    set points [lsort -real $points]
    set result {}
    foreach earlier [lrange $points 0 end-1] later [lrange $points 1 end] {
        lappend result [expr {$later - $earlier}]
    }
    lappend result [expr {[lindex $points 0] + $period - [lindex $points end]}]
    return $result
}

proc sampler::intervals {edges offsets period} {
    return [gaps [points $edges $offsets $period] $period]
}

proc sampler::max_of {values} {
    return [tcl::mathfunc::max {*}$values]
}

proc sampler::min_of {values} {
    return [tcl::mathfunc::min {*}$values]
}

# HALF DELAYS
# The half delay is the late line's edge after its own bank's line, both at the flops' clock pins, for A then B.
proc sampler::line_delays {values} {
    return [list [expr {[value $values edge_a_late] - [value $values edge_a]}] \
        [expr {[value $values edge_b_late] - [value $values edge_b]}]]
}

# A late flop decides later than its partner in the bank, so it takes a ring edge for detector trips that much earlier.
# The order is bank A's true and comp flops, then bank B's.
proc sampler::late_decisions {banks} {
    set result {}
    foreach {bank late} {a a_late b b_late} {
        foreach flop {true comp} {
            foreach name [list $bank $late] {
                if {![dict exists $banks $name $flop]} {
                    error "bank $name has no $flop offset"
                }
            }
            lappend result [expr {[dict get $banks $bank $flop] - [dict get $banks $late $flop]}]
        }
    }
    return $result
}

# FIGURES
# banks maps a, b, a_late and b_late to their decision offsets, detector trip minus rising D edge, of the true and comp flops.
# nodes holds the ring's own crossings in the order of edges, to split the sampler's share from the ring's.
proc sampler::summary {banks edges nodes period order_flip} {
    foreach bank {a b a_late b_late} {
        if {![dict exists $banks $bank]} {
            error "no bank $bank"
        }
        foreach flop {true comp} {
            if {![dict exists $banks $bank $flop] || ![string is double -strict [dict get $banks $bank $flop]]} {
                error "bank $bank has no $flop offset"
            }
        }
    }
    if {[llength $nodes] != [llength $edges]} {
        error "[llength $edges] buffered edges against [llength $nodes] ring crossings"
    }
    set asym {}
    set seen {}
    foreach bank {a b a_late b_late} {
        lappend asym [expr {abs([dict get $banks $bank true] - [dict get $banks $bank comp])}]
        lappend seen {*}[intervals $edges [dict get $banks $bank] $period]
    }
    set skew {}
    set quantizer {}
    foreach flop {true comp} {
        lappend skew [expr {abs([dict get $banks a $flop] - [dict get $banks b $flop])}] \
            [expr {abs([dict get $banks a_late $flop] - [dict get $banks b_late $flop])}]
    }
    foreach {bank late} {a a_late b b_late} {
        set both [concat [points $edges [dict get $banks $bank] $period] [points $edges [dict get $banks $late] $period]]
        lappend quantizer {*}[gaps $both $period]
    }
    set ring [intervals $nodes {true 0 comp 0} $period]

    # Delay from a ring crossing to the decision, for every slot edge, and its spread within each bank
    set delays [dict create]
    set lags [dict create]
    foreach edge $edges node $nodes {
        lassign $edge time flop
        set delay [expr {[lindex $time 0] - [lindex $node 0]}]
        set delay [expr {$delay - floor($delay / $period) * $period}]
        dict lappend delays $flop $delay
        foreach bank {a b a_late b_late} {
            dict lappend lags $bank [expr {$delay + [dict get $banks $bank $flop]}]
        }
    }
    set spread [lmap {bank values} $lags {expr {[max_of $values] - [min_of $values]}}]
    set mean_true [expr {[tcl::mathop::+ {*}[dict get $delays true]] / [llength [dict get $delays true]]}]
    set mean_comp [expr {[tcl::mathop::+ {*}[dict get $delays comp]] / [llength [dict get $delays comp]]}]
    return [dict create \
        sampler_asym_ps [expr {[max_of $asym] * 1e12}] \
        sampler_skew_ps [expr {[max_of $skew] * 1e12}] \
        sampler_interval_min_ps [expr {[min_of $seen] * 1e12}] \
        sampler_interval_max_ps [expr {[max_of $seen] * 1e12}] \
        late_decision_ps [lmap delay [late_decisions $banks] {expr {$delay * 1e12}}] \
        half_slot_interval_min_ps [expr {[min_of $quantizer] * 1e12}] \
        half_slot_interval_max_ps [expr {[max_of $quantizer] * 1e12}] \
        order_threshold_ps [expr {abs($order_flip) * 1e12}] \
        ring_interval_min_ps [expr {[min_of $ring] * 1e12}] \
        ring_interval_max_ps [expr {[max_of $ring] * 1e12}] \
        buffer_true_delay_ps [expr {$mean_true * 1e12}] \
        buffer_comp_delay_ps [expr {$mean_comp * 1e12}] \
        buffer_delay_difference_ps [expr {($mean_true - $mean_comp) * 1e12}] \
        sampler_lag_spread_ps [expr {[max_of $spread] * 1e12}]]
}

# RING EDGES
# A rising node reaches the true flop on the out rise, a falling node the comp flop on the outb rise.
proc sampler::ring_edges {values} {
    set edges {}
    for {set k 0} {$k < 15} {incr k} {
        lappend edges [list [value $values edge_rise$k] true] [list [value $values edge_riseb$k] comp]
    }
    return $edges
}

proc sampler::ring_nodes {values} {
    set nodes {}
    for {set k 0} {$k < 15} {incr k} {
        lappend nodes [list [value $values node_rise$k] true] [list [value $values node_fall$k] comp]
    }
    return $nodes
}

# SIMULATION
proc sampler::deck {template title params} {
    global env
    set body [read [set channel [open $template]]]
    close $channel
    set lines [lrange [split [string map [list {$ROOT} [pwd]] $body] \n] 1 end]
    set text [list $title ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$env(SIGNOFF_NETLIST)\""]
    foreach line $lines {
        if {[string match .control* $line]} {
            dict for {name value} $params { lappend text ".param $name = $value" }
        }
        lappend text $line
    }
    return [join $text \n]
}

proc sampler::simulate {name template params} {
    global env
    set path [file join $env(SIGNOFF_DIR) $name.sp]
    set channel [open $path w]
    puts $channel [deck $template "sampler bench: $name" $params]
    close $channel
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "ngspice failed on $name: [lindex [split $output \n] end]"
    }
    set channel [open [file join $env(SIGNOFF_DIR) $name.log] w]
    puts $channel $output
    close $channel
    return [figures $output]
}

# FLOP RUNS
# A path has captured when its flop took the rising D. The order flop's offset is the detector lead of B over A.
proc sampler::decisions {values} {
    variable paths
    set result [dict create]
    foreach {path bank flop} $paths {
        set offset [expr {[value $values trip_[string index $bank 0]] - [value $values d_$path]}]
        dict set result $path [list [expr {[value $values q_$path] > 0.5}] $offset]
    }
    dict set result order [list [expr {[value $values q_order] > 0.5}] \
        [expr {[value $values det_rise_b] - [value $values det_rise_a]}]]
    return $result
}

# Placements that put every D edge on the edge of its path's clock line, from one run with every x at 0
proc sampler::centres {values} {
    variable paths
    set result [dict create]
    foreach {path bank flop} $paths {
        dict set result x_$path [expr {[value $values edge_$bank] - [value $values d_$path]}]
    }
    dict set result y 0.0
    return $result
}

proc sampler::flop_run {name settings node_edge} {
    set params [dict create node_edge $node_edge]
    dict for {key value} $settings { dict set params $key $value }
    return [simulate $name benches/sampler_flop.sp $params]
}

# Every path and the order flop are bisected together, one run a step, around the centres of a probe run.
proc sampler::bisect {probe node_edge} {
    variable bracket
    variable steps
    variable paths

    set names [concat [lmap {path bank flop} $paths {set path}] order]
    set keys [lmap name $names {expr {$name eq "order" ? "y" : "x_$name"}}]
    set centre [centres $probe]

    foreach key $keys {
        dict set low $key [expr {[dict get $centre $key] - $bracket}]
        dict set high $key [expr {[dict get $centre $key] + $bracket}]
    }
    set low_run [decisions [flop_run flop_low $low $node_edge]]
    set high_run [decisions [flop_run flop_high $high $node_edge]]
    foreach name $names {
        if {![lindex [dict get $low_run $name] 0] || [lindex [dict get $high_run $name] 0]} {
            error "$name does not change its decision inside its bracket of +/-[format %.0f [expr {$bracket * 1e12}]] ps"
        }
        dict set low_offset $name [lindex [dict get $low_run $name] 1]
        dict set high_offset $name [lindex [dict get $high_run $name] 1]
    }
    for {set step 1} {$step <= $steps} {incr step} {
        set middle [dict create]
        foreach key $keys { dict set middle $key [expr {([dict get $low $key] + [dict get $high $key]) / 2}] }
        set run [decisions [flop_run flop_step$step $middle $node_edge]]
        foreach key $keys name $names {
            lassign [dict get $run $name] captured offset
            if {$captured} {
                dict set low $key [dict get $middle $key]
                dict set low_offset $name $offset
            } else {
                dict set high $key [dict get $middle $key]
                dict set high_offset $name $offset
            }
        }
    }
    set decision [dict create]
    foreach name $names {
        dict set decision $name [expr {([dict get $low_offset $name] + [dict get $high_offset $name]) / 2}]
    }
    return $decision
}

proc sampler::main {mode} {
    variable paths
    variable node_edge

    if {$mode ni {sampler half_delay}} {
        error "unknown mode '$mode': sampler or half_delay"
    }
    set edge $node_edge
    if {$mode eq "sampler"} {
        set ring [simulate ring benches/sampler.sp {}]
        set edges [ring_edges $ring]
        set nodes [ring_nodes $ring]
        set period [expr {[value $ring ring_period_ps] * 1e-12}]
        set edge [expr {[value $ring node_edge_ps] / 0.6 * 1e-12}]
        if {$period <= 0 || $edge <= 0} {
            error "ring period [value $ring ring_period_ps] ps and node edge [value $ring node_edge_ps] ps must be positive"
        }
        puts "ring_period_ps = [value $ring ring_period_ps]"
        puts "node_edge_ps = [value $ring node_edge_ps]"
        puts "buffer_power_uw = [value $ring buffer_power_uw]"
    }

    # A probe run with every input edge at its detector's trip shows where each clock line lies
    set placement [dict create y 0.0]
    foreach {path bank flop} $paths { dict set placement x_$path 0.0 }
    set probe [flop_run flop_probe $placement $edge]
    foreach delay [line_delays $probe] {
        puts "half_delay_ps = [format %.2f [expr {$delay * 1e12}]]"
    }
    if {$mode eq "half_delay"} {
        return
    }

    set decision [bisect $probe $edge]
    set banks [dict create]
    foreach {path bank flop} $paths {
        dict set banks $bank $flop [dict get $decision $path]
        puts "decision_${path}_ps = [format %.2f [expr {[dict get $decision $path] * 1e12}]]"
    }
    puts "decision_order_ps = [format %.2f [expr {[dict get $decision order] * 1e12}]]"
    dict for {name value} [summary $banks $edges $nodes $period [dict get $decision order]] {
        foreach item $value {
            puts "$name = [format %.2f $item]"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sampler::main [expr {[llength $argv] ? [lindex $argv 0] : "sampler"}]} message]} {
        puts stderr "sampler: $message"
        exit 1
    }
}
