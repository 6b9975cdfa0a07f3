set out_dir build/layout
file mkdir $out_dir
source [file join [file dirname [info script]] geometry.tcl]

# BLOCKS FROM THEIR GDS
# Read-only cells are written back exactly as read, so the blocks keep EXTBlock and every kit layer.
set sources {
    ccl3_core build/layout/ccl3_core.gds
    bias_gen  build/layout/bias_gen.gds
    tm_seq    build/flow/results/ihp-sg13g2/tm_seq/base/6_final.gds
}
set mux_gds build/layout/test_mux.gds
set with_mux [file exists $mux_gds]
if {$with_mux} { lappend sources test_mux $mux_gds }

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

# Places a block with the lower left corner of its bounding box at (x, y),
# unturned or mirrored left to right (h)
proc place_block {cell name x y {orient ""}} {
    global blocks
    lassign [cell_box $cell] bx1 by1 bx2 by2
    load ccl_lpf3
    box values [um $x] [um $y] [um $x] [um $y]
    if {$orient eq ""} { getcell $cell } else { getcell $cell $orient }
    identify $name
    # getcell puts a cell with a boundary layer (tm_seq's) by its origin, so it is moved onto (x, y)
    lassign [box values] px1 py1
    if {abs($px1 - $x) > 0.001 || abs($py1 - $y) > 0.001} {
        select cell $name
        move e [um [expr {$x - $px1}]]
        move n [um [expr {$y - $py1}]]
        select clear
    }
    dict set blocks $name [list $cell $x $y $orient $bx1 $by1 $bx2 $by2]
}

# A block's port in top-cell units, from its label
proc pin_of {name net {layer ""}} {
    global blocks
    lassign [dict get $blocks $name] cell x y orient bx1 by1 bx2 by2
    lassign [label_at $cell $net $layer] lx ly
    load ccl_lpf3
    if {$orient eq "h"} {
        set px [expr {$x + $bx2 - $lx}]
    } else {
        set px [expr {$x + $lx - $bx1}]
    }
    return [list $px [expr {$y + $ly - $by1}]]
}

proc port_x {name net} { return [lindex [pin_of $name $net] 0] }
proc port_y {name net} { return [lindex [pin_of $name $net] 1] }

