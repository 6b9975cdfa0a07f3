v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT INVERTER ON VDDD} -400 -260 0 0 0.3 0.3 {}
T {CROSS-COUPLED LATCH ON VDDA} 0 -260 0 0 0.3 0.3 {}
T {Pull-downs get only 1.08 V of gate drive at the slow corner, so they sink about 4 times what the 1 um pull-ups source} 0 -230 0 0 0.2 0.2 {}
T {WAKE-UP SKEW} 0 180 0 0 0.3 0.3 {}
T {CU (40 fF) drags qb up with vdda and CD (40 fF) holds q down, so the latch wakes deselected while vddd is absent.} 0 210 0 0 0.2 0.2 {}
T {MW keeps it there on slow ramps and draws current only while q is high (selected).} 0 230 0 0 0.2 0.2 {}
T {OUTPUT INVERTERS ON VDDA} 500 -260 0 0 0.3 0.3 {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=in}
C {opin.sym} -600 -170 0 0 {name=p2 lab=out}
C {opin.sym} -600 -140 0 0 {name=p3 lab=outb}
C {iopin.sym} -600 -110 0 1 {name=p4 lab=vdda}
C {iopin.sym} -600 -80 0 1 {name=p5 lab=vddd}
C {iopin.sym} -600 -50 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -100 0 0 {name=MPI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -380 -130 0 1 {name=l1 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -420 -100 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} -380 -70 0 1 {name=l3 sig_type=std_logic lab=inb}
C {lab_pin.sym} -380 -100 0 1 {name=l4 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=MNI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l5 sig_type=std_logic lab=inb}
C {lab_pin.sym} -420 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} -380 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MP1
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 -100 0 0 {name=l10 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 -70 0 1 {name=l11 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 -100 0 1 {name=l12 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l13 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MP2
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 180 -100 0 0 {name=l18 sig_type=std_logic lab=qb}
C {lab_pin.sym} 220 -70 0 1 {name=l19 sig_type=std_logic lab=q}
C {lab_pin.sym} 220 -100 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MN2
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l21 sig_type=std_logic lab=q}
C {lab_pin.sym} 180 0 0 0 {name=l22 sig_type=std_logic lab=inb}
C {lab_pin.sym} 220 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 120 0 0 {name=MW
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 90 0 1 {name=l25 sig_type=std_logic lab=q}
C {lab_pin.sym} 180 120 0 0 {name=l26 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 150 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 120 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 350 -100 0 0 {name=CU
model=cap_cmim
w=5.1e-6
l=5.1e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 350 -130 0 1 {name=l45 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 350 -70 0 1 {name=l46 sig_type=std_logic lab=qb}
C {sg13g2_pr/cap_cmim.sym} 350 120 0 0 {name=CD
model=cap_cmim
w=5.1e-6
l=5.1e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 350 90 0 1 {name=l47 sig_type=std_logic lab=q}
C {lab_pin.sym} 350 150 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 0 {name=MPO1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 480 -100 0 0 {name=l30 sig_type=std_logic lab=qb}
C {lab_pin.sym} 520 -70 0 1 {name=l31 sig_type=std_logic lab=out}
C {lab_pin.sym} 520 -100 0 1 {name=l32 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MNO1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} 480 0 0 0 {name=l34 sig_type=std_logic lab=qb}
C {lab_pin.sym} 520 30 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -100 0 0 {name=MPO2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 680 -100 0 0 {name=l38 sig_type=std_logic lab=q}
C {lab_pin.sym} 720 -70 0 1 {name=l39 sig_type=std_logic lab=outb}
C {lab_pin.sym} 720 -100 0 1 {name=l40 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MNO2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l41 sig_type=std_logic lab=outb}
C {lab_pin.sym} 680 0 0 0 {name=l42 sig_type=std_logic lab=q}
C {lab_pin.sym} 720 30 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l44 sig_type=std_logic lab=vss}
