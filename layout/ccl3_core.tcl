set out_dir build/layout
file mkdir $out_dir
source [file join [file dirname [info script]] geometry.tcl]

# FOLDED ROWS
# Items are split into rows at each "break", drawn from the bottom up, each
# under its own typed tracks. A net named in risers is joined across the rows
# by a Metal3 riser right of them, the first one nearest. A port leaves at the
# left edge from the row typed for it in port_rows.
proc draw_rows {items ports row_tracks risers port_rows x0} {
    set riser_gap 2.0
    set rows {}
    set row {}
    foreach item $items {
        if {$item eq "break"} {
            lappend rows $row
            set row {}
        } else {
            lappend row $item
        }
    }
    lappend rows $row
    set x_left [expr {$x0 - 1.0}]

    # Rows and their channels
    global row_drops
    set y 0.0
    set x_end $x0
    set heights {}
    set ends {}
    set port_tracks {}
    set last [expr {[llength $rows] - 1}]
    for {set r 0} {$r <= $last} {incr r} {
        set extra [lmap net $ports {expr {[dict get $port_rows $net] == $r ? $net : [continue]}}]
        set reach {}
        foreach net $extra { dict set reach $net $x_left }
        lassign [draw_row [lindex $rows $r] $extra [lindex $row_tracks $r] $x0 $y {} $reach 0] tracks - row_end y_next
        dict for {net yt} $tracks {
            dict lappend heights $net $yt
            if {$net in $extra} { dict set port_tracks $net $yt }
            set end $x0
            foreach drop $row_drops {
                if {[lindex $drop 0] eq $net} { set end [expr {max($end, [lindex $drop 1])}] }
            }
            dict lappend ends $net $end
        }
        set x_end [expr {max($x_end, $row_end)}]
        set y [expr {$y_next + 2.0}]
    }

    # Risers between rows
    # A riser typed as {net width} is drawn that wide, with Via3 arrays onto tracks as wide
    set xr $x_end
    set last_width 0.3
    foreach entry $risers {
        lassign $entry net width
        if {$width eq {}} { set width 0.3 }
        set ys [dict get $heights $net]
        if {[llength $ys] < 2} { error "draw_rows: riser $net is in one row only" }
        set xr [expr {$xr + max($riser_gap, ($last_width + $width) / 2.0 + 1.0)}]
        set last_width $width
        set half [expr {$width > 0.3 ? 1.0 : 0.2}]
        vline metal3 $xr [expr {[tcl::mathfunc::min {*}$ys] - $half}] [expr {[tcl::mathfunc::max {*}$ys] + $half}] $width
        foreach yt $ys end [dict get $ends $net] {
            if {$width > 0.3} {
                hline metal4 $yt [expr {$end - 0.2}] [expr {$xr + $width / 2.0}] 2.0
                via_array $xr $yt 3 4 [expr {max($width - 0.2, 1.5)}] 1.8
            } else {
                hline metal4 $yt [expr {$end - 0.2}] [expr {$xr + 0.2}] 0.4
                stack $xr $yt 3 4
            }
        }
    }
    set x_end [expr {$xr + $riser_gap}]
    foreach net $ports {
        pin $net metal4 [expr {$x_left + 0.2}] [dict get $port_tracks $net]
    }
    return [list $port_tracks $x_left $x_end $y]
}

# CAPACITOR BANK
# Unit capacitors sit in an array with a ring of dummies. Each bottom plate
# drops through a tab to a Metal2 line of its net under the array; the top
# plates are joined on TopMetal2 with the base capacitor.
proc draw_bank {cell unit base pattern switches order shift} {
    global row_drops
    cellname create $cell
    load $cell
    lassign $unit unit_w unit_l
    lassign $base base_w base_l
    set rows [expr {[llength $pattern] + 2}]
    set cols [expr {[llength [lindex $pattern 0]] + 2}]
    set step_x [expr {$unit_w + 1.2 + 3.5}]
    set step_y [expr {$unit_l + 1.2 + 3.5}]
    set array_w [expr {$cols * $step_x}]
    set base_x [expr {$array_w + 2.0}]
    set width [expr {$base_x + $base_w + 1.2 + 1.0}]
    set offsets [dict create bot0 [expr {-$unit_w / 3.0}] bot1 [expr {-$unit_w / 9.0}] \
        bot2 [expr {$unit_w / 9.0}] vss [expr {$unit_w / 3.0}]]

    # Switches and channel
    # The switch row starts at the typed shift, which keeps every drop clear of the bottom plate lines
    set items [device_items $switches $order]
    lassign [draw_row $items {trim0 trim1 trim2 vss} {trim0 trim1 trim2 vss bot0 bot1 bot2} $shift 0 [list -1.0 $width]] tracks x_start x_end y_end
    set y_array [expr {$y_end + 4.0}]

    # Unit array
    set lines {}
    set bars {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set token d
            if {$r > 0 && $r < $rows - 1 && $c > 0 && $c < $cols - 1} {
                set token [lindex $pattern [expr {$rows - 2 - $r}] [expr {$c - 1}]]
            }
            set net [expr {$token eq "d" ? "vss" : "bot$token"}]
            set x [expr {$c * $step_x}]
            set y [expr {$y_array + $r * $step_y}]
            lassign [place cap_cmim c_${r}_$c $x $y w $unit_w l $unit_l] x1 y1 x2 y2
            set y_cap_top $y2
            set cx [expr {($x1 + $x2) / 2.0}]
            set cy [expr {($y1 + $y2) / 2.0}]
            set tx [expr {$cx + [dict get $offsets $net]}]
            set ty [expr {$y1 - 1.2}]
            rect metal5 [expr {$tx - 0.6}] [expr {$y1 + 0.1}] [expr {$tx + 0.6}] [expr {$y1 - 1.8}]
            stack $tx $ty 2 5
            if {$token eq "d"} {
                rect metal6 [expr {$tx - 0.82}] [expr {$cy - $unit_l / 2.0 + 1.0}] [expr {$tx + 0.82}] [expr {$ty - 0.82}]
                square via5 $tx $ty 0.9
            } else {
                square via6 $cx $cy 1.9
                square metal7 $cx $cy 2.4
                dict lappend bars $r $cx $cy
            }
            set key "$tx $net"
            if {![dict exists $lines $key] || [dict get $lines $key] < $ty} { dict set lines $key $ty }
        }
    }

    # Base capacitor
    lassign [place cap_cmim c_base $base_x $y_array w $base_w l $base_l wmax 75 lmax 75] x1 y1 x2 y2
    set bx [expr {($x1 + $x2) / 2.0}]
    set by [expr {($y1 + $y2) / 2.0}]
    square via6 $bx $by 1.9
    set tx [expr {$x1 + 2.0}]
    set ty [expr {$y1 - 1.2}]
    rect metal5 [expr {$tx - 0.6}] [expr {$y1 + 0.1}] [expr {$tx + 0.6}] [expr {$y1 - 1.8}]
    stack $tx $ty 2 5
    dict set lines "$tx vss" $ty

    # Top plates on TopMetal2
    set y_low $by
    set y_high $by
    dict for {r points} $bars {
        set xs {}
        foreach {px py} $points { lappend xs $px }
        set y_bar [lindex $points 1]
        hline metal7 $y_bar [expr {[tcl::mathfunc::min {*}$xs] - 1.5}] [expr {$bx + 1.5}] 3.0
        set y_low [expr {min($y_low, $y_bar)}]
        set y_high [expr {max($y_high, $y_bar)}]
    }
    # The top plate leaves above the array on the base capacitor's side, close to the core's channel
    # and the core carries it on to the channel on the same TopMetal2 line.
    set y_top [expr {$y_cap_top + 2.5}]
    vline metal7 $bx [expr {$y_low - 1.5}] [expr {$y_top + 1.5}] 3.0

    # Bottom plate lines down to the channel
    foreach drop $row_drops {
        set xd [lindex $drop 1]
        dict for {key ty} $lines {
            if {abs([lindex $key 0] - $xd) < 0.65} { error "$cell: line at $key meets a drop at $xd" }
        }
    }
    dict for {key ty} $lines {
        lassign $key tx net
        set yt [dict get $tracks $net]
        vline metal2 $tx [expr {$yt - 0.2}] [expr {$ty + 0.2}] 0.3
        stack $tx $yt 2 4
    }
    return [list $tracks $x_start $x_end $bx $y_top]
}

