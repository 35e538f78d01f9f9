package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -singleproc 1 {*}$argv

set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
runAllTests

# A run with no test at all is a failure too.
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
