#!/usr/bin/env tclsh

# LAYERS
# GDS numbers from the kit's layer map (libs.tech/klayout/tech/sg13g2.map, drawing datatype 0), each with
# the name of its resist or contact line in the kit's Magic extraction file
set metal_layers {
    metal1    8/0   allm1
    metal2    10/0  allm2
    metal3    30/0  allm3
    metal4    50/0  allm4
    metal5    67/0  allm5
    topmetal1 126/0 allm6
    topmetal2 134/0 allm7
}
set metal_names [lmap {name gds magic} $metal_layers {set name}]

# cut, GDS layer, extraction name, metal below, metal above
# Cont lands on diffusion or poly, which are not conductors here, so it never joins two shapes and is
# left out of the flattened layout. Its resistance and rule are still read and typed.
set cut_layers {
    cont    6/0   alldiffcont {}        metal1
    via1    19/0  via1        metal1    metal2
    via2    29/0  via2        metal2    metal3
    via3    49/0  via3        metal3    metal4
    via4    66/0  via4        metal4    metal5
    topvia1 125/0 via5        metal5    topmetal1
    topvia2 133/0 via6        topmetal1 topmetal2
}

# CURRENT DENSITY RULES
# SG13G2 process specification (libs.doc/doc/SG13G2_os_process_spec.pdf), Section 2.15 "Maximum
# Current Densities (11 years @105°C)". A metal carries mA per um of width above the width given and
# a fixed current at and below it.
# metal, mA/um, width (um), mA
set metal_rules {
    metal1    1  0.36 0.36
    metal2    2  0.3  0.6
    metal3    2  0.3  0.6
    metal4    2  0.3  0.6
    metal5    2  0.3  0.6
    topmetal1 15 0    0
    topmetal2 16 0    0
}
# mA per cut
set cut_rules {
    cont 0.3  via1 0.4  via2 0.4  via3 0.4  via4 0.4  topvia1 1.4  topvia2 10
}

set groups {arm series rail}
set scratch {}

proc fail {message} {
    global scratch
    if {$scratch ne {}} {
        file delete $scratch
    }
    puts stderr "wires: $message"
    exit 2
}

proc read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# SHEET AND CUT RESISTANCES
# The ngspice style of the extraction section. Its typical variant "()" holds the typical lines and
# "(hrhc)" the high-end corner resistances, in milliohm per square and per cut.
proc read_tech {path} {
    global metal_layers cut_layers
    set values [dict create typical {} high {}]
    set section 0
    set style 0
    set variants {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        set word [lindex [split $line] 0]
        if {!$section} {
            set section [expr {$line eq "extract"}]
            continue
        }
        if {$word eq "end"} {
            break
        }
        if {$word eq "style"} {
            set style [regexp {^style\s+ngspice(\s|$)} $line]
            set variants [list ()]
            regexp {\svariants\s+(\S+)} $line -> variants
            set variants [split $variants ,]
            continue
        }
        if {!$style} {
            continue
        }
        if {$word eq "variants"} {
            set variants [split [lindex [regexp -inline {\S+$} $line] 0] ,]
            continue
        }
        set names {}
        if {[regexp {^resist\s+\(([^)]*)\)/\S+\s+(\S+)$} $line -> names value]} {
            set names [split $names ,]
        } elseif {[regexp {^contact\s+(\S+)\s+(\S+)$} $line -> name value]} {
            set names [split $name ,]
        } else {
            continue
        }
        if {![string is double -strict $value] || $value <= 0} {
            fail "$path line $number: '$value' is not a resistance"
        }
        foreach {corner variant} {typical () high (hrhc)} {
            if {$variant in $variants} {
                foreach name $names {
                    dict set values $corner $name [expr {$value / 1000.0}]
                }
            }
        }
    }
    set sheet {}
    set cut {}
    foreach corner {typical high} {
        foreach {layer gds name} $metal_layers {
            if {![dict exists $values $corner $name]} {
                fail "$path has no $corner resist line for $layer ($name) in style ngspice"
            }
            dict set sheet $corner $layer [dict get $values $corner $name]
        }
        foreach {layer gds name below above} $cut_layers {
            if {![dict exists $values $corner $name]} {
                fail "$path has no $corner contact line for $layer ($name) in style ngspice"
            }
            dict set cut $corner $layer [dict get $values $corner $name]
        }
    }
    return [list $sheet $cut]
}

# LAYOUT TEXT
# A GDS goes through strm2txt first. Everything else must already be its text form.
proc load_layout {path} {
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
    if {$magic ne "\x00\x06\x00\x02"} {
        return [read_text $path]
    }
    close [file tempfile scratch wires.txt]
    if {[catch {exec strm2txt $path $scratch 2>@1} message]} {
        fail "strm2txt failed on $path: $message"
    }
    set text [read_text $scratch]
    file delete $scratch
    set scratch {}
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

# Manhattan path; inner corners are filled by extending each segment by half the width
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
        } else {
            fail "$where: path segment ($x0 $y0)-($x1 $y1) is not Manhattan"
        }
    }
    return $rects
}

