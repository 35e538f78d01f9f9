package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts deck.tcl]
set cases [file join $root tests cases deck]

# INLINE
test inline-root {$ROOT is filled and the child is pasted in place of its include} -body {
    set text [deck::inline [file join $cases top.sp] $cases]
    list [regexp {\.include} $text] [regexp {\.subckt child a b} $text] [string first {$ROOT} $text]
} -result {0 1 -1}

test inline-order {the child comes before the top's own subcircuits} -body {
    set text [deck::inline [file join $cases top.sp] $cases]
    expr {[string first {.subckt child} $text] < [string first {.subckt keep} $text]}
} -result 1

test inline-skip {a subcircuit the netlist defines is left out, the others stay} -body {
    set text [deck::inline [file join $cases top.sp] $cases {drawn}]
    list [regexp {\.subckt drawn} $text] [regexp {r1 a b 2k} $text] [regexp {\.subckt keep} $text] \
        [regexp {xk n1 0 keep} $text]
} -result {0 0 1 1}

test inline-skip-none {with no names defined nothing is left out} -body {
    set text [deck::inline [file join $cases top.sp] $cases]
    list [regexp {\.subckt drawn} $text] [regexp {\.subckt keep} $text]
} -result {1 1}

test inline-missing {a missing top fails} -body {
    deck::inline [file join $cases absent.sp] $cases
} -returnCodes error -match glob -result {cannot read *absent.sp}

test inline-missing-child {a missing child fails} -body {
    deck::inline [file join $cases top.sp] [file join $cases nowhere]
} -returnCodes error -match glob -result {cannot read *nowhere/child.spice}

# SUBCIRCUITS
test subcircuits-names {both definitions are found, whatever their case or indent} -body {
    deck::subcircuits [file join $cases netlist.spice]
} -result {drawn Other}

test subcircuits-missing {a missing netlist fails} -body {
    deck::subcircuits [file join $cases absent.spice]
} -returnCodes error -match glob -result {cannot read *}

# PARALLEL RUNS
test run-none {no folders fails} -body {
    deck::run_all {}
} -returnCodes error -result {no decks to run}

test run-no-init {no start-up file fails before any run} -setup {
    set saved [array get ::env SPICE_USERINIT_DIR]
    set ::env(SPICE_USERINIT_DIR) [file join $cases nowhere]
} -body {
    deck::run_all [list [file join $cases]]
} -cleanup {
    unset ::env(SPICE_USERINIT_DIR)
    array set ::env $saved
} -returnCodes error -result {no ngspice start-up file in SPICE_USERINIT_DIR}

# Two tiny decks in folders of their own: one runs, one includes a file that is not there.
proc deck_folder {name text} {
    set folder [tcltest::makeDirectory $name]
    set channel [open [file join $folder run.sp] w]
    puts $channel $text
    close $channel
    return $folder
}

test run-good-bad {a deck that fails is named, one that runs is not} -setup {
    set saved [array get ::env SPICE_USERINIT_DIR]
    set init [tcltest::makeDirectory init]
    set channel [open [file join $init .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set ::env(SPICE_USERINIT_DIR) $init
    set good [deck_folder good "* good\nr1 a 0 1k\nv1 a 0 1\n.op\n.end"]
    set bad [deck_folder bad "* bad\n.include nowhere.spice\nr1 a 0 1k\nv1 a 0 1\n.op\n.end"]
} -body {
    list [catch {deck::run_all [list $good $bad]} message] [string match "*bad (exit*" $message] \
        [string match "*good*" $message]
} -cleanup {
    unset ::env(SPICE_USERINIT_DIR)
    array set ::env $saved
    tcltest::removeDirectory good
    tcltest::removeDirectory bad
    tcltest::removeDirectory init
} -result {1 1 0}

test run-good {a deck that runs passes} -setup {
    set saved [array get ::env SPICE_USERINIT_DIR]
    set init [tcltest::makeDirectory init]
    set channel [open [file join $init .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set ::env(SPICE_USERINIT_DIR) $init
    set good [deck_folder good "* good\nr1 a 0 1k\nv1 a 0 1\n.op\n.end"]
} -body {
    deck::run_all [list $good]
} -cleanup {
    unset ::env(SPICE_USERINIT_DIR)
    array set ::env $saved
    tcltest::removeDirectory good
    tcltest::removeDirectory init
} -result {}

cleanupTests
