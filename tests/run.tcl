#!/usr/bin/env tclsh
# Runs every tests/test_*.tcl and prints one summary line.

package require tcltest
tcltest::configure -verbose {pass error} -singleproc 1
set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here test_*.tcl]]
if {$files eq {}} {
    puts stderr "no test files in $here"
    exit 1
}
foreach path $files {
    source $path
}
set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests 1
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
