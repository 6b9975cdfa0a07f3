set out_dir build/layout
file mkdir $out_dir
source [file join [file dirname [info script]] geometry.tcl]

# DEVICE TABLE
# name type w l nf parts drain gate source body, as in xschem/lvl_shift.sch and xschem/tgate.sch.
# The shifter's nets are suffixed with its index when it is placed.
set gate_devices {
    {GX n 12 0.6 2 1 x  en test_x vss}
    {GY n 12 0.6 2 1 y  en test_y vss}
}
set shifter_devices {
    {MNI  nl 1   0.26 1 1 inb sel vss  vss}
    {MPI  pl 2   0.26 1 1 inb sel vddd vddd}
    {MN1  n  4   0.45 2 1 qb  sel vss  vss}
    {MN2  n  4   0.45 2 1 q   inb vss  vss}
    {MNO1 n  1   0.45 1 1 en  qb  vss  vss}
    {MNO2 n  1   0.45 1 1 enb q   vss  vss}
    {MP1  p  1   2    1 1 qb  q   vdda vdda}
    {MP2  p  1   2    1 1 q   qb  vdda vdda}
    {MPO1 p  2   0.45 1 1 en  qb  vdda vdda}
    {MPO2 p  2   0.45 1 1 enb q   vdda vdda}
    {MPW  p  1   20   1 1 qb  vss vdda vdda}
}
set shifter_caps {
    {CU 5.1 5.1 vdda qb}
    {CD 5.1 5.1 q    vss}
}
set shifter_nets {sel inb q qb en enb}

# PLACEMENT
# The eight gates come first, nearest the test pins at the left edge, then the four shifters.
proc mux_items {} {
    global gate_devices shifter_devices shifter_caps shifter_nets
    set devices {}
    set order {}
    for {set k 0} {$k < 4} {incr k} {
        set conveyor [expr {$k + 1}]
        foreach row $gate_devices {
            set rename [list x x$conveyor y y$conveyor en en$k]
            set nets [lmap net [lrange $row 6 end] {expr {[dict exists $rename $net] ? [dict get $rename $net] : $net}}]
            lappend devices [list [lindex $row 0]$k {*}[lrange $row 1 5] {*}$nets]
            lappend order [lindex $row 0]$k
        }
    }
    set passives {}
    for {set k 0} {$k < 4} {incr k} {
        set rename {}
        foreach net $shifter_nets { lappend rename $net $net$k }
        foreach row $shifter_devices {
            set nets [lmap net [lrange $row 6 end] {expr {[dict exists $rename $net] ? [dict get $rename $net] : $net}}]
            lappend devices [list LS${k}_[lindex $row 0] {*}[lrange $row 1 5] {*}$nets]
            lappend order LS${k}_[lindex $row 0]
        }
        foreach cap $shifter_caps {
            lassign $cap name w l top bottom
            set name ls${k}_[string tolower $name]
            set top [expr {[dict exists $rename $top] ? [dict get $rename $top] : $top}]
            set bottom [expr {[dict exists $rename $bottom] ? [dict get $rename $bottom] : $bottom}]
            dict set passives $name [list cap $name $w $l [list $top $bottom]]
            lappend order $name
        }
    }
    return [device_items $devices $order $passives]
}

# TEST MUX
proc draw_test_mux {} {
    global row_drops
    cellname create test_mux
    load test_mux
    set ports {test_x test_y x1 y1 x2 y2 x3 y3 x4 y4 vss vdda vddd sel0 sel1 sel2 sel3}
    # Test buses lowest, next to the gates, then the conveyor nodes, the rails and the selects
    set tracks {
        test_x test_y x1 y1 x2 y2 x3 y3 x4 y4 en0 en1 en2 en3 vss vdda vddd sel0 sel1 sel2 sel3
        inb0 q0 qb0 enb0 inb1 q1 qb1 enb1 inb2 q2 qb2 enb2 inb3 q3 qb3 enb3
    }
    lassign [draw_row [mux_items] $ports $tracks 1.0 0] heights x_start x_end y_top

    # Equal test buses
    # test_y's last gate is one further along, so test_x's track runs on to the same end.
    set ends {}
    foreach drop $row_drops {
        lassign $drop net xd
        if {$net in {test_x test_y}} {
            if {![dict exists $ends $net] || [dict get $ends $net] < $xd} { dict set ends $net $xd }
        }
    }
    hline metal4 [dict get $heights test_x] [expr {[dict get $ends test_x] + 0.2}] [expr {[dict get $ends test_y] + 0.2}] 0.4
    return [list $heights $x_start $x_end $y_top]
}

draw_test_mux
load test_mux
gds write $out_dir/test_mux.gds
quit -noprompt
