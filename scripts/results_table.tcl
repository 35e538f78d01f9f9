# The README's table of results, in Markdown, from one signoff run's spec/values.csv and the
# rows of the configuration. Usage: tclsh scripts/results_table.tcl RUN_FOLDER CONFIG...
# The README says which run and commit its table came from; this script only formats.

namespace eval results {}

# ROWS
# name, min, max and unit of every [[spec]] row in the files, in their order.
proc results::rows {paths} {
    set rows {}
    foreach path $paths {
        if {![file readable $path]} {
            error "cannot read $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set current {}
        set inspec 0
        foreach line [split $text "\n"] {
            if {[regexp {^\s*\[} $line]} {
                if {$inspec} {
                    lappend rows $current
                }
                set inspec [regexp {^\s*\[\[spec\]\]} $line]
                set current [dict create]
                continue
            }
            if {!$inspec} {
                continue
            }
            if {[regexp {^\s*(name|unit)\s*=\s*"([^"]*)"} $line -> key value]} {
                dict set current $key $value
            } elseif {[regexp {^\s*(min|max)\s*=\s*([-+0-9.eE]+)\s*(#.*)?$} $line -> key value]} {
                dict set current $key $value
            } elseif {[regexp {^\s*stretch\s*=\s*true} $line]} {
                dict set current stretch 1
            }
        }
        if {$inspec} {
            lappend rows $current
        }
    }
    foreach row $rows {
        if {![dict exists $row name]} {
            error "a \[\[spec\]\] row has no name"
        }
    }
    return $rows
}

# VALUES
# A dict of row -> corner -> list of values, from values.csv (row,where,value,unit,netlist).
proc results::values {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the values header"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "unread line in $path: $line"
        }
        lassign $fields row where value
        set corner [lindex [split $where] 0]
        set list {}
        if {[dict exists $values $row $corner]} {
            set list [dict get $values $row $corner]
        }
        dict set values $row $corner [linsert $list end $value]
    }
    return $values
}

# One cell: the value, or the least and greatest of several.
proc results::cell {list} {
    if {![llength $list]} {
        return {}
    }
    set sorted [lsort -real $list]
    set low [format %.4g [lindex $sorted 0]]
    set high [format %.4g [lindex $sorted end]]
    if {$low eq $high} {
        return $low
    }
    return "$low to $high"
}

proc results::limit {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : {}}]
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max]$unit"
    } elseif {[dict exists $row min]} {
        return "at least [dict get $row min]$unit"
    } elseif {[dict exists $row max]} {
        return "at most [dict get $row max]$unit"
    }
    return {}
}

proc results::holds {row value} {
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return 0
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        return 0
    }
    return 1
}

proc results::table {rows values} {
    set out "| row | limit | tt | ss | ff | verdict |\n|---|---|---|---|---|---|\n"
    foreach row $rows {
        set name [dict get $row name]
        set cells {}
        set held 1
        set measured 0
        foreach corner {tt ss ff} {
            set list {}
            if {[dict exists $values $name $corner]} {
                set list [dict get $values $name $corner]
            }
            lappend cells [cell $list]
            foreach value $list {
                incr measured
                if {![holds $row $value]} {
                    set held 0
                }
            }
        }
        if {!$measured} {
            set verdict "not measured"
        } else {
            set verdict [expr {$held ? "met" : "missed"}]
        }
        if {[dict exists $row stretch]} {
            set verdict "stretch, $verdict"
        }
        append out "| $name | [limit $row] | [join $cells { | }] | $verdict |\n"
    }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh scripts/results_table.tcl RUN_FOLDER CONFIG..."
        exit 2
    }
    set folder [lindex $argv 0]
    puts -nonewline [results::table [results::rows [lrange $argv 1 end]] \
        [results::values [file join $folder spec values.csv]]]
}
