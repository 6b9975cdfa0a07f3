package require tcltest
namespace import ::tcltest::test

set root [file normalize [file join [file dirname [info script]] ..]]

# Run alone, the scratch files still go under build/
if {[info script] eq $::argv0} {
    file mkdir [file join $root build tests]
    tcltest::configure -tmpdir [file join $root build tests]
}

proc wire_case {name} {
    return [file join $::root tests cases $name]
}

proc wire_read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc wire_scratch {name text} {
    set path [file join [tcltest::temporaryDirectory] $name]
    lappend ::wire_scratches $path
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Exit status, figures by name, the comment lines and the errors of one run
proc wire_run {args} {
    set status 0
    set printed [file join [tcltest::temporaryDirectory] wires_stdout.txt]
    set errors [file join [tcltest::temporaryDirectory] wires_stderr.txt]
    if {[catch {exec tclsh [file join $::root layout wires.tcl] {*}$args > $printed 2> $errors} message options]} {
        lassign [dict get $options -errorcode] kind pid status
        if {$kind ne "CHILDSTATUS"} {
            error "wires.tcl did not run: $message"
        }
    }
    set output [wire_read $printed]
    set stderr [wire_read $errors]
    file delete $printed $errors
    set figures {}
    set notes {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[string match "#*" $line]} {
            lappend notes $line
        } elseif {$line ne {}} {
            error "unexpected line '$line'"
        }
    }
    return [list $status $figures $notes $stderr]
}

proc wire_figures {layout paths names} {
    lassign [wire_run $layout $paths] status figures notes stderr
    if {$status != 0} {
        error "status $status: $stderr"
    }
    lmap name $names {dict get $figures $name}
}

proc wire_near {value expected {tolerance 1e-3}} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected"
}

proc wire_cleanup {} {
    if {[info exists ::wire_scratches]} {
        file delete {*}$::wire_scratches
        set ::wire_scratches {}
    }
}

# A refused run: its status, whether stdout stayed empty, whether stderr is one line that matches
proc wire_refused {pattern args} {
    lassign [wire_run {*}$args] status figures notes stderr
    set stderr [string trimright $stderr \n]
    list $status [expr {$figures eq {} && $notes eq {}}] [expr {[llength [split $stderr \n]] == 1 && [string match $pattern $stderr]}]
}

proc wire_damaged {case pattern replacement} {
    set text [wire_read [wire_case $case]]
    if {![regsub -line $pattern $text $replacement text]} {
        error "damage pattern '$pattern' matched nothing in $case"
    }
    return [wire_scratch damaged_$case $text]
}

# GDS of a case written record by record: boxes, srefs and arefs at multiples of 90 degrees
proc wire_record {type {format {}} args} {
    set data [binary format $format {*}$args]
    return [binary format SH4 [expr {4 + [string length $data]}] $type]$data
}

proc wire_string {type text} {
    if {[string length $text] % 2} {
        append text \x00
    }
    return [wire_record $type a* $text]
}

proc wire_real {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    set mantissa [expr {wide(round($value * 2 ** 56))}]
    return [binary format W [expr {($exponent << 56) | $mantissa}]]
}

proc wire_placement {angle mirror} {
    set data {}
    if {$angle != 0 || $mirror} {
        append data [wire_record 1A01 S [expr {$mirror ? 0x8000 : 0}]]
    }
    if {$angle != 0} {
        append data [binary format SH4 12 1C05][wire_real $angle]
    }
    return $data
}

