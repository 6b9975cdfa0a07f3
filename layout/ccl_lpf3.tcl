set out_dir build/layout
file mkdir $out_dir
source [file join [file dirname [info script]] geometry.tcl]
source [file join [file dirname [info script]] toplib.tcl]

# BLOCKS FROM THEIR GDS
# Read-only cells are written back exactly as read, so the blocks keep EXTBlock and every kit layer.
set sources {
    ccl3_core build/layout/ccl3_core.gds
    bias_gen  build/layout/bias_gen.gds
    test_mux  build/layout/test_mux.gds
    tm_seq    build/flow/results/ihp-sg13g2/tm_seq/base/6_final.gds
}

gds readonly true
gds rescale false
foreach {cell path} $sources {
    if {![file exists $path]} { error "ccl_lpf3: $path is missing" }
    gds read $path
    if {[lsearch -exact [cellname list allcells] $cell] < 0} { error "ccl_lpf3: $path holds no cell $cell" }
}

proc cell_box {cell} {
    load $cell
    select top cell
    set bbox [box values]
    select clear
    return $bbox
}

# Label centre of a block's port, in the block's own units; a net labelled on
# several metals (a ring's bars) is taken on the layer named
proc label_at {cell name {layer ""}} {
    load $cell
    for {set k 0} {$k < 8} {incr k} {
        box values 0 0 0 0
        findlabel $name $k
        lassign [box values] x1 y1 x2 y2
        if {$x1 == 0 && $y1 == 0 && $x2 == 0 && $y2 == 0} { break }
        select area label
        set found [lindex [what -list] 1]
        select clear
        if {$layer eq "" || [lsearch -index 1 $found $layer] >= 0} {
            return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    error "ccl_lpf3: $cell has no label $name[expr {$layer eq {} ? {} : " on $layer"}]"
}

# Layers painted in a block's own top cell under one of its labels
proc layers_at {cell name} {
    lassign [label_at $cell $name] x y
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    select area
    set layers [lindex [what -list] 0]
    select clear
    return $layers
}

# Places a block with the lower left corner of its bounding box at (x, y)
proc place_block {cell name x y {orient ""}} {
    global blocks top_orientations
    if {![dict exists $top_orientations $orient]} { error "ccl_lpf3: no orientation '$orient'" }
    set bbox [cell_box $cell]
    load ccl_lpf3
    box values [um $x] [um $y] [um $x] [um $y]
    if {$orient eq ""} { getcell $cell } else { getcell $cell $orient }
    identify $name
    # getcell puts a cell with a boundary layer (tm_seq's) by its origin, so it is moved onto (x, y)
    lassign [box values] px1 py1 px2 py2
    if {abs($px1 - $x) > 0.001 || abs($py1 - $y) > 0.001} {
        select cell $name
        move e [um [expr {$x - $px1}]]
        move n [um [expr {$y - $py1}]]
        select clear
    }
    dict set blocks $name [list $cell $orient $bbox $x $y [expr {$px2 - $px1 + $x}] [expr {$py2 - $py1 + $y}]]
}

# A block's port in top-cell units, from its label
proc pin_of {name net {layer ""}} {
    global blocks
    lassign [dict get $blocks $name] cell orient bbox x y
    lassign [label_at $cell $net $layer] lx ly
    load ccl_lpf3
    return [top_point $orient $bbox $x $y $lx $ly]
}

proc block_box {name} {
    global blocks
    return [lrange [dict get $blocks $name] 3 6]
}

# Metal pads from level lo to hi over one rectangle, with every cut between
# them painted as one area, which Magic writes as an array of vias
proc cut_area {lo hi x1 y1 x2 y2} {
    set inset {1 0.05 2 0.05 3 0.05 4 0.05 5 0.75 6 0.25}
    set cuts {1 via1 2 via2 3 via3 4 via4 5 via5 6 via6}
    for {set m $lo} {$m <= $hi} {incr m} {
        rect metal$m $x1 $y1 $x2 $y2
    }
    for {set m $lo} {$m < $hi} {incr m} {
        set d [dict get $inset $m]
        rect [dict get $cuts $m] [expr {min($x1, $x2) + $d}] [expr {min($y1, $y2) + $d}] \
            [expr {max($x1, $x2) - $d}] [expr {max($y1, $y2) - $d}]
    }
}

# WIRE RECORDS
# Paths run from the IP pin to the block pin; lengths take the net's shapes whose centres lie in a window
set records {}
set layer_names {1 metal1 2 metal2 3 metal3 4 metal4 5 metal5 6 topmetal1 7 topmetal2}
proc record {name group current m1 x1 y1 m2 x2 y2} {
    global records layer_names
    lappend records [format "path %s %s %.4g %s %.3f %.3f %s %.3f %.3f" $name $group $current \
        [dict get $layer_names $m1] $x1 $y1 [dict get $layer_names $m2] $x2 $y2]
}
proc length_record {name m x y window} {
    global records layer_names
    lappend records [format "length %s %s %.3f %.3f %s" $name [dict get $layer_names $m] $x $y \
        [join [lmap value $window {format %.3f $value}]]]
}

# FLOORPLAN
# bias_gen stands beside the core's left edge, turned so that its pins face down towards the core's bias
# pins. test_mux sits over the core's top edge, with its ports just right of the left test taps, and
# tm_seq to the left of it with its sel pins facing the mux. tm_seq is mirrored top to bottom so that its
# supply bars with their labels face the rails above the row.
cellname create ccl_lpf3
set width 1166.0
set height 521.0
set blocks {}
place_block ccl3_core core 51.0 0.0
place_block bias_gen bias 2.6 179.0 90v
place_block test_mux mux 523.5 391.0
place_block tm_seq seq 384.0 401.0 v
load ccl_lpf3

lassign [block_box core] core_left core_bottom core_right core_top
lassign [block_box mux] mux_left mux_bottom mux_right mux_top
lassign [block_box seq] seq_left seq_bottom seq_right seq_top
lassign [block_box bias] bias_left bias_bottom bias_right bias_top
if {$core_right > $width - 4.0 || $mux_top > $seq_top || $bias_top > $seq_top || $seq_top > $height - 25.0} {
    error "ccl_lpf3: a block has grown out of its place; the floorplan must be typed again"
}

# IP PINS
# Pins are labelled at the edge in the order of the subcircuit, each on the metal of its strap.
set edge_pins {}
proc edge_pin {net layer x y} {
    global edge_pins
    dict set edge_pins $net [list $layer $x $y]
}

# RAILS ABOVE THE ROW
# TopMetal1 bands between the test row and the top edge feed bias_gen, test_mux and tm_seq. They pass
# under the core's TopMetal2 straps and join them only where the nets agree.
# net: band height, width
set bands {vss {497.0 8.0} vdda {507.0 8.0} vddd {516.0 4.0}}
proc band_y {net} { global bands; return [lindex [dict get $bands $net] 0] }
proc band_half {net} { global bands; return [expr {[lindex [dict get $bands $net] 1] / 2.0}] }

# STRAPS AT THE CORE'S TOP EDGE
# inp, vcm and the core's rails rise straight to the top edge over test_mux, which draws no TopMetal2, each
# as wide as the core's own strap. The core must carry TopMetal2 under each pin, which is checked.
set top_straps {inp 4.2 vdda 10.0 vcm 5.8 vss 10.0}
set strap_current {inp 3e-4 vcm 1.4e-3 vdda 6e-3 vss 6e-3}
set strap_group {inp series vcm arm vdda rail vss rail}
foreach {net strap} $top_straps {
    if {"metal7" ni [layers_at ccl3_core $net]} { error "ccl_lpf3: the core has no TopMetal2 under its $net pin" }
    lassign [pin_of core $net] px py
    if {abs($py - $core_top) > 1.0} { error "ccl_lpf3: the core's $net pin is off its top edge" }
    vline metal7 $px [expr {$py - 0.3}] $height $strap
    edge_pin $net metal7 $px [expr {$height - 0.15}]
    set name [expr {$net in {vdda vss} ? "${net}_core" : $net}]
    record $name [dict get $strap_group $net] [dict get $strap_current $net] 7 $px [expr {$height - 0.15}] 7 $px $py
    dict set strap_x $net $px
    dict set strap_half $net [expr {$strap / 2.0}]
}

# Bands from their left ends to the core's straps, with a cut array where each meets its own strap
set band_left {vss 5.6 vdda 13.6}
foreach net {vss vdda} {
    set yb [band_y $net]
    set hb [band_half $net]
    set xs [dict get $strap_x $net]
    set hs [dict get $strap_half $net]
    hline metal6 $yb [dict get $band_left $net] [expr {$xs + $hs}] [expr {2 * $hb}]
    cut_area 6 7 [expr {$xs - $hs}] [expr {$yb - $hb}] [expr {$xs + $hs}] [expr {$yb + $hb}]
}

# BIAS_GEN
# Its bias pins drop on Metal4 and turn right into the core's bias pins. They nest without crossing
# because the pin nearest the core serves the highest core pin.
foreach net {vbp vcp vbn vcn} {
    lassign [pin_of bias $net] bx by
    lassign [pin_of core $net] cx cy
    if {$cy > $by - 2.0 || $bx > $core_left} { error "ccl_lpf3: bias_gen's $net pin no longer faces the core's" }
    vline metal4 $bx [expr {$cy - 0.2}] [expr {$by + 0.2}] 0.4
    hline metal4 $cy [expr {$bx - 0.2}] [expr {$cx + 0.2}] 0.4
}

# Trim pins run straight out to the IP's left edge below bias_gen
foreach net {trim0 trim1 trim2} {
    lassign [pin_of core $net] cx cy
    hline metal4 $cy 0.0 [expr {$cx + 0.2}] 0.4
    edge_pin $net metal4 0.15 $cy
}

# ibias drops to its own height and runs to the left edge. The supplies drop past it to a cut stack at
# the foot of a TopMetal2 riser, which climbs over bias_gen to its band. Their drops are only 1 um wide
# because the pins stand 2 um apart.
# net: turn height, x of the end, drop width, turn width, riser width
set bias_supplies {ibias {175.0 0.0 0.4 0.4 0} vdda {170.0 16.0 1.0 2.0 4.8} vss {165.0 8.0 1.0 2.0 4.8}}
foreach {net turn} $bias_supplies {
    lassign $turn yt xe drop run riser
    lassign [pin_of bias $net] bx by
    vline metal4 $bx [expr {$yt - $run / 2.0}] [expr {$by + 0.2}] $drop
    hline metal4 $yt $xe [expr {$bx + $drop / 2.0}] $run
    if {$net eq "ibias"} {
        edge_pin ibias metal4 0.15 $yt
        continue
    }
    set h [expr {$riser / 2.0}]
    cut_area 4 7 [expr {$xe - $h}] [expr {$yt - $h}] [expr {$xe + $h}] [expr {$yt + $h}]
    set yb [band_y $net]
    vline metal7 $xe [expr {$yt - $h}] [expr {$yb + [band_half $net]}] $riser
    cut_area 6 7 [expr {$xe - $h}] [expr {$yb - [band_half $net]}] [expr {$xe + $h}] [expr {$yb + [band_half $net]}]
    record ${net}_bias rail 4e-4 7 [dict get $strap_x $net] [expr {$height - 0.15}] 4 $bx $by
}

# LADDER NODES TO TEST_MUX
# Lanes run on Metal4 and risers on Metal3 left of test_mux reach its tracks. Every strap on an X node or
# n2 keeps the least width. x3 and x2 share the gap between the core's top edge and the test row, as far
# apart as it allows, and out runs above test_mux rather than beside them, to keep their coupling small.
# lanes: net and height; risers: net and x
set lanes {x3 383.0 n1 386.0 x2 389.0 out 481.0}
set risers {x3 515.5 x2 517.5 n1 519.5 out 521.5}
if {[dict get $lanes x3] < $core_top + 1.5 || [dict get $lanes x2] > $mux_bottom - 1.5
        || [dict get $lanes out] < $mux_top + 3.0 || [dict get $risers out] > $mux_left - 1.5} {
    error "ccl_lpf3: the lanes no longer fit around test_mux"
}

proc lane_to_mux {net from_x mux_port} {
    global lanes risers
    set yl [dict get $lanes $net]
    set xr [dict get $risers $net]
    lassign [pin_of mux $mux_port] mx my
    stack $from_x $yl 3 4
    hline metal4 $yl [expr {min($from_x, $xr) - 0.2}] [expr {max($from_x, $xr) + 0.2}] 0.4
    stack $xr $yl 3 4
    vline metal3 $xr [expr {min($yl, $my) - 0.2}] [expr {max($yl, $my) + 0.2}] 0.3
    stack $xr $my 3 4
    hline metal4 $my [expr {$xr - 0.2}] [expr {$mx + 0.2}] 0.4
}

# x1, x4 and n2 rise straight from their taps to their tracks, n2 to both y3 and y4
foreach {net ports} {x1 x1 x4 x4 n2 {y3 y4}} {
    lassign [pin_of core $net] tx ty
    if {abs($ty - $core_top) > 1.0 || $tx > $mux_left - 2.0} { error "ccl_lpf3: the core's $net tap has moved" }
    lassign [pin_of mux [lindex $ports end]] - y_end
    vline metal3 $tx [expr {$ty - 0.3}] [expr {$y_end + 0.2}] 0.3
    foreach port $ports {
        lassign [pin_of mux $port] mx my
        stack $tx $my 3 4
        hline metal4 $my [expr {$tx - 0.2}] [expr {$mx + 0.2}] 0.4
    }
}

# x3 and x2 leave the right gap under test_mux on their lanes
foreach net {x3 x2} {
    lassign [pin_of core $net] tx ty
    if {abs($ty - $core_top) > 1.0} { error "ccl_lpf3: the core's $net tap has moved" }
    vline metal3 $tx [expr {$ty - 0.3}] [expr {[dict get $lanes $net] + 0.2}] 0.3
    lane_to_mux $net $tx $net
}

# n1, which test_mux takes as y1, leaves the core's left edge on TopMetal1 and climbs the gap beside
# bias_gen to its lane
set x_n1 48.0
lassign [pin_of core n1] cx cy
if {$x_n1 < $bias_right + 2.0 || abs($cx - $core_left) > 1.0} { error "ccl_lpf3: the core's n1 pin has moved" }
hline metal6 $cy [expr {$x_n1 - 1.2}] [expr {$cx + 0.5}] 4.0
stack $x_n1 $cy 3 6
vline metal3 $x_n1 [expr {$cy - 0.2}] [expr {[dict get $lanes n1] + 0.2}] 0.3
lane_to_mux n1 $x_n1 y1

# out, which test_mux takes as y2, runs on TopMetal1 to the IP's right edge and climbs beside the core
# to its lane above test_mux
set x_out 1163.0
lassign [pin_of core out] cx cy
if {abs($cx - $core_right) > 1.0} { error "ccl_lpf3: the core's out pin has moved" }
hline metal6 $cy [expr {$cx - 0.5}] $width 4.0
edge_pin out metal6 [expr {$width - 0.15}] $cy
record out series 3e-4 6 [expr {$width - 0.15}] $cy 6 $cx $cy
stack $x_out $cy 3 6
vline metal3 $x_out [expr {$cy - 0.2}] [expr {[dict get $lanes out] + 0.2}] 0.3
lane_to_mux out $x_out y2

# Lengths of the X and n2 straps: the part left of test_mux, and the lanes under it
set window_side [list [expr {[lindex [pin_of core x1] 0] - 2.0}] $core_top $mux_left [expr {$mux_bottom + 32.0}]]
set window_under [list $mux_left $core_top [expr {[lindex [pin_of core x2] 0] + 2.0}] $mux_bottom]
foreach net {x2 x3} {
    lassign [pin_of core $net] tx ty
    length_record ${net}_under 3 $tx [expr {$core_top + 0.5}] $window_under
}
foreach net {x1 x2 x3 x4 n2} {
    lassign [pin_of mux [dict get {x1 x1 x2 x2 x3 x3 x4 x4 n2 y3} $net]] mx my
    length_record $net 4 [expr {$mux_left - 0.3}] $my $window_side
}

# TEST PINS AND TEST_MUX RAILS
# test_x and test_y climb to the top edge on Metal5; test_mux's rails climb on Metal5 to their bands.
# net: x of the Metal5 climb, its width
set climbs {test_x {500.0 0.4} test_y {498.0 0.4} vss {496.0 1.0} vdda {494.0 1.0} vddd {492.0 1.0}}
dict for {net climb} $climbs {
    lassign $climb xc wide
    set h [expr {$wide / 2.0}]
    lassign [pin_of mux $net] mx my
    hline metal4 $my [expr {$xc - $h}] [expr {$mx + 0.2}] $wide
    if {$net in {test_x test_y}} {
        stack $xc $my 4 5
        vline metal5 $xc [expr {$my - $h}] $height $wide
        edge_pin $net metal5 $xc [expr {$height - 0.15}]
    } else {
        cut_area 4 5 [expr {$xc - $h}] [expr {$my - $h}] [expr {$xc + $h}] [expr {$my + $h}]
        vline metal5 $xc [expr {$my - $h}] [expr {[band_y $net] + $h}] $wide
        stack $xc [band_y $net] 5 6
        set ip_x [expr {$net eq "vddd" ? [lindex [pin_of seq VDD metal7] 0] : [dict get $strap_x $net]}]
        record ${net}_mux rail 1e-4 7 $ip_x [expr {$height - 0.15}] 4 $mx $my
    }
}

# TEST-MODE LOGIC
# The sel lines leave tm_seq on Metal3, drop on Metal5 beside test_mux and enter its pins on Metal4.
# net: x of the Metal5 drop
set sel_drops {sel0 490.0 sel1 488.0 sel2 486.0 sel3 484.0}
dict for {net xd} $sel_drops {
    lassign [pin_of seq "sel\[[string index $net end]\]"] sx sy
    lassign [pin_of mux $net] mx my
    if {$sy < $my + 1.2 || $xd < $seq_right + 2.0} { error "ccl_lpf3: tm_seq's $net pin no longer clears test_mux's" }
    hline metal3 $sy [expr {$sx - 0.2}] [expr {$xd + 0.2}] 0.3
    stack $xd $sy 3 5
    vline metal5 $xd [expr {$my - 0.2}] [expr {$sy + 0.2}] 0.4
    stack $xd $my 4 5
    hline metal4 $my [expr {$xd - 0.2}] [expr {$mx + 0.2}] 0.4
}

# tm_step leaves the right edge and rst_n and tm_en the left edge, each to its own Metal4 climb
# net: x of the climb
set logic_climbs {tm_step 482.0 rst_n 380.0 tm_en 378.0}
dict for {net xc} $logic_climbs {
    lassign [pin_of seq $net] sx sy
    hline metal3 $sy [expr {min($sx, $xc) - 0.2}] [expr {max($sx, $xc) + 0.2}] 0.3
    stack $xc $sy 3 4
    vline metal4 $xc [expr {$sy - 0.2}] $height 0.4
    edge_pin $net metal4 $xc [expr {$height - 0.15}]
}

# tm_seq's ring, tapped at its labels: VDD on the outer TopMetal2 bar from the vddd strap above it, VSS
# on the inner bar from a TopMetal1 return that passes under the outer bar up to the vss band
lassign [pin_of seq VDD metal7] vx vy
set yd [band_y vddd]
set hd [band_half vddd]
vline metal7 $vx [expr {$vy - 2.0}] $height 4.0
cut_area 6 7 [expr {$vx - 2.0}] [expr {$yd - $hd}] [expr {$vx + 2.0}] [expr {$yd + $hd}]
hline metal6 $yd [expr {$vx - 2.0}] [expr {[lindex [dict get $climbs vddd] 0] + 1.2}] [expr {2 * $hd}]
edge_pin vddd metal7 $vx [expr {$height - 0.15}]
record vddd_seq rail 1e-3 7 $vx [expr {$height - 0.15}] 7 $vx $vy

lassign [pin_of seq VSS metal7] qx qy
set x_return [expr {$qx + 12.0}]
cut_area 6 7 [expr {$x_return - 3.0}] [expr {$qy - 2.0}] [expr {$x_return + 3.0}] [expr {$qy + 2.0}]
vline metal6 $x_return [expr {$qy - 2.0}] [expr {[band_y vss] + [band_half vss]}] 6.0
record vss_seq rail 1e-3 7 [dict get $strap_x vss] [expr {$height - 0.15}] 7 $qx $qy

# PINS IN PORT ORDER
load ccl_lpf3
foreach net {inp out vcm ibias trim0 trim1 trim2 test_x test_y tm_en tm_step rst_n vdda vddd vss} {
    if {![dict exists $edge_pins $net]} { error "ccl_lpf3: no pin for $net" }
    lassign [dict get $edge_pins $net] layer x y
    pin $net $layer $x $y
}

# OUTPUT
set handle [open $out_dir/ccl_lpf3.paths w]
puts $handle "# Wire paths of ccl_lpf3, written by layout/ccl_lpf3.tcl"
foreach line $records { puts $handle $line }
close $handle
gds write $out_dir/ccl_lpf3.gds
quit -noprompt
