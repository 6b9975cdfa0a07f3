v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FIXED PART} -60 -120 0 0 0.3 0.3 {}
T {32.95 um square, 1.634 pF: 0.7 Cn less 0.171 pF at n1 (Cy of u1, Cz of u4, one off gate, wire) and seven off residuals} -60 -90 0 0 0.2 0.2 {}
T {SWITCHED UNITS} 200 -120 0 0 0.3 0.3 {}
T {12.47 um cells of 235.2 fF: on minus off is one 227.5 fF unit (0.0857 Cn), since an off cell keeps 7.4 fF through the switch drain} 200 -90 0 0 0.2 0.2 {}
T {16 um of switch per cell: 88 ohm, 0.45 deg at 60 MHz, 8 fF drain} 200 -60 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 1 {name=p1 lab=top}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=trim0}
C {ipin.sym} -200 -130 0 0 {name=p3 lab=trim1}
C {ipin.sym} -200 -100 0 0 {name=p4 lab=trim2}
C {iopin.sym} -200 -60 0 1 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C0
model=cap_cmim
w=32.95e-6
l=32.95e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l3 sig_type=std_logic lab=top}
C {lab_pin.sym} 200 30 0 1 {name=l4 sig_type=std_logic lab=bot0}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 150 0 0 {name=M0
l=0.45u
w=16u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 200 120 0 1 {name=l5 sig_type=std_logic lab=bot0}
C {lab_pin.sym} 160 150 0 0 {name=l6 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 200 180 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 150 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l9 sig_type=std_logic lab=top}
C {lab_pin.sym} 400 30 0 1 {name=l10 sig_type=std_logic lab=bot1}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C3
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l11 sig_type=std_logic lab=top}
C {lab_pin.sym} 500 30 0 1 {name=l12 sig_type=std_logic lab=bot1}
C {sg13g2_pr/sg13_hv_nmos.sym} 430 150 0 0 {name=M1
l=0.45u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 450 120 0 1 {name=l13 sig_type=std_logic lab=bot1}
C {lab_pin.sym} 410 150 0 0 {name=l14 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 450 180 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 450 150 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C4
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l17 sig_type=std_logic lab=top}
C {lab_pin.sym} 700 30 0 1 {name=l18 sig_type=std_logic lab=bot2}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C5
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l19 sig_type=std_logic lab=top}
C {lab_pin.sym} 800 30 0 1 {name=l20 sig_type=std_logic lab=bot2}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C6
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l21 sig_type=std_logic lab=top}
C {lab_pin.sym} 900 30 0 1 {name=l22 sig_type=std_logic lab=bot2}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C7
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l23 sig_type=std_logic lab=top}
C {lab_pin.sym} 1000 30 0 1 {name=l24 sig_type=std_logic lab=bot2}
C {sg13g2_pr/sg13_hv_nmos.sym} 830 150 0 0 {name=M2
l=0.45u
w=64u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 850 120 0 1 {name=l25 sig_type=std_logic lab=bot2}
C {lab_pin.sym} 810 150 0 0 {name=l26 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 850 180 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 850 150 0 1 {name=l28 sig_type=std_logic lab=vss}
