# GEOMETRY HELPERS
proc um {value} { return [format "%.3fum" [expr {round($value / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Contacts on one spot, from metal lo up to metal hi
proc stack {x y lo hi} {
    set pads {1 0.4 2 0.4 3 0.4 4 0.4 5 1.1 6 2.4 7 2.4}
    set cuts {1 {via1 0.3} 2 {via2 0.3} 3 {via3 0.3} 4 {via4 0.3} 5 {via5 0.9} 6 {via6 1.9}}
    for {set m $lo} {$m <= $hi} {incr m} {
        square metal$m $x $y [dict get $pads $m]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        lassign [dict get $cuts $m] cut size
        if {$m == 5 && $hi == 5} { continue }
        square $cut $x $y $size
    }
}

# Cut arrays from metal lo up to metal hi over a w x h area; Magic fills each area with as many cuts as fit
proc via_array {x y lo hi w h} {
    set least {1 0.3 2 0.3 3 0.3 4 0.3 5 0.9 6 1.9}
    for {set m $lo} {$m < $hi} {incr m} {
        set cw [expr {max($w, [dict get $least $m])}]
        set ch [expr {max($h, [dict get $least $m])}]
        # TopMetal1 must enclose TopVia1 by 0.42 um
        set below 0.1
        set above [expr {$m == 5 ? 0.45 : 0.1}]
        rect metal$m [expr {$x - $cw / 2.0 - $below}] [expr {$y - $ch / 2.0 - $below}] [expr {$x + $cw / 2.0 + $below}] [expr {$y + $ch / 2.0 + $below}]
        rect metal[expr {$m + 1}] [expr {$x - $cw / 2.0 - $above}] [expr {$y - $ch / 2.0 - $above}] [expr {$x + $cw / 2.0 + $above}] [expr {$y + $ch / 2.0 + $above}]
        rect via$m [expr {$x - $cw / 2.0}] [expr {$y - $ch / 2.0}] [expr {$x + $cw / 2.0}] [expr {$y + $ch / 2.0}]
    }
}

proc vline {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc hline {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc pin {name layer x y} {
    box values [um [expr {$x - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {$x + 0.15}]] [um [expr {$y + 0.15}]]
    label $name c $layer
    select area label
    port make
    select clear
}

# Places a kit device with the lower left corner of its bounding box at (x, y)
proc place {generator name x y args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$generator $name {*}$args
    set bbox [box values]
    set dx [expr {$x - [lindex $bbox 0]}]
    set dy [expr {$y - [lindex $bbox 1]}]
    if {abs($dx) > 0.001 || abs($dy) > 0.001} {
        select cell $name
        move e [um $dx]
        move n [um $dy]
        select clear
        set bbox [list $x $y [expr {[lindex $bbox 2] + $dx}] [expr {[lindex $bbox 3] + $dy}]]
    }
    return $bbox
}

# ROW OF DEVICES UNDER A ROUTING CHANNEL
# Each item leaves vertical Metal3 drops, one per terminal, that end on its
# net's Metal4 track in the channel above the row.
set gap 3.5
set pitch_track 2.0

proc mos_item {name type w l nf nets x y} {
    # nets: drain gate source body
    # n and p are thick-oxide devices, nl and pl the thin-oxide ones of the logic supply
    set generator [dict get {n sg13_hv_nmos p sg13_hv_pmos nl sg13_lv_nmos pl sg13_lv_pmos} $type]
    set bbox [place $generator $name $x $y w $w l $l nf $nf guard 1 \
        topc 1 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 100]
    lassign $bbox x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set step [expr {$l + 0.38}]
    set ring_x [expr {$nf * $step / 2.0 + 0.59}]
    set ring_y [expr {$w / 2.0 + 0.67}]
    set diff_top [expr {$cy + $w / 2.0}]
    set y_drain [expr {$diff_top - 0.45}]
    set y_source [expr {$nf == 1 ? $y_drain : $y_drain - 0.65}]
    set y_gate [expr {$diff_top + 0.22}]
    set x_left [expr {$cx - $ring_x - 0.6}]
    set x_right [expr {$cx + $ring_x + 0.6}]
    lassign $nets drain gate source body

    # Drain and source straps
    set last_drain $x_left
    set first_source $x_right
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$cx + ($k - $nf / 2.0) * $step}]
        if {$k % 2 == 0} {
            stack $xs $y_drain 1 2
            set last_drain $xs
        } else {
            stack $xs $y_source 1 2
            if {$xs < $first_source} { set first_source $xs }
        }
    }
    hline metal2 $y_drain [expr {$x_left - 0.2}] [expr {$last_drain + 0.2}] 0.4
    hline metal2 $y_source [expr {$first_source - 0.2}] [expr {$x_right + 0.2}] 0.4
    stack $x_left $y_drain 2 3
    stack $x_right $y_source 2 3
    hline metal2 $y_gate [expr {$cx - $nf * $step / 2.0}] [expr {$cx + $nf * $step / 2.0}] 0.4
    stack $cx $y_gate 2 3

    # Body tap on the guard ring
    set ring_left [expr {$cx - $ring_x}]
    set ring_top [expr {$cy + $ring_y}]
    rect metal1 [expr {$ring_left + 0.05}] [expr {$ring_top - 0.16}] [expr {$ring_left + 0.45}] [expr {$ring_top + 0.5}]
    stack [expr {$ring_left + 0.25}] [expr {$ring_top + 0.3}] 1 3

    set drops [list \
        [list $drain $x_left $y_drain drain] \
        [list $gate $cx $y_gate gate] \
        [list $source $x_right $y_source source] \
        [list $body [expr {$ring_left + 0.25}] [expr {$ring_top + 0.3}] body]]
    return [list [expr {$x_right + 0.4}] [expr {$ring_top + 0.6}] $drops]
}

proc res_item {name w l nets x y {device rppd} {centred 0}} {
    # nets: r1 r2 body; with centred set, x is the centre of the device
    # Magic writes EXTBlock over rsil too, so its ring stands 0.15 um further off for EXTB.c
    set ring_gap [dict get {rppd 0 rsil 0.15} $device]
    set spacing {}
    if {$ring_gap > 0} {
        set spacing [list res_diff_spacing [expr {0.48 + $ring_gap}] end_spacing [expr {0.48 + $ring_gap}]]
    }
    set bbox [place $device $name $x $y w $w l $l bar 0 guard 1 {*}$spacing]
    lassign $bbox x1 y1 x2 y2
    if {$centred} {
        set shift [expr {$x - ($x1 + $x2) / 2.0}]
        select cell $name
        if {$shift >= 0} { move e [um $shift] } else { move w [um [expr {-$shift}]] }
        select clear
        set x1 [expr {$x1 + $shift}]
        set x2 [expr {$x2 + $shift}]
    }
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]

    # rsil's end contacts sit 0.08 um closer to its body than rppd's
    set reach [dict get {rppd 0.24 rsil 0.16} $device]
    set ring_x [expr {$w / 2.0 + 0.64 + $ring_gap}]
    set ring_top [expr {$cy + $l / 2.0 + 1.07 - 0.24 + $reach + $ring_gap}]
    set y_top [expr {$cy + $l / 2.0 + $reach}]
    set y_bottom [expr {$cy - $l / 2.0 - $reach}]

    # The two Metal3 risers run side by side over the body, so they keep 0.7 um apart on a narrow one
    set offset [expr {max($w / 4.0, 0.35)}]
    set x_top [expr {$cx + $offset}]
    set x_bottom [expr {$cx - $offset}]
    stack $x_top $y_top 2 3
    stack $x_bottom $y_bottom 2 3
    set ring_left [expr {$cx - $ring_x}]
    rect metal1 [expr {$ring_left + 0.05}] [expr {$ring_top - 0.16}] [expr {$ring_left + 0.45}] [expr {$ring_top + 0.5}]
    stack [expr {$ring_left + 0.25}] [expr {$ring_top + 0.3}] 1 3
    lassign $nets r1 r2 body
    set drops [list \
        [list $r1 $x_top $y_top end] \
        [list $r2 $x_bottom $y_bottom end] \
        [list $body [expr {$ring_left + 0.25}] [expr {$ring_top + 0.3}] body]]
    return [list [expr {$x2 + 0.5}] [expr {$ring_top + 0.6}] $drops]
}

proc cap_item {name w l nets x y} {
    # nets: top bottom
    set bbox [place cap_cmim $name $x $y w $w l $l wmax 75 lmax 75]
    lassign $bbox x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set y_stack [expr {$y2 + 3.0}]
    vline metal6 $cx [expr {$y2 - 3.0}] [expr {$y_stack + 0.82}] 1.64
    stack $cx $y_stack 3 6
    rect metal5 [expr {$x1 + 0.5}] [expr {$y2 - 0.1}] [expr {$x1 + 1.5}] [expr {$y2 + 1.5}]
    stack [expr {$x1 + 1.0}] [expr {$y2 + 1.1}] 3 5
    lassign $nets top bottom
    set drops [list [list $top $cx $y_stack plate] [list $bottom [expr {$x1 + 1.0}] [expr {$y2 + 1.1}] plate]]
    return [list $x2 [expr {$y_stack + 1.0}] $drops]
}

# Draws the items left to right from (x0, y0), then the channel, whose tracks
# are the nets typed in tracks, lowest first. Tracks named in reach run left to
# the x given there. Returns a dict of net to track height, the row's ends and
# the height above the channel.
proc draw_row {items ports tracks x0 y0 {span {}} {reach {}} {labels 1}} {
    global gap pitch_track
    set x $x0
    set top $y0
    set drops {}
    foreach item $items {
        set kind [lindex $item 0]
        switch $kind {
            mos { lassign $item kind name type w l nf nets
                  lassign [mos_item $name $type $w $l $nf $nets $x $y0] right high item_drops }
            res { lassign $item kind name w l nets device
                  if {$device eq {}} { set device rppd }
                  lassign [res_item $name $w $l $nets $x $y0 $device] right high item_drops }
            cap { lassign $item kind name w l nets
                  lassign [cap_item $name $w $l $nets $x $y0] right high item_drops }
        }
        lappend drops {*}$item_drops
        set top [expr {max($top, $high)}]
        set x [expr {$right + $gap}]
    }
    set x_end [expr {$x - $gap + 1.0}]
    set x_start [expr {$x0 - 1.0}]
    if {$span ne {}} {
        set x_start [expr {min($x_start, [lindex $span 0])}]
        set x_end [expr {max($x_end, [lindex $span 1])}]
    }

    # Channel tracks
    # A track typed as {net width} is drawn that wide, and its drops and their cuts are widened with it
    set nets {}
    set widths {}
    foreach entry $tracks {
        lassign $entry net width
        if {$width eq {}} { set width 0.4 }
        lappend nets $net
        dict set widths $net $width
    }
    foreach net [concat $ports [lmap drop $drops {lindex $drop 0}]] {
        if {$net ni $nets} { error "draw_row: no track typed for $net" }
    }
    set tracks {}
    set y_track [expr {$top + 1.0}]
    set last_width 0.4
    foreach net $nets {
        set width [dict get $widths $net]
        if {[dict size $tracks] > 0} {
            set y_track [expr {$y_track + max($pitch_track, ($last_width + $width) / 2.0 + 1.6)}]
        } else {
            set y_track [expr {$y_track + max(0.0, $width / 2.0 - 0.2)}]
        }
        dict set tracks $net $y_track
        set last_width $width
    }
    set y_track [expr {$y_track + max($pitch_track, $last_width / 2.0 + 1.8)}]

    # A port track runs from its pin at the left end to its last drop, since
    # every extra micron of a ladder node's track adds to the ladder capacitor.
    foreach net $nets {
        set yt [dict get $tracks $net]
        set lo 1e9
        set hi -1e9
        foreach drop $drops {
            if {[lindex $drop 0] eq $net} {
                set lo [expr {min($lo, [lindex $drop 1] - 0.2)}]
                set hi [expr {max($hi, [lindex $drop 1] + 0.2)}]
            }
        }
        if {$span ne {}} {
            set lo $x_start
            set hi $x_end
        } elseif {[lsearch -exact $ports $net] >= 0} {
            set lo $x_start
            set hi [expr {max($hi, $x_start + 1.0)}]
        }
        if {[dict exists $reach $net]} {
            set lo [expr {min($lo, [dict get $reach $net] - 0.2)}]
        }
        # A wide track is wide only as far as its last drain, source or resistor end, since beyond it
        # the track carries no current and would only add capacitance
        set width [dict get $widths $net]
        set hi_wide -1e9
        foreach drop $drops {
            if {[lindex $drop 0] eq $net && [lindex $drop 3] in {drain source end}} {
                set hi_wide [expr {max($hi_wide, [lindex $drop 1] + 0.5)}]
            }
        }
        if {$width > 0.4 && $hi_wide > $lo && $hi_wide < $hi - 1.0} {
            hline metal4 $yt [expr {$lo - ($width - 0.4) / 2.0}] $hi_wide $width
            hline metal4 $yt $lo $hi 0.4
        } else {
            hline metal4 $yt [expr {$lo - ($width - 0.4) / 2.0}] [expr {$hi + ($width - 0.4) / 2.0}] $width
        }
    }
    foreach drop $drops {
        lassign $drop net xd yd kind
        set yt [dict get $tracks $net]
        set width [dict get $widths $net]
        if {$width > 0.4 && $kind in {drain source end}} {
            # Wide drops leave the device on a pair of Via2 cuts outside its ring and end on a Via3 array
            set drop_width 0.8
            vline metal3 $xd [expr {$yd - 0.2}] [expr {$yt + $width / 2.0}] $drop_width
            set side [dict get {drain -0.3 source 0.3 end 0.0} $kind]
            if {$kind ne "end"} {
                via_array [expr {$xd + $side}] $yd 2 3 0.9 0.3
            }
            via_array $xd $yt 3 4 0.62 [expr {min($width, 2.0) - 0.2}]
        } else {
            vline metal3 $xd [expr {$yd - 0.2}] [expr {$yt + 0.2}] 0.3
            stack $xd $yt 3 4
        }
    }
    if {$labels} {
        foreach net $ports {
            pin $net metal4 [expr {$x_start + 0.2}] [dict get $tracks $net]
        }
    }
    global row_drops
    set row_drops $drops
    return [list $tracks $x_start $x_end $y_track]
}

# Expands a device table and a placement order into row items; passives
# names an item for each order entry that is not a transistor
proc device_items {devices order {passives {}}} {
    foreach row $devices {
        lassign $row name type w l nf parts d g s b
        dict set table $name [list $type $w $l $nf $parts [list $d $g $s $b]]
    }
    set items {}
    set count 0
    foreach entry $order {
        if {$entry eq "|"} {
            lappend items break
            continue
        }
        if {[dict exists $passives $entry]} {
            lappend items [dict get $passives $entry]
            continue
        }
        if {[string match "dummy:*" $entry]} {
            set like [string range $entry 6 end]
            lassign [dict get $table $like] type w l nf parts
            set rail [expr {$type eq "n" ? "vss" : "vdda"}]
            set finger [expr {double($w) / $nf}]
            lappend items [list mos dummy[incr count] $type $finger $l 2 [list $rail $rail $rail $rail]]
            continue
        }
        lassign [split $entry .] name part
        lassign [dict get $table $name] type w l nf parts nets
        set fingers [expr {$nf / $parts}]
        set finger [expr {double($w) / $nf}]
        set label [expr {$part eq "" ? $name : "${name}_$part"}]
        lappend items [list mos [string tolower $label] $type $finger $l $fingers $nets]
    }
    return $items
}