# Cells with their shapes on the conductor layers and their references
proc parse {text} {
    global metal_layers cut_layers cells references dbu
    set wanted {}
    foreach {name gds magic} $metal_layers {
        dict set wanted $gds $name
    }
    foreach {name gds magic below above} $cut_layers {
        if {$below ne {}} {
            dict set wanted $gds $name
        }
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
        if {$line eq {} || [regexp {^(text|textp|set)\M} $line]} {
            continue
        }
        set where "layout line $first"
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
                if {[llength $line] != 2 || ![string is double -strict $dbu] || $dbu <= 0} {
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
                if {$cell ne {}} {
                    fail "$where: end_lib inside cell $cell"
                }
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
                    if {$x0 == $x1 || $y0 == $y1} {
                        fail "$where: the box has no area"
                    }
                    set rects [list [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]]
                } elseif {$record eq "boundary"} {
                    set rects [polygon_rects [points [lrange $line 3 end] $where] "$where ($name)"]
                } else {
                    if {[llength $line] < 8} {
                        fail "$where: the path is cut short"
                    }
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
                if {![string is double -strict $angle] || $mirror ni {0 1}
                    || ![string is double -strict $magnification]} {
                    fail "$where: cannot read the transformation of $child"
                }
                if {fmod($angle, 90.0) != 0} {
                    fail "$where: $child is placed at $angle degrees; only multiples of 90 are read"
                }
                if {$magnification != 1} {
                    fail "$where: $child is magnified by $magnification; only 1 is read"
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
                    lappend references($cell) [list $child [expr {round($angle) % 360}] $mirror {*}$origin]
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
proc transform {rect angle mirror dx dy} {
    lassign $rect x0 y0 x1 y1
    if {$mirror} {
        lassign [list [expr {-$y1}] [expr {-$y0}]] y0 y1
    }
    switch -- $angle {
        0 { set r [list $x0 $y0 $x1 $y1] }
        90 { set r [list [expr {-$y1}] $x0 [expr {-$y0}] $x1] }
        180 { set r [list [expr {-$x1}] [expr {-$y1}] [expr {-$x0}] [expr {-$y0}]] }
        270 { set r [list $y0 [expr {-$x1}] $y1 [expr {-$x0}]] }
    }
    lassign $r x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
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
        lassign $reference child angle mirror dx dy
        if {![info exists cells($child)]} {
            fail "cell $cell places $child, which is not in the layout"
        }
        dict for {name rects} [flat $child [concat $path $cell]] {
            foreach rect $rects {
                dict lappend shapes $name [transform $rect $angle $mirror $dx $dy]
            }
        }
    }
    set flattened($cell) $shapes
    return $shapes
}

proc top_cell {} {
    global cells references
    set placed {}
    foreach cell [array names references] {
        foreach reference $references($cell) {
            dict set placed [lindex $reference 0] 1
        }
    }
    set tops {}
    foreach cell [lsort [array names cells]] {
        if {![dict exists $placed $cell]} {
            lappend tops $cell
        }
    }
    if {[llength $tops] != 1} {
        fail "expected one top cell, found [llength $tops] ([join $tops {, }])"
    }
    return [lindex $tops 0]
}

# SHAPE INDEX
# Every flattened rectangle gets a number. Shapes of one layer that overlap or share an edge touch;
# corners that meet do not. A cut joins the shape below and the shape above that it overlaps most.
set bin 4000

proc bins_of {rect} {
    global bin
    lassign $rect x0 y0 x1 y1
    set keys {}
    for {set i [expr {$x0 / $bin}]} {$i <= $x1 / $bin} {incr i} {
        for {set j [expr {$y0 / $bin}]} {$j <= $y1 / $bin} {incr j} {
            lappend keys $i,$j
        }
    }
    return $keys
}

proc overlap {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set x0 [expr {max($ax0, $bx0)}]
    set y0 [expr {max($ay0, $by0)}]
    set x1 [expr {min($ax1, $bx1)}]
    set y1 [expr {min($ay1, $by1)}]
    if {$x1 < $x0 || $y1 < $y0 || ($x1 == $x0 && $y1 == $y0)} {
        return {}
    }
    return [list $x0 $y0 $x1 $y1]
}

proc area {rect} {
    lassign $rect x0 y0 x1 y1
    return [expr {wide($x1 - $x0) * ($y1 - $y0)}]
}

proc index_shapes {shapes} {
    global metal_layers cut_layers layer_of rect_of touches cuts_on lower upper count_shapes grid
    set count_shapes 0
    foreach {layer gds magic} $metal_layers {
        foreach rect [expr {[dict exists $shapes $layer] ? [dict get $shapes $layer] : {}}] {
            set id [incr count_shapes]
            set layer_of($id) $layer
            set rect_of($id) $rect
            set touches($id) {}
            set cuts_on($id) {}
            foreach key [bins_of $rect] {
                lappend grid($layer,$key) $id
            }
        }
    }
    foreach {layer gds magic} $metal_layers {
        foreach name [array names grid $layer,*] {
            set members $grid($name)
            set n [llength $members]
            for {set i 0} {$i < $n} {incr i} {
                set a [lindex $members $i]
                for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                    set b [lindex $members $j]
                    if {[info exists seen($a,$b)]} {
                        continue
                    }
                    set seen($a,$b) 1
                    if {[overlap $rect_of($a) $rect_of($b)] ne {}} {
                        lappend touches($a) $b
                        lappend touches($b) $a
                    }
                }
            }
        }
    }
    foreach {layer gds magic below above} $cut_layers {
        if {$below eq {} || ![dict exists $shapes $layer]} {
            continue
        }
        foreach rect [dict get $shapes $layer] {
            set id [incr count_shapes]
            set layer_of($id) $layer
            set rect_of($id) $rect
            set keys [bins_of $rect]
            set ends {}
            foreach side [list $below $above] {
                set best {}
                set most 0
                foreach key $keys {
                    if {![info exists grid($side,$key)]} {
                        continue
                    }
                    foreach other $grid($side,$key) {
                        set common [overlap $rect $rect_of($other)]
                        if {$common ne {} && [area $common] > $most} {
                            set most [area $common]
                            set best $other
                        }
                    }
                }
                lappend ends $best
            }
            lassign $ends low high
            if {$low eq {} || $high eq {}} {
                continue
            }
            set lower($id) $low
            set upper($id) $high
            lappend cuts_on($low) $id
            lappend cuts_on($high) $id
        }
    }
}

# Metal shapes of the conductor that holds a shape, and the cuts inside it
proc conductor {start} {
    global touches cuts_on lower upper
    set metals [dict create $start 1]
    set cuts [dict create]
    set queue [list $start]
    while {[llength $queue]} {
        set queue [lassign $queue id]
        set next $touches($id)
        foreach cut $cuts_on($id) {
            dict set cuts $cut 1
            lappend next $lower($cut) $upper($cut)
        }
        foreach other $next {
            if {![dict exists $metals $other]} {
                dict set metals $other 1
                lappend queue $other
            }
        }
    }
    return [list [dict keys $metals] [dict keys $cuts]]
}

proc shape_at {layer x y} {
    global grid bin rect_of
    set key [expr {$x / $bin}],[expr {$y / $bin}]
    if {[info exists grid($layer,$key)]} {
        foreach id $grid($layer,$key) {
            lassign $rect_of($id) x0 y0 x1 y1
            if {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} {
                return $id
            }
        }
    }
    return {}
}

# RESISTOR NETWORK
# Each rectangle is a chain of nodes along its long axis, one where it meets another shape, a cut
# array or an end point. Cuts of one pair of shapes that lie within twice their width of each other
# form one array, whose cuts are taken in parallel.
proc axis_of {rect} {
    lassign $rect x0 y0 x1 y1
    return [expr {$x1 - $x0 >= $y1 - $y0 ? "x" : "y"}]
}

proc position {rect x y} {
    lassign $rect x0 y0 x1 y1
    if {[axis_of $rect] eq "x"} {
        return [expr {min(max($x, $x0), $x1)}]
    }
    return [expr {min(max($y, $y0), $y1)}]
}

proc width_of {rect} {
    lassign $rect x0 y0 x1 y1
    return [expr {min($x1 - $x0, $y1 - $y0)}]
}

proc node_root {node} {
    global parent
    while {$parent($node) != $node} {
        set parent($node) $parent($parent($node))
        set node $parent($node)
    }
    return $node
}

proc new_node {} {
    global parent count_nodes
    set node [incr count_nodes]
    set parent($node) $node
    return $node
}

proc join_nodes {a b} {
    global parent
    set a [node_root $a]
    set b [node_root $b]
    if {$a != $b} {
        set parent($b) $a
    }
}

proc cut_root {heads cut} {
    upvar $heads head
    while {$head($cut) != $cut} {
        set head($cut) $head($head($cut))
        set cut $head($cut)
    }
    return $cut
}

proc cut_arrays {cuts} {
    global lower upper rect_of
    set pairs {}
    foreach cut $cuts {
        dict lappend pairs "$lower($cut) $upper($cut)" $cut
    }
    set arrays {}
    dict for {pair members} $pairs {
        set size 1
        foreach cut $members {
            set size [expr {max($size, [width_of $rect_of($cut)])}]
        }
        set step [expr {3 * $size}]
        array unset cell
        array unset head
        foreach cut $members {
            lassign $rect_of($cut) x0 y0 x1 y1
            set reach [expr {2 * [width_of $rect_of($cut)]}]
            set i [expr {$x0 / $step}]
            set j [expr {$y0 / $step}]
            set head($cut) $cut
            foreach key [list [expr {$i - 1}],[expr {$j - 1}] $i,[expr {$j - 1}] [expr {$i + 1}],[expr {$j - 1}] \
                              [expr {$i - 1}],$j $i,$j [expr {$i + 1}],$j \
                              [expr {$i - 1}],[expr {$j + 1}] $i,[expr {$j + 1}] [expr {$i + 1}],[expr {$j + 1}]] {
                if {![info exists cell($key)]} {
                    continue
                }
                foreach other $cell($key) {
                    lassign $rect_of($other) u0 v0 u1 v1
                    if {max($u0 - $x1, $x0 - $u1) <= $reach && max($v0 - $y1, $y0 - $v1) <= $reach} {
                        set head([cut_root head $other]) [cut_root head $cut]
                    }
                }
            }
            lappend cell($i,$j) $cut
        }
        set groups {}
        foreach cut $members {
            dict lappend groups [cut_root head $cut] $cut
        }
        foreach group [dict values $groups] {
            lappend arrays [list {*}$pair $group]
        }
    }
    return $arrays
}

# Builds the network of one conductor with end points on the shapes given; returns the resistors as
# {node node typical high element} and the elements as {kind layer size count x y} in um.
proc build_network {metals cuts ends} {
    global layer_of rect_of touches sheet cut_resistance dbu parent count_nodes
    array unset parent
    set count_nodes 0
    set inside [dict create]
    foreach id $metals {
        dict set inside $id 1
        set contacts($id) {}
    }
    set end_nodes {}
    foreach {id x y} $ends {
        set node [new_node]
        lappend contacts($id) [list [position $rect_of($id) $x $y] $node]
        lappend end_nodes $node
    }
    set parallel {}
    foreach id $metals {
        foreach other $touches($id) {
            if {$other < $id || ![dict exists $inside $other]} {
                continue
            }
            lassign [overlap $rect_of($id) $rect_of($other)] x0 y0 x1 y1
            set axis [axis_of $rect_of($id)]
            if {$axis eq [axis_of $rect_of($other)]} {
                lassign [expr {$axis eq "x" ? [list $x0 $x1] : [list $y0 $y1]}] from to
                if {$to > $from} {
                    lappend parallel [list $id $other $from $to]
                    continue
                }
            }
            set x [expr {($x0 + $x1) / 2.0}]
            set y [expr {($y0 + $y1) / 2.0}]
            set node [new_node]
            lappend contacts($id) [list [position $rect_of($id) $x $y] $node]
            lappend contacts($other) [list [position $rect_of($other) $x $y] $node]
        }
    }
    set resistors {}
    set elements {}
    foreach array [cut_arrays $cuts] {
        lassign $array low high members
        set layer $layer_of([lindex $members 0])
        set xs {}
        set ys {}
        foreach cut $members {
            lassign $rect_of($cut) x0 y0 x1 y1
            lappend xs $x0 $x1
            lappend ys $y0 $y1
        }
        set x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
        set a [new_node]
        set b [new_node]
        lappend contacts($low) [list [position $rect_of($low) $x $y] $a]
        lappend contacts($high) [list [position $rect_of($high) $x $y] $b]
        set n [llength $members]
        lappend resistors [list $a $b \
            [expr {[dict get $cut_resistance typical $layer] / $n}] \
            [expr {[dict get $cut_resistance high $layer] / $n}] [llength $elements]]
        lappend elements [list cut $layer [expr {[width_of $rect_of([lindex $members 0])] * $dbu}] $n [expr {$x * $dbu}] [expr {$y * $dbu}]]
    }
    # Magic writes a widened strap as strips side by side, so shapes that run along each other are
    # joined at both ends of their common part and at every contact of either inside it. One node in
    # the middle would leave the side strips carrying nothing.
    foreach pair $parallel {
        lassign $pair id other from to
        set places [list $from $to]
        foreach contact [concat $contacts($id) $contacts($other)] {
            set at [lindex $contact 0]
            if {$at > $from && $at < $to} {
                lappend places $at
            }
        }
        foreach at [lsort -real -unique $places] {
            set node [new_node]
            lappend contacts($id) [list $at $node]
            lappend contacts($other) [list $at $node]
        }
    }

    foreach id $metals {
        set rect $rect_of($id)
        set layer $layer_of($id)
        set width [width_of $rect]
        set along [expr {[axis_of $rect] eq "x"}]
        lassign $rect x0 y0 x1 y1
        set previous {}
        foreach contact [lsort -real -index 0 $contacts($id)] {
            lassign $contact at node
            if {$previous ne {}} {
                lassign $previous before last
                if {$at == $before} {
                    join_nodes $last $node
                } else {
                    set squares [expr {($at - $before) / double($width)}]
                    set middle [expr {($at + $before) / 2.0}]
                    if {$along} {
                        set place [list [expr {$middle * $dbu}] [expr {($y0 + $y1) / 2.0 * $dbu}]]
                    } else {
                        set place [list [expr {($x0 + $x1) / 2.0 * $dbu}] [expr {$middle * $dbu}]]
                    }
                    lappend resistors [list $last $node \
                        [expr {[dict get $sheet typical $layer] * $squares}] \
                        [expr {[dict get $sheet high $layer] * $squares}] [llength $elements]]
                    lappend elements [list metal $layer [expr {$width * $dbu}] 1 {*}$place]
                }
            }
            set previous $contact
        }
    }
    set merged {}
    foreach resistor $resistors {
        lassign $resistor a b typical high element
        set a [node_root $a]
        set b [node_root $b]
        if {$a != $b} {
            lappend merged [list $a $b $typical $high $element]
        }
    }
    return [list $merged $elements [lmap node $end_nodes {node_root $node}]]
}

# PRUNING
# Current flows only in the biconnected blocks on the way from one end to the other, so every other
# block is dropped before the solve.
proc between_ends {resistors source sink} {
    if {$source == $sink} {
        return {}
    }
    set count [llength $resistors]
    for {set e 0} {$e < $count} {incr e} {
        lassign [lindex $resistors $e] a b
        lappend links($a) [list $b $e]
        lappend links($b) [list $a $e]
    }
    # Iterative Tarjan from the source; edges are stacked and popped block by block
    set clock 0
    set order($source) [incr clock]
    set low($source) $clock
    set stack [list [list $source -1 0]]
    set edges {}
    set blocks {}
    while {[llength $stack]} {
        lassign [lindex $stack end] node via next
        if {$next < [llength $links($node)]} {
            lset stack end 2 [expr {$next + 1}]
            lassign [lindex $links($node) $next] other edge
            if {$edge == $via} {
                continue
            }
            if {![info exists order($other)]} {
                lappend edges $edge
                set order($other) [incr clock]
                set low($other) $clock
                lappend stack [list $other $edge 0]
            } elseif {$order($other) < $order($node)} {
                lappend edges $edge
                set low($node) [expr {min($low($node), $order($other))}]
            }
            continue
        }
        set stack [lrange $stack 0 end-1]
        if {![llength $stack]} {
            break
        }
        set up [lindex $stack end 0]
        set low($up) [expr {min($low($up), $low($node))}]
        if {$low($node) >= $order($up)} {
            set block {}
            while {1} {
                set edge [lindex $edges end]
                set edges [lrange $edges 0 end-1]
                lappend block $edge
                if {$edge == $via} {
                    break
                }
            }
            lappend blocks $block
        }
    }
    if {![info exists order($sink)]} {
        return -code error "not connected"
    }
    # Block-cut tree from the source to the sink
    set tree {}
    set count_blocks [llength $blocks]
    for {set k 0} {$k < $count_blocks} {incr k} {
        set nodes {}
        foreach edge [lindex $blocks $k] {
            lassign [lindex $resistors $edge] a b
            dict set nodes $a 1
            dict set nodes $b 1
        }
        foreach node [dict keys $nodes] {
            dict lappend tree b$k v$node
            dict lappend tree v$node b$k
        }
    }
    set from [dict create v$source {}]
    set queue [list v$source]
    while {[llength $queue]} {
        set queue [lassign $queue item]
        if {$item eq "v$sink"} {
            break
        }
        foreach next [dict get $tree $item] {
            if {![dict exists $from $next]} {
                dict set from $next $item
                lappend queue $next
            }
        }
    }
    set kept {}
    set item v$sink
    while {$item ne {}} {
        if {[string index $item 0] eq "b"} {
            lappend kept {*}[lindex $blocks [string range $item 1 end]]
        }
        set item [dict get $from $item]
    }
    return [lsort -integer $kept]
}

# NODAL SOLUTION
# One ampere from the source to the sink, which is ground. Nodes are eliminated by least degree,
# which takes the chains of a strap first and keeps the fill small.
proc solve {resistors column source sink} {
    foreach resistor $resistors {
        lassign $resistor a b
        set g [expr {1.0 / [lindex $resistor $column]}]
        foreach {p q} [list $a $b $b $a] {
            if {![info exists diagonal($p)]} {
                set diagonal($p) 0.0
                set links($p) [dict create]
            }
            set diagonal($p) [expr {$diagonal($p) + $g}]
            if {$q == $sink} {
                continue
            }
            if {[dict exists $links($p) $q]} {
                dict set links($p) $q [expr {[dict get $links($p) $q] + $g}]
            } else {
                dict set links($p) $q $g
            }
        }
    }
    set scale 0.0
    foreach node [array names diagonal] {
        set scale [expr {max($scale, $diagonal($node))}]
        set current($node) 0.0
    }
    set current($source) 1.0
    set nodes [lsearch -all -inline -not -exact [array names diagonal] $sink]
    foreach node $nodes {
        dict set buckets([dict size $links($node)]) $node 1
    }
    set steps {}
    set left [llength $nodes]
    set degree 0
    while {$left > 0} {
        set degree 0
        while {![info exists buckets($degree)] || [dict size $buckets($degree)] == 0} {
            incr degree
        }
        set node [lindex [dict keys $buckets($degree)] 0]
        dict unset buckets($degree) $node
        incr left -1
        set d $diagonal($node)
        if {$d <= 1e-12 * $scale} {
            return -code error "singular network at node $node"
        }
        set neighbours $links($node)
        lappend steps [list $node $d $current($node) $neighbours]
        dict for {i gi} $neighbours {
            set before [dict size $links($i)]
            dict unset links($i) $node
            set diagonal($i) [expr {$diagonal($i) - $gi * $gi / $d}]
            set current($i) [expr {$current($i) + $gi * $current($node) / $d}]
            dict for {j gj} $neighbours {
                if {$j == $i} {
                    continue
                }
                set fill [expr {$gi * $gj / $d}]
                if {[dict exists $links($i) $j]} {
                    dict set links($i) $j [expr {[dict get $links($i) $j] + $fill}]
                } else {
                    dict set links($i) $j $fill
                }
            }
            set after [dict size $links($i)]
            if {$after != $before} {
                dict unset buckets($before) $i
                dict set buckets($after) $i 1
            }
        }
        unset links($node)
    }
    set voltage($sink) 0.0
    foreach step [lreverse $steps] {
        lassign $step node d b neighbours
        set sum $b
        dict for {i gi} $neighbours {
            set sum [expr {$sum + $gi * $voltage($i)}]
        }
        set voltage($node) [expr {$sum / $d}]
    }
    return [array get voltage]
}

# DENSITY
proc limit_of {element} {
    global metal_rules cut_rules
    lassign $element kind layer size
    if {$kind eq "cut"} {
        return [expr {[dict get $cut_rules $layer] * 1e-3}]
    }
    foreach {name per_um above fixed} $metal_rules {
        if {$name eq $layer} {
            if {$size > $above + 1e-9} {
                return [expr {$per_um * $size * 1e-3}]
            }
            return [expr {$fixed * 1e-3}]
        }
    }
}

# PATH RESISTANCE
proc end_shape {layer x y what} {
    global dbu
    set id [shape_at $layer [expr {round($x / $dbu)}] [expr {round($y / $dbu)}]]
    if {$id eq {}} {
        fail "$what: ($x, $y) is on no $layer shape"
    }
    return $id
}

# Returns the typical and high-end resistance, the worst density ratio for the current and its place
proc measure {name current first second} {
    global dbu
    lassign $first layer_a xa ya
    lassign $second layer_b xb yb
    set a [end_shape $layer_a $xa $ya "$name first point"]
    set b [end_shape $layer_b $xb $yb "$name second point"]
    lassign [conductor $a] metals cuts
    if {$b ni $metals} {
        fail "$name: ($xa, $ya) on $layer_a and ($xb, $yb) on $layer_b are not connected"
    }
    set ends [list $a [expr {round($xa / $dbu)}] [expr {round($ya / $dbu)}] $b [expr {round($xb / $dbu)}] [expr {round($yb / $dbu)}]]
    lassign [build_network $metals $cuts $ends] resistors elements end_nodes
    lassign $end_nodes source sink
    if {[catch {between_ends $resistors $source $sink} kept]} {
        fail "$name: the network between the two points is $kept"
    }
    if {![llength $kept]} {
        return [list 0.0 0.0 0.0 {both points on one node}]
    }
    set network [lmap e $kept {lindex $resistors $e}]
    set figures {}
    foreach column {2 3} {
        if {[catch {solve $network $column $source $sink} solution]} {
            fail "$name: $solution"
        }
        array unset voltage
        array set voltage $solution
        lappend figures [expr {$voltage($source) - $voltage($sink)}]
        if {$column == 2} {
            array set typical [array get voltage]
        }
    }
    set worst 0.0
    set where {}
    foreach resistor $network {
        lassign $resistor p q r high element
        set carried [expr {abs($typical($p) - $typical($q)) / $r * $current}]
        set item [lindex $elements $element]
        lassign $item kind layer size count x y
        set ratio [expr {$carried / $count / [limit_of $item]}]
        if {$ratio > $worst} {
            set worst $ratio
            if {$kind eq "cut"} {
                set where [format "%d x %s at (%.2f, %.2f)" $count $layer $x $y]
            } else {
                set where [format "%s %.2f um wide at (%.2f, %.2f)" $layer $size $x $y]
            }
        }
    }
    return [list {*}$figures $worst "[llength $network] resistors, worst $where"]
}

# NET LENGTH AND SYMMETRY
proc net_rects {layer x y what} {
    global layer_of rect_of metal_names
    set id [end_shape $layer $x $y $what]
    set upper [lrange $metal_names 1 end]
    set result {}
    foreach metal [lindex [conductor $id] 0] {
        if {$layer_of($metal) in $upper} {
            lappend result $metal
        }
    }
    return $result
}

proc long_side {rect} {
    lassign $rect x0 y0 x1 y1
    return [expr {max($x1 - $x0, $y1 - $y0)}]
}

# Area of the union of rectangles
proc union_area {rects} {
    set xs {}
    foreach rect $rects {
        lappend xs [lindex $rect 0] [lindex $rect 2]
    }
    set xs [lsort -integer -unique $xs]
    set total 0
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        set spans {}
        foreach rect $rects {
            lassign $rect x0 y0 x1 y1
            if {$x0 <= $left && $x1 >= $right} {
                lappend spans [list $y0 $y1]
            }
        }
        set reach {}
        set covered 0
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span y0 y1
            if {$reach eq {} || $y0 > $reach} {
                set covered [expr {$covered + $y1 - $y0}]
                set reach $y1
            } elseif {$y1 > $reach} {
                set covered [expr {$covered + $y1 - $reach}]
                set reach $y1
            }
        }
        set total [expr {$total + wide($right - $left) * $covered}]
    }
    return $total
}

