#!/usr/bin/env tclsh

# LAYERS AND RULES
# Layer numbers and derivations as in the kit's KLayout DRC deck
set layers {
    activ 1/0  nsd_block 7/21  psd 14/0  nwell 31/0  pwell_block 46/21  ind 27/0
    metal1 8/0  metal2 10/0  metal3 30/0  metal4 50/0  metal5 67/0  topmetal2 134/0
}

set lu_b_limit 20.0
set lu_b_step 0.5

# rule, layer, wider than, run above, space (um)
set spacing_rules {
    M1.e   metal1    0.3   1.0  0.22
    M1.f   metal1    10.0  10.0 0.6
    M2.e   metal2    0.39  1.0  0.24
    M2.f   metal2    10.0  10.0 0.6
    M3.e   metal3    0.39  1.0  0.24
    M3.f   metal3    10.0  10.0 0.6
    M4.e   metal4    0.39  1.0  0.24
    M4.f   metal4    10.0  10.0 0.6
    M5.e   metal5    0.39  1.0  0.24
    M5.f   metal5    10.0  10.0 0.6
    TM2.bR topmetal2 5.0   50.0 5.0
}

set scratch {}

proc fail {message} {
    global scratch
    if {$scratch ne {}} {
        file delete $scratch
    }
    puts stderr "rules: $message"
    exit 2
}

# INPUT
# A GDS goes through strm2txt first. Everything else must already be its text form.
proc load_text {path} {
    global scratch
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    if {[file size $path] == 0} {
        fail "$path is empty"
    }
    set channel [open $path rb]
    set magic [read $channel 4]
    close $channel
    if {$magic eq "\x00\x06\x00\x02"} {
        close [file tempfile scratch rules.txt]
        if {[catch {exec strm2txt $path $scratch 2>@1} message]} {
            fail "strm2txt failed on $path: $message"
        }
        set channel [open $scratch]
        set text [read $channel]
        close $channel
        file delete $scratch
        set scratch {}
        return $text
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc integers {values where} {
    foreach value $values {
        if {![string is entier -strict $value]} {
            fail "$where: '$value' is not a coordinate"
        }
    }
    return $values
}

proc points {words where} {
    set result {}
    foreach point $words {
        if {[llength $point] != 2} {
            fail "$where: '$point' is not a point"
        }
        lappend result {*}[integers $point $where]
    }
    return $result
}

# Manhattan polygon to rectangles by horizontal bands, even-odd fill
proc polygon_rects {coords where} {
    set count [expr {[llength $coords] / 2}]
    if {[lindex $coords 0] == [lindex $coords end-1] && [lindex $coords 1] == [lindex $coords end]} {
        incr count -1
    }
    if {$count < 4} {
        fail "$where: a boundary needs four corners"
    }
    set edges {}
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        lassign [lrange $coords [expr {2 * $i}] [expr {2 * $i + 1}]] x0 y0
        lassign [lrange $coords [expr {2 * $j}] [expr {2 * $j + 1}]] x1 y1
        if {$x0 != $x1 && $y0 != $y1} {
            fail "$where: edge ($x0 $y0)-($x1 $y1) is not Manhattan"
        }
        if {$x0 == $x1 && $y0 != $y1} {
            lappend edges [list $x0 [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]]
        }
        lappend ys $y0
    }
    set ys [lsort -integer -unique $ys]
    set rects {}
    foreach bottom [lrange $ys 0 end-1] top [lrange $ys 1 end] {
        set xs {}
        foreach edge $edges {
            lassign $edge x low high
            if {$low <= $bottom && $high >= $top} {
                lappend xs $x
            }
        }
        foreach {left right} [lsort -integer $xs] {
            if {$right > $left} {
                lappend rects [list $left $bottom $right $top]
            }
        }
    }
    return $rects
}

# Flush or extended Manhattan path; inner corners are filled by extending each segment by half the width
proc path_rects {width begin_extension end_extension coords where} {
    set half [expr {$width / 2}]
    set count [expr {[llength $coords] / 2}]
    if {$count < 2 || $width <= 0} {
        fail "$where: a path needs two points and a width"
    }
    set rects {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $coords [expr {2 * $i}] [expr {2 * $i + 3}]] x0 y0 x1 y1
        set start [expr {$i == 0 ? $begin_extension : $half}]
        set end [expr {$i == $count - 2 ? $end_extension : $half}]
        if {$y0 == $y1 && $x0 != $x1} {
            set sign [expr {$x1 > $x0 ? 1 : -1}]
            set a [expr {$x0 - $sign * $start}]
            set b [expr {$x1 + $sign * $end}]
            lappend rects [list [expr {min($a, $b)}] [expr {$y0 - $half}] [expr {max($a, $b)}] [expr {$y0 + $half}]]
        } elseif {$x0 == $x1 && $y0 != $y1} {
            set sign [expr {$y1 > $y0 ? 1 : -1}]
            set a [expr {$y0 - $sign * $start}]
            set b [expr {$y1 + $sign * $end}]
            lappend rects [list [expr {$x0 - $half}] [expr {min($a, $b)}] [expr {$x0 + $half}] [expr {max($a, $b)}]]
        } elseif {$x0 != $x1 || $y0 != $y1} {
            fail "$where: path segment ($x0 $y0)-($x1 $y1) is not Manhattan"
        }
    }
    return $rects
}