# TERMINATION AND X RESISTORS
# The rppd parts stand in one row, the ladder ends (x, n1, out) facing the core's channel, and each rsil
# part of Ra and Rb stands in line below its rppd part, so that every vcm end and inp face the core's
# top edge. Ra1/Ra2 sit in the middle with Rb4/Rb3 on either side, mirrored about the row's centre.
# Each vcm end returns on its own Metal4 arm to the vcm pad, which is the star point.
proc draw_resistors {} {
    global res_points
    cellname create ccl3_res
    load ccl3_res
    set pitch 10.0
    set y_sil -31.5

    # column r1 r2 w l, rppd row
    # Each rppd is drawn shorter than its 15.16 or 13.72 um by the wire on its path, at 65 Ohm/um, from
    # the wires bench on this core: R_S 8.9 Ohm (inp and n1, with the top's inp strap), R_L 8.8 Ohm (out
    # and its vcm arm), Ra 8.3 Ohm and Rb 11.7 Ohm (X path, link, vcm arm and the top's vcm strap), the
    # pairs taking their mean so that they stay alike.
    set rppd {
        dummy_left  0 vss vss 4 15.16
        rs          1 n1  inp 4 15.02
        rb4         2 x4  nb4 4 13.54
        ra1         3 x1  na1 4 13.595
        ra2         4 x2  na2 4 13.595
        rb3         5 x3  nb3 4 13.54
        rl          6 out vcm 4 15.025
        dummy_right 7 vss vss 4 15.16
    }
    # column r1 r2 w l, rsil row
    set rsil {
        dummy_sil_left  0 vss vss 2 25.54
        sb4             2 nb4 vcm 2 25.54
        sa1             3 na1 vcm 2 25.54
        sa2             4 na2 vcm 2 25.54
        sb3             5 nb3 vcm 2 25.54
        dummy_sil_right 7 vss vss 2 25.54
    }
    set x_edge_left -4.5
    set x_edge_right [expr {7 * $pitch + 8.0}]

    # Rows
    set top_drops {}
    set bottom_drops {}
    set body_drops {}
    set row_top 0.0
    foreach {name column r1 r2 w l} $rppd {
        lassign [res_item $name $w $l [list $r1 $r2 vss] [expr {$column * $pitch}] 0.0 rppd 1] - high drops
        dict set res_points $name top [lrange [lindex $drops 0] 1 2]
        dict set res_points $name bottom [lrange [lindex $drops 1] 1 2]
        lappend top_drops [lindex $drops 0]
        lappend bottom_drops [lindex $drops 1]
        lappend body_drops [lindex $drops 2]
        set row_top [expr {max($row_top, $high)}]
    }
    set sil_top {}
    set sil_bottom {}
    set sil_body {}
    foreach {name column r1 r2 w l} $rsil {
        lassign [res_item $name $w $l [list $r1 $r2 vss] [expr {$column * $pitch}] $y_sil rsil 1] - - drops
        dict set res_points $name top [lrange [lindex $drops 0] 1 2]
        dict set res_points $name bottom [lrange [lindex $drops 1] 1 2]
        lappend sil_top [lindex $drops 0]
        lappend sil_bottom [lindex $drops 1]
        lappend sil_body [lindex $drops 2]
    }

    # Channel side: ladder ends to the cell edge, bodies and dummies to the vss track
    set y_vss [expr {$row_top + 1.5}]
    set y_edge [expr {$y_vss + 2.5}]
    hline metal4 $y_vss $x_edge_left $x_edge_right 1.0
    set pins {}
    foreach drop [concat $top_drops $body_drops] {
        lassign $drop net xd yd
        if {$net eq "vss"} {
            vline metal3 $xd [expr {$yd - 0.2}] [expr {$y_vss + 0.2}] 0.3
            stack $xd $y_vss 3 4
        } else {
            vline metal3 $xd [expr {$yd - 0.4}] $y_edge 2.4
            via_array $xd $yd 2 3 0.6 0.3
            pin $net metal3 $xd [expr {$y_edge - 0.3}]
            dict set pins $net [list $xd $y_edge metal3]
        }
    }
    pin vss metal4 [expr {$x_edge_left + 0.2}] $y_vss
    dict set pins vss [list $x_edge_left $y_vss metal4]

    # Rsil row: bodies and dummy ends on a vss line along the ring tops, joined to the vss track at the left edge
    set y_sil_vss [lindex $sil_body 0 2]
    hline metal4 $y_sil_vss $x_edge_left $x_edge_right 0.4
    foreach drop $sil_body { stack [lindex $drop 1] [lindex $drop 2] 3 4 }
    vline metal3 [expr {$x_edge_left + 0.5}] [expr {$y_sil_vss - 0.2}] [expr {$y_vss + 0.2}] 0.4
    stack [expr {$x_edge_left + 0.5}] $y_sil_vss 3 4
    stack [expr {$x_edge_left + 0.5}] $y_vss 3 4
    foreach top $sil_top bottom $sil_bottom {
        if {[lindex $top 0] ne "vss"} { continue }
        vline metal3 [lindex $top 1] [expr {[lindex $top 2] - 0.2}] [expr {$y_sil_vss + 0.2}] 0.3
        vline metal3 [lindex $bottom 1] [expr {[lindex $bottom 2] - 0.2}] [expr {$y_sil_vss + 0.2}] 0.3
        stack [lindex $top 1] $y_sil_vss 3 4
        stack [lindex $bottom 1] $y_sil_vss 3 4
    }

    # Rppd to rsil links, jogging above the rsil ring
    set y_link [expr {$y_sil_vss + 1.3}]
    foreach drop $bottom_drops {
        lassign $drop net xb yb
        if {$net eq "vss"} {
            # A dummy's lower end joins the upper end of the rsil dummy below it, as the links do
            foreach top $sil_top {
                lassign $top - xt yt
                if {abs($xt - $xb) < 3.0} {
                    vline metal3 $xb [expr {$y_link - 0.2}] [expr {$yb + 0.2}] 0.3
                    hline metal3 $y_link [expr {min($xb, $xt) - 0.2}] [expr {max($xb, $xt) + 0.2}] 0.3
                    vline metal3 $xt [expr {$yt - 0.2}] [expr {$y_link + 0.2}] 0.3
                }
            }
            continue
        }
        if {![string match n* $net] || $net eq "n1"} { continue }
        set target [lsearch -index 0 -inline $sil_top $net]
        set xt [lindex $target 1]
        set yt [lindex $target 2]
        vline metal3 $xb [expr {$y_link - 0.4}] [expr {$yb + 0.4}] 0.8
        hline metal3 $y_link [expr {min($xb, $xt) - 0.4}] [expr {max($xb, $xt) + 0.4}] 0.8
        vline metal3 $xt [expr {$yt - 0.4}] [expr {$y_link + 0.4}] 0.8
        via_array $xb $yb 2 3 0.6 0.3
    }

    # Vcm arms and the star pad; inp to its pad beside them
    set x_star [expr {3.5 * $pitch}]
    set y_arm [expr {[lindex $sil_bottom 1 2] - 4.0}]
    set arm_pitch 4.6
    # net end, arm track
    set arms {sb4 1 sa1 0 sa2 0 sb3 1 rl 2}
    set ends [concat [lrange $sil_bottom 1 4] [list [lindex $bottom_drops 6]]]
    foreach {name track} $arms drop $ends {
        lassign $drop net xd yd
        set ya [expr {$y_arm - $track * $arm_pitch}]
        # R_L's end has no rsil below it, so its drop is the long one and is drawn wider
        vline metal3 $xd [expr {$ya - 0.4}] [expr {$yd + 0.4}] [expr {$name eq "rl" ? 2.0 : 0.8}]
        via_array $xd $ya 3 4 0.62 2.6
        hline metal4 $ya [expr {min($xd, $x_star) - 0.5}] [expr {max($xd, $x_star) + 0.5}] 3.0
    }
    set y_pad_top [expr {$y_arm + 1.5}]
    set y_pad_bottom [expr {$y_arm - 2 * $arm_pitch - 1.5}]
    rect metal4 [expr {$x_star - 3.0}] $y_pad_bottom [expr {$x_star + 3.0}] $y_pad_top
    set y_star [expr {($y_pad_top + $y_pad_bottom) / 2.0}]
    via_array $x_star $y_star 4 7 5.6 [expr {$y_pad_top - $y_pad_bottom - 0.4}]
    pin vcm metal7 $x_star $y_star
    dict set pins vcm [list $x_star $y_star metal7]

    lassign [lindex $bottom_drops 1] - x_inp y_inp_end
    set y_inp [expr {$y_pad_bottom + 3.0}]
    vline metal3 $x_inp [expr {$y_inp - 1.0}] [expr {$y_inp_end + 0.4}] 1.0
    via_array $x_inp $y_inp_end 2 3 0.6 0.3
    via_array $x_inp $y_inp 3 7 4.0 4.0
    pin inp metal7 $x_inp $y_inp
    dict set pins inp [list $x_inp $y_inp metal7]
    return $pins
}

