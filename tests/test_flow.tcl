package require tcltest
namespace import ::tcltest::test

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches flowlib.tcl]

proc flow_case {name} {
    set channel [open [file join $::root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Replace the first match of a pattern in one case file
proc flow_damaged {name pattern replacement} {
    set text [flow_case $name]
    if {![regsub $pattern $text $replacement text]} {
        error "damage pattern '$pattern' matched nothing in $name"
    }
    return $text
}

# ROUTING DRC
test flow-route-clean "an empty report after a clean last iteration counts none" -body {
    flow::route_violations "" [flow_case flow_route_clean.txt]
} -result 0

test flow-route-five "five markers after an iteration that ended with five" -body {
    flow::route_violations [flow_case flow_drc_five.txt] [flow_case flow_route_five.txt]
} -result 5

test flow-route-empty-report "an empty report against five in the log fails" -body {
    flow::route_violations "" [flow_case flow_route_five.txt]
} -returnCodes error -match glob -result "*0 violations against 5*"

test flow-route-stale-report "five markers against a clean last iteration fail" -body {
    flow::route_violations [flow_case flow_drc_five.txt] [flow_case flow_route_clean.txt]
} -returnCodes error -match glob -result "*5 violations against 0*"

test flow-route-garbled-report "a report line that is no marker fails" -body {
    flow::route_violations [flow_damaged flow_drc_five.txt {on Layer Metal3} {on Lay}] [flow_case flow_route_five.txt]
} -returnCodes error -match glob -result "*unexpected line*"

test flow-route-garbled-count "a violation count that is not a number fails" -body {
    flow::route_violations "" [flow_damaged flow_route_clean.txt {violations = 0\.} {violations = O.}]
} -returnCodes error -match glob -result "*not a count*"

test flow-route-unfinished "a route log cut before the end of routing fails" -body {
    flow::route_violations "" [flow_damaged flow_route_clean.txt {\[INFO DRT-0198\][^\n]*} {}]
} -returnCodes error -match glob -result "*did not complete*"

test flow-route-missing "a missing route log fails" -body {
    flow::route_violations "" ""
} -returnCodes error -match glob -result "*did not complete*"

# ANTENNAS
test flow-antenna-clean "the routed design has no antenna violation" -body {
    flow::antenna_violations [flow_case flow_timing_slow.txt]
} -result 0

test flow-antenna-nets "violating nets are counted" -body {
    set text [flow_damaged flow_timing_slow.txt {Found 0 net} {Found 2 net}]
    flow::antenna_violations [string map {{Found 0 pin} {Found 3 pin}} $text]
} -result 2

test flow-antenna-missing "a log without the antenna check fails" -body {
    flow::antenna_violations [flow_case flow_timing_fast.txt]
} -returnCodes error -match glob -result "*one net count*"

test flow-antenna-garbled "a garbled antenna count fails" -body {
    flow::antenna_violations [flow_damaged flow_timing_slow.txt {Found 0 net} {Found x net}]
} -returnCodes error -match glob -result "*not a count*"

# PARASITICS
test flow-annotation-clean "every driver of the known answer is annotated" -body {
    flow::check_annotation [flow_case flow_timing_slow.txt]
} -result {}

test flow-annotation-missing "unannotated drivers fail" -body {
    flow::check_annotation [flow_damaged flow_timing_slow.txt {Found 0 unannotated} {Found 4 unannotated}]
} -returnCodes error -match glob -result "*4 unannotated drivers*"

test flow-annotation-absent "a log without the annotation report fails" -body {
    flow::check_annotation [flow_damaged flow_timing_fast.txt {Found 0 partially[^\n]*} {}]
} -returnCodes error -match glob -result "*partially unannotated*"

# SLACK
test flow-slack-known "setup and hold slack of each corner are read exactly" -body {
    list [flow::worst_slack [flow_case flow_timing_slow.txt] max] \
         [flow::worst_slack [flow_case flow_timing_slow.txt] min] \
         [flow::worst_slack [flow_case flow_timing_fast.txt] max] \
         [flow::worst_slack [flow_case flow_timing_fast.txt] min]
} -result {9.4109 0.7182 9.6415 0.1841}

test flow-slack-worst "the worst of the known answer is the fast hold slack" -body {
    set slacks {}
    foreach name {flow_timing_slow.txt flow_timing_fast.txt} {
        foreach kind {max min} {
            lappend slacks [flow::worst_slack [flow_case $name] $kind]
        }
    }
    flow::worst $slacks
} -result 0.1841

test flow-slack-order "the worst of unequal values is found in either order" -body {
    list [flow::worst {9.4109 0.7182 9.6415 0.1841}] [flow::worst {0.1841 9.6415 0.7182 9.4109}] \
         [flow::worst {0.25 0.5}] [flow::worst {0.5 0.25}]
} -result {0.1841 0.1841 0.25 0.25}

test flow-slack-negative "a negative slack keeps its sign and wins" -body {
    set slack [flow::worst_slack [flow_damaged flow_timing_fast.txt {slack min 0.1841} {slack min -0.0520}] min]
    list $slack [flow::worst [list 9.4109 $slack 0.7182]]
} -result {-0.0520 -0.0520}

test flow-slack-garbled "a garbled slack fails" -body {
    flow::worst_slack [flow_damaged flow_timing_slow.txt {slack max 9.4109} {slack max 9.4l09}] max
} -returnCodes error -match glob -result "*not a number*"

test flow-slack-untimed "INF, where nothing is timed, fails" -body {
    flow::worst_slack [flow_damaged flow_timing_slow.txt {slack min 0.7182} {slack min INF}] min
} -returnCodes error -match glob -result "*not a number*"

test flow-slack-missing "a log without the slack line fails" -body {
    flow::worst_slack [flow_damaged flow_timing_slow.txt {worst slack max[^\n]*} {}] max
} -returnCodes error -match glob -result "*no single worst max slack*"

test flow-slack-twice "two sessions in one log fail" -body {
    flow::worst_slack "[flow_case flow_timing_slow.txt][flow_case flow_timing_fast.txt]" min
} -returnCodes error -match glob -result "*no single worst min slack*"

test flow-slack-empty "an empty list has no worst" -body {
    flow::worst {}
} -returnCodes error -match glob -result "*no slack*"

# FRESHNESS
test flow-fresh "results written after the inputs pass" -body {
    set input [tcltest::makeFile {} flow_input.sv]
    set result [tcltest::makeFile {} flow_result.odb]
    file mtime $input [expr {[clock seconds] - 60}]
    flow::check_fresh [list $result] [list $input]
} -cleanup {
    tcltest::removeFile flow_input.sv
    tcltest::removeFile flow_result.odb
} -result {}

test flow-stale "a result older than an input fails" -body {
    set input [tcltest::makeFile {} flow_input.sv]
    set result [tcltest::makeFile {} flow_result.odb]
    file mtime $result [expr {[clock seconds] - 60}]
    flow::check_fresh [list $result] [list $input]
} -cleanup {
    tcltest::removeFile flow_input.sv
    tcltest::removeFile flow_result.odb
} -returnCodes error -match glob -result "*older than*flow_input.sv*"

test flow-result-missing "a missing report fails" -body {
    set input [tcltest::makeFile {} flow_input.sv]
    flow::check_fresh [list [file join [tcltest::temporaryDirectory] flow_none.rpt]] [list $input]
} -cleanup {
    tcltest::removeFile flow_input.sv
} -returnCodes error -match glob -result "*flow_none.rpt is missing*"