# Reads cells, their shapes on the rule layers and their references
proc parse {text} {
    global layers cells references dbu
    array unset cells
    array unset references
    set wanted {}
    foreach {name number} $layers {
        dict set wanted $number $name
    }
    set dbu {}
    set cell {}
    set ended 0
    set number 0
    set statement {}
    foreach line [split $text \n] {
        incr number
        # Property sets span several lines
        if {$statement eq {}} {
            set first $number
        }
        append statement $line \n
        if {![info complete $statement]} {
            continue
        }
        set line [string trim $statement]
        set statement {}
        if {$line eq {} || [regexp {^(text|set)\M} $line]} {
            continue
        }
        set where "line $first"
        if {$ended} {
            fail "$where: text after end_lib"
        }
        if {![string is list $line]} {
            fail "$where: cannot read '$line'"
        }
        set record [lindex $line 0]
        if {$record in {boxp boundaryp pathp srefp arefp}} {
            set record [string range $record 0 end-1]
            set line [lreplace $line 0 1 $record]
        }
        if {$dbu eq {} && $record ne "begin_lib"} {
            fail "$where: no begin_lib before '$record'; not a strm2txt layout"
        }
        switch -- $record {
            begin_lib {
                set dbu [lindex $line 1]
                if {![string is double -strict $dbu] || $dbu <= 0} {
                    fail "$where: database unit '$dbu' is not a length"
                }
            }
            begin_cell {
                if {$cell ne {}} {
                    fail "$where: cell [lindex $line 1] begins inside $cell"
                }
                set cell [lindex $line 1]
                if {[info exists cells($cell)]} {
                    fail "$where: cell $cell is defined twice"
                }
                set cells($cell) {}
                set references($cell) {}
            }
            end_cell {
                if {$cell eq {}} {
                    fail "$where: end_cell outside a cell"
                }
                set cell {}
            }
            end_lib {
                set ended 1
            }
            box - boundary - path {
                if {$cell eq {}} {
                    fail "$where: shape outside a cell"
                }
                if {[llength $line] < 5} {
                    fail "$where: the $record is cut short"
                }
                lassign [integers [lrange $line 1 2] $where] layer datatype
                if {![dict exists $wanted $layer/$datatype]} {
                    continue
                }
                set name [dict get $wanted $layer/$datatype]
                if {$record eq "box"} {
                    if {[llength $line] != 5} {
                        fail "$where: a box has two corners"
                    }
                    lassign [points [lrange $line 3 4] $where] x0 y0 x1 y1
                    set rects [list [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]]
                } elseif {$record eq "boundary"} {
                    set rects [polygon_rects [points [lrange $line 3 end] $where] "$where ($name)"]
                } else {
                    lassign [integers [lrange $line 3 5] $where] width begin_extension end_extension
                    set rects [path_rects $width $begin_extension $end_extension [points [lrange $line 6 end] $where] "$where ($name)"]
                }
                dict lappend cells($cell) $name {*}$rects
            }
            sref - aref {
                if {$cell eq {}} {
                    fail "$where: reference outside a cell"
                }
                lassign [lrange $line 1 4] child angle mirror magnification
                if {![string is double -strict $angle] || ![string is entier -strict $mirror]
                    || ![string is double -strict $magnification]} {
                    fail "$where: cannot read the transformation of $child"
                }
                if {fmod($angle, 90.0) != 0} {
                    fail "$where: $child is placed at $angle degrees"
                }
                if {$record eq "sref"} {
                    if {[llength $line] != 6} {
                        fail "$where: an sref has one origin"
                    }
                    set origins [list [points [lrange $line 5 5] $where]]
                } else {
                    if {[llength $line] != 10} {
                        fail "$where: an aref has two counts and three points"
                    }
                    lassign [integers [lrange $line 5 6] $where] first second
                    lassign [points [lrange $line 7 9] $where] x y x1 y1 x2 y2
                    if {$first < 1 || $second < 1} {
                        fail "$where: array of $child has no element"
                    }
                    set origins {}
                    for {set i 0} {$i < $first} {incr i} {
                        for {set j 0} {$j < $second} {incr j} {
                            lappend origins [list [expr {$x + $i * ($x1 - $x) / $first + $j * ($x2 - $x) / $second}] \
                                                  [expr {$y + $i * ($y1 - $y) / $first + $j * ($y2 - $y) / $second}]]
                        }
                    }
                }
                foreach origin $origins {
                    lappend references($cell) [list $child [expr {round($angle) % 360}] $mirror $magnification {*}$origin]
                }
            }
            default {
                fail "$where: unknown record '$record'"
            }
        }
    }
    if {$dbu eq {}} {
        fail "no begin_lib; not a strm2txt layout"
    }
    if {!$ended || $cell ne {} || [string trim $statement] ne {}} {
        fail "the layout text stops before end_lib"
    }
    if {[array size cells] == 0} {
        fail "the layout has no cell"
    }
}

