package require tcltest
::tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
::tcltest::configure {*}$argv

# the totals are cleared when runAllTests returns, so keep the last ones it reports
set passed 0
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    set ::passed $::tcltest::numTests(Passed)
    set ::failed $::tcltest::numTests(Failed)
}
::tcltest::runAllTests

puts "unit: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