proc unmatched_pct {ids axis} {
    global layer_of rect_of
    set total 0.0
    set missing 0.0
    foreach id $ids {
        lassign $rect_of($id) x0 y0 x1 y1
        set image [list [expr {2 * $axis - $x1}] $y0 [expr {2 * $axis - $x0}] $y1]
        set pieces {}
        foreach other $ids {
            if {$layer_of($other) eq $layer_of($id)} {
                set common [overlap $image $rect_of($other)]
                if {$common ne {} && [area $common] > 0} {
                    lappend pieces $common
                }
            }
        }
        set length [long_side $rect_of($id)]
        set total [expr {$total + $length}]
        set missing [expr {$missing + $length * (1.0 - double([union_area $pieces]) / [area $image])}]
    }
    if {$total == 0} {
        return 0.0
    }
    return [expr {100.0 * $missing / $total}]
}

# The rectangles whose centres lie in a window given in um; all of them without one
proc in_window {ids window} {
    global rect_of dbu
    if {$window eq {}} {
        return $ids
    }
    lassign $window x_lo y_lo x_hi y_hi
    set kept {}
    foreach id $ids {
        lassign $rect_of($id) x0 y0 x1 y1
        set xc [expr {($x0 + $x1) / 2.0 * $dbu}]
        set yc [expr {($y0 + $y1) / 2.0 * $dbu}]
        if {$xc >= $x_lo && $xc <= $x_hi && $yc >= $y_lo && $yc <= $y_hi} {
            lappend kept $id
        }
    }
    return $kept
}

