package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_gain.tcl]

# FIGURES
test figure-known {reads the last printed value} -body {
    trim_gain::figure "late_s = 1e-12\nnoise\nlate_s = -5.0e-11\n" late_s
} -result -5.0e-11

test figure-missing {no figure fails} -body {
    trim_gain::figure "Error: measure t_a failed\n" late_s
} -returnCodes error -match glob -result {no number*}

test figure-garbled {a non-number fails} -body {
    trim_gain::figure "late_s = nan-ish\n" late_s
} -returnCodes error -match glob -result {no number*}

# GAIN
# 450 ps each way over +/-72 mV is 6.25 ps/mV; swapped inputs flip the sign.
test gain-known {900 ps over 144 mV} -body {
    format %.4f [trim_gain::gain -450e-12 450e-12]
} -result 6.2500

test gain-sign {a swapped pair gives a negative gain} -body {
    format %.4f [trim_gain::gain 450e-12 -450e-12]
} -result -6.2500

# SEARCH
# Synthetic gain falling with the code: 6.25 * 20 / (code + 4), exact at 16.
proc falling {code} { expr {6.25 * 20.0 / ($code + 4)} }
test search-exact {finds the code whose gain is the target} -body {
    lindex [trim_gain::search falling] 0
} -result 16

# 6.25 * 20.4 / (code + 4): code 16 gives 6.375 and 17 gives 6.071, so 16 is nearer.
proc above {code} { expr {6.25 * 20.4 / ($code + 4)} }
test search-nearer-below {picks the nearer of two neighbours when the lower is better} -body {
    lindex [trim_gain::search above] 0
} -result 16

# 6.25 * 20.7 / (code + 4): code 16 gives 6.47 and 17 gives 6.16, so 17 is nearer.
proc nearer {code} { expr {6.25 * 20.7 / ($code + 4)} }
test search-nearer-above {picks the nearer neighbour in the other order} -body {
    lindex [trim_gain::search nearer] 0
} -result 17

proc counted {code} { incr ::calls; falling $code }
test search-count {the search is limited by count} -body {
    set ::calls 0
    trim_gain::search counted
    expr {$::calls <= 10}
} -result 1

proc broken {code} { error "ngspice failed" }
test search-failure {a failed run stops the search} -body {
    trim_gain::search broken
} -returnCodes error -result {ngspice failed}

# SPAN AND STEPS
# Gains 8, 7.8, 7.5, 7.4: steps of 2.56%, 4% and 1.35%, so the middle one is the worst.
set falling_gains {0 8.0 1 7.8 2 7.5 3 7.4}
test steps-known {worst step and monotonic on a falling table} -body {
    lassign [trim_gain::steps $falling_gains] worst monotonic
    list [format %.3f $worst] $monotonic
} -result {4.000 1}

test steps-order {the worst step is found wherever it falls} -body {
    lassign [trim_gain::steps {0 8.0 1 7.9 2 7.8 3 7.5}] first
    lassign [trim_gain::steps {0 8.0 1 7.7 2 7.6 3 7.5}] second
    list [format %.3f $first] [format %.3f $second]
} -result {4.000 3.896}

test steps-rising {a gain that rises with the code is not monotonic, and its step counts} -body {
    lassign [trim_gain::steps {0 8.0 1 7.5 2 7.8 3 7.4}] worst monotonic
    list [format %.3f $worst] $monotonic
} -result {6.667 0}

test steps-flat {equal neighbours are not monotonic} -body {
    lindex [trim_gain::steps {0 8.0 1 8.0 2 7.9}] 1
} -result 0

test steps-gap {a missing code fails} -body {
    trim_gain::steps {0 8.0 1 7.8 3 7.4}
} -returnCodes error -match glob -result {*not neighbours}

test steps-garbled {a gain that is not a number fails} -body {
    trim_gain::steps {0 8.0 1 nan-ish 2 7.4}
} -returnCodes error -match glob -result {*not a positive number}

test steps-negative {a negative gain, as from swapped detectors, fails} -body {
    trim_gain::steps {0 -8.0 1 -7.8}
} -returnCodes error -match glob -result {*not a positive number}

test steps-single {one code cannot give a step} -body {
    trim_gain::steps {0 8.0}
} -returnCodes error -match glob -result {fewer than two*}

# From 6.25 at code 1: 8 at code 0 is 28% above, 5 at code 3 is 25% below.
test spare-known {room above and below the chosen code} -body {
    lassign [trim_gain::spare {0 8.0 1 6.25 2 5.5 3 5.0} 1] above below
    list [format %.2f $above] [format %.2f $below]
} -result {28.00 25.00}

test spare-missing {a chosen code that was not measured fails} -body {
    trim_gain::spare {0 8.0 1 6.25} 5
} -returnCodes error -match glob -result {*not known*}

test sweep-cached {a search over a swept table needs no further runs} -body {
    set ::calls 0
    set gains [trim_gain::sweep counted]
    set found [trim_gain::search [list dict get $gains]]
    list $::calls [lindex $found 0]
} -result {32 16}

cleanupTests