# CONVEYORS
# A resize is an edit of the device table: total width, length, fingers, and
# the number of parts that the placement order interleaves.
proc draw_ccii_pos {} {
    cellname create ccii_pos
    load ccii_pos
    set devices {
        {MT   p 276  2    24 2 cs  vbp vdda vdda}
        {M1   p 60   0.45 6  2 d2  x   cs   cs}
        {M2   p 60   0.45 6  2 a   y   cs   cs}
        {ML1  n 20   0.7  2  1 n1  d2  vss  vss}
        {MLC1 n 40   0.45 4  1 d2  vcn n1   vss}
        {ML2  n 20   0.7  2  1 n2  d2  vss  vss}
        {MLC2 n 40   0.45 4  1 a   vcn n2   vss}
        {MO   n 80   0.45 16 4 o1  a   so   vss}
        {MOC  n 80   0.45 16 4 x   vcn o1   vss}
        {MPX  p 322  2    28 4 px  vbp vdda vdda}
        {MPXC p 48   0.5  4  2 x   vcp px   vdda}
        {MZ   n 80   0.45 16 4 z1  a   sz   vss}
        {MZC  n 80   0.45 16 4 z   vcn z1   vss}
        {MPZ  p 322  2    28 4 pz  vbp vdda vdda}
        {MPZC p 48   0.5  4  2 z   vcp pz   vdda}
    }
    set passives {
        XCC {cap xcc 16 16 {x cc}}
        XCX {cap xcx 3 3 {x vss}}
        XCF {cap xcf 3 3 {y z1}}
        XRC {res xrc 2 0.5 {cc n2 vss}}
        XRDO {res xrdo 4 3 {so vss vss}}
        XRDZ {res xrdz 4 3 {sz vss vss}}
    }
    # Rows from the bottom; the devices on x, y and z share the top row, with the
    # ones that carry the X and Z currents nearest the pins
    set order {
        dummy:MO MO.1 MZ.1 MZ.2 MO.2 MO.3 MZ.3 MZ.4 MO.4 dummy:MO
        XRDO XRDZ ML1 MLC1 ML2 MLC2 XRC
        |
        MT.1 MT.2
        dummy:MPX MPX.1 MPZ.1 MPZ.2 MPX.2 MPX.3 MPZ.3 MPZ.4 MPX.4 dummy:MPX
        |
        dummy:MOC MOC.1 MZC.1 MZC.2 MOC.2 MOC.3 MZC.3 MZC.4 MOC.4 dummy:MOC
        MPXC.1 MPZC.1 MPZC.2 MPXC.2 XCC XCX
        XCF dummy:M1 M1.1 M2.1 M2.2 M1.2 dummy:M1
    }
    set items [device_items $devices $order $passives]
    # The ports are the top tracks, so that they sit at one height in both conveyor types, and the
    # supplies run between y and z to keep the ladder nodes of one conveyor apart
    set tracks {
        {{vss 2.0} o1 a so z1 sz n1 d2 vcn n2 cc}
        {vbp cs {vdda 2.0} px pz}
        {vbn vcp vcn z1 d2 cs a cc px pz o1 y {vss 2.0} {vdda 2.0} {z 1.6} {x 1.6}}
    }
    set risers {{vss 1.6} o1 a z1 d2 vcn cc cs {vdda 1.6} px pz}
    set port_rows {y 2 x 2 z 2 vdda 2 vss 2 vbp 1 vcp 2 vbn 2 vcn 2}
    set result [draw_rows $items {y x z vdda vss vbp vcp vbn vcn} $tracks $risers $port_rows 1.0]
    return $result
}

