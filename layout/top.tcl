#!/usr/bin/env tclsh
# usage: tclsh layout/top.tcl ?report?

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source layout/toplib.tcl
set report [expr {$argc > 0 ? [lindex $argv 0] : "doc/top.md"}]
set work build/top
set gds build/layout/ccl_lpf3.gds
foreach var {PDK_ROOT} {
    if {![info exists env($var)]} { puts stderr "top: $var is not set"; exit 2 }
}
set kit $env(PDK_ROOT)/ihp-sg13g2
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set magicrc $kit/libs.tech/magic/ihp-sg13g2.magicrc
set drc_script $kit/libs.tech/klayout/tech/drc/run_drc.py
set netgen_setup $kit/libs.tech/netgen/ihp-sg13g2_setup.tcl
set stdcells $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Runs a command with its output in a log; returns the exit code and the seconds taken
proc run {log args} {
    set start [clock milliseconds]
    set code [catch {exec {*}$args >& $log < /dev/null}]
    return [list $code [expr {([clock milliseconds] - $start) / 1000.0}]]
}

foreach path [list $gds build/layout/test_mux.gds build/logic/tm_seq.spice $stdcells $netgen_setup $drc_script] {
    if {![file exists $path]} { puts stderr "top: $path is missing"; exit 2 }
}
# The leaves are read before anything is run, so a bad one stops the run with build/top untouched
set leaves {}
foreach leaf {ccii_pos ccii_neg bias_gen cap_bank1 cap_bank2 cap_bank3 tgate lvl_shift} {
    set path build/netlist/$leaf.spice
    if {![file exists $path]} { puts stderr "top: $path is missing"; exit 2 }
    if {[catch {top_leaf_subckt [read_file $path]} text]} { puts stderr "top: $path: $text"; exit 2 }
    append leaves $text "\n"
}
file delete -force $work
file mkdir $work

# DRC
# One thread, density left out as for the blocks: the IP is no finished tile
set drc_command [list $python $drc_script --path=$gds --topcell=ccl_lpf3 --run_dir=$work/drc \
    --mp=1 --density_thr=1 --no_density]
