package require tcltest
namespace import ::tcltest::test

set root [file normalize [file join [file dirname [info script]] ..]]

# Run alone, the scratch files still go under build/
if {[info script] eq $::argv0} {
    file mkdir [file join $root build tests]
    tcltest::configure -tmpdir [file join $root build tests]
}

proc case_path {name} {
    return [file join $::root tests cases $name]
}

proc file_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc case_text {name} {
    return [file_text [case_path $name]]
}

proc scratch {name text} {
    set path [file join [tcltest::temporaryDirectory] $name]
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Runs the script and returns its exit status, the figures by rule, the output and the errors
proc rules {args} {
    set status 0
    set printed [file join [tcltest::temporaryDirectory] rules_stdout.txt]
    set errors [file join [tcltest::temporaryDirectory] rules_stderr.txt]
    if {[catch {exec tclsh [file join $::root layout rules.tcl] {*}$args > $printed 2> $errors} message options]} {
        lassign [dict get $options -errorcode] kind pid status
        if {$kind ne "CHILDSTATUS"} {
            error "rules.tcl did not run: $message"
        }
    }
    set output [file_text $printed]
    set stderr [file_text $errors]
    file delete $printed $errors
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(LU\.b|M\d\.[ef]|TM2\.bR)\s+(\S+)\s+(\S+)\s+(met|missed)\s+(\d+)} $line -> rule worst limit result count]} {
            dict set figures $rule [list $worst $limit $count $result]
        }
    }
    return [list $status $figures $output $stderr]
}

# Exit status, whether stdout stayed empty, and whether stderr matches
proc refused {pattern args} {
    lassign [rules {*}$args] status figures output stderr
    list $status [expr {$output eq {}}] [string match $pattern $stderr]
}

proc worst {path rule} {
    lassign [rules $path] status figures output
    if {![dict exists $figures $rule]} {
        error "no $rule in: $output"
    }
    return [lindex [dict get $figures $rule] 0]
}

# Status, worst value rounded to the given places, result and count for one rule
proc verdict {path rule {places 3}} {
    lassign [rules $path] status figures output
    if {![dict exists $figures $rule]} {
        error "no $rule in: $output"
    }
    lassign [dict get $figures $rule] worst limit count result
    if {$worst ne "none"} {
        set worst [format %.${places}f $worst]
    }
    return [list $status $worst $result $count]
}

# Same layout with the shape records of each cell in reverse order
proc reversed {name} {
    set lines {}
    set shapes {}
    foreach line [split [string trimright [case_text $name]] \n] {
        if {[regexp {^(box|boundary|path) } $line]} {
            lappend shapes $line
            continue
        }
        lappend lines {*}[lreverse $shapes] $line
        set shapes {}
    }
    return [scratch reversed_$name "[join $lines \n]\n"]
}

# GDS of a one-cell case whose shapes are all boxes, written record by record
proc gds_record {type {format {}} args} {
    set data [binary format $format {*}$args]
    return [binary format SH4 [expr {4 + [string length $data]}] $type]$data
}

proc gds_of {name} {
    set date {126 12 24 0 0 0 126 12 24 0 0 0}
    set data [gds_record 0002 S 600]
    append data [gds_record 0102 S12 $date] [gds_record 0206 a4 LIB]
    append data [gds_record 0305 H32 3E4189374BC6A7EF3944B82FA09B5A51]
    append data [gds_record 0502 S12 $date] [gds_record 0606 a4 TOP]
    foreach line [split [case_text $name] \n] {
        if {[regexp {^box (\d+) (\d+) \{(-?\d+) (-?\d+)\} \{(-?\d+) (-?\d+)\}$} $line -> layer type x0 y0 x1 y1]} {
            append data [gds_record 0800] [gds_record 0D02 S $layer] [gds_record 0E02 S $type]
            append data [gds_record 1003 I10 [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]]
            append data [gds_record 1100]
        }
    }
    append data [gds_record 0700] [gds_record 0400]
    return [scratch [file rootname $name].gds $data]
}

proc damaged {pattern replacement} {
    set text [case_text rules_clean.txt]
    if {![regsub $pattern $text $replacement text]} {
        error "damage pattern '$pattern' matched nothing"
    }
    return [scratch damaged.txt $text]
}

# CLEAN LAYOUT
# Every spacing sits exactly at its limit and the N+ area is 12.04 um from its tie
test clean-passes "a layout at the limits passes with status 0" -body {
    lassign [rules [case_path rules_clean.txt]] status figures output
    list $status [string match "*rules: clean (TOP)*" $output]
} -result {0 1}