# FLATTENING
proc transform {rect angle mirror magnification dx dy} {
    set corners {}
    foreach {x y} [list [lindex $rect 0] [lindex $rect 1] [lindex $rect 2] [lindex $rect 3]] {
        if {$mirror} {
            set y [expr {-$y}]
        }
        set x [expr {$x * $magnification}]
        set y [expr {$y * $magnification}]
        switch -- $angle {
            0 { set u $x; set v $y }
            90 { set u [expr {-$y}]; set v $x }
            180 { set u [expr {-$x}]; set v [expr {-$y}] }
            270 { set u $y; set v [expr {-$x}] }
        }
        lappend corners [expr {round($u) + $dx}] [expr {round($v) + $dy}]
    }
    lassign $corners x0 y0 x1 y1
    return [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
}

proc flat {cell {path {}}} {
    global cells references flattened
    if {[info exists flattened($cell)]} {
        return $flattened($cell)
    }
    if {$cell in $path} {
        fail "cell $cell contains itself"
    }
    set shapes $cells($cell)
    foreach reference $references($cell) {
        lassign $reference child angle mirror magnification dx dy
        if {![info exists cells($child)]} {
            fail "cell $cell places $child, which is not in the layout"
        }
        dict for {name rects} [flat $child [concat $path $cell]] {
            foreach rect $rects {
                dict lappend shapes $name [transform $rect $angle $mirror $magnification $dx $dy]
            }
        }
    }
    set flattened($cell) $shapes
    return $shapes
}

proc top_cell {requested} {
    global cells references
    set placed {}
    foreach cell [lsort [array names references]] {
        foreach reference $references($cell) {
            set child [lindex $reference 0]
            if {![info exists cells($child)]} {
                fail "cell $cell places $child, which is not in the layout"
            }
            dict set placed $child 1
        }
    }
    if {$requested ne {}} {
        if {![info exists cells($requested)]} {
            fail "no cell $requested in the layout"
        }
        return $requested
    }
    set tops {}
    foreach cell [lsort [array names cells]] {
        if {![dict exists $placed $cell]} {
            lappend tops $cell
        }
    }
    if {[llength $tops] != 1} {
        fail "expected one top cell, found [llength $tops] ([join $tops {, }]); give the top cell after the file"
    }
    return [lindex $tops 0]
}

# BANDS
# A layer is held as horizontal bands between the y coordinates of every layer that takes part,
# each band with its sorted, merged x intervals. Touching shapes merge, so they never count as a space.
proc band_ys {args} {
    set ys {}
    foreach rects $args {
        foreach rect $rects {
            lappend ys [lindex $rect 1] [lindex $rect 3]
        }
    }
    return [lsort -integer -unique $ys]
}

proc bands {rects ys} {
    set pending [lsort -integer -index 1 $rects]
    set next 0
    set active {}
    set result {}
    foreach bottom [lrange $ys 0 end-1] top [lrange $ys 1 end] {
        while {$next < [llength $pending] && [lindex $pending $next 1] <= $bottom} {
            lappend active [lindex $pending $next]
            incr next
        }
        set kept {}
        set spans {}
        foreach rect $active {
            if {[lindex $rect 3] > $bottom} {
                lappend kept $rect
                if {[lindex $rect 0] < [lindex $rect 2]} {
                    lappend spans [list [lindex $rect 0] [lindex $rect 2]]
                }
            }
        }
        set active $kept
        lappend result [merge_spans $spans]
    }
    return $result
}

proc merge_spans {spans} {
    set merged {}
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span x0 x1
        if {[llength $merged] && $x0 <= [lindex $merged end]} {
            lset merged end [expr {max([lindex $merged end], $x1)}]
        } else {
            lappend merged $x0 $x1
        }
    }
    return $merged
}