lassign [run $work/drc.log {*}$drc_command] drc_code drc_time
set databases [glob -nocomplain $work/drc/*.lyrdb]
set drc_rules {}
set drc_errors "not run"
if {$drc_code == 0 && [llength $databases] == 1} {
    if {[catch {top_drc_count [read_file [lindex $databases 0]]} counted]} {
        set drc_errors "unreadable report ($counted)"
    } else {
        lassign $counted drc_errors drc_rules
    }
}

# EXTRACTION
set magic_command [list magic -dnull -noconsole -rcfile $magicrc layout/extract.tcl]
lassign [run $work/extract.log {*}$magic_command] extract_code extract_time
set layout_netlist $work/ccl_lpf3.layout.spice
set extracted [expr {$extract_code == 0 && [file exists $layout_netlist]}]

# Shorted dummies leave the layout's netlist, since the schematic does not draw them
set dropped 0
if {$extracted} {
    lassign [top_drop_shorted [read_file $layout_netlist]] kept dropped
    set layout_netlist $work/ccl_lpf3.layout.kept.spice
    write_file $layout_netlist $kept
}

# SCHEMATIC
# One file from the IP's SPICE, its leaves, the routed tm_seq and the kit's stdcells. xschem writes
# each leaf as a top level with its .subckt line commented, and the estimated wire loads are left out
# because the drawn wires replace them.
set schematic_netlist $work/ccl_lpf3.schematic.spice
set parts {}
foreach path {spice/ccl_lpf3.spice spice/ccl3_core.spice spice/test_mux.spice} {
    foreach line [split [read_file $path] "\n"] {
        if {[regexp -nocase {^\s*\.include} $line] || [regexp {cparasitic} $line]} { continue }
        append parts $line "\n"
    }
}
append parts $leaves
append parts [read_file build/logic/tm_seq.spice] "\n"
foreach line [split [read_file $stdcells] "\n"] {
    if {![regexp -nocase {^\s*\.end\s*$} $line]} { append parts $line "\n" }
}
write_file $schematic_netlist "* ccl_lpf3 for LVS, written by layout/top.tcl\n$parts.end\n"

# LVS
set lvs_report $work/lvs.report
set lvs_result "not run"
set lvs_time 0
set lvs_command [list netgen -batch lvs "$layout_netlist ccl_lpf3" "$schematic_netlist ccl_lpf3" $netgen_setup $lvs_report]
if {$extracted} {
    lassign [run $work/lvs.log {*}$lvs_command] lvs_code lvs_time
    if {![file exists $lvs_report]} {
        set lvs_result "netgen wrote no report"
    } else {
        set lvs_result [top_lvs_verdict [read_file $lvs_report]]
    }
} else {
    set lvs_result "not run: the extraction failed (build/top/extract.log)"
}

# Device counts on both sides
proc count_devices {path} {
    set counts {}
    set inside 0
    foreach line [split [read_file $path] "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+ccl_lpf3\s} $line]} { set inside 1; continue }
        if {$inside && [regexp -nocase {^\s*\.ends} $line]} { break }
        if {$inside && [regexp {^X\S*\s.*\s(sg13_\w+|rppd|rsil|cap_cmim)\s} "$line "]} {
            regexp {\s(sg13_\w+|rppd|rsil|cap_cmim)\s} "$line " - device
            dict incr counts $device
        }
    }
    return $counts
}
set layout_devices [expr {$extracted ? [count_devices $layout_netlist] : {}}]

# REPORT
set drawn_blocks [list ccl3_core bias_gen test_mux tm_seq]
set total [expr {$drc_time + $extract_time + $lvs_time}]
set commit [string trim [exec git rev-parse --short HEAD]]
set dirty [expr {[string trim [exec git status --porcelain -- layout spice xschem rtl flow Makefile]] eq "" ? "" : " with local changes"}]
set lines {}
lappend lines "# ccl_lpf3 top: DRC and LVS" ""
lappend lines "`make top` drew build/layout/ccl_lpf3.gds with layout/ccl_lpf3.tcl and checked it on commit $commit$dirty." \
    "The drawn top holds [join $drawn_blocks {, }]." \
    "This file is written by layout/top.tcl and is replaced by every run." ""
lappend lines "| check | result | time |" "|---|---|---|"
if {[string is integer -strict $drc_errors]} {
    lappend lines "| DRC, kit KLayout deck | $drc_errors errors | [format %.0f $drc_time] s |"
} else {
    lappend lines "| DRC, kit KLayout deck | $drc_errors (exit $drc_code, build/top/drc.log) | [format %.0f $drc_time] s |"
}
lappend lines "| extraction, Magic | [expr {$extracted ? "done" : "failed (build/top/extract.log)"}] | [format %.0f $extract_time] s |"
lappend lines "| LVS, netgen against spice/ccl_lpf3.spice | $lvs_result | [format %.0f $lvs_time] s |"
lappend lines "" "The three steps took [format %.0f $total] s in all." ""
if {[dict size $drc_rules] > 0} {
    lappend lines "DRC errors by rule:" "" "| rule | errors |" "|---|---|"
    dict for {rule count} $drc_rules { lappend lines "| $rule | $count |" }
    lappend lines ""
}
if {[dict size $layout_devices] > 0} {
    lappend lines "Devices extracted from the drawn top, with $dropped shorted dummies left out before LVS:" "" "| device | count |" "|---|---|"
    dict for {device count} $layout_devices { lappend lines "| $device | $count |" }
    lappend lines ""
}
if {$lvs_result ne "match" && [file exists $lvs_report]} {
    set summary {}
    foreach line [split [read_file $lvs_report] "\n"] {
        if {[regexp {^(Number of (devices|nets)|Final result|Netlists do not match|Circuit [12] contains)} $line]} {
            lappend summary $line
        }
    }
    if {$summary ne {}} {
        lappend lines "netgen's summary:" "" "```" {*}[lrange $summary 0 29] "```" ""
    }
}
lappend lines "## Commands" "" "```" \
    "make top" \
    "magic -dnull -noconsole -rcfile \$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ccl_lpf3.tcl" \
    [string map [list $kit "\$PDK_ROOT/ihp-sg13g2"] [join $drc_command]] \
    [string map [list $kit "\$PDK_ROOT/ihp-sg13g2"] [join $magic_command]] \
    "netgen -batch lvs \"[lindex $lvs_command 3]\" \"[lindex $lvs_command 4]\" [string map [list $kit "\$PDK_ROOT/ihp-sg13g2"] $netgen_setup] $lvs_report" \
    "```"
write_file $report "[join $lines "\n"]\n"
puts "top: DRC $drc_errors, LVS $lvs_result, [format %.0f $total] s; written to $report"
exit [expr {[string is integer -strict $drc_errors] && $drc_errors == 0 && $lvs_result eq "match" ? 0 : 1}]
