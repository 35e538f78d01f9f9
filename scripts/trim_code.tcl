# Reads a code from spice/trim_table.spice for a process_index, supply and temperature.

namespace eval trim_code {}

# The table's functions use only process_index, vdd, temper, numbers, comparisons and ternaries, which Tcl's
# expr evaluates as ngspice does. temper is the deck's temperature in C.
proc trim_code::lookup {text name process_index vdd temp} {
    foreach number [list $process_index $vdd $temp] {
        if {![string is double -strict $number]} {
            error "'$number' is not a number"
        }
    }
    set expression ""
    foreach line [split $text \n] {
        if {[regexp "^\\.func\\s+$name\\(\\)\\s*\\{(.*)\\}\\s*$" [string trim $line] -> expression]} {
            break
        }
    }
    if {$expression eq ""} {
        error "trim table has no readable $name line"
    }
    set expression [string map [list process_index ($process_index) vdd ($vdd) temper ($temp)] $expression]
    if {![regexp {^[-0-9.eE<>?:() ]+$} $expression]} {
        error "trim table line $name holds more than numbers and ternaries"
    }
    set code [expr $expression]
    if {![string is integer -strict $code] || $code < 0} {
        error "trim table gives $name = $code"
    }
    return $code
}