proc wire_gds {case} {
    set date {126 12 24 0 0 0 126 12 24 0 0 0}
    set data [wire_record 0002 S 600]
    append data [wire_record 0102 S12 $date] [wire_string 0206 LIB]
    append data [wire_record 0305 H32 3E4189374BC6A7EF3944B82FA09B5A51]
    foreach line [split [wire_read [wire_case $case]] \n] {
        switch -- [lindex $line 0] {
            begin_cell {
                append data [wire_record 0502 S12 $date] [wire_string 0606 [lindex $line 1]]
            }
            end_cell {
                append data [wire_record 0700]
            }
            box {
                lassign $line - layer type corner_a corner_b
                lassign [concat $corner_a $corner_b] x0 y0 x1 y1
                append data [wire_record 0800] [wire_record 0D02 S $layer] [wire_record 0E02 S $type]
                append data [wire_record 1003 I10 [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]]
                append data [wire_record 1100]
            }
            sref {
                lassign $line - child angle mirror - origin
                append data [wire_record 0A00] [wire_string 1206 $child] [wire_placement $angle $mirror]
                append data [wire_record 1003 I2 $origin] [wire_record 1100]
            }
            aref {
                lassign $line - child angle mirror - first second origin end_first end_second
                append data [wire_record 0B00] [wire_string 1206 $child] [wire_placement $angle $mirror]
                append data [wire_record 1302 S2 [list $first $second]]
                append data [wire_record 1003 I6 [concat $origin $end_first $end_second]] [wire_record 1100]
            }
        }
    }
    append data [wire_record 0400]
    return [wire_scratch [file rootname $case].gds $data]
}

# HAND FIGURES
# Kit typical values: Metal2 and Metal3 88 mOhm/sq, Via2 9 Ohm; high end 103 mOhm/sq and 20 Ohm
test wire-strap-hand "Metal2 0.4 x 100 um, a Via2 pair and Metal3 1 x 20 um give the hand figure" -body {
    # Metal2 from its end to the centre of the via pair (99.7 um), the pair, Metal3 up to its end (19.5 um)
    set typical [expr {99.7 / 0.4 * 0.088 + 9.0 / 2 + 19.5 / 1.0 * 0.088}]
    set high [expr {99.7 / 0.4 * 0.103 + 20.0 / 2 + 19.5 / 1.0 * 0.103}]
    lassign [wire_figures [wire_case wire_strap.txt] [wire_case wire_strap.paths] {strap_ohm strap_high_ohm}] ohm high_ohm
    list [format %.3f $typical] [wire_near $ohm $typical] [format %.3f $high] [wire_near $high_ohm $high]
} -cleanup wire_cleanup -result {28.150 ok 37.681 ok}

test wire-strap-density "0.5 mA is 0.625 of the rule on 0.4 um Metal2 and 1 mA is over it" -body {
    lassign [wire_figures [wire_case wire_strap.txt] [wire_case wire_strap.paths] \
        {strap_density strap_over_density density_max_ratio}] low over worst
    list [wire_near $low 0.625] [wire_near $over 1.25] [expr {$worst > 1}]
} -cleanup wire_cleanup -result {ok ok 1}

test wire-gds "both cases as GDS go through strm2txt and give the figures of their text" -body {
    set same {}
    foreach {case names} {
        wire_strap {strap_ohm strap_high_ohm strap_over_density}
        wire_pair {single_ohm pair_ohm top_ohm shifted_unmatched_pct}
    } {
        set from_gds [wire_figures [wire_gds $case.txt] [wire_case $case.paths] $names]
        lappend same [expr {$from_gds eq [wire_figures [wire_case $case.txt] [wire_case $case.paths] $names]}]
    }
    return $same
} -cleanup wire_cleanup -result {1 1}

# PARALLEL STRAPS AND HIERARCHY
# Each branch: Metal3 bar 4 um at 1 um, a Via2 pair, Metal2 101 um at 0.4 um, a Via2 pair, bar 4 um
test wire-single-hand "one branch, turned by 90 degrees in a cell of its own, gives the hand figure" -body {
    set typical [expr {2 * 4.0 * 0.088 + 2 * 9.0 / 2 + 101.0 / 0.4 * 0.088}]
    wire_near [lindex [wire_figures [wire_case wire_pair.txt] [wire_case wire_pair.paths] single_ohm] 0] $typical
} -cleanup wire_cleanup -result ok

test wire-pair-half "a pair of branches, one of them mirrored, has half the resistance of one" -body {
    lassign [wire_figures [wire_case wire_pair.txt] [wire_case wire_pair.paths] \
        {single_ohm pair_ohm single_high_ohm pair_high_ohm single_density pair_density}] \
        single pair single_high pair_high single_density pair_density
    list [wire_near $pair [expr {$single / 2}] 1e-4] [wire_near $pair_high [expr {$single_high / 2}] 1e-4] \
        [wire_near $pair_density [expr {$single_density / 2}] 1e-4]
} -cleanup wire_cleanup -result {ok ok ok}