proc draw_ccii_neg {} {
    cellname create ccii_neg
    load ccii_neg
    set devices {
        {MT   p 276   2    24 2 cs   vbp  vdda vdda}
        {M1   p 60    0.45 6  2 d2   x    cs   cs}
        {M2   p 60    0.45 6  2 a    y    cs   cs}
        {ML1  n 20    0.7  2  1 n1   d2   vss  vss}
        {MLC1 n 40    0.45 4  1 d2   vcn  n1   vss}
        {ML2  n 20    0.7  2  1 n2   d2   vss  vss}
        {MLC2 n 40    0.45 4  1 a    vcn  n2   vss}
        {MO   n 80    0.45 16 4 o1   a    so   vss}
        {MOC  n 80    0.45 16 4 x    vcn  o1   vss}
        {MPX  p 299   2    26 2 px   vbp  vdda vdda}
        {MPXC p 48    0.5  4  2 x    vcp  px   vdda}
        {MZ   n 80    0.45 16 4 z1   a    sz   vss}
        {MZC  n 80    0.45 16 4 pd   vcn  z1   vss}
        {MPD  p 12    0.45 2  2 p1   pd   vdda vdda}
        {MPDC p 16    0.45 2  1 pd   vcpl p1   vdda}
        {MPO  p 11.88 0.45 2  2 p2   pd   vdda vdda}
        {MPOC p 16    0.45 2  1 z    vcpl p2   vdda}
        {MPB  p 1     4    1  1 vcpl vcpl vdda vdda}
        {MSB  n 4.5   2    1  1 sb   vbn  vss  vss}
        {MSBC n 4.5   0.45 1  1 vcpl vcn  sb   vss}
        {MS   n 117   2    13 1 s1   vbn  vss  vss}
        {MSC  n 108   0.45 18 2 z    vcn  s1   vss}
    }
    set passives {
        XCC {cap xcc 17.5 17.5 {x cc}}
        XCX {cap xcx 6 6 {x vss}}
        XCF {cap xcf 3 3 {y z1}}
        XCP {cap xcp 14 14 {vdda vcpl}}
        XRC {res xrc 2 0.5 {cc n2 vss}}
        XRDO {res xrdo 4 3 {so vss vss}}
        XRDZ {res xrdz 4 3 {sz vss vss}}
    }
    set order {
        dummy:MO MO.1 MZ.1 MZ.2 MO.2 MO.3 MZ.3 MZ.4 MO.4 dummy:MO
        XRDO XRDZ ML1 MLC1 ML2 MLC2 MSB MSBC XRC
        MS
        |
        MT.1 MT.2
        MPX.1 MPX.2
        dummy:MPD MPD.1 MPO.1 MPO.2 MPD.2 dummy:MPD
        MPB
        |
        dummy:MOC MOC.1 MZC.1 MZC.2 MOC.2 MOC.3 MZC.3 MZC.4 MOC.4 dummy:MOC
        MPXC.1 MPXC.2 MSC.1 MSC.2 MPOC MPDC XCC XCX
        XCF dummy:M1 M1.1 M2.1 M2.2 M1.2 dummy:M1
        XCP
    }
    set items [device_items $devices $order $passives]
    set tracks {
        {vbn {vss 2.0} o1 a so z1 sz n1 d2 vcn n2 sb vcpl cc s1}
        {vbp cs {vdda 2.0} px p1 pd p2 vcpl}
        {vcp vcn z1 d2 cs a s1 vcpl p2 pd p1 cc px o1 y {vss 2.0} {vdda 2.0} {z 1.6} {x 1.6}}
    }
    set risers {{vss 1.6} o1 a z1 d2 vcn vcpl cc s1 cs {vdda 1.6} px p1 pd p2}
    set port_rows {y 2 x 2 z 2 vdda 2 vss 2 vbp 1 vcp 2 vbn 0 vcn 2}
    set result [draw_rows $items {y x z vdda vss vbp vcp vbn vcn} $tracks $risers $port_rows 1.0]
    return $result
}

