#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches benchlib.tcl]
namespace import bench::fail bench::need bench::read_file
bench::init coupling

# Capacitance between two nets of the extracted core, summed over its capacitors
proc coupling {text first second} {
    set inside 0
    set found 0
    set total 0.0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set inside [expr {[lindex $words 1] eq "ccl3_core"}]
                if {$inside} { incr found }
            }
            .ends { set inside 0 }
            c* {
                if {!$inside} { continue }
                lassign $words - a b value
                if {[lsort [list $a $b]] ne [lsort [list $first $second]]} { continue }
                if {![regexp {^([0-9.eE+-]+)([a-z]*)$} $value -> number unit]
                        || ![string is double -strict $number]} {
                    fail "cannot read the value of '$line'"
                }
                set scale [dict create {} 1 f 1e-15 p 1e-12 n 1e-9 a 1e-18]
                set prefix [string index $unit 0]
                if {![dict exists $scale $prefix]} { fail "unknown unit in '$line'" }
                set total [expr {$total + $number * [dict get $scale $prefix]}]
            }
        }
    }
    if {$found != 1} {
        fail "the netlist holds $found definitions of ccl3_core, not one"
    }
    return $total
}

# The header is read so that a run without its corner fails here as in every other bench
read_file [need SIGNOFF_HEADER]
set text [read_file [need SIGNOFF_NETLIST]]
puts [format "n2_out_ff = %.3f" [expr {[coupling $text n2 out] * 1e15}]]