test wire-arms-shared "two arms from one star share the resistance that their far ends do not see" -body {
    # Left bar to each branch 4 squares, branch between its vias, right bar 8 squares between the
    # branches and 1 square from a branch to either end
    set sheet 0.088
    set branch [expr {9.0 + 101.0 / 0.4 * $sheet}]
    set side [expr {4 * $sheet + $branch}]
    set across [expr {8 * $sheet}]
    set arm [expr {$side * ($side + $across) / (2 * $side + $across) + $sheet}]
    set loop [expr {2 * $branch + $across}]
    set ends [expr {2 * $sheet + $across * $loop / ($across + $loop)}]
    lassign [wire_figures [wire_case wire_pair.txt] [wire_case wire_pair.paths] {top_ohm bottom_ohm arm_shared_max_ohm}] top bottom shared
    list [wire_near $top $arm] [wire_near $bottom $arm] [wire_near $shared [expr {$arm - $ends / 2}]]
} -cleanup wire_cleanup -result {ok ok ok}

test wire-summaries "the worst arm and series path are named beside their figures" -body {
    lassign [wire_run [wire_case wire_pair.txt] [wire_case wire_pair.paths]] status figures notes
    list $status [dict get $figures series_max_ohm] [expr {"# worst series: single" in $notes}] \
        [expr {"# worst shared pair: bottom and top" in $notes}]
} -cleanup wire_cleanup -result {0 31.9240 1 1}

# STRIPS SIDE BY SIDE
test wire-widened "a 0.4 um strap widened to 1.2 um over half its length, drawn as three strips" -body {
    set typical [expr {0.088 * (50 / 0.4 + 50 / 1.2)}]
    wire_near [lindex [wire_figures [wire_case wire_strips.txt] [wire_case wire_strips.paths] widened_ohm] 0] $typical
} -cleanup wire_cleanup -result ok

test wire-beside "a 0.8 um strip beside a 0.4 um strap makes it 1.2 um wide over its length" -body {
    lassign [wire_figures [wire_case wire_strips.txt] [wire_case wire_strips.paths] {beside_ohm beside_density}] ohm ratio
    list [wire_near $ohm [expr {0.088 * 100 / 1.2}]] [wire_near $ratio [expr {1.0 / (2 * 1.2)}]]
} -cleanup wire_cleanup -result {ok ok}

# LENGTH AND SYMMETRY
test wire-lengths "net lengths on Metal2 and above, and their mismatch" -body {
    wire_figures [wire_case wire_pair.txt] [wire_case wire_pair.paths] {branches_um alone_um length_mismatch_pct}
} -cleanup wire_cleanup -result {224.000 122.000 45.536}

test wire-mirror "the pair is its own mirror image about x = 50 um, and 24 of its 224 um miss it about 51 um" -body {
    wire_figures [wire_case wire_pair.txt] [wire_case wire_pair.paths] {centred_unmatched_pct shifted_unmatched_pct mirror_unmatched_pct}
} -cleanup wire_cleanup -result {0.000 10.714 10.714}

test wire-window "a window keeps the rectangles whose centres lie in it: the left bar's 10 um drop out, and the right bar then has no image" -body {
    wire_figures [wire_case wire_pair.txt] [wire_case wire_window.paths] {whole_um windowed_um halved_unmatched_pct}
} -cleanup wire_cleanup -result {224.000 214.000 4.673}

# BAD INPUT
test wire-window-empty "a window whose right edge lies left of its left edge fails" -body {
    set paths [wire_scratch window.paths "length turned metal2 50 4 49 -10 40 10\n"]
    wire_refused "wires: *line 1: the window 49 -10 40 10 is empty" [wire_case wire_pair.txt] $paths
} -cleanup wire_cleanup -result {2 1 1}

test wire-missing-layout "a missing layout fails" -body {
    wire_refused "wires: cannot read *nothing.gds" [wire_case nothing.gds] [wire_case wire_strap.paths]
} -cleanup wire_cleanup -result {2 1 1}