# BANKS
proc draw_banks {} {
    set unit {12.47 12.47}
    set corners {
        {2 1 2}
        {d 0 d}
        {2 1 2}
    }
    set middle {
        {2 1 1 2}
        {d 2 2 0}
        {0 2 2 d}
        {2 1 1 2}
    }
    set small_switches {
        {M0 n 16 0.45 2 1 bot0 trim0 vss vss}
        {M1 n 32 0.45 4 1 bot1 trim1 vss vss}
        {M2 n 64 0.45 8 2 bot2 trim2 vss vss}
    }
    set large_switches {
        {M0 n 32  0.45 4  1 bot0 trim0 vss vss}
        {M1 n 64  0.45 8  2 bot1 trim1 vss vss}
        {M2 n 128 0.45 16 4 bot2 trim2 vss vss}
    }
    set result {}
    dict set result cap_bank1 [draw_bank cap_bank1 $unit {31.085 31.085} $corners $small_switches {M0 M1 M2.1 M2.2} 4.25]
    dict set result cap_bank2 [draw_bank cap_bank2 $unit {45.45 45.45} $middle $large_switches {M0 M1.1 M1.2 M2.1 M2.2 M2.3 M2.4} 80.75]
    dict set result cap_bank3 [draw_bank cap_bank3 $unit {17.43 17.43} $corners $small_switches {M0 M1 M2.1 M2.2} 4.25]
    return $result
}

proc write_part {cell} {
    global out_dir
    load $cell
    gds write $out_dir/$cell.gds
}

# TOP CELL
proc cell_box {cell} {
    load $cell
    select top cell
    findbox
    set bbox [box values]
    select clear
    return $bbox
}

# Places a block with its lower left corner at (x, y), mirrored left to right
# (h), upside down (v) or both (180); returns the port heights and the x of its
# left and right port ends in top-cell units.
proc place_block {cell name result x y {orient ""}} {
    global placed
    lassign $result tracks x_start x_end
    lassign [cell_box $cell] bx1 by1 bx2 by2
    dict set placed $name [list $cell $x $y $orient $bx1 $by1 $bx2 $by2]
    load ccl3_core
    box values [um $x] [um $y] [um $x] [um $y]
    if {$orient eq ""} { getcell $cell } else { getcell $cell $orient }
    identify $name
    set ports {}
    dict for {net yt} $tracks {
        if {$orient in {v 180}} {
            dict set ports $net [expr {$y + $by2 - $yt}]
        } else {
            dict set ports $net [expr {$y + $yt - $by1}]
        }
    }
    if {$orient in {h 180}} {
        set left [expr {$x + $bx2 - $x_end}]
        set right [expr {$x + $bx2 - $x_start}]
    } else {
        set left [expr {$x + $x_start - $bx1}]
        set right [expr {$x + $x_end - $bx1}]
    }
    return [list $ports $left $right [expr {$x + $bx2 - $bx1}] [expr {$y + $by2 - $by1}]]
}

# A point of a placed block in core coordinates
proc core_point {name px py} {
    global placed
    lassign [dict get $placed $name] cell x y orient bx1 by1 bx2 by2
    set cx [expr {$orient in {h 180} ? $x + $bx2 - $px : $x + $px - $bx1}]
    set cy [expr {$orient in {v 180} ? $y + $by2 - $py : $y + $py - $by1}]
    return [list $cx $cy]
}

# The pin of a conveyor's port in core coordinates; u1 and u4 face right
proc port_point {blocks block net} {
    lassign [dict get $blocks $block] ports left right
    set xe [expr {$block in {u1 u4} ? $right - 0.3 : $left + 0.3}]
    return [list $xe [dict get $ports $net]]
}

