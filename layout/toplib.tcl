# DEVICES OF THE KIT
set top_devices {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos rppd rsil rhigh cap_cmim}

# Drops every kit device whose terminals all sit on one net (shorted dummies); returns the
# netlist left and the number dropped
proc top_drop_shorted {text} {
    global top_devices
    set joined [regsub -all {\n\+} $text " "]
    set kept {}
    set dropped 0
    foreach line [split $joined "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set at -1
        foreach device $top_devices {
            set at [lsearch -exact $words $device]
            if {$at > 0} { break }
        }
        if {[string match -nocase {X*} $line] && $at > 1} {
            if {[llength [lsort -unique [lrange $words 1 [expr {$at - 1}]]]] == 1} {
                incr dropped
                continue
            }
        }
        lappend kept $line
    }
    return [list [join $kept "\n"] $dropped]
}

# Error count and errors by rule from a KLayout report database
proc top_drc_count {text} {
    if {![regexp {<report-database>} $text]} { error "not a KLayout report database" }
    set rules {}
    set count 0
    foreach item [regexp -all -inline {<item>.*?</item>} $text] {
        if {![regexp {<category>'?([^<']+)'?</category>} $item - rule]} { error "an item without a rule" }
        dict incr rules $rule
        incr count
    }
    return [list $count $rules]
}

# Verdict of a netgen report: match, or mismatch with netgen's final line
proc top_lvs_verdict {text} {
    if {![regexp {Final result: ([^\n]+)} $text - final]} { return "mismatch (no final result)" }
    set final [string trim $final]
    if {$final eq "Circuits match uniquely." && ![regexp {Property errors were found} $text]} {
        return "match"
    }
    if {[regexp {Property errors were found} $text]} { return "mismatch (property errors)" }
    return "mismatch ($final)"
}

# A leaf netlist from xschem, whose .subckt and .ends lines are commented, as a subcircuit
proc top_leaf_subckt {text} {
    if {![regexp -line {^\*\*\.subckt\s} $text] || ![regexp -line {^\*\*\.ends} $text]} {
        error "no commented .subckt and .ends pair"
    }
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp {^\*\*\.(subckt|ends)(.*)$} $line - word rest]} {
            lappend lines ".$word$rest"
        } elseif {![regexp -nocase {^\s*\.end\s*$} $line]} {
            lappend lines $line
        }
    }
    return [join $lines "\n"]
}

# PLACEMENT
# Magic's orientations of a placed cell as {a b c d}, which takes the cell's point (x, y) to
# (a x + b y, c x + d y). 90v reflects about the diagonal and turns a left edge into the bottom edge.
set top_orientations {"" {1 0 0 1} h {-1 0 0 1} v {1 0 0 -1} 90v {0 1 1 0}}

# A cell's point in the top, with the cell turned by orient and the lower left corner of its turned
# bounding box {x1 y1 x2 y2} at (x, y); returns {px py}
proc top_point {orient bbox x y px py} {
    global top_orientations
    if {![dict exists $top_orientations $orient]} { error "no orientation '$orient'" }
    lassign [dict get $top_orientations $orient] a b c d
    lassign $bbox x1 y1 x2 y2
    set xs {}
    set ys {}
    foreach {cx cy} [list $x1 $y1 $x2 $y2 $x1 $y2 $x2 $y1] {
        lappend xs [expr {$a * $cx + $b * $cy}]
        lappend ys [expr {$c * $cx + $d * $cy}]
    }
    set tx [expr {$a * $px + $b * $py + $x - [tcl::mathfunc::min {*}$xs]}]
    set ty [expr {$c * $px + $d * $py + $y - [tcl::mathfunc::min {*}$ys]}]
    return [list $tx $ty]
}
