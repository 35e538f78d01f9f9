package require tcltest
namespace import ::tcltest::*

set script [file join [file dirname [file normalize [info script]]] .. layout node_caps.py]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# A netlist of known capacitors: ph0 has 3 fF to vss and 2 fF to ph5, ph5 has the 2 fF and 1 fF to vdda.
proc write_netlist {path body} {
    set handle [open $path w]
    puts $handle "* test\n.subckt cro ph0 ph5 vss vdda"
    puts $handle $body
    puts $handle ".ends"
    close $handle
}

proc run_caps {body} {
    global script python
    set folder [makeDirectory node_caps]
    set netlist [file join $folder cro.spice]
    write_netlist $netlist $body
    return [exec $python $script $netlist [file join $folder caps.png]]
}

proc value_of {output node} {
    regexp "$node = (\\S+) fF" $output -> value
    return $value
}

test node_caps-1 {each capacitor counts on both of its nodes, in fF} -body {
    set output [run_caps "C1 ph0 vss 3e-15\nC2 ph0 ph5 2e-15\nC3 vdda ph5 1f"]
    list [value_of $output {V\(0,0\)}] [value_of $output {V\(1,0\)}] [value_of $output {V\(2,0\)}]
} -result {5.00 3.00 0.00}

test node_caps-2 {the order of the two nodes does not matter} -body {
    set output [run_caps "C1 vss ph0 3e-15\nC2 ph5 ph0 2e-15"]
    list [value_of $output {V\(0,0\)}] [value_of $output {V\(1,0\)}]
} -result {5.00 2.00}

test node_caps-3 {the plot is written and said to be} -body {
    set output [run_caps "C1 ph0 vss 3e-15"]
    list [string match "*wrote *caps.png*" $output] [file size [file join [makeDirectory node_caps] caps.png]]
} -match glob -result {1 [1-9]*}

test node_caps-4 {a netlist without capacitors fails} -body {
    run_caps "X1 ph0 vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15"
} -returnCodes error -match glob -result {*holds no capacitor*}

test node_caps-5 {a garbled value fails} -body {
    run_caps "C1 ph0 vss three"
} -returnCodes error -match glob -result {*not a capacitance*}

test node_caps-6 {a missing netlist fails} -body {
    exec $python $script [file join [makeDirectory node_caps] none.spice] [file join [makeDirectory node_caps] caps.png]
} -returnCodes error -match glob -result {*No such file*}

removeDirectory node_caps
cleanupTests
