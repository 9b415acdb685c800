# Lapsel script test runner

package require tcltest 2.5

tcltest::configure -testdir [file dirname [file normalize [info script]]]
tcltest::configure {*}$argv

# grab totals before tcltest clears them
set totals {Total 0 Passed 0 Skipped 0 Failed 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [array get numTests]
}

set fileFailure [tcltest::runAllTests]

set passed [dict get $totals Passed]
set failed [dict get $totals Failed]
puts "$passed passed, $failed failed"
exit [expr {$fileFailure || $failed > 0}]