test clean-lu-b "LU.b is the far corner of the N+ area, through the cell hierarchy" -body {
    verdict [case_path rules_clean.txt] LU.b 1
} -result {0 12.0 met 0}

test clean-figures "each wide-metal figure is the space drawn, rotated and arrayed cells included" -body {
    lassign [rules [case_path rules_clean.txt]] status figures
    lmap rule {M1.e M1.f M2.e M2.f M3.e M3.f M4.e M4.f M5.e M5.f TM2.bR} {lindex [dict get $figures $rule] 0}
} -result {0.220 0.600 0.240 0.600 0.240 0.600 0.250 0.600 0.240 0.600 5.000}

test gds-input "a GDS file goes through strm2txt and gives the figures of its text form" -body {
    set gds [gds_of rules_m1e.txt]
    lassign [rules $gds] status figures
    file delete $gds
    list $status [dict get $figures M1.e] [lindex [dict get $figures M2.e] 0]
} -result {1 {0.210 0.220 1 missed} none}

# LU.b
test lu-b-25 "N+ 25 um from the tie fails with one place over" -body {
    verdict [case_path rules_lub_25.txt] LU.b 1
} -result {1 25.0 missed 1}

test lu-b-two-orders "the worst of 8 and 15 um is 15 in either order" -body {
    list [verdict [case_path rules_lub_two.txt] LU.b 1] [verdict [reversed rules_lub_two.txt] LU.b 1]
} -result {{0 15.0 met 0} {0 15.0 met 0}}

# WIDE-METAL SPACING
test m1-e "Metal1 0.5 um wide at 0.21 um fails M1.e" -body {
    verdict [case_path rules_m1e.txt] M1.e
} -result {1 0.210 missed 1}

test m1-f "Metal1 12 um wide at 0.59 um fails M1.f and passes M1.e" -body {
    list [verdict [case_path rules_m1f.txt] M1.f] [verdict [case_path rules_m1f.txt] M1.e]
} -result {{1 0.590 missed 1} {1 0.590 met 0}}

test m2-e "Metal2 0.5 um wide at 0.23 um fails M2.e" -body {
    verdict [case_path rules_m2e.txt] M2.e
} -result {1 0.230 missed 1}

test m2-e-both-wide "two 0.4 um Metal2 lines at 0.23 um over 4 um fail M2.e" -body {
    verdict [case_path rules_m2e_wide.txt] M2.e
} -result {1 0.230 missed 1}

test m2-f "Metal2 12 um wide at 0.59 um fails M2.f" -body {
    verdict [case_path rules_m2f.txt] M2.f
} -result {1 0.590 missed 1}

test m3-e "Metal3 0.5 um wide at 0.23 um fails M3.e" -body {
    verdict [case_path rules_m3e.txt] M3.e
} -result {1 0.230 missed 1}

test m3-f "Metal3 12 um wide at 0.59 um fails M3.f" -body {
    verdict [case_path rules_m3f.txt] M3.f
} -result {1 0.590 missed 1}

test m4-e "Metal4 0.5 um wide at 0.23 um fails M4.e" -body {
    verdict [case_path rules_m4e.txt] M4.e
} -result {1 0.230 missed 1}

test m4-f "Metal4 11 um wide at 0.59 um fails M4.f" -body {
    verdict [case_path rules_m4f.txt] M4.f
} -result {1 0.590 missed 1}

test m5-e "horizontal Metal5 lines at 0.23 um fail M5.e" -body {
    verdict [case_path rules_m5e.txt] M5.e
} -result {1 0.230 missed 1}

test m5-f "Metal5 12 um wide at 0.59 um fails M5.f" -body {
    verdict [case_path rules_m5f.txt] M5.f
} -result {1 0.590 missed 1}

test tm2-br "TopMetal2 6 um wide at 4.9 um over 60 um fails TM2.bR" -body {
    verdict [case_path rules_tm2.txt] TM2.bR
} -result {1 4.900 missed 1}

test narrow-gates "lines at exactly the width or run limits and narrow lines at a small space pass" -body {
    set path [case_path rules_narrow.txt]
    lassign [rules $path] status figures
    list $status {*}[lmap rule {M1.e M1.f TM2.bR} {lindex [dict get $figures $rule] 0}]
} -result {0 0.300 none none}

test spacing-two-orders "the worst of 0.30 and 0.25 um is 0.25 in either order" -body {
    list [verdict [case_path rules_m1e_two.txt] M1.e] [verdict [reversed rules_m1e_two.txt] M1.e]
} -result {{0 0.250 met 0} {0 0.250 met 0}}

# INPUTS THAT CANNOT BE CHECKED
test missing-input "a missing layout fails" -body {
    refused "*cannot read*" [file join [tcltest::temporaryDirectory] nothing.gds]
} -result {2 1 1}