# Metal pads from level lo to hi over one rectangle, with every cut between
# them painted as one area, which Magic writes as an array of vias
proc via_array {lo hi x1 y1 x2 y2} {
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
# One line per path for the wire script: name, group, peak current, the IP pin's end, the block pin's end
set records {}
set layer_names {1 metal1 2 metal2 3 metal3 4 metal4 5 metal5 6 topmetal1 7 topmetal2}
proc record {name group current m1 x1 y1 m2 x2 y2} {
    global records layer_names
    lappend records [format "path %s %s %.4g %s %.3f %.3f %s %.3f %.3f" $name $group $current \
        [dict get $layer_names $m1] $x1 $y1 [dict get $layer_names $m2] $x2 $y2]
}

# FLOORPLAN
# The core sits above the small blocks. Its left side takes inp and vcm from the IP's left edge, and its
# right side faces a gap that carries the trim and bias lines, the test lines and both analog rails.
cellname create ccl_lpf3
set width 1200.0
set x_core 14.0
set y_core 130.0
set blocks {}
place_block ccl3_core core $x_core $y_core
lassign [dict get $blocks core] - - - - cx1 cy1 cx2 cy2
set core_right [expr {$x_core + $cx2 - $cx1}]
set height [expr {$y_core + $cy2 - $cy1 + 14.0}]

# bias_gen is mirrored so that its ports face the gap, and tm_seq keeps its rst_n and tm_en towards the left edge
lassign [cell_box bias_gen] bx1 by1 bx2 by2
place_block bias_gen bias [expr {$core_right - ($bx2 - $bx1)}] 20.0 h
place_block tm_seq seq 24.0 14.0
set mux_place {140.0 14.0}
if {$with_mux} { place_block test_mux mux {*}$mux_place }
load ccl_lpf3

# IP PINS
# Pins are labelled at the edge in the order of the subcircuit, each on the metal of its strap.
set edge_pins {}
proc edge_pin {net layer x y} {
    global edge_pins
    dict set edge_pins $net [list $layer $x $y]
}

# SIGNAL STRAPS, CORE LEFT SIDE
# inp and vcm leave the core's left edge straight to the IP's left edge. vcm returns five resistors,
# so its strap is 6 um of Metal4 and grows upwards from the pin's lower edge, clear of inp below. inp
# grows 1.2 um downwards, which leaves room for a line level with x4.
foreach net {inp vcm} {
    lassign [pin_of core $net] px py
    if {abs($px - $x_core - 0.2) > 1.0} { error "ccl_lpf3: the core's $net pin is off its left edge; its strap must be typed again" }
}
lassign [pin_of core vcm] px py
rect metal4 0 [expr {$py - 0.2}] [expr {$px + 0.15}] [expr {$py + 5.8}]
record vcm arm 1.4e-3 4 0.15 [expr {$py + 2.8}] 4 $px $py
edge_pin vcm metal4 0.15 [expr {$py + 2.8}]

lassign [pin_of core inp] px py
rect metal4 0 [expr {$py - 1.0}] [expr {$px + 0.15}] [expr {$py + 0.2}]
record inp series 3e-4 4 0.15 [expr {$py - 0.4}] 4 $px $py
edge_pin inp metal4 0.15 [expr {$py - 0.4}]

# SIGNAL STRAPS, RIGHT GAP
# Each net leaves its pin on Metal4 to its own Metal3 riser in the gap; x of every riser is typed here.
set risers {
    trim0 1158.0 trim1 1160.0 trim2 1162.0
    vbp 1164.0 vcp 1166.0 vbn 1168.0 vcn 1170.0 ibias 1172.0
    n2 1174.0 out 1176.0 x2 1178.0 x3 1180.0
}
proc riser_to {net from_name from_net y_end {width 0.4}} {
    global risers
    set xr [dict get $risers $net]
    lassign [pin_of $from_name $from_net] px py
    hline metal4 $py [expr {min($px, $xr) - 0.2}] [expr {max($px, $xr) + 0.2}] $width
    stack $xr $py 3 4
    global height
    vline metal3 $xr [expr {max(min($py, $y_end) - 0.2, 0.0)}] [expr {min(max($py, $y_end) + 0.2, $height)}] 0.3
    return [list $xr $py]
}

# Trim pins rise to the IP's top edge
foreach net {trim0 trim1 trim2} {
    lassign [riser_to $net core $net $height] xr
    edge_pin $net metal3 $xr [expr {$height - 0.15}]
}

# Bias lines run down to bias_gen, and its ibias rises to the top edge
foreach net {vbp vcp vbn vcn} {
    set yb [port_y bias $net]
    riser_to $net core $net $yb
    lassign [pin_of bias $net] bx by
    set xr [dict get $risers $net]
    hline metal4 $by [expr {$bx - 0.2}] [expr {$xr + 0.2}] 0.4
    stack $xr $by 3 4
}
lassign [riser_to ibias bias ibias $height] xr
edge_pin ibias metal3 $xr [expr {$height - 0.15}]

# out drops to the IP's bottom edge on a 1 um riser beside the test lines
lassign [riser_to out core out 0.0] xr
vline metal3 $xr 0.0 [port_y core out] 1.0
edge_pin out metal3 $xr 0.15

# ANALOG RAILS
# Each rail leaves the core's TopMetal1 strap at its pin and runs to the IP's right edge 8 um wide. A
# TopMetal2 riser in the gap carries it down to bias_gen and to the blocks below, through via arrays as
# wide as the riser. The risers stand 5 um apart for the wide-metal rule TM2.bR. The core's strap must carry
# TopMetal1 at the pin, which is checked rather than assumed.
set rail_width 8.0
set rail_riser {vdda {1181.0 1187.0} vss {1192.0 1198.0}}
set rail_current {vdda 6e-3 vss 6e-3}
foreach net {vdda vss} {
    if {"metal6" ni [layers_at ccl3_core $net]} { error "ccl_lpf3: the core has no TopMetal1 under its $net pin" }
    lassign [pin_of core $net] px py
    set h [expr {$rail_width / 2.0}]
    lassign [dict get $rail_riser $net] rx1 rx2
    set rx [expr {($rx1 + $rx2) / 2.0}]
    rect metal6 [expr {$px - 4.0}] [expr {$py - $h}] $width [expr {$py + $h}]
    edge_pin $net metal6 [expr {$width - 0.15}] $py
    record ${net}_core rail [dict get $rail_current $net] 6 [expr {$width - 0.15}] $py 6 $px $py
    via_array 6 7 $rx1 [expr {$py - $h}] $rx2 [expr {$py + $h}]
    dict set rail_top $net $py
}

# Rail risers, down to the lowest block that each one feeds
set riser_low {vdda 34.0 vss 1.0}
foreach net {vdda vss} {
    lassign [dict get $rail_riser $net] rx1 rx2
    vline metal7 [expr {($rx1 + $rx2) / 2.0}] [dict get $riser_low $net] \
        [expr {[dict get $rail_top $net] + $rail_width / 2.0}] [expr {$rx2 - $rx1}]
}

# bias_gen's rails
# Its pins sit 2 um apart on Metal4, so each tap leaves on Metal4 only as far as a via stack beside the
# pins and turns on Metal5, below them for vdda and above them for vss, to its own jog over to the riser.
# net: Metal4 tap end, stack x span, stack y span, jog metal and y
set bias_taps {
    vdda 1162.0 {1156.0 1162.0} {34.0 40.0} 7 37.0
    vss  1162.0 {1156.0 1162.0} {62.0 68.0} 6 65.0
}
foreach {net tap_end stack_x stack_y jog_metal jog_y} $bias_taps {
    lassign [pin_of bias $net] bx by
    lassign $stack_x sx1 sx2
    lassign $stack_y sy1 sy2
    lassign [dict get $rail_riser $net] rx1 rx2
    set rx [expr {($rx1 + $rx2) / 2.0}]
    set sx [expr {($sx1 + $sx2) / 2.0}]
    rect metal4 [expr {$bx - 0.15}] [expr {$by - 0.6}] $tap_end [expr {$by + 0.6}]
    via_array 4 5 $sx1 [expr {$by - 0.6}] $sx2 [expr {$by + 0.6}]
    rect metal5 $sx1 [expr {min($by - 0.6, $sy1)}] $sx2 [expr {max($by + 0.6, $sy2)}]
    via_array 5 $jog_metal $sx1 $sy1 $sx2 $sy2
    hline metal$jog_metal $jog_y $sx1 $rx2 [expr {$sy2 - $sy1}]
    if {$jog_metal == 6} { via_array 6 7 $rx1 $sy1 $rx2 $sy2 }

    record ${net}_bias rail 4e-4 6 [expr {$width - 0.15}] [dict get $rail_top $net] 4 $bx $by
}

# TEST-MODE LOGIC
# tm_seq's own ring is tapped at its labels: VDD on the outer TopMetal2 bar from the vddd pin below it,
# VSS on the inner bar from a TopMetal1 return that passes under the outer bar.
lassign [pin_of seq VDD metal7] sx sy
vline metal7 $sx 0.0 [expr {$sy + 2.0}] 4.0
edge_pin vddd metal7 $sx 0.15
record vddd_seq rail 1e-3 7 $sx 0.15 7 $sx $sy

lassign [pin_of seq VSS metal7] qx qy
set x_return [expr {$qx + 12.0}]
set y_return 6.0
set return_width 10.0
lassign [dict get $rail_riser vss] rx1 rx2
set vss_x [expr {($rx1 + $rx2) / 2.0}]
set h [expr {$return_width / 2.0}]
hline metal6 $y_return [expr {$x_return - 3.0}] $rx2 $return_width
via_array 6 7 $rx1 [expr {$y_return - $h}] $rx2 [expr {$y_return + $h}]
vline metal6 $x_return [expr {$y_return - $h}] [expr {$qy + 2.0}] 6.0
via_array 6 7 [expr {$x_return - 3.0}] [expr {$qy - 2.0}] [expr {$x_return + 3.0}] [expr {$qy + 2.0}]
record vss_seq rail 1e-3 6 [expr {$width - 0.15}] [dict get $rail_top vss] 7 $qx $qy

# rst_n and tm_en leave tm_seq's left edge and drop to the bottom edge; tm_step leaves its right edge
set logic_risers {rst_n 18.0 tm_en 20.0 tm_step 124.0}
foreach net {rst_n tm_en tm_step} {
    lassign [pin_of seq $net] lx ly
    set xr [dict get $logic_risers $net]
    hline metal3 $ly [expr {min($lx, $xr) - 0.2}] [expr {max($lx, $xr) + 0.2}] 0.3
    stack $xr $ly 3 4
    vline metal4 $xr 0.0 [expr {$ly + 0.2}] 0.4
    edge_pin $net metal4 $xr 0.15
}

# TEST MULTIPLEXER
# test_mux lands in the typed place below the core. Its straps follow once its ports are drawn, so until
# then it stands unconnected and the top's LVS fails on it.
if {$with_mux} {
    puts "ccl_lpf3: test_mux is placed without straps"
}

# PINS IN PORT ORDER
load ccl_lpf3
foreach net {inp out vcm ibias trim0 trim1 trim2 test_x test_y tm_en tm_step rst_n vdda vddd vss} {
    if {![dict exists $edge_pins $net]} {
        puts "ccl_lpf3: no pin for $net yet"
        continue
    }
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