test wire-missing-paths "a missing paths file fails" -body {
    wire_refused "wires: cannot read *nothing.paths" [wire_case wire_strap.txt] [wire_case nothing.paths]
} -cleanup wire_cleanup -result {2 1 1}

test wire-garbled-paths "a paths line short of a coordinate fails with its line number" -body {
    set paths [wire_damaged wire_strap.paths {^(path strap_over .*) 19\.5$} {\1}]
    wire_refused "wires: *line 3: a path record has 10 words, not 9" [wire_case wire_strap.txt] $paths
} -cleanup wire_cleanup -result {2 1 1}

test wire-paths-current "a current that is not a number fails" -body {
    set paths [wire_damaged wire_strap.paths {0\.5e-3} {half}]
    wire_refused "wires: *line 2: 'half' is not a current in amperes" [wire_case wire_strap.txt] $paths
} -cleanup wire_cleanup -result {2 1 1}

test wire-paths-group "an unknown group fails" -body {
    set paths [wire_damaged wire_strap.paths {strap      series} {strap      ladder}]
    wire_refused "wires: *group 'ladder' is not one of arm, series, rail" [wire_case wire_strap.txt] $paths
} -cleanup wire_cleanup -result {2 1 1}

test wire-paths-layer "an unknown layer fails" -body {
    set paths [wire_damaged wire_strap.paths {0 0 metal3 99\.7 19\.5$} {0 0 metal9 99.7 19.5}]
    wire_refused "wires: *unknown layer 'metal9'" [wire_case wire_strap.txt] $paths
} -cleanup wire_cleanup -result {2 1 1}

test wire-garbled-layout "a GDS text cut inside a record fails" -body {
    set layout [wire_damaged wire_strap.txt {^box 10 0 \{0 -200\} \{100000 200\}$} "box 10 0 \{0 -200\} \{100000"]
    wire_refused "wires: *" $layout [wire_case wire_strap.paths]
} -cleanup wire_cleanup -result {2 1 1}

test wire-layout-record "an unknown record in the GDS text fails" -body {
    set layout [wire_damaged wire_strap.txt {^box 10 0} "polygon 10 0"]
    wire_refused "wires: layout line *: unknown record 'polygon'" $layout [wire_case wire_strap.paths]
} -cleanup wire_cleanup -result {2 1 1}

test wire-magnified "a magnified reference is refused" -body {
    set layout [wire_damaged wire_pair.txt {^sref \{SINGLE\} 90 0 1} "sref \{SINGLE\} 90 0 2"]
    wire_refused "wires: layout line *: SINGLE is magnified by 2; only 1 is read" $layout [wire_case wire_pair.paths]
} -cleanup wire_cleanup -result {2 1 1}

test wire-angle "a reference at 45 degrees is refused" -body {
    set layout [wire_damaged wire_pair.txt {^sref \{SINGLE\} 90} "sref \{SINGLE\} 45"]
    wire_refused "wires: layout line *: SINGLE is placed at 45 degrees*" $layout [wire_case wire_pair.paths]
} -cleanup wire_cleanup -result {2 1 1}

test wire-unconnected "two points on conductors drawn apart fail" -body {
    wire_refused "wires: apart: * are not connected" [wire_case wire_pair.txt] [wire_case wire_open.paths]
} -cleanup wire_cleanup -result {2 1 1}

test wire-off-shape "a point on no shape of its layer fails" -body {
    set paths [wire_damaged wire_strap.paths {metal2 0 0 metal3 99\.7 19\.5$} {metal2 0 0 metal3 99.7 19.6}]
    wire_refused "wires: strap second point: (99.7, 19.6) is on no metal3 shape" [wire_case wire_strap.txt] $paths
} -cleanup wire_cleanup -result {2 1 1}

test wire-tech-line "an extraction file without the Via2 line fails" -body {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]
    set text [wire_read $kit]
    if {![regsub -line -all {^\s*contact via2\s.*$} $text {} text]} {
        error "no via2 line in $kit"
    }
    set tech [wire_scratch no_via2.tech $text]
    wire_refused "wires: * has no typical contact line for via2 (via2) in style ngspice" \
        --tech $tech [wire_case wire_strap.txt] [wire_case wire_strap.paths]
} -cleanup wire_cleanup -result {2 1 1}
