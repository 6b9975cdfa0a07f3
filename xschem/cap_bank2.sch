v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FIXED PART} -60 -120 0 0 0.3 0.3 {}
T {46.905 um square, 3.308 pF: 0.7 Cn less 0.304 pF at n2 (Cz of u1 and u2, Cy of u3 and u4, two off gates, wire) and fourteen off residuals} -60 -90 0 0 0.2 0.2 {}
T {SWITCHED UNITS} 200 -120 0 0 0.3 0.3 {}
T {two 12.47 um cells of 235.2 fF per 455 fF unit, the same cell as in the C1 and C3 banks} 200 -90 0 0 0.2 0.2 {}
T {16 um of switch per cell: 88 ohm, 0.45 deg at 60 MHz, 8 fF drain} 200 -60 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 1 {name=p1 lab=top}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=trim0}
C {ipin.sym} -200 -130 0 0 {name=p3 lab=trim1}
C {ipin.sym} -200 -100 0 0 {name=p4 lab=trim2}
C {iopin.sym} -200 -60 0 1 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C0
model=cap_cmim
w=46.905e-6
l=46.905e-6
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
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l5 sig_type=std_logic lab=top}
C {lab_pin.sym} 300 30 0 1 {name=l6 sig_type=std_logic lab=bot0}
C {sg13g2_pr/sg13_hv_nmos.sym} 230 150 0 0 {name=M0
l=0.45u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 250 120 0 1 {name=l7 sig_type=std_logic lab=bot0}
C {lab_pin.sym} 210 150 0 0 {name=l8 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 250 180 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 250 150 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C3
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l11 sig_type=std_logic lab=top}
C {lab_pin.sym} 500 30 0 1 {name=l12 sig_type=std_logic lab=bot1}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C4
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l13 sig_type=std_logic lab=top}
C {lab_pin.sym} 600 30 0 1 {name=l14 sig_type=std_logic lab=bot1}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C5
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l15 sig_type=std_logic lab=top}
C {lab_pin.sym} 700 30 0 1 {name=l16 sig_type=std_logic lab=bot1}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C6
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l17 sig_type=std_logic lab=top}
C {lab_pin.sym} 800 30 0 1 {name=l18 sig_type=std_logic lab=bot1}
C {sg13g2_pr/sg13_hv_nmos.sym} 630 150 0 0 {name=M1
l=0.45u
w=64u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 650 120 0 1 {name=l19 sig_type=std_logic lab=bot1}
C {lab_pin.sym} 610 150 0 0 {name=l20 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 650 180 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 650 150 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C7
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l23 sig_type=std_logic lab=top}
C {lab_pin.sym} 1000 30 0 1 {name=l24 sig_type=std_logic lab=bot2}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=C8
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l25 sig_type=std_logic lab=top}
C {lab_pin.sym} 1100 30 0 1 {name=l26 sig_type=std_logic lab=bot2}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C9
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l27 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 30 0 1 {name=l28 sig_type=std_logic lab=bot2}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=C10
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l29 sig_type=std_logic lab=top}
C {lab_pin.sym} 1300 30 0 1 {name=l30 sig_type=std_logic lab=bot2}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C11
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l31 sig_type=std_logic lab=top}
C {lab_pin.sym} 1400 30 0 1 {name=l32 sig_type=std_logic lab=bot2}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C12
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l33 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 30 0 1 {name=l34 sig_type=std_logic lab=bot2}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C13
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l35 sig_type=std_logic lab=top}
C {lab_pin.sym} 1600 30 0 1 {name=l36 sig_type=std_logic lab=bot2}
C {sg13g2_pr/cap_cmim.sym} 1700 0 0 0 {name=C14
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l37 sig_type=std_logic lab=top}
C {lab_pin.sym} 1700 30 0 1 {name=l38 sig_type=std_logic lab=bot2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1330 150 0 0 {name=M2
l=0.45u
w=128u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1350 120 0 1 {name=l39 sig_type=std_logic lab=bot2}
C {lab_pin.sym} 1310 150 0 0 {name=l40 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1350 180 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1350 150 0 1 {name=l42 sig_type=std_logic lab=vss}
