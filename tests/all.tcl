package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -singleproc 1 {*}$argv

# cleanupTests clears the counts after printing, so keep the last totals it saw
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::counts [array get numTests]
}

set fileErrors [tcltest::runAllTests]
array set totals $::counts

# a test file that stops before its summary counts as one failure
set failed $totals(Failed)
if {$fileErrors && $failed == 0} {
    set failed 1
}

set summary "$totals(Passed) passed, $failed failed"
if {$totals(Skipped) > 0} {
    append summary ", $totals(Skipped) skipped"
}
puts $summary
exit [expr {$failed > 0}]
