v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/cap_banks.tcl} -200 -280 0 0 0.2 0.2 {}
T {FIXED PART} -60 -220 0 0 0.3 0.3 {}
T {45.45 um square, 3.106 pF: 0.7 Cn less 0.423 pF at n2 (Cz of u1 and u2, Cy of u3 and u4, two off gates, wire) and fourteen off residuals, less 1.5 % of the node at code 4 to centre the corners on their codes} -60 -190 0 0 0.2 0.2 {}
T {SWITCHED UNITS} 200 -220 0 0 0.3 0.3 {}
T {two 12.47 um cells of 235.2 fF per 455 fF unit, the same cell as in the C1 and C3 banks} 200 -190 0 0 0.2 0.2 {}
T {16 um of switch per cell: 88 ohm, 0.45 deg at 60 MHz, 8 fF drain} 200 -160 0 0 0.2 0.2 {}
C {iopin.sym} -200 -80 0 1 {name=p1 lab=top}
C {ipin.sym} 100 150 0 0 {name=p2 lab=trim0}
C {ipin.sym} 500 150 0 0 {name=p3 lab=trim1}
C {ipin.sym} 1100 150 0 0 {name=p4 lab=trim2}
C {iopin.sym} -200 240 0 1 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C0
model=cap_cmim
w=45.45e-6
l=45.45e-6
m=1
spiceprefix=X}
N 0 -80 0 -30 {}
N 0 30 0 240 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
N 200 -80 200 -30 {}
N 200 30 200 60 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
N 300 -80 300 -30 {}
N 300 30 300 60 {}
N 200 60 300 60 {}
C {lab_wire.sym} 200 60 0 0 {name=l0 sig_type=std_logic lab=bot0}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 150 0 0 {name=M0
l=0.45u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 200 60 200 120 {}
N 100 150 160 150 {}
N 200 180 200 240 {}
N 200 150 240 150 {}
N 240 150 240 240 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C3
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
N 600 -80 600 -30 {}
N 600 30 600 60 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C4
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
N 700 -80 700 -30 {}
N 700 30 700 60 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C5
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
N 800 -80 800 -30 {}
N 800 30 800 60 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C6
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
N 900 -80 900 -30 {}
N 900 30 900 60 {}
N 600 60 700 60 {}
N 700 60 800 60 {}
N 800 60 900 60 {}
C {lab_wire.sym} 600 60 0 0 {name=l1 sig_type=std_logic lab=bot1}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 150 0 0 {name=M1
l=0.45u
w=64u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 600 60 600 120 {}
N 500 150 560 150 {}
N 600 180 600 240 {}
N 600 150 640 150 {}
N 640 150 640 240 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C7
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
N 1200 -80 1200 -30 {}
N 1200 30 1200 60 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=C8
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
N 1300 -80 1300 -30 {}
N 1300 30 1300 60 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C9
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
N 1400 -80 1400 -30 {}
N 1400 30 1400 60 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C10
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
N 1500 -80 1500 -30 {}
N 1500 30 1500 60 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C11
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
N 1600 -80 1600 -30 {}
N 1600 30 1600 60 {}
C {sg13g2_pr/cap_cmim.sym} 1700 0 0 0 {name=C12
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
N 1700 -80 1700 -30 {}
N 1700 30 1700 60 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C13
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
N 1800 -80 1800 -30 {}
N 1800 30 1800 60 {}
C {sg13g2_pr/cap_cmim.sym} 1900 0 0 0 {name=C14
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
N 1900 -80 1900 -30 {}
N 1900 30 1900 60 {}
N 1200 60 1300 60 {}
N 1300 60 1400 60 {}
N 1400 60 1500 60 {}
N 1500 60 1600 60 {}
N 1600 60 1700 60 {}
N 1700 60 1800 60 {}
N 1800 60 1900 60 {}
C {lab_wire.sym} 1200 60 0 0 {name=l2 sig_type=std_logic lab=bot2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 150 0 0 {name=M2
l=0.45u
w=128u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1200 60 1200 120 {}
N 1100 150 1160 150 {}
N 1200 180 1200 240 {}
N 1200 150 1240 150 {}
N 1240 150 1240 240 {}
N -200 -80 0 -80 {}
N 0 -80 200 -80 {}
N 200 -80 300 -80 {}
N 300 -80 600 -80 {}
N 600 -80 700 -80 {}
N 700 -80 800 -80 {}
N 800 -80 900 -80 {}
N 900 -80 1200 -80 {}
N 1200 -80 1300 -80 {}
N 1300 -80 1400 -80 {}
N 1400 -80 1500 -80 {}
N 1500 -80 1600 -80 {}
N 1600 -80 1700 -80 {}
N 1700 -80 1800 -80 {}
N 1800 -80 1900 -80 {}
N -200 240 0 240 {}
N 0 240 200 240 {}
N 200 240 240 240 {}
N 240 240 600 240 {}
N 600 240 640 240 {}
N 640 240 1200 240 {}
N 1200 240 1240 240 {}