test empty-input "an empty layout file fails" -body {
    refused "*is empty*" [scratch empty.txt {}]
} -result {2 1 1}

test truncated-input "a layout cut before end_lib fails" -body {
    refused "*stops before end_lib*" [damaged {end_cell\nend_lib\n} {}]
} -result {2 1 1}

test garbled-coordinate "a coordinate that is not a number fails" -body {
    refused "*not a coordinate*" [damaged {\{720 20000\}} {{72O 20000}}]
} -result {2 1 1}

test unknown-record "an unknown record fails" -body {
    refused "*unknown record*" [damaged {box 10 0 \{0 60000\}} {bax 10 0 {0 60000}}]
} -result {2 1 1}

test missing-cell "a reference to a cell that is not there fails" -body {
    refused "*TAPS*not in the layout*" [damaged {sref \{TAP\}} {sref {TAPS}}]
} -result {2 1 1}

test diagonal-edge "a non-Manhattan edge on a rule layer fails" -body {
    refused "*not Manhattan*" [damaged {\{12000 52000\} \{12000 40000\}} {{12000 52000} {12500 40000}}]
} -result {2 1 1}

test missing-layer "a layout without Metal5 fails rather than passing M5.e and M5.f" -body {
    set text [case_text rules_clean.txt]
    set text [join [lsearch -all -inline -not -glob [split $text \n] {box 67 0 *}] \n]
    refused "*no shape on metal5 (67/0)*M5.e and M5.f*" [scratch no_metal5.txt $text]
} -result {2 1 1}

test no-rule-layers "a layout with nothing on the rule layers fails" -body {
    set text "begin_lib 0.001\nbegin_cell {TOP}\nbox 5 0 {0 0} {100 100}\nend_cell\nend_lib\n"
    refused "*no shape on activ*" [scratch poly_only.txt $text]
} -result {2 1 1}

test broken-gds "a file with a GDS header and nothing else fails in strm2txt" -body {
    refused "*strm2txt failed*" [scratch broken.gds "\x00\x06\x00\x02\x02\x58\xff\xff"]
} -result {2 1 1}

test unknown-option "an unknown option fails with the usage" -body {
    refused "*unknown option --top*usage*" --top TOP [case_path rules_clean.txt]
} -result {2 1 1}

test extra-argument "a third argument fails with the usage" -body {
    refused "*usage*" [case_path rules_clean.txt] TOP extra
} -result {2 1 1}

test wrong-top "a top cell that is not in the layout fails" -body {
    refused "*no cell nokit_top*" [case_path rules_clean.txt] nokit_top
} -result {2 1 1}

# DECLARED ABSENT LAYERS
proc without_topmetal2 {} {
    set text [case_text rules_clean.txt]
    set text [join [lsearch -all -inline -not -glob [split $text \n] {box 134 0 *}] \n]
    return [scratch no_topmetal2.txt $text]
}

test absent-layer "a layer named absent prints its rule as absent and the rest still run" -body {
    lassign [rules --absent topmetal2 [without_topmetal2]] status figures output
    list $status [dict exists $figures M5.e] [regexp {TM2\.bR\s+none\s+5\.000\s+absent} $output] \
        [string match "*rules: clean (TOP)*" $output]
} -result {0 1 1 1}

test absent-undeclared "the same layout without --absent still fails" -body {
    refused "*no shape on topmetal2 (134/0)*TM2.bR*" [without_topmetal2]
} -result {2 1 1}

test absent-present "a layer named absent that has shapes fails" -body {
    refused "*2 shapes on topmetal2*--absent*" --absent topmetal2 [case_path rules_clean.txt]
} -result {2 1 1}

test absent-unknown "an unknown layer for --absent fails with the usage" -body {
    refused "*unknown layer nokit_metal*usage*" --absent nokit_metal [case_path rules_clean.txt]
} -result {2 1 1}

test absent-diffusion "activ cannot be named absent, since LU.b needs it" -body {
    refused "*unknown layer activ*" --absent activ [case_path rules_clean.txt]
} -result {2 1 1}

test absent-last "--absent with no layer fails with the usage" -body {
    refused "*needs a layer*usage*" [case_path rules_clean.txt] --absent
} -result {2 1 1}

foreach name {reversed_rules_lub_two.txt reversed_rules_m1e_two.txt damaged.txt empty.txt poly_only.txt
              no_metal5.txt no_topmetal2.txt broken.gds} {
    file delete [file join [tcltest::temporaryDirectory] $name]
}

if {[info script] eq $::argv0} {
    tcltest::cleanupTests
}