proc draw_core {} {
    global placed res_points out_dir
    set banks [draw_banks]
    set pos [draw_ccii_pos]
    set neg [draw_ccii_neg]
    set res_pins [draw_resistors]
    cellname create ccl3_core

    # FLOORPLAN
    # The banks, u4 and u3 sit below a channel across the core, and u1, the resistor block and u2 above
    # it, upside down, so every block's ports face the channel. The columns face the C2 bank, whose axis
    # is the core's axis of symmetry. The lower blocks are aligned at their top edges and the upper ones at
    # their bottom edges, so that the ports of both conveyor types meet the channel at the same heights.
    set outer_gap 14.0
    set middle_gap 48.0
    foreach cell {ccii_pos ccii_neg cap_bank1 cap_bank2 cap_bank3 ccl3_res} {
        lassign [cell_box $cell] x1 y1 x2 y2
        dict set width $cell [expr {$x2 - $x1}]
        dict set height $cell [expr {$y2 - $y1}]
    }
    set column_w [expr {max([dict get $width ccii_pos], [dict get $width ccii_neg])}]
    set x_left_column [expr {[dict get $width cap_bank1] + $outer_gap}]
    set x_left_edge [expr {$x_left_column + $column_w}]
    set x_c2 [expr {$x_left_edge + $middle_gap}]
    set x_axis [expr {$x_c2 + [dict get $width cap_bank2] / 2.0}]
    set x_right_column [expr {2 * $x_axis - $x_left_edge}]
    set x_right_edge [expr {$x_right_column + $column_w}]
    set x_c3 [expr {$x_right_edge + $outer_gap}]
    set x_high [expr {$x_c3 + [dict get $width cap_bank3]}]
    set y_lower_top [expr {max([dict get $height ccii_pos], [dict get $height ccii_neg], [dict get $height cap_bank2])}]

    set blocks {}
    dict set blocks c1 [place_block cap_bank1 c1 [dict get $banks cap_bank1] 0.0 [expr {$y_lower_top - [dict get $height cap_bank1]}]]
    dict set blocks u4 [place_block ccii_neg u4 $neg [expr {$x_left_edge - [dict get $width ccii_neg]}] [expr {$y_lower_top - [dict get $height ccii_neg]}] h]
    dict set blocks c2 [place_block cap_bank2 c2 [dict get $banks cap_bank2] $x_c2 [expr {$y_lower_top - [dict get $height cap_bank2]}]]
    dict set blocks u3 [place_block ccii_pos u3 $pos $x_right_column [expr {$y_lower_top - [dict get $height ccii_pos]}]]
    dict set blocks c3 [place_block cap_bank3 c3 [dict get $banks cap_bank3] $x_c3 [expr {$y_lower_top - [dict get $height cap_bank3]}] h]

    # CHANNEL
    # Metal4 tracks for the trim and bias lines and the lower X nodes, TopMetal1 for the ladder nodes and
    # the supplies, and Metal4 again for the upper X nodes next to the upper blocks.
    set y0 [expr {$y_lower_top + 3.0}]
    set channel [dict create \
        trim0 [expr {$y0 + 1.0}] trim1 [expr {$y0 + 3.0}] trim2 [expr {$y0 + 5.0}] \
        vbp [expr {$y0 + 7.0}] vcp [expr {$y0 + 9.0}] vbn [expr {$y0 + 11.0}] vcn [expr {$y0 + 13.0}] \
        x4 [expr {$y0 + 16.5}] x3 [expr {$y0 + 21.1}] \
        n2 [expr {$y0 + 27.5}] n1 [expr {$y0 + 33.5}] out [expr {$y0 + 39.5}] \
        vss [expr {$y0 + 50.0}] vdda [expr {$y0 + 65.0}] \
        x1 [expr {$y0 + 74.5}] x2 [expr {$y0 + 79.1}]]
    set layer_of {trim0 metal4 trim1 metal4 trim2 metal4 vbp metal4 vcp metal4 vbn metal4 vcn metal4
        x1 metal4 x2 metal4 x3 metal4 x4 metal4 n1 metal6 n2 metal6 out metal6 vss metal6 vdda metal6}
    set wide_of {trim0 0.4 trim1 0.4 trim2 0.4 vbp 0.4 vcp 0.4 vbn 0.4 vcn 0.4
        x1 3.0 x2 3.0 x3 3.0 x4 3.0 n1 4.0 n2 4.0 out 4.0 vss 12.0 vdda 12.0}
    set y_upper [expr {$y0 + 83.0}]

    dict set blocks u1 [place_block ccii_pos u1 $pos [expr {$x_left_edge - [dict get $width ccii_pos]}] $y_upper 180]
    dict set blocks u2 [place_block ccii_neg u2 $neg $x_right_column $y_upper v]
    set x_res [expr {$x_axis - 3.5 * 10.0}]
    lassign [cell_box ccl3_res] rx1 ry1 rx2 ry2
    load ccl3_core
    box values [um [expr {$x_res + $rx1}]] [um $y_upper] [um [expr {$x_res + $rx1}]] [um $y_upper]
    getcell ccl3_res v
    identify rres
    dict set placed rres [list ccl3_res [expr {$x_res + $rx1}] $y_upper v $rx1 $ry1 $rx2 $ry2]
    set res {}
    dict for {net pin} $res_pins {
        lassign $pin px py layer
        dict set res $net [list [expr {$x_res + $px}] [expr {$y_upper + $ry2 - $py}] $layer]
    }
    load ccl3_core

    # RISERS
    # Each riser is typed as net, x and width, and joins every port of its net that it lists, block and
    # inner net, to the channel. Ladder and X risers are wide Metal3, supply risers TopMetal2.
    set L [expr {$x_left_edge + 2.0}]
    set R [expr {$x_right_column - 2.0}]
    set risers [list \
        vdda [expr {$L + 2.6}]  4.4 {u1 vdda u4 vdda} \
        vss  [expr {$L + 10.0}]  4.4 {u1 vss u4 vss} \
        x1   [expr {$L + 15.0}] 3.0 {u1 x} \
        n2   [expr {$L + 19.5}] 3.0 {u1 z u4 y} \
        x4   [expr {$L + 24.0}] 3.0 {u4 x} \
        n1   [expr {$L + 28.5}] 3.0 {u1 y u4 z} \
        vbp  [expr {$L + 31.0}] 0.3 {u1 vbp u4 vbp} \
        vcp  [expr {$L + 33.0}] 0.3 {u1 vcp u4 vcp} \
        vbn  [expr {$L + 35.0}] 0.3 {u1 vbn u4 vbn} \
        vcn  [expr {$L + 37.0}] 0.3 {u1 vcn u4 vcn} \
        vdda [expr {$R - 2.6}]  4.4 {u2 vdda u3 vdda} \
        vss  [expr {$R - 10.0}]  4.4 {u2 vss u3 vss} \
        x2   [expr {$R - 15.0}] 3.0 {u2 x} \
        n2   [expr {$R - 19.5}] 3.0 {u2 z u3 y} \
        x3   [expr {$R - 24.0}] 3.0 {u3 x} \
        out  [expr {$R - 28.5}] 3.0 {u2 y u3 z} \
        vbp  [expr {$R - 31.0}] 0.3 {u2 vbp u3 vbp} \
        vcp  [expr {$R - 33.0}] 0.3 {u2 vcp u3 vcp} \
        vbn  [expr {$R - 35.0}] 0.3 {u2 vbn u3 vbn} \
        vcn  [expr {$R - 37.0}] 0.3 {u2 vcn u3 vcn} \
        trim0 [expr {[lindex [dict get $blocks c1] 2] + 2.0}] 0.3 {c1 trim0} \
        trim1 [expr {[lindex [dict get $blocks c1] 2] + 4.0}] 0.3 {c1 trim1} \
        trim2 [expr {[lindex [dict get $blocks c1] 2] + 6.0}] 0.3 {c1 trim2} \
        vss  [expr {[lindex [dict get $blocks c1] 2] + 8.0}] 0.3 {c1 vss} \
        trim0 [expr {[lindex [dict get $blocks c2] 2] + 2.0}] 0.3 {c2 trim0} \
        trim1 [expr {[lindex [dict get $blocks c2] 2] + 4.0}] 0.3 {c2 trim1} \
        trim2 [expr {[lindex [dict get $blocks c2] 2] + 6.0}] 0.3 {c2 trim2} \
        vss  [expr {[lindex [dict get $blocks c2] 2] + 8.0}] 0.3 {c2 vss} \
        trim0 [expr {[lindex [dict get $blocks c3] 1] - 2.0}] 0.3 {c3 trim0} \
        trim1 [expr {[lindex [dict get $blocks c3] 1] - 4.0}] 0.3 {c3 trim1} \
        trim2 [expr {[lindex [dict get $blocks c3] 1] - 6.0}] 0.3 {c3 trim2} \
        vss  [expr {[lindex [dict get $blocks c3] 1] - 8.0}] 0.3 {c3 vss}]

    set reach {}
    foreach {net xr width ports} $risers {
        set ys [list [dict get $channel $net]]
        foreach {name inner} $ports {
            lassign [dict get $blocks $name] block_ports left right
            set y_port [dict get $block_ports $inner]
            lappend ys $y_port
            set stub_w [expr {$width > 0.3 ? ($net in {vdda vss} ? 2.0 : 1.6) : 0.4}]
            if {$xr > $right} {
                hline metal4 $y_port [expr {$right - 0.2}] [expr {$xr + $width / 2.0}] $stub_w
            } else {
                hline metal4 $y_port [expr {$xr - $width / 2.0}] [expr {$left + 0.2}] $stub_w
            }
            if {$net in {vdda vss} && $width > 0.3} {
                # Only Metal4 has neighbours at a port, so the cuts above it take a taller area
                via_array $xr $y_port 4 5 [expr {$width - 0.2}] 3.2
                via_array $xr $y_port 5 7 [expr {$width - 0.2}] 7.6
            } elseif {$width > 0.3} {
                via_array $xr $y_port 3 4 [expr {$width - 0.2}] 1.4
            } else {
                stack $xr $y_port 3 4
            }
        }
        set layer [expr {$net in {vdda vss} && $width > 0.3 ? "metal7" : "metal3"}]
        set ext [expr {$width > 0.3 ? 1.0 : 0.2}]
        vline $layer $xr [expr {[tcl::mathfunc::min {*}$ys] - $ext}] [expr {[tcl::mathfunc::max {*}$ys] + $ext}] $width
        set yt [dict get $channel $net]
        set track_layer [dict get $layer_of $net]
        if {$layer eq "metal7"} {
            via_array $xr $yt 6 7 [expr {$width - 0.2}] 10.0
        } elseif {$track_layer eq "metal6"} {
            via_array $xr $yt 3 6 [expr {$width - 0.2}] 3.0
        } elseif {$width > 0.3} {
            via_array $xr $yt 3 4 [expr {$width - 0.2}] 2.6
        } elseif {$net eq "vss"} {
            stack $xr $yt 3 6
        } else {
            stack $xr $yt 3 4
        }
        dict lappend reach $net $xr
    }

    # Bank top plates straight up to their ladder tracks on the banks' own TopMetal2 lines
    foreach {name net} {c1 n1 c2 n2 c3 out} {
        set block [dict get $blocks $name]
        lassign [dict get $banks [dict get {c1 cap_bank1 c2 cap_bank2 c3 cap_bank3} $name]] - x_start x_end bx y_top
        set cell [dict get {c1 cap_bank1 c2 cap_bank2 c3 cap_bank3} $name]
        lassign [cell_box $cell] bx1 by1 bx2 by2
        load ccl3_core
        set x0 [expr {[lindex $block 3] - ($bx2 - $bx1)}]
        set y_block [expr {[lindex $block 4] - ($by2 - $by1)}]
        set xb [expr {$name eq "c3" ? $x0 + $bx2 - $bx : $x0 + $bx - $bx1}]
        set yb [expr {$y_block + $y_top - $by1}]
        set yt [dict get $channel $net]
        # C2's top plate jogs to the bank's axis, so that n2 rises on the axis of symmetry
        if {$name eq "c2"} {
            hline metal7 $yb [expr {min($xb, $x_axis) - 2.0}] [expr {max($xb, $x_axis) + 2.0}] 4.0
            set xb $x_axis
        }
        vline metal7 $xb [expr {$yb - 2.0}] [expr {$yt + 2.1}] 4.4
        via_array $xb $yt 6 7 4.2 4.2
        dict lappend reach $net $xb
        dict set plates $name [list $xb $yb]
    }

    # Resistor block ends straight down to their tracks
    foreach net {n1 x1 x2 x3 x4 out} {
        lassign [dict get $res $net] xp yp
        set yt [dict get $channel $net]
        vline metal3 $xp [expr {$yt - 1.6}] $yp 2.4
        if {[dict get $layer_of $net] eq "metal6"} {
            via_array $xp $yt 3 6 2.2 3.0
        } else {
            via_array $xp $yt 3 4 2.2 2.6
        }
        dict lappend reach $net $xp
    }

    # CHANNEL TRACKS AND PINS
    # A track is wide between its outermost risers. n1 and out run on to the nearer edge at full width;
    # the X nodes and n2 leave through the gaps to the top edge for the test mux.
    dict for {net yt} $channel {
        set xs [dict get $reach $net]
        set lo [tcl::mathfunc::min {*}$xs]
        set hi [tcl::mathfunc::max {*}$xs]
        set layer [dict get $layer_of $net]
        set width [dict get $wide_of $net]
        if {$net in {vdda vss}} {
            hline $layer $yt [expr {$lo - 3.0}] [expr {$hi + 3.0}] $width
            continue
        }
        hline $layer $yt [expr {$lo - $width / 2.0}] [expr {$hi + $width / 2.0}] $width
        switch $net {
            out {
                hline $layer $yt $hi [expr {$x_high + 1.0}] $width
                pin out $layer [expr {$x_high + 0.5}] $yt
            }
            n1 {
                hline $layer $yt -1.0 $lo $width
                pin n1 $layer -0.5 $yt
            }
            trim0 - trim1 - trim2 - vbp - vcp - vbn - vcn {
                hline $layer $yt -1.0 $lo $width
                pin $net $layer -0.5 $yt
            }
        }
    }

    # SUPPLIES, INP AND VCM
    # vdda and vss enter at the core's top edge on TopMetal2 straps over the resistor block, beside the
    # inp and vcm pads there.
    lassign [cell_box ccl3_core] - - - y_core_top
    load ccl3_core
    foreach {net dx} {vdda -13.5 vss 13.5} {
        set xs [expr {$x_axis + $dx}]
        set yt [dict get $channel $net]
        vline metal7 $xs [expr {$yt - 5.0}] [expr {$y_core_top + 1.0}] 10.0
        via_array $xs $yt 6 7 9.6 10.0
        pin $net metal7 $xs [expr {$y_core_top + 0.5}]
    }
    # Test taps: the least Metal3 from the top of each riser to the top edge, so that the off test gates
    # and their wire load the X nodes and n2 as little as they can
    foreach {net xr} [list x1 [expr {$L + 15.0}] n2 [expr {$L + 19.5}] x4 [expr {$L + 24.0}] \
            x2 [expr {$R - 15.0}] x3 [expr {$R - 24.0}]] {
        set y_start [dict get $channel $net]
        foreach {riser_net x_riser width ports} $risers {
            if {$riser_net ne $net || abs($x_riser - $xr) > 0.01} { continue }
            foreach {name inner} $ports {
                set y_start [expr {max($y_start, [dict get [lindex [dict get $blocks $name] 0] $inner])}]
            }
        }
        vline metal3 $xr $y_start [expr {$y_core_top + 1.0}] 0.3
        pin $net metal3 $xr [expr {$y_core_top + 0.5}]
    }

    # The resistor block's vss track meets the vss strap where the strap passes over it
    lassign [dict get $res vss] - y_res_vss
    via_array [expr {$x_axis + 13.5}] $y_res_vss 4 7 0.8 0.8
    foreach net {inp vcm} {
        lassign [dict get $res $net] xp yp
        vline metal7 $xp $yp [expr {$y_core_top + 1.0}] [expr {$net eq "vcm" ? 5.8 : 4.2}]
        pin $net metal7 $xp [expr {$y_core_top + 0.5}]
    }
    # WIRE PATHS
    # Read by layout/wires.tcl. Currents: X and Z peaks of the plan (275 uA), each conveyor's supply
    # current at the fast corner (ccii rows of the CI run of commit 0261f23, rounded up).
    set lines {}
    lassign [dict get $res vcm] xv yv
    set y_pin [expr {$y_core_top + 0.5}]
    foreach name {sb4 sa1 sa2 sb3 rl} {
        lassign [core_point rres {*}[dict get $res_points $name bottom]] xe ye
        lappend lines "path vcm_$name arm 275e-6 topmetal2 $xv $y_pin metal3 $xe $ye"
    }
    lassign [dict get $res inp] xi yi
    lassign [core_point rres {*}[dict get $res_points rs bottom]] xe ye
    lappend lines "path inp_rs series 300e-6 topmetal2 $xi $y_pin metal3 $xe $ye"
    # A conveyor's X and Z paths end at its port pins
    foreach {resistor block} {ra1 u1 ra2 u2 rb3 u3 rb4 u4} {
        lassign [core_point rres {*}[dict get $res_points $resistor top]] xs ys
        lassign [port_point $blocks $block x] xe ye
        lappend lines "path ${resistor}_x series 275e-6 metal3 $xs $ys metal4 $xe $ye"
    }
    foreach {rppd rsil} {ra1 sa1 ra2 sa2 rb3 sb3 rb4 sb4} {
        lassign [core_point rres {*}[dict get $res_points $rppd bottom]] xs ys
        lassign [core_point rres {*}[dict get $res_points $rsil top]] xe ye
        lappend lines "path ${rppd}_link series 275e-6 metal3 $xs $ys metal3 $xe $ye"
    }
    lassign [core_point rres {*}[dict get $res_points rs top]] xs ys
    lassign [port_point $blocks u4 z] xz yz
    lappend lines "path n1_rs_c1 series 300e-6 metal3 $xs $ys topmetal2 [dict get $plates c1]"
    lappend lines "path n1_u4_c1 series 275e-6 metal4 $xz $yz topmetal2 [dict get $plates c1]"
    foreach block {u1 u2} {
        lassign [port_point $blocks $block z] xz yz
        lappend lines "path n2_${block}_c2 series 275e-6 metal4 $xz $yz topmetal2 [dict get $plates c2]"
    }
    lassign [core_point rres {*}[dict get $res_points rl top]] xs ys
    lassign [port_point $blocks u3 z] xz yz
    lappend lines "path out_rl_c3 series 300e-6 metal3 $xs $ys topmetal2 [dict get $plates c3]"
    lappend lines "path out_u3_c3 series 275e-6 metal4 $xz $yz topmetal2 [dict get $plates c3]"
    foreach net {vdda vss} {
        set xp [expr {$x_axis + ($net eq "vdda" ? -13.5 : 13.5)}]
        foreach {block current} {u1 1.0e-3 u2 1.3e-3 u3 1.0e-3 u4 1.3e-3} {
            lassign [dict get $blocks $block] ports left right
            set xe [expr {$block in {u1 u4} ? $right - 0.3 : $left + 0.3}]
            lappend lines "path ${net}_$block rail $current topmetal2 $xp $y_pin metal4 $xe [dict get $ports $net]"
        }
    }
    # Lengths and symmetry are taken over the wiring between the blocks: the channel and the block edges
    set window [list -2.0 [expr {$y_lower_top - 1.0}] [expr {$x_high + 2.0}] [expr {$y_upper + 1.0}]]
    lappend lines "length n1 topmetal1 [expr {[lindex [dict get $plates c1] 0] + 5.0}] [dict get $channel n1] $window"
    lappend lines "length out topmetal1 [expr {[lindex [dict get $plates c3] 0] - 5.0}] [dict get $channel out] $window"
    set window [list [expr {$x_left_edge - 1.0}] [expr {$y_lower_top - 1.0}] [expr {$x_right_column + 1.0}] [expr {$y_upper + 1.0}]]
    lappend lines "mirror n2 $x_axis topmetal1 $x_axis [dict get $channel n2] $window"
    set file [open $out_dir/ccl3_core.paths w]
    puts $file "# Wire paths of ccl3_core, written by layout/ccl3_core.tcl"
    foreach line $lines {
        puts $file [join [lmap word $line {expr {[string is double -strict $word] && [string first . $word] >= 0 ? [format %.3f $word] : $word}}]]
    }
    close $file
    return [list $x_axis $channel $res]
}

draw_core
write_part ccl3_core
quit -noprompt