# PATHS FILE
proc read_paths {path} {
    global metal_names groups
    set records {}
    set names {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim [regsub {#.*} $line {}]]
        if {$line eq {}} {
            continue
        }
        set where "$path line $number"
        if {![string is list $line]} {
            fail "$where: cannot read '$line'"
        }
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex $words 0]
        # length and mirror records may end with a window X_LO Y_LO X_HI Y_HI
        set counts {path {10} length {5 9} mirror {6 10}}
        if {![dict exists $counts $kind]} {
            fail "$where: unknown record '$kind'"
        }
        if {[llength $words] ni [dict get $counts $kind]} {
            fail "$where: a $kind record has [join [dict get $counts $kind] { or }] words, not [llength $words]"
        }
        set window {}
        if {$kind ne "path" && [llength $words] == [lindex [dict get $counts $kind] 1]} {
            set window [lrange $words end-3 end]
            set words [lrange $words 0 end-4]
            foreach value $window {
                if {![string is double -strict $value]} {
                    fail "$where: '$value' is not a window coordinate in um"
                }
            }
            lassign $window x_lo y_lo x_hi y_hi
            if {$x_lo >= $x_hi || $y_lo >= $y_hi} {
                fail "$where: the window $window is empty"
            }
        }
        set name [lindex $words 1]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            fail "$where: '$name' is not a name"
        }
        if {$name in $names} {
            fail "$where: $name is named twice"
        }
        lappend names $name
        switch -- $kind {
            path {
                lassign [lrange $words 2 3] group current
                set points [lrange $words 4 end]
                if {$group ni $groups} {
                    fail "$where: group '$group' is not one of [join $groups {, }]"
                }
                if {![string is double -strict $current] || $current <= 0} {
                    fail "$where: '$current' is not a current in amperes"
                }
            }
            length {
                set points [lrange $words 2 end]
            }
            mirror {
                set axis [lindex $words 2]
                if {![string is double -strict $axis]} {
                    fail "$where: '$axis' is not an axis in um"
                }
                set points [lrange $words 3 end]
            }
        }
        foreach {layer x y} $points {
            if {$layer ni $metal_names} {
                fail "$where: unknown layer '$layer'"
            }
            if {![string is double -strict $x] || ![string is double -strict $y]} {
                fail "$where: '$x $y' is not a point in um"
            }
        }
        switch -- $kind {
            path { lappend records [list path $name $group $current [lrange $points 0 2] [lrange $points 3 5]] }
            length { lappend records [list length $name $points $window] }
            mirror { lappend records [list mirror $name $axis $points $window] }
        }
    }
    if {![llength $records]} {
        fail "$path holds no record"
    }
    return $records
}

