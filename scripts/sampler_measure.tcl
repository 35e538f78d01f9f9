namespace eval sampler {
    variable bracket 250e-12    ;# s, each side of the detector edge
    variable steps 9
    variable buffer_delay 130e-12
    variable paths {ar af br bf}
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
# Each edge is {time polarity}. The logic sees an edge where the detector trips, so offset(polarity) is added.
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
# bank_a and bank_b map rise and fall to the decision offsets, detector trip minus D edge.
proc sampler::summary {bank_a bank_b edges period order_flip} {
    foreach bank [list $bank_a $bank_b] {
        foreach polarity {rise fall} {
            if {![dict exists $bank $polarity] || ![string is double -strict [dict get $bank $polarity]]} {
                error "a bank has no $polarity offset"
            }
        }
    }
    set asym [max_of [list [expr {abs([dict get $bank_a rise] - [dict get $bank_a fall])}] \
        [expr {abs([dict get $bank_b rise] - [dict get $bank_b fall])}]]]
    set skew [max_of [list [expr {abs([dict get $bank_a rise] - [dict get $bank_b rise])}] \
        [expr {abs([dict get $bank_a fall] - [dict get $bank_b fall])}]]]
    set seen [concat [intervals $edges $bank_a $period] [intervals $edges $bank_b $period]]
    return [dict create \
        sampler_asym_ps [expr {$asym * 1e12}] \
        sampler_skew_ps [expr {$skew * 1e12}] \
        sampler_interval_min_ps [expr {[min_of $seen] * 1e12}] \
        sampler_interval_max_ps [expr {[max_of $seen] * 1e12}] \
        order_threshold_ps [expr {abs($order_flip) * 1e12}]]
}

# RING EDGES
proc sampler::ring_edges {values} {
    set edges {}
    for {set k 0} {$k < 15} {incr k} {
        lappend edges [list [value $values edge_rise$k] rise] [list [value $values edge_fall$k] fall]
    }
    return $edges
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

# One run with every path at its own offset; a path has captured when its flop took the new level.
proc sampler::flop_run {name settings node_edge} {
    set params [dict create node_edge $node_edge]
    dict for {key value} $settings { dict set params $key $value }
    set values [simulate $name benches/sampler_flop.sp $params]
    set result [dict create]
    foreach path {ar af br bf} {
        set trip [value $values trip_[string index $path 0]]
        set q [value $values q_$path]
        set captured [expr {[string index $path 1] eq "r" ? $q > 0.5 : $q < 0.5}]
        dict set result $path [list $captured [expr {$trip - [value $values d_$path]}]]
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
    set period [expr {[value $ring ring_period_ps] * 1e-12}]
    set node_edge [expr {[value $ring node_edge_ps] / 0.6 * 1e-12}]
    puts "ring_period_ps = [value $ring ring_period_ps]"
    puts "node_edge_ps = [value $ring node_edge_ps]"

    # Every path and the order flop are bisected together, one run a step.
    set keys {x_ar x_af x_br x_bf y}
    set names {ar af br bf order}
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

    set bank_a [dict create rise [dict get $decision ar] fall [dict get $decision af]]
    set bank_b [dict create rise [dict get $decision br] fall [dict get $decision bf]]
    dict for {name value} [summary $bank_a $bank_b $edges $period [dict get $decision order]] {
        puts "$name = [format %.2f $value]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch sampler::main message]} {
        puts stderr "sampler: $message"
        exit 1
    }
}
