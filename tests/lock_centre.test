package require tcltest
namespace import ::tcltest::*

set script [file join [file dirname [file normalize [info script]]] .. scripts lock_centre.tcl]

proc run_script {settings} {
    set names {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_PROCESS_INDEX SIGNOFF_VDD SIGNOFF_TEMP}
    set saved [array get ::env SIGNOFF_*]
    foreach name $names {
        unset -nocomplain ::env($name)
    }
    array set ::env $settings
    set code [catch {exec tclsh $::script 2>@1} output]
    foreach name $names {
        unset -nocomplain ::env($name)
    }
    array set ::env $saved
    return [list $code $output]
}

test centre-no-environment {a run without the signoff settings fails} -body {
    lassign [run_script {}] code output
    list $code [string match *SIGNOFF_HEADER* $output]
} -result {1 1}

test centre-missing-header {a missing header file fails} -setup {
    set dir [makeDirectory centre_run]
} -body {
    lassign [run_script [list SIGNOFF_HEADER $dir/none.spice SIGNOFF_NETLIST $dir/none.spice SIGNOFF_DIR $dir SIGNOFF_PROCESS_INDEX 0 SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27]] code output
    list $code [string match {*cannot read*} $output]
} -cleanup {
    removeDirectory centre_run
} -result {1 1}

test centre-no-supply {a run without the supply fails} -setup {
    set dir [makeDirectory centre_supply]
} -body {
    lassign [run_script [list SIGNOFF_HEADER $dir/none.spice SIGNOFF_NETLIST $dir/none.spice SIGNOFF_DIR $dir SIGNOFF_PROCESS_INDEX 0]] code output
    list $code [string match *SIGNOFF_VDD* $output]
} -cleanup {
    removeDirectory centre_supply
} -result {1 1}

test centre-no-temperature {a run without the temperature fails, since the table keys on it} -setup {
    set dir [makeDirectory centre_temperature]
} -body {
    lassign [run_script [list SIGNOFF_HEADER $dir/none.spice SIGNOFF_NETLIST $dir/none.spice SIGNOFF_DIR $dir SIGNOFF_PROCESS_INDEX 0 SIGNOFF_VDD 1.8]] code output
    list $code [string match *SIGNOFF_TEMP* $output]
} -cleanup {
    removeDirectory centre_temperature
} -result {1 1}

cleanupTests