# MAIN
set usage "usage: tclsh layout/wires.tcl \[--tech FILE\] LAYOUT PATHS"
set tech {}
if {[lindex $argv 0] eq "--tech"} {
    set tech [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] != 2 || [string match -* [lindex $argv 0]]} {
    fail $usage
}
lassign $argv layout paths
if {$tech eq {}} {
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
        fail "PDK_ROOT is not set"
    }
    set tech $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech
}
lassign [read_tech $tech] sheet cut_resistance
set records [read_paths $paths]
parse [load_layout $layout]
set top [top_cell]
index_shapes [flat $top]

set results {}
set lengths {}
set mirrors {}
foreach record $records {
    switch -- [lindex $record 0] {
        path {
            lassign $record - name group current first second
            lassign [measure $name $current $first $second] typical high ratio note
            dict set results $name [list $group $typical $high $ratio $first $second]
            puts [format "%s_ohm = %.4f" $name $typical]
            puts [format "%s_high_ohm = %.4f" $name $high]
            puts [format "%s_density = %.4f" $name $ratio]
            puts "# $name: $note"
        }
        length {
            lassign $record - name point window
            set length 0.0
            foreach id [in_window [net_rects {*}$point "$name point"] $window] {
                set length [expr {$length + [long_side $rect_of($id)] * $dbu}]
            }
            lappend lengths $name $length
            puts [format "%s_um = %.3f" $name $length]
        }
        mirror {
            lassign $record - name axis point window
            set ids [in_window [net_rects {*}$point "$name point"] $window]
            set unmatched [unmatched_pct $ids [expr {round($axis / $dbu)}]]
            lappend mirrors $name $unmatched
            puts [format "%s_unmatched_pct = %.3f" $name $unmatched]
        }
    }
}

