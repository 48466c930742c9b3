# ==============================================================================
# all.tcl   runs the project's Tcl tests
# ==============================================================================

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
::tcltest::configure -testdir $here -file *.test -singleproc 1 -verbose e

# The hook runs after each file and once more for the totals, before
# cleanupTests clears the counters, so the last call holds the whole run.
set passed 0
set failed 0
set skipped 0
proc ::tcltest::cleanupTestsHook {} {
    global passed failed skipped
    set passed  $::tcltest::numTests(Passed)
    set failed  $::tcltest::numTests(Failed)
    set skipped $::tcltest::numTests(Skipped)
}
set broken [::tcltest::runAllTests]

# A test file that stops with an error reports no failed test, so it is
# counted as one failure here.
if {$broken && $failed == 0} {
    puts "a test file stopped with an error"
    set failed 1
}
if {$passed + $failed == 0} {
    puts "no test ran"
    exit 1
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $skipped > 0}]
