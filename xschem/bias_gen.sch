v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {plain cascode stacks} -40 -80 0 0 0.2 0.2 {}
T {vcn diode: Vth + 2 Vov + 0.1 V of the conveyor cascodes} -40 180 0 0 0.2 0.2 {}
T {ibias diode, L = 2 um like the conveyor sinks} 30 50 0 0 0.2 0.2 {}
T {50 uA at the current density of MT, MPX and MPZ} 1070 50 0 0 0.2 0.2 {}
T {25 uA for the vcn diode} 1590 50 0 0 0.2 0.2 {}
T {20 um squares, 0.6 pF on each line} 290 310 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=ibias}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vdda}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=vss}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vbp}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vcp}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vbn}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vcn}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 l=2u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MN0C l=1u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MN1 l=2u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MN1C l=1u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=n1}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MP1 l=2u w=46u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1060 -30 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MP1C l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l21 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1320 -30 0 1 {name=l23 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=MP2 l=2u w=23u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l25 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1540 0 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1580 -30 0 1 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1580 0 0 1 {name=l28 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 0 0 0 {name=MP2C l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 30 0 1 {name=l29 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1800 0 0 0 {name=l30 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1840 -30 0 1 {name=l31 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1840 0 0 1 {name=l32 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MN2 l=2u w=2.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l33 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -20 260 0 0 {name=l34 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 290 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 260 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 260 230 0 0 {name=l37 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 260 290 0 0 {name=l38 sig_type=std_logic lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 520 260 0 0 {name=C2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 520 230 0 0 {name=l39 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 520 290 0 0 {name=l40 sig_type=std_logic lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 780 260 0 0 {name=C3 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 780 230 0 0 {name=l41 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 780 290 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 260 0 0 {name=C4 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 230 0 0 {name=l43 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1040 290 0 0 {name=l44 sig_type=std_logic lab=vss}
