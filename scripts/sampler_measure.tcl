namespace eval sampler {
    variable bracket 200e-12    ;# s, each side of the detector edge
    variable steps 8
    variable buffer_delay 220e-12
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
    if {![string is double -strict $value]} {
        error "$name is '$value', not a number"
    }
    return $value
}

# EFFECTIVE INTERVALS
# Each edge is {time flop}, flop being true or comp. The logic sees an edge where the detector trips, so offset(flop) is added.
proc sampler::intervals {edges offsets period} {
    if {[llength $edges] < 2 || $period <= 0} {
        error "need two edges or more and a positive period"
    }
    set points {}
    foreach edge $edges {
        lassign $edge time polarity
        set shifted [expr {$time + [dict get $offsets $polarity]}]
        lappend points [expr {$shifted - floor($shifted / $period) * $period}]
    }
    set points [lsort -real $points]
    set result {}
    foreach earlier [lrange $points 0 end-1] later [lrange $points 1 end] {
        lappend result [expr {$later - $earlier}]
    }
    lappend result [expr {[lindex $points 0] + $period - [lindex $points end]}]
    return $result
}

proc sampler::max_of {values} {
    return [tcl::mathfunc::max {*}$values]
}

proc sampler::min_of {values} {
    return [tcl::mathfunc::min {*}$values]
}

# FIGURES
# bank_a and bank_b map true and comp to the decision offsets, detector trip minus rising D edge.
# nodes holds the ring's own crossings in the order of edges, to split the sampler's share from the ring's.
proc sampler::summary {bank_a bank_b edges nodes period order_flip} {
    foreach bank [list $bank_a $bank_b] {
        foreach flop {true comp} {
            if {![dict exists $bank $flop] || ![string is double -strict [dict get $bank $flop]]} {
                error "a bank has no $flop offset"
            }
        }
    }
    if {[llength $nodes] != [llength $edges]} {
        error "[llength $edges] buffered edges against [llength $nodes] ring crossings"
    }
    set asym [max_of [list [expr {abs([dict get $bank_a true] - [dict get $bank_a comp])}] \
        [expr {abs([dict get $bank_b true] - [dict get $bank_b comp])}]]]
    set skew [max_of [list [expr {abs([dict get $bank_a true] - [dict get $bank_b true])}] \
        [expr {abs([dict get $bank_a comp] - [dict get $bank_b comp])}]]]
    set seen [concat [intervals $edges $bank_a $period] [intervals $edges $bank_b $period]]
    set ring [intervals $nodes {true 0 comp 0} $period]

    # Delay from a ring crossing to the decision, for every slot edge and bank
    set lags {}
    set delays [dict create]
    foreach edge $edges node $nodes {
        lassign $edge time flop
        set delay [expr {[lindex $time 0] - [lindex $node 0]}]
        set delay [expr {$delay - floor($delay / $period) * $period}]
        dict lappend delays $flop $delay
        foreach bank [list $bank_a $bank_b] {
            lappend lags [expr {$delay + [dict get $bank $flop]}]
        }
    }
    set mean_true [expr {[tcl::mathop::+ {*}[dict get $delays true]] / [llength [dict get $delays true]]}]
    set mean_comp [expr {[tcl::mathop::+ {*}[dict get $delays comp]] / [llength [dict get $delays comp]]}]
    return [dict create \
        sampler_asym_ps [expr {$asym * 1e12}] \
        sampler_skew_ps [expr {$skew * 1e12}] \
        sampler_interval_min_ps [expr {[min_of $seen] * 1e12}] \
        sampler_interval_max_ps [expr {[max_of $seen] * 1e12}] \
        order_threshold_ps [expr {abs($order_flip) * 1e12}] \
        ring_interval_min_ps [expr {[min_of $ring] * 1e12}] \
        ring_interval_max_ps [expr {[max_of $ring] * 1e12}] \
        buffer_true_delay_ps [expr {$mean_true * 1e12}] \
        buffer_comp_delay_ps [expr {$mean_comp * 1e12}] \
        buffer_delay_difference_ps [expr {($mean_true - $mean_comp) * 1e12}] \
        sampler_lag_spread_ps [expr {([max_of $lags] - [min_of $lags]) * 1e12}]]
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

# One run with every path at its own offset; a path has captured when its flop took the rising D.
proc sampler::flop_run {name settings node_edge} {
    set params [dict create node_edge $node_edge]
    dict for {key value} $settings { dict set params $key $value }
    set values [simulate $name benches/sampler_flop.sp $params]
    set result [dict create]
    foreach path {at ac bt bc} {
        set trip [value $values trip_[string index $path 0]]
        dict set result $path [list [expr {[value $values q_$path] > 0.5}] [expr {$trip - [value $values d_$path]}]]
    }
    dict set result order [list [expr {[value $values q_order] > 0.5}] \
        [expr {[value $values clk_b] - [value $values clk_a]}]]
    return $result
}

proc sampler::main {} {
    variable bracket
    variable steps
    variable buffer_delay

    set ring [simulate ring benches/sampler.sp {}]
    set edges [ring_edges $ring]
    set nodes [ring_nodes $ring]
    set period [expr {[value $ring ring_period_ps] * 1e-12}]
    set node_edge [expr {[value $ring node_edge_ps] / 0.6 * 1e-12}]
    if {$period <= 0 || $node_edge <= 0} {
        error "ring period [value $ring ring_period_ps] ps and node edge [value $ring node_edge_ps] ps must be positive"
    }
    puts "ring_period_ps = [value $ring ring_period_ps]"
    puts "node_edge_ps = [value $ring node_edge_ps]"
    puts "buffer_power_uw = [value $ring buffer_power_uw]"

    # Every path and the order flop are bisected together, one run a step.
    set keys {x_at x_ac x_bt x_bc y}
    set names {at ac bt bc order}
    # A phase edge reaches the flop about half its source edge plus a buffer delay late, so the bracket is moved by that.
    set lead [expr {$node_edge / 2 + $buffer_delay}]
    foreach key $keys {
        set centre [expr {$key eq "y" ? 0 : -$lead}]
        dict set low $key [expr {$centre - $bracket}]
        dict set high $key [expr {$centre + $bracket}]
    }
    set low_run [flop_run flop_low $low $node_edge]
    set high_run [flop_run flop_high $high $node_edge]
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
        set run [flop_run flop_step$step $middle $node_edge]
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
    foreach name $names {
        dict set decision $name [expr {([dict get $low_offset $name] + [dict get $high_offset $name]) / 2}]
        puts "decision_${name}_ps = [expr {[dict get $decision $name] * 1e12}]"
    }

    set bank_a [dict create true [dict get $decision at] comp [dict get $decision ac]]
    set bank_b [dict create true [dict get $decision bt] comp [dict get $decision bc]]
    dict for {name value} [summary $bank_a $bank_b $edges $nodes $period [dict get $decision order]] {
        puts "$name = [format %.2f $value]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch sampler::main message]} {
        puts stderr "sampler: $message"
        exit 1
    }
}
