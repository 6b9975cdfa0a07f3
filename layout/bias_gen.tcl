set out_dir build/layout
file mkdir $out_dir
source [file join [file dirname [info script]] geometry.tcl]

# BIAS GENERATOR
proc draw_bias_gen {} {
    cellname create bias_gen
    load bias_gen
    set devices {
        {MN0  n 18  2   2  1 vbn   vbn   vss  vss}
        {MN0C n 18  1   2  1 ibias ibias vbn  vss}
        {MN1  n 72  2   8  1 n1    vbn   vss  vss}
        {MN1C n 72  1   8  1 vcp   ibias n1   vss}
        {MN2  n 8.8 2   4  1 vcn   vcn   vss  vss}
        {MP1  p 184 2   16 1 vbp   vbp   vdda vdda}
        {MP1C p 160 0.5 16 1 vcp   vcp   vbp  vdda}
        {MP2  p 92  2   8  1 p2    vbp   vdda vdda}
        {MP2C p 80  0.5 8  1 vcn   vcp   p2   vdda}
    }
    set order {MN0 MN1 MN0C MN1C MN2 MP1 MP2 MP1C MP2C}
    set items [device_items $devices $order]
    lappend items {cap xc1 20 20 {vbp vdda}}
    lappend items {cap xc2 20 20 {vcp vdda}}
    lappend items {cap xc3 20 20 {vbn vss}}
    lappend items {cap xc4 20 20 {vcn vss}}
    return [draw_row $items {ibias vdda vss vbp vcp vbn vcn} {ibias vdda vss vbp vcp vbn vcn n1 p2} 1.0 0]
}


draw_bias_gen
load bias_gen
gds write $out_dir/bias_gen.gds
quit -noprompt
