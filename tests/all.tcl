package require tcltest 2

tcltest::configure -testdir [file dirname [file normalize [info script]]] \
    -singleproc 1 -verbose {body error}
tcltest::configure {*}$argv

# runAllTests reports failures but always returns, so count them here
set failures 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failures [expr {max($::failures, $numTests(Failed))}]
}
tcltest::runAllTests
if {$failures > 0} {
    puts "tests: $failures failed"
    exit 1
}