proc spans_and {a b} {
    set result {}
    set i 0
    set j 0
    while {$i < [llength $a] && $j < [llength $b]} {
        set low [expr {max([lindex $a $i], [lindex $b $j])}]
        set high [expr {min([lindex $a $i+1], [lindex $b $j+1])}]
        if {$high > $low} {
            lappend result $low $high
        }
        if {[lindex $a $i+1] < [lindex $b $j+1]} {
            incr i 2
        } else {
            incr j 2
        }
    }
    return $result
}

proc spans_minus {a b} {
    set result {}
    foreach {x0 x1} $a {
        set start $x0
        foreach {y0 y1} $b {
            if {$y1 <= $start || $y0 >= $x1} {
                continue
            }
            if {$y0 > $start} {
                lappend result $start $y0
            }
            set start [expr {max($start, $y1)}]
        }
        if {$start < $x1} {
            lappend result $start $x1
        }
    }
    return $result
}

# Bands back to rectangles, joining equal spans of neighbouring bands
proc band_rects {bands ys} {
    set rects {}
    set open {}
    foreach spans $bands bottom [lrange $ys 0 end-1] top [lrange $ys 1 end] {
        set still {}
        foreach {x0 x1} $spans {
            if {[dict exists $open "$x0 $x1"]} {
                dict set still "$x0 $x1" [dict get $open "$x0 $x1"]
                dict unset open "$x0 $x1"
            } else {
                dict set still "$x0 $x1" $bottom
            }
        }
        dict for {span start} $open {
            lappend rects [list [lindex $span 0] $start [lindex $span 1] $bottom]
        }
        set open $still
    }
    dict for {span start} $open {
        lappend rects [list [lindex $span 0] $start [lindex $span 1] [lindex $ys end]]
    }
    return $rects
}