# SUMMARY
proc worst_of {pairs} {
    set best {}
    set value {}
    foreach {name figure} $pairs {
        if {$value eq {} || $figure > $value} {
            set value $figure
            set best $name
        }
    }
    return [list $best $value]
}

foreach group $groups {
    set pairs {}
    dict for {name result} $results {
        if {[lindex $result 0] eq $group} {
            lappend pairs $name [lindex $result 1]
        }
    }
    if {[llength $pairs]} {
        lassign [worst_of $pairs] name value
        puts [format "%s_max_ohm = %.4f" $group $value]
        puts "# worst $group: $name"
    }
}

# Shared part of two arms with one star point, from the resistance between their far ends
set arms [dict keys [dict filter $results script {name result} {expr {[lindex $result 0] eq "arm"}}]]
set shared {}
foreach a $arms {
    foreach b $arms {
        if {[string compare $a $b] >= 0} {
            continue
        }
        lassign [dict get $results $a] - ra - - star_a far_a
        lassign [dict get $results $b] - rb - - star_b far_b
        if {$star_a ne $star_b} {
            continue
        }
        set between [lindex [measure "$a to $b" 1e-3 $far_a $far_b] 0]
        lappend shared "$a and $b" [expr {($ra + $rb - $between) / 2.0}]
    }
}
if {[llength $shared]} {
    lassign [worst_of $shared] name value
    puts [format "arm_shared_max_ohm = %.4f" $value]
    puts "# worst shared pair: $name"
}

set ratios {}
dict for {name result} $results {
    lappend ratios $name [lindex $result 3]
}
if {[llength $ratios]} {
    lassign [worst_of $ratios] name value
    puts [format "density_max_ratio = %.4f" $value]
    puts "# worst density: $name"
}

if {[llength $lengths] >= 4} {
    lassign $lengths name_a a name_b b
    set longer [expr {max($a, $b)}]
    set mismatch [expr {$longer > 0 ? 100.0 * abs($a - $b) / $longer : 0.0}]
    puts [format "length_mismatch_pct = %.3f" $mismatch]
    puts "# lengths compared: $name_a and $name_b"
}

if {[llength $mirrors]} {
    lassign [worst_of $mirrors] name value
    puts [format "mirror_unmatched_pct = %.3f" $value]
    puts "# worst mirror: $name"
}
