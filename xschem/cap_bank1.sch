v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/cap_banks.tcl} -200 -280 0 0 0.2 0.2 {}
T {FIXED PART} -60 -220 0 0 0.3 0.3 {}
T {31.085 um square, 1.455 pF: 0.7 Cn less 0.309 pF at n1 (Cy of u1, Cz of u4, one off gate, wire) and seven off residuals, less 1.5 % of the node at code 4 to centre the corners on their codes} -60 -190 0 0 0.2 0.2 {}
T {SWITCHED UNITS} 200 -220 0 0 0.3 0.3 {}
T {12.47 um cells of 235.2 fF: on minus off is one 227.5 fF unit (0.0857 Cn), since an off cell keeps 7.4 fF through the switch drain} 200 -190 0 0 0.2 0.2 {}
T {16 um of switch per cell: 88 ohm, 0.45 deg at 60 MHz, 8 fF drain} 200 -160 0 0 0.2 0.2 {}
C {iopin.sym} -200 -80 0 1 {name=p1 lab=top}
C {ipin.sym} 100 150 0 0 {name=p2 lab=trim0}
C {ipin.sym} 400 150 0 0 {name=p3 lab=trim1}
C {ipin.sym} 800 150 0 0 {name=p4 lab=trim2}
C {iopin.sym} -200 240 0 1 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C0
model=cap_cmim
w=31.085e-6
l=31.085e-6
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
C {lab_wire.sym} 200 60 0 0 {name=l0 sig_type=std_logic lab=bot0}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 150 0 0 {name=M0
l=0.45u
w=16u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 200 60 200 120 {}
N 100 150 160 150 {}
N 200 180 200 240 {}
N 200 150 240 150 {}
N 240 150 240 240 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C2
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
N 500 -80 500 -30 {}
N 500 30 500 60 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C3
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
N 600 -80 600 -30 {}
N 600 30 600 60 {}
N 500 60 600 60 {}
C {lab_wire.sym} 500 60 0 0 {name=l1 sig_type=std_logic lab=bot1}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 150 0 0 {name=M1
l=0.45u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 500 60 500 120 {}
N 400 150 460 150 {}
N 500 180 500 240 {}
N 500 150 540 150 {}
N 540 150 540 240 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C4
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
N 900 -80 900 -30 {}
N 900 30 900 60 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C5
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
N 1000 -80 1000 -30 {}
N 1000 30 1000 60 {}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=C6
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
N 1100 -80 1100 -30 {}
N 1100 30 1100 60 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C7
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
N 1200 -80 1200 -30 {}
N 1200 30 1200 60 {}
N 900 60 1000 60 {}
N 1000 60 1100 60 {}
N 1100 60 1200 60 {}
C {lab_wire.sym} 900 60 0 0 {name=l2 sig_type=std_logic lab=bot2}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 150 0 0 {name=M2
l=0.45u
w=64u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 900 60 900 120 {}
N 800 150 860 150 {}
N 900 180 900 240 {}
N 900 150 940 150 {}
N 940 150 940 240 {}
N -200 -80 0 -80 {}
N 0 -80 200 -80 {}
N 200 -80 500 -80 {}
N 500 -80 600 -80 {}
N 600 -80 900 -80 {}
N 900 -80 1000 -80 {}
N 1000 -80 1100 -80 {}
N 1100 -80 1200 -80 {}
N -200 240 0 240 {}
N 0 240 200 240 {}
N 200 240 240 240 {}
N 240 240 500 240 {}
N 500 240 540 240 {}
N 540 240 900 240 {}
N 900 240 940 240 {}