# LU.b
# N+ outside a well is nactiv and pwell as in the kit's deck: Activ not pSD and not nSD:block, outside
# NWell and PWell:block. A substrate tie is Activ and pSD outside them. The deck flags a whole N+ area
# that does not touch a tie grown by 20 um; we measure every point of the N+ area instead, which is stricter.
proc lu_b {shapes} {
    global dbu lu_b_limit lu_b_step
    foreach name {activ psd nsd_block nwell pwell_block} {
        set $name [expr {[dict exists $shapes $name] ? [dict get $shapes $name] : {}}]
    }
    set ys [band_ys $activ $psd $nsd_block $nwell $pwell_block]
    set n_bands {}
    set tap_bands {}
    foreach a [bands $activ $ys] p [bands $psd $ys] n [bands $nsd_block $ys] \
            w [bands $nwell $ys] b [bands $pwell_block $ys] {
        set wells [merge_spans [concat [pairs $w] [pairs $b]]]
        lappend n_bands [spans_minus [spans_minus [spans_minus $a $p] $n] $wells]
        lappend tap_bands [spans_minus [spans_and $a $p] $wells]
    }
    set areas [band_rects $n_bands $ys]
    set taps [band_rects $tap_bands $ys]
    if {![llength $areas]} {
        return [list none 0 {}]
    }

    # Distance to the nearest tie is sampled on a grid of lu_b_step (0.5 um) over each N+ rectangle,
    # corners and edges included. The distance is 1-Lipschitz, so a sample misses the true worst by at
    # most step/sqrt(2) (0.35 um), far below the 20 um limit.
    set step [expr {max(1, round($lu_b_step / $dbu))}]
    set limit [expr {$lu_b_limit / $dbu}]
    set worst -1.0
    set worst_at {}
    set over {}
    foreach area $areas {
        lassign $area x0 y0 x1 y1
        set reach Inf
        foreach tap $taps {
            set far 0.0
            foreach {x y} [list $x0 $y0 $x0 $y1 $x1 $y0 $x1 $y1] {
                set far [expr {max($far, [point_distance $x $y $tap])}]
            }
            set reach [expr {min($reach, $far)}]
        }
        set nearby {}
        foreach tap $taps {
            if {[rect_distance $area $tap] <= $reach} {
                lappend nearby $tap
            }
        }
        set area_worst -1.0
        foreach x [samples $x0 $x1 $step] {
            foreach y [samples $y0 $y1 $step] {
                set nearest Inf
                foreach tap $nearby {
                    set nearest [expr {min($nearest, [point_distance $x $y $tap])}]
                }
                if {$nearest > $area_worst} {
                    set area_worst $nearest
                    set area_at [list $x $y]
                }
            }
        }
        if {$area_worst > $worst} {
            set worst $area_worst
            set worst_at $area_at
        }
        if {$area_worst > $limit} {
            lappend over $area
        }
    }
    return [list [expr {$worst * $dbu}] [count_groups $over $areas] $worst_at]
}

proc pairs {spans} {
    set result {}
    foreach {x0 x1} $spans {
        lappend result [list $x0 $x1]
    }
    return $result
}

proc samples {low high step} {
    set result {}
    for {set v $low} {$v < $high} {incr v $step} {
        lappend result $v
    }
    lappend result $high
    return $result
}

proc point_distance {x y rect} {
    lassign $rect x0 y0 x1 y1
    set dx [expr {max($x0 - $x, 0, $x - $x1)}]
    set dy [expr {max($y0 - $y, 0, $y - $y1)}]
    return [expr {hypot($dx, $dy)}]
}

proc rect_distance {a b} {
    set dx [expr {max([lindex $b 0] - [lindex $a 2], 0, [lindex $a 0] - [lindex $b 2])}]
    set dy [expr {max([lindex $b 1] - [lindex $a 3], 0, [lindex $a 1] - [lindex $b 3])}]
    return [expr {hypot($dx, $dy)}]
}

proc touching {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set overlap_x [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
    set overlap_y [expr {min($ay1, $by1) - max($ay0, $by0)}]
    return [expr {($overlap_x >= 0 && $overlap_y > 0) || ($overlap_x > 0 && $overlap_y >= 0)}]
}

# Places over the limit are counted as connected N+ areas, not as rectangles
proc count_groups {over areas} {
    if {![llength $over]} {
        return 0
    }
    set count [llength $areas]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[touching [lindex $areas $i] [lindex $areas $j]]} {
                set parent([root parent $i]) [root parent $j]
            }
        }
    }
    set groups {}
    foreach rect $over {
        dict set groups [root parent [lsearch -exact $areas $rect]] 1
    }
    return [dict size $groups]
}

