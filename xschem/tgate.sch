v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS only: with vdda collapsed its gate sits at 0 V, so a live ladder node cannot reach the pin} -160 -160 0 0 0.2 0.2 {}
T {3.3 V of gate drive covers 0.76 to 1.24 V} 60 -80 0 0 0.2 0.2 {}
T {l=0.6u keeps off leakage near 60 pA at 105 C} 60 -60 0 0 0.2 0.2 {}
T {Drain faces a: the shared inner diffusion is the smaller one} 60 -40 0 0 0.2 0.2 {}
N -160 -30 20 -30 {lab=a}
N 20 30 200 30 {lab=b}
N -160 0 -20 0 {lab=en}
N 20 0 80 0 {lab=vss}
N 80 0 80 100 {lab=vss}
C {iopin.sym} -160 -30 0 1 {name=p1 lab=a}
C {iopin.sym} 200 30 0 0 {name=p2 lab=b}
C {ipin.sym} -160 0 0 0 {name=p3 lab=en}
C {iopin.sym} 80 100 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN
l=0.6u
w=12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
