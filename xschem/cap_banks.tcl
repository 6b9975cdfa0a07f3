#!/usr/bin/env tclsh
# Types out xschem/cap_bank1.sch, cap_bank2.sch and cap_bank3.sch (tclsh xschem/cap_banks.tcl).

set here [file dirname [file normalize [info script]]]

# BANKS
# name, fixed cap side in um, notes of the fixed part, notes of the switched units, and one
# {cells switch_width_um fingers} per trim bit
set unit_note {12.47 um cells of 235.2 fF: on minus off is one 227.5 fF unit (0.0857 Cn), since an off cell keeps 7.4 fF through the switch drain}
set switch_note {16 um of switch per cell: 88 ohm, 0.45 deg at 60 MHz, 8 fF drain}
set banks [list \
    [list cap_bank1 31.085 \
        {31.085 um square, 1.455 pF: 0.7 Cn less 0.309 pF at n1 (Cy of u1, Cz of u4, one off gate, wire) and seven off residuals, less 1.5 % of the node at code 4 to centre the corners on their codes} \
        [list $unit_note $switch_note] {{1 16 2} {2 32 4} {4 64 8}}] \
    [list cap_bank2 45.45 \
        {45.45 um square, 3.106 pF: 0.7 Cn less 0.423 pF at n2 (Cz of u1 and u2, Cy of u3 and u4, two off gates, wire) and fourteen off residuals, less 1.5 % of the node at code 4 to centre the corners on their codes} \
        [list {two 12.47 um cells of 235.2 fF per 455 fF unit, the same cell as in the C1 and C3 banks} $switch_note] \
        {{2 32 4} {4 64 8} {8 128 16}}] \
    [list cap_bank3 17.43 \
        {17.43 um square, 0.459 pF: 0.7 Cn less the 1 pF next stage, 0.305 pF at out (Cy of u2, Cz of u3, one off gate, wire) and seven off residuals, less 1.5 % of the node at code 4 to centre the corners on their codes} \
        [list $unit_note $switch_note] {{1 16 2} {2 32 4} {4 64 8}}] \
]

# DRAWING GRID
# Cell tops hang from the top rail, switches sit on the vss rail, and each bit's cells share
# one bottom bus into their switch drain
set rail_top -80
set bus_y 60
set switch_y 150
set rail_vss 240
set pitch 100

proc cap {name x side} {
    set side_m [format %se-6 $side]
    return "C {sg13g2_pr/cap_cmim.sym} $x 0 0 0 {name=$name\nmodel=cap_cmim\nw=$side_m\nl=$side_m\nm=1\nspiceprefix=X}"
}

proc switch {name x width fingers} {
    return "C {sg13g2_pr/sg13_hv_nmos.sym} [expr {$x - 20}] $::switch_y 0 0 {name=$name\nl=0.45u\nw=${width}u\nng=$fingers\nm=1\nmodel=sg13_hv_nmos\nspiceprefix=X}"
}

proc wire {x1 y1 x2 y2} {
    return "N $x1 $y1 $x2 $y2 {}"
}

# Rails are cut at every tap, so each tap meets a wire end
proc rail {y taps} {
    set taps [lsort -integer -unique $taps]
    set lines {}
    for {set i 1} {$i < [llength $taps]} {incr i} {
        lappend lines [wire [lindex $taps [expr {$i - 1}]] $y [lindex $taps $i] $y]
    }
    return $lines
}

foreach bank $banks {
    lassign $bank name fixed_side fixed_note unit_notes bits
    set lines [list "v {xschem version=3.4.8RC file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]

    # NOTES
    lappend lines "T {Typed out by xschem/cap_banks.tcl} -200 -280 0 0 0.2 0.2 {}"
    lappend lines "T {FIXED PART} -60 -220 0 0 0.3 0.3 {}"
    lappend lines "T {$fixed_note} -60 -190 0 0 0.2 0.2 {}"
    lappend lines "T {SWITCHED UNITS} 200 -220 0 0 0.3 0.3 {}"
    lappend lines "T {[lindex $unit_notes 0]} 200 -190 0 0 0.2 0.2 {}"
    lappend lines "T {[lindex $unit_notes 1]} 200 -160 0 0 0.2 0.2 {}"

    # BIT POSITIONS
    set first_x {}
    set x 200
    foreach bit $bits {
        lappend first_x $x
        set x [expr {$x + [lindex $bit 0] * $pitch + 200}]
    }

    # PORTS
    # Pins come first, in the subcircuit's port order
    lappend lines "C {iopin.sym} -200 $rail_top 0 1 {name=p1 lab=top}"
    foreach bit_x $first_x index {0 1 2} {
        lappend lines "C {ipin.sym} [expr {$bit_x - 100}] $switch_y 0 0 {name=p[expr {$index + 2}] lab=trim$index}"
    }
    lappend lines "C {iopin.sym} -200 $rail_vss 0 1 {name=p5 lab=vss}"

    # FIXED PART
    set top_taps [list -200 0]
    set vss_taps [list -200 0]
    lappend lines [cap C0 0 $fixed_side]
    lappend lines [wire 0 $rail_top 0 -30]
    lappend lines [wire 0 30 0 $rail_vss]

    # SWITCHED UNITS
    set cell 1
    foreach bit $bits bit_x $first_x index {0 1 2} {
        lassign $bit cells width fingers
        set bus_taps {}
        for {set k 0} {$k < $cells} {incr k} {
            set cx [expr {$bit_x + $k * $pitch}]
            lappend lines [cap C$cell $cx 12.47]
            lappend lines [wire $cx $rail_top $cx -30]
            lappend lines [wire $cx 30 $cx $bus_y]
            lappend top_taps $cx
            lappend bus_taps $cx
            incr cell
        }
        lappend lines {*}[rail $bus_y $bus_taps]
        lappend lines "C {lab_wire.sym} $bit_x $bus_y 0 0 {name=l$index sig_type=std_logic lab=bot$index}"
        lappend lines [switch M$index $bit_x $width $fingers]
        lappend lines [wire $bit_x $bus_y $bit_x [expr {$switch_y - 30}]]
        lappend lines [wire [expr {$bit_x - 100}] $switch_y [expr {$bit_x - 40}] $switch_y]
        lappend lines [wire $bit_x [expr {$switch_y + 30}] $bit_x $rail_vss]
        lappend lines [wire $bit_x $switch_y [expr {$bit_x + 40}] $switch_y]
        lappend lines [wire [expr {$bit_x + 40}] $switch_y [expr {$bit_x + 40}] $rail_vss]
        lappend vss_taps $bit_x [expr {$bit_x + 40}]
    }
    lappend lines {*}[rail $rail_top $top_taps]
    lappend lines {*}[rail $rail_vss $vss_taps]

    set channel [open [file join $here $name.sch] w]
    puts $channel [join $lines "\n"]
    close $channel
}
