#!/usr/bin/env tclsh
# Runs every tests/test_*.tcl and prints one summary line.

package require tcltest
set here [file dirname [file normalize [info script]]]

# Run folders of the tests stay under build/
set scratch [file join [file dirname $here] build tests]
file mkdir $scratch
tcltest::configure -verbose {pass error} -singleproc 1 -tmpdir $scratch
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
