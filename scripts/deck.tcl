namespace eval deck {}

# INCLUDES
# A command bench writes whole decks. Project includes are pasted in with $ROOT filled, because
# d_cosim hands its sim_args to Icarus as they stand. A subcircuit that the run's netlist already
# defines is left out, so a drawn and extracted block replaces its schematic level.
proc deck::inline {path root {defined {}}} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    set skipping {}
    foreach line [split $text "\n"] {
        set line [string map [list {$ROOT} $root] $line]
        if {$skipping ne {}} {
            if {[regexp -nocase {^\s*\.ends\M} $line]} {
                set skipping {}
            }
            continue
        }
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] && [lsearch -exact -nocase $defined $name] >= 0} {
            set skipping $name
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> included]} {
            append result [inline $included $root $defined]
            continue
        }
        append result $line "\n"
    }
    return $result
}

# Subcircuit names that a netlist defines.
proc deck::subcircuits {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set names {}
    foreach {line name} [regexp -all -inline -nocase -line {^\s*\.subckt\s+(\S+)} $text] {
        lappend names $name
    }
    return $names
}

# PARALLEL RUNS
# All folders run at once, each ngspice on one thread from the start-up file that signoff names in
# SPICE_USERINIT_DIR. Every run must finish with exit code 0 and no error line in its log.
proc deck::run_all {folders} {
    if {![llength $folders]} {
        error "no decks to run"
    }
    if {![info exists ::env(SPICE_USERINIT_DIR)] || ![file readable [file join $::env(SPICE_USERINIT_DIR) .spiceinit]]} {
        error "no ngspice start-up file in SPICE_USERINIT_DIR"
    }
    set script {}
    foreach folder $folders {
        file delete -force [file join $folder exit_code]
        append script "(cd '$folder' && ngspice -b run.sp > run.log 2>&1; echo \$? > exit_code) &\n"
    }
    append script "wait\n"
    exec bash -c $script
    set failed {}
    foreach folder $folders {
        set code_file [file join $folder exit_code]
        if {![file exists $code_file]} {
            lappend failed "$folder (no exit code)"
            continue
        }
        set channel [open $code_file r]
        set code [string trim [read $channel]]
        close $channel
        set channel [open [file join $folder run.log] r]
        set log [read $channel]
        close $channel
        if {$code ne "0" || [regexp -line -nocase {^\s*error\M} $log]} {
            lappend failed "$folder (exit $code)"
        }
    }
    if {[llength $failed]} {
        error "ngspice failed in [join $failed {, }]"
    }
}
