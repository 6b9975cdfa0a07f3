v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS carries the 0.76 to 1.24 V swing} -100 -120 0 0 0.2 0.2 {}
T {l=0.6u keeps off leakage near 60 pA at 105 C} -100 -100 0 0 0.2 0.2 {}
T {PMOS is near off below 1.3 V with its body on vdda, so it is kept small} 140 -120 0 0 0.2 0.2 {}
T {Drains face a: the shared inner diffusion is the smaller one} -100 80 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 1 {name=p1 lab=a}
C {iopin.sym} -300 -170 0 1 {name=p2 lab=b}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=en}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=enb}
C {iopin.sym} -300 -80 0 1 {name=p5 lab=vdda}
C {iopin.sym} -300 -50 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN
l=0.6u
w=12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MP
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 -30 0 1 {name=l7 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=vdda}