proc root {name i} {
    upvar $name parent
    while {$parent($i) != $i} {
        set i $parent($i)
    }
    return $i
}

# WIDE-METAL SPACING
# As in the kit's deck, a line is wide where a square wider than the rule's width fits in the metal
# against the edge, and the run is the length over which that wide edge faces the other edge with no
# metal between them. Both are measured exactly on the band decomposition, in x and then in y.
# The deck checks the metal against its own wide part with sep, which in KLayout 0.30 passes two wide
# lines that face each other. We count every gap with a wide line on either side, as the rule reads.

# The gaps of one orientation, each band as: bottom top {a b left_length right_length ...}
proc gaps {rects exclude} {
    set ys [band_ys $rects $exclude]
    set result {}
    foreach spans [bands $rects $ys] cut [bands $exclude $ys] bottom [lrange $ys 0 end-1] top [lrange $ys 1 end] {
        if {[llength $spans] < 4} {
            continue
        }
        set wide_source [spans_minus $spans $cut]
        set list {}
        for {set i 1} {$i < [llength $spans] - 2} {incr i 2} {
            set a [lindex $spans $i]
            set b [lindex $spans $i+1]
            lappend list $a $b [span_ending $wide_source $a] [span_starting $wide_source $b]
        }
        lappend result $bottom $top $list
    }
    return $result
}

proc span_ending {spans x} {
    foreach {x0 x1} $spans {
        if {$x1 == $x} {
            return [expr {$x1 - $x0}]
        }
    }
    return 0
}

proc span_starting {spans x} {
    foreach {x0 x1} $spans {
        if {$x0 == $x} {
            return [expr {$x1 - $x0}]
        }
    }
    return 0
}

# Runs of one gap where at least one side is wide; returns the qualifying runs as space and location
proc wide_runs {gap_bands width run transposed} {
    set open {}
    set found {}
    foreach {bottom top list} $gap_bands {
        set still {}
        foreach {a b left right} $list {
            if {$left <= $width && $right <= $width} {
                continue
            }
            if {[dict exists $open "$a $b"] && [lindex [dict get $open "$a $b"] 1] == $bottom} {
                dict set still "$a $b" [list [lindex [dict get $open "$a $b"] 0] $top]
                dict unset open "$a $b"
            } else {
                dict set still "$a $b" [list $bottom $top]
            }
        }
        dict for {key extent} $open {
            lappend found {*}[close_run $key $extent $run $transposed]
        }
        set open $still
    }
    dict for {key extent} $open {
        lappend found {*}[close_run $key $extent $run $transposed]
    }
    return $found
}

proc close_run {key extent run transposed} {
    lassign $key a b
    lassign $extent start end
    if {$end - $start <= $run} {
        return {}
    }
    set at [list [expr {($a + $b) / 2.0}] [expr {($start + $end) / 2.0}]]
    if {$transposed} {
        set at [lreverse $at]
    }
    return [list [list [expr {$b - $a}] $at]]
}

proc spacing {shapes rule layer width run space} {
    global dbu gap_cache
    set width [expr {round($width / $dbu)}]
    set run [expr {round($run / $dbu)}]
    set space [expr {round($space / $dbu)}]
    if {![info exists gap_cache($layer)]} {
        set rects [expr {[dict exists $shapes $layer] ? [dict get $shapes $layer] : {}}]
        set exclude {}
        if {$layer eq "topmetal2" && [dict exists $shapes ind]} {
            set exclude [dict get $shapes ind]
        }
        set turned {}
        foreach rect $rects {
            lappend turned [list [lindex $rect 1] [lindex $rect 0] [lindex $rect 3] [lindex $rect 2]]
        }
        set turned_exclude {}
        foreach rect $exclude {
            lappend turned_exclude [list [lindex $rect 1] [lindex $rect 0] [lindex $rect 3] [lindex $rect 2]]
        }
        set gap_cache($layer) [list [gaps $rects $exclude] [gaps $turned $turned_exclude]]
    }
    lassign $gap_cache($layer) across along
    set worst {}
    set worst_at {}
    set violations 0
    foreach item [concat [wide_runs $across $width $run 0] [wide_runs $along $width $run 1]] {
        lassign $item found at
        if {$worst eq {} || $found < $worst} {
            set worst $found
            set worst_at $at
        }
        if {$found < $space} {
            incr violations
        }
    }
    if {$worst eq {}} {
        return [list none 0 {}]
    }
    return [list [expr {$worst * $dbu}] $violations $worst_at]
}

