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
    set y_top [expr {$y_cap_top + 2.5}]
    vline metal7 $bx [expr {$y_low - 1.5}] [expr {$y_top + 1.5}] 3.0
    stack $bx $y_top 4 7
    hline metal4 $y_top [expr {$bx - 1.0}] $x_end 0.4
    dict set tracks top $y_top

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
    return [list $tracks $x_start $x_end]
}

# TERMINATION AND X RESISTORS
# Ra and Rb are an rppd with an rsil part towards vcm, whose +3100 ppm/K cancels the conveyors' drift.
# The rsil parts get a row of their own with dummies, so the matched pairs sit side by side.
proc draw_resistors {} {
    cellname create ccl3_res
    load ccl3_res
    # name r1 r2 device w l
    set resistors {
        dummy_left  vss vss rppd 4 15.16
        rs          inp n1  rppd 4 15.16
        ra1         x1  na1 rppd 4 13.89
        ra2         x2  na2 rppd 4 13.89
        rb3         x3  nb3 rppd 4 13.89
        rb4         x4  nb4 rppd 4 13.89
        rl          out vcm rppd 4 15.16
        dummy_right vss vss rppd 4 15.16
        dummy_sil_left  vss vss rsil 1 10.68
        sa1         na1 vcm rsil 1 10.68
        sa2         na2 vcm rsil 1 10.68
        sb3         nb3 vcm rsil 1 10.68
        sb4         nb4 vcm rsil 1 10.68
        dummy_sil_right vss vss rsil 1 10.68
    }
    set items {}
    foreach {name r1 r2 device w l} $resistors {
        lappend items [list res $name $w $l [list $r1 $r2 vss] $device]
    }
    set result [draw_row $items {inp n1 x1 x2 x3 x4 out vcm vss} {inp n1 x1 x2 x3 x4 out vcm vss na1 na2 nb3 nb4} 1.0 0]
    return $result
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
    # The ports are the top tracks, so that they sit at one height in both conveyor types
    set tracks {
        {{vss 2.0} o1 a so z1 sz n1 d2 vcn n2 cc}
        {vbp cs {vdda 2.0} px pz}
        {vbn vcp vcn z1 d2 cs a cc px pz o1 {vss 2.0} {vdda 2.0} y {z 1.6} {x 1.6}}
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
        {vcp vcn z1 d2 cs a s1 vcpl p2 pd p1 cc px o1 {vss 2.0} {vdda 2.0} y {z 1.6} {x 1.6}}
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
    dict set result cap_bank1 [draw_bank cap_bank1 $unit {32.95 32.95} $corners $small_switches {M0 M1 M2.1 M2.2} 4.25]
    dict set result cap_bank2 [draw_bank cap_bank2 $unit {46.905 46.905} $middle $large_switches {M0 M1.1 M1.2 M2.1 M2.2 M2.3 M2.4} 80.75]
    dict set result cap_bank3 [draw_bank cap_bank3 $unit {20.795 20.795} $corners $small_switches {M0 M1 M2.1 M2.2} 4.25]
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
    lassign $result tracks x_start x_end
    lassign [cell_box $cell] bx1 by1 bx2 by2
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

proc draw_core {} {
    global pitch_track
    set banks [draw_banks]
    set pos [draw_ccii_pos]
    set neg [draw_ccii_neg]
    set resistors [draw_resistors]
    cellname create ccl3_core

    # Floorplan
    # The banks, u4 and u3 sit below a channel across the core, and u1, the
    # resistor row and u2 sit above it upside down, so every block's ports face
    # the channel and the ladder nodes need only short risers. Risers share the
    # gaps beside the conveyor columns, and the conveyors face the middle, so
    # n2 and the x nodes stay between the two columns.
    set riser_gap 2.0
    set column_w [expr {max([lindex [cell_box ccii_pos] 2] - [lindex [cell_box ccii_pos] 0], \
        [lindex [cell_box ccii_neg] 2] - [lindex [cell_box ccii_neg] 0])}]
    set bank1_w [expr {[lindex [cell_box cap_bank1] 2] - [lindex [cell_box cap_bank1] 0]}]
    set bank2_w [expr {[lindex [cell_box cap_bank2] 2] - [lindex [cell_box cap_bank2] 0]}]
    set res_w [expr {[lindex [cell_box ccl3_res] 2] - [lindex [cell_box ccl3_res] 0]}]
    set middle_w [expr {max($bank2_w, $res_w)}]
    set outer_gap [expr {7 * $riser_gap + 4.0}]
    set left_gap [expr {29 * $riser_gap + 4.0}]
    set right_gap [expr {26 * $riser_gap + 4.0}]

    set x_c1 0.0
    set x_left_column [expr {$bank1_w + $outer_gap}]
    set x_middle [expr {$x_left_column + $column_w + $left_gap}]
    set x_right_column [expr {$x_middle + $middle_w + $right_gap}]
    set x_c3 [expr {$x_right_column + $column_w + $outer_gap}]
    set pos_w [expr {[lindex [cell_box ccii_pos] 2] - [lindex [cell_box ccii_pos] 0]}]
    set neg_w [expr {[lindex [cell_box ccii_neg] 2] - [lindex [cell_box ccii_neg] 0]}]

    set blocks {}
    dict set blocks c1 [place_block cap_bank1 c1 [dict get $banks cap_bank1] $x_c1 0]
    dict set blocks u4 [place_block ccii_neg u4 $neg [expr {$x_left_column + $column_w - $neg_w}] 0 h]
    dict set blocks c2 [place_block cap_bank2 c2 [dict get $banks cap_bank2] $x_middle 0]
    dict set blocks u3 [place_block ccii_pos u3 $pos $x_right_column 0]
    dict set blocks c3 [place_block cap_bank3 c3 [dict get $banks cap_bank3] $x_c3 0 h]
    load ccl3_core

    # Block pins to core nets
    set bank_nets {top trim0 trim1 trim2 vss}
    set conveyor_nets {y x z vdda vss vbp vcp vbn vcn}
    # block, its nets in port order, the side its risers take and the slot of the first one
    set links {
        c1 {n1 trim0 trim1 trim2 vss} right 1
        u1 {n1 x1 n2 vdda vss vbp vcp vbn vcn} right 1
        u4 {n2 x4 n1 vdda vss vbp vcp vbn vcn} right 10
        rres {inp n1 x1 x2 x3 x4 out vcm vss} left 1
        c2 {n2 trim0 trim1 trim2 vss} right 1
        u2 {out x2 n2 vdda vss vbp vcp vbn vcn} left 1
        u3 {n2 x3 out vdda vss vbp vcp vbn vcn} left 10
        c3 {out trim0 trim1 trim2 vss} left 1
    }

    # Channel tracks, ladder nodes nearest the lower blocks
    set y_high 0
    dict for {name block} $blocks {
        set y_high [expr {max($y_high, [lindex $block 4])}]
    }
    set core_nets {n1 n2 out x1 x2 x3 x4 inp vcm trim0 trim1 trim2 vbp vcp vbn vcn}
    set y_channel [expr {$y_high + 3.0}]
    set channel {}
    foreach net $core_nets {
        dict set channel $net $y_channel
        set y_channel [expr {$y_channel + $pitch_track}]
    }
    # Supplies take the last two tracks, each under a TopMetal1 strap
    set supplies {vdda vss}
    dict set channel vdda [expr {$y_channel + 4.0}]
    dict set channel vss [expr {$y_channel + 14.0}]

    # Upper blocks
    set y_upper [expr {$y_channel + 14.0 + 4.0 + 3.0}]
    dict set blocks rres [place_block ccl3_res rres $resistors $x_middle $y_upper v]
    dict set blocks u1 [place_block ccii_pos u1 $pos [expr {$x_left_column + $column_w - $pos_w}] $y_upper 180]
    dict set blocks u2 [place_block ccii_neg u2 $neg $x_right_column $y_upper v]
    load ccl3_core

    # Risers, in typed slots counted outward from each block edge
    set x_high 0
    dict for {name block} $blocks {
        set x_high [expr {max($x_high, [lindex $block 3])}]
    }

    set reach {}
    set supply_risers {}
    foreach {name nets side first} $links {
        lassign [dict get $blocks $name] ports left right
        set inner_nets [expr {[string match c* $name] ? $bank_nets : ([string match u* $name] ? $conveyor_nets : $nets)}]
        set n [expr {$first - 1}]
        foreach net $nets inner $inner_nets {
            set y_port [dict get $ports $inner]
            incr n
            set wide [expr {$net in $supplies}]
            set width [expr {$wide ? 1.2 : 0.4}]
            if {$side eq "left"} {
                set x_riser [expr {$left - 1.0 - $n * $riser_gap}]
                hline metal4 $y_port $x_riser $left $width
            } else {
                set x_riser [expr {$right + 1.0 + $n * $riser_gap}]
                hline metal4 $y_port $right $x_riser $width
            }
            set y_top [dict get $channel $net]
            if {[dict exists $reach $net]} {
                lassign [dict get $reach $net] lo hi
                dict set reach $net [list [expr {min($lo, $x_riser)}] [expr {max($hi, $x_riser)}]]
            } else {
                dict set reach $net [list $x_riser $x_riser]
            }
            stack $x_riser $y_port 3 4
            vline metal3 $x_riser [expr {min($y_port, $y_top) - 0.2}] [expr {max($y_port, $y_top) + 0.2}] [expr {$wide ? 1.2 : 0.3}]
            stack $x_riser $y_top 3 4
            if {$wide} {
                # Magic turns a wide cut into an array of vias
                foreach y_end [list $y_port $y_top] {
                    square metal4 $x_riser $y_end 1.2
                    square via3 $x_riser $y_end 0.8
                }
                stack $x_riser $y_top 4 6
                dict lappend supply_risers $net $x_riser
            }
        }
    }

    # Channel and core pins
    # Each track runs between its outermost risers and on to the nearer core edge, where its pin is.
    dict for {net yt} $channel {
        lassign [dict get $reach $net] lo hi
        if {$lo + $hi < $x_high} {
            hline metal4 $yt -1.0 [expr {$hi + 0.2}] 0.4
            pin $net metal4 -0.8 $yt
        } else {
            hline metal4 $yt [expr {$lo - 0.2}] [expr {$x_high + 1.0}] 0.4
            pin $net metal4 [expr {$x_high + 0.8}] $yt
        }
    }

    # Supply straps
    foreach net $supplies {
        set yt [dict get $channel $net]
        hline metal6 $yt -1.0 [expr {$x_high + 1.0}] 8.0
        hline metal4 $yt -1.0 [expr {$x_high + 1.0}] 0.4
        for {set x 1.0} {$x < $x_high} {set x [expr {$x + 20.0}]} {
            # A strap via next to a riser's own stack would break Metal5 spacing
            set near 0
            foreach xr [dict get $supply_risers $net] {
                if {abs($x - $xr) < 1.4} { set near 1 }
            }
            if {$near} { continue }
            stack $x $yt 4 6
        }
    }
}

draw_core
write_part ccl3_core
quit -noprompt
