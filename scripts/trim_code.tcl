# Reads a code from spice/trim_table.spice for a process_index and supply.

namespace eval trim_code {}

# The table's expressions use only process_index, vdd, numbers, comparisons and ternaries, which Tcl's expr
# evaluates as ngspice does.
proc trim_code::lookup {text param process_index vdd} {
    foreach number [list $process_index $vdd] {
        if {![string is double -strict $number]} {
            error "'$number' is not a number"
        }
    }
    set expression ""
    foreach line [split $text \n] {
        if {[regexp "^\\.param\\s+$param\\s*=\\s*\\{(.*)\\}\\s*$" [string trim $line] -> expression]} {
            break
        }
    }
    if {$expression eq ""} {
        error "trim table has no readable $param line"
    }
    set expression [string map [list process_index ($process_index) vdd ($vdd)] $expression]
    if {![regexp {^[-0-9.eE<>?:() ]+$} $expression]} {
        error "trim table line $param holds more than numbers and ternaries"
    }
    set code [expr $expression]
    if {![string is integer -strict $code] || $code < 0} {
        error "trim table gives $param = $code"
    }
    return $code
}