# REPORT
proc location {at} {
    global dbu
    if {![llength $at]} {
        return -
    }
    return [format "%.3f,%.3f" [expr {[lindex $at 0] * $dbu}] [expr {[lindex $at 1] * $dbu}]]
}

proc value {figure} {
    if {$figure eq "none"} {
        return none
    }
    if {$figure == Inf} {
        return inf
    }
    return [format %.3f $figure]
}

proc figure_line {rule worst limit count at} {
    set verdict [expr {$count ? "missed" : "met"}]
    return [format "%-7s %9s %9.3f  %-6s %5d  %s" $rule [value $worst] $limit $verdict $count [location $at]]
}

# ARGUMENTS
# A block drawn without a metal names it with --absent, so its rules print as absent instead of stopping the run
set usage "usage: rules.tcl ?--absent LAYER ...? LAYOUT.gds|LAYOUT.txt ?TOPCELL?"
set optional {metal1 metal2 metal3 metal4 metal5 topmetal2}
set absent {}
set positional {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set argument [lindex $argv $i]
    if {$argument eq "--absent"} {
        incr i
        if {$i >= [llength $argv]} {
            puts stderr "rules: --absent needs a layer\n$usage"
            exit 2
        }
        set layer [lindex $argv $i]
        if {$layer ni $optional} {
            puts stderr "rules: unknown layer $layer for --absent (one of [join $optional {, }])\n$usage"
            exit 2
        }
        lappend absent $layer
    } elseif {[string match -* $argument]} {
        puts stderr "rules: unknown option $argument\n$usage"
        exit 2
    } else {
        lappend positional $argument
    }
}
if {[llength $positional] < 1 || [llength $positional] > 2} {
    puts stderr $usage
    exit 2
}
lassign $positional path requested

# LAYOUT
parse [load_text $path]
set top [top_cell $requested]
set shapes [flat $top]

# A rule whose layer is absent would print none and pass, so a missing layer stops the run unless it was named
set needs {activ LU.b psd LU.b metal1 {M1.e M1.f} metal2 {M2.e M2.f} metal3 {M3.e M3.f}
           metal4 {M4.e M4.f} metal5 {M5.e M5.f} topmetal2 TM2.bR}
foreach {name rules} $needs {
    set count [expr {[dict exists $shapes $name] ? [llength [dict get $shapes $name]] : 0}]
    if {$name in $absent} {
        if {$count} {
            fail "$top has $count [expr {$count == 1 ? "shape" : "shapes"}] on $name ([dict get $layers $name]), which --absent says it has none of"
        }
    } elseif {!$count} {
        fail "$top has no shape on $name ([dict get $layers $name]), which [join $rules { and }] [expr {[llength $rules] > 1 ? "need" : "needs"}]"
    }
}

# MEASUREMENT
set total 0
puts [format "%-7s %9s %9s  %-6s %5s  %s" rule worst_um limit_um result count at_um]
lassign [lu_b $shapes] worst over at
puts [figure_line LU.b $worst $lu_b_limit $over $at]
incr total $over
foreach {rule layer width run space} $spacing_rules {
    if {$layer in $absent} {
        puts [format "%-7s %9s %9.3f  %-6s %5s  %s" $rule none $space absent - "no $layer"]
        continue
    }
    lassign [spacing $shapes $rule $layer $width $run $space] worst violations at
    puts [figure_line $rule $worst $space $violations $at]
    incr total $violations
}
if {$total} {
    puts "rules: $total [expr {$total == 1 ? "violation" : "violations"}] in $top"
    exit 1
}
puts "rules: clean ($top)"
