namespace eval ring {
    variable target_hz [expr {2e9 / 3.0}]

    # The running injectors slow the locked ring by about 1.5% against its free-running frequency,
    # and the ring locks only on that side, so the search aims 1.5% above the injection clock.
    variable lock_offset 0.015
    variable search_hz [expr {$target_hz * (1.0 + $lock_offset)}]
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

# TRIM TABLE
# A table line reads {process_index < -0.5 ? SS : process_index > 0.5 ? FF : TT}.
proc ring::table_value {text param process_index} {
    set pattern "^\\.param\\s+$param\\s*=\\s*\\{\\s*process_index\\s*<\\s*-0\\.5\\s*\\?\\s*(\\d+)\\s*:\\s*process_index\\s*>\\s*0\\.5\\s*\\?\\s*(\\d+)\\s*:\\s*(\\d+)\\s*\\}\\s*$"
    foreach line [split $text \n] {
        if {[regexp $pattern [string trim $line] -> slow fast typical]} {
            if {$process_index < -0.5} {
                return $slow
            } elseif {$process_index > 0.5} {
                return $fast
            }
            return $typical
        }
    }
    error "trim table has no readable $param line"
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
    variable search_hz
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
        if {$freq >= $search_hz} {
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
        set distance [expr {abs([dict get $freqs $code] - $search_hz)}]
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
