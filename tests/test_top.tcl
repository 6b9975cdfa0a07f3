package require tcltest
namespace import ::tcltest::test

set top_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $top_root layout toplib.tcl]

proc top_case {name} {
    set channel [open [file join $::top_root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# DUMMIES
test top-dummies "shorted MOS, rppd and MIM dummies leave, a continued line included" -body {
    lassign [top_drop_shorted [top_case top_dummies.spice]] kept dropped
    list $dropped [regexp -all -line {^X} $kept] [string match "*X4 a b vss rppd*" $kept]
} -result {4 3 1}
test top-dummies-none "a netlist with no dummies is left whole" -body {
    set text "X0 a g vss vss sg13_hv_nmos w=2u l=1u\nX1 a b vss rppd w=4u l=15u"
    lassign [top_drop_shorted $text] kept dropped
    list $dropped [expr {$kept eq $text}]
} -result {0 1}

# DRC REPORT
test top-drc-two "two items count by rule" -body {
    lassign [top_drc_count [top_case top_drc_two.lyrdb]] count rules
    list $count [dict get $rules TM2.b] [dict get $rules M4.b]
} -result {2 1 1}
test top-drc-clean "a report without items counts zero" -body {
    top_drc_count [top_case top_drc_clean.lyrdb]
} -result {0 {}}
test top-drc-garbled "a file that is no report database is refused" -body {
    top_drc_count "Number of DRC errors: 0"
} -returnCodes error -result {not a KLayout report database}

# LVS REPORT
test top-lvs-match "a unique match is a match" -body {
    top_lvs_verdict [top_case top_lvs_match.txt]
} -result {match}
test top-lvs-pins "port errors are a mismatch with netgen's final line" -body {
    top_lvs_verdict [top_case top_lvs_pins.txt]
} -result {mismatch (Top level cell failed pin matching.)}
test top-lvs-property "property errors turn a match into a mismatch" -body {
    top_lvs_verdict [top_case top_lvs_property.txt]
} -result {mismatch (property errors)}
test top-lvs-cut "a report cut before its final line is a mismatch" -body {
    top_lvs_verdict "Netlists match uniquely."
} -result {mismatch (no final result)}

# LEAF NETLISTS
test top-leaf "a leaf's commented .subckt becomes a subcircuit, without .end" -body {
    set text [top_leaf_subckt [top_case top_leaf.spice]]
    list [regexp -line {^\.subckt tgate a b en vss$} $text] [regexp -line {^\.ends$} $text] \
        [regexp -line {^\.end$} $text]
} -result {1 1 0}
test top-leaf-flat "a netlist without the commented pair is refused" -body {
    top_leaf_subckt "XM1 a en b vss sg13_hv_nmos w=10u l=0.45u\n.end"
} -returnCodes error -result {no commented .subckt and .ends pair}

# PLACEMENT
proc top_rounded {point} { lmap value $point {format %.2f $value} }
test top-point-plain "an unturned cell is only shifted" -body {
    top_rounded [top_point "" {-1 0.18 1108.855 381.3} 51.0 0.0 -0.5 183.65]
} -result {51.50 183.47}
test top-point-diagonal "90v puts a left-edge pin on the bottom edge" -body {
    top_rounded [top_point 90v {0 0 277.44 42.4} 2.6 179.0 0.2 38.2]
} -result {40.80 179.20}
test top-point-mirror "v mirrors top to bottom inside the box" -body {
    top_rounded [top_point v {0 2.4 95 92.1} 384.0 401.0 47.52 4.9]
} -result {431.52 488.20}
test top-point-unknown "an orientation Magic's table lacks is refused" -body {
    top_point 45 {0 0 1 1} 0 0 0 0
} -returnCodes error -result {no orientation '45'}
