#!/usr/bin/env tclsh
# Routing and antenna violations of the routed tm_seq, and its worst slack with each corner timed alone.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches benchlib.tcl]
source [file join $root benches flowlib.tcl]

namespace import bench::fail bench::need bench::read_file bench::write_file
bench::init flow

set folder [need SIGNOFF_DIR]
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set kit $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# RESULTS OF MAKE LOGIC
# The bench judges the run whose netlist the other benches simulate, so it reads build/flow
# rather than routing again.
set base ihp-sg13g2/tm_seq/base
set results $root/build/flow/results/$base
set odb $results/6_final.odb
set sdc $results/6_final.sdc
set spef $results/6_final.spef
set drc_report $root/build/flow/reports/$base/5_route_drc.rpt
set route_log $root/build/flow/logs/$base/5_2_route.log
set inputs [list $root/rtl/tm_seq.sv {*}[lsort [glob -directory $root/flow *]]]
if {[catch {flow::check_fresh [list $odb $sdc $spef $drc_report $route_log] $inputs} message]} {
    fail $message
}

# ROUTING DRC
if {[catch {flow::route_violations [read_file $drc_report] [read_file $route_log]} drc]} {
    fail "$drc; see $drc_report and $route_log"
}

# ONE CORNER A SESSION
# The kit's own Liberty views, one loaded at a time, so that no corner mixes into the other's
# clock latency. Antennas are checked once, in the slow session.
set corners [dict create slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib]
set slacks [dict create]
dict for {corner liberty} $corners {
    set script "read_liberty $kit/$liberty
read_db $odb
read_sdc $sdc
read_spef $spef
report_parasitic_annotation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"
    if {$corner eq "slow"} {
        append script "check_antennas\n"
    }
    write_file $folder/$corner.tcl $script
    set log $folder/$corner.log
    if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $folder/$corner.tcl > $log 2>@1}]} {
        fail "openroad failed at the $corner corner; see $log"
    }
    set text [read_file $log]
    if {[catch {
        flow::check_annotation $text
        dict set slacks setup_${corner}_ns [flow::worst_slack $text max]
        dict set slacks hold_${corner}_ns [flow::worst_slack $text min]
        if {$corner eq "slow"} {
            set antennas [flow::antenna_violations $text]
        }
    } message]} {
        fail "$message; see $log"
    }
}

# FIGURES
puts "route_drc = $drc"
puts "antennas = $antennas"
dict for {name slack} $slacks {
    puts "$name = $slack"
}
puts "violations = [expr {$drc + $antennas}]"
puts "slack_ns = [flow::worst [dict values $slacks]]"
