v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ibias diode, L = 2 um} -60 230 0 0 0.2 0.2 {}
T {like the conveyor sinks} -60 250 0 0 0.2 0.2 {}
T {200 uA, four times the} 240 230 0 0 0.2 0.2 {}
T {unit: quiet vbp and vcp} 240 250 0 0 0.2 0.2 {}
T {100 uA, vcn diode at} 540 230 0 0 0.2 0.2 {}
T {Vth + 2 Vov + 0.1 V} 540 250 0 0 0.2 0.2 {}
T {20 um squares,} 740 230 0 0 0.2 0.2 {}
T {0.6 pF on each line} 740 250 0 0 0.2 0.2 {}
N -200 -380 320 -380 {}
N 320 -380 620 -380 {}
N 620 -380 760 -380 {}
N 760 -380 1060 -380 {}
N -200 200 20 200 {}
N 20 200 320 200 {}
N 320 200 620 200 {}
N 620 200 760 200 {}
N 760 200 1060 200 {}
N 320 -380 320 -330 {}
N 320 -330 320 -300 {}
N 620 -380 620 -330 {}
N 620 -330 620 -300 {}
N 20 90 20 200 {}
N 20 60 20 90 {}
N 320 90 320 200 {}
N 320 60 320 90 {}
N 620 90 620 200 {}
N 620 60 620 90 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N 320 -270 320 -250 {}
N 320 -250 320 -230 {}
N 320 -170 320 -140 {}
N 320 -140 320 -90 {}
N 320 -30 320 30 {}
N 620 -270 620 -230 {}
N 620 -170 620 -60 {}
N 620 -60 620 -20 {}
N 620 -20 620 30 {}
N -200 -120 -40 -120 {}
N -40 -120 20 -120 {}
N 20 -120 20 -90 {}
N -40 -60 -20 -60 {}
N -40 -120 -40 -60 {}
N 20 -120 240 -120 {}
N 240 -120 240 -60 {}
N 240 -60 280 -60 {}
N -40 60 -20 60 {}
N -40 0 -40 60 {}
N -40 0 20 0 {}
N 20 0 260 0 {}
N 260 0 260 60 {}
N 260 60 280 60 {}
N 260 60 260 110 {}
N 260 110 1060 110 {}
N 1060 110 1400 110 {}
N 1060 170 1060 200 {}
N 260 -300 280 -300 {}
N 260 -300 260 -250 {}
N 260 -250 320 -250 {}
N 320 -250 540 -250 {}
N 540 -250 760 -250 {}
N 760 -250 1400 -250 {}
N 540 -300 540 -250 {}
N 540 -300 580 -300 {}
N 760 -270 760 -250 {}
N 760 -380 760 -330 {}
N 260 -200 280 -200 {}
N 260 -200 260 -140 {}
N 260 -140 320 -140 {}
N 320 -140 540 -140 {}
N 540 -140 1060 -140 {}
N 1060 -140 1400 -140 {}
N 540 -200 540 -140 {}
N 540 -200 580 -200 {}
N 1060 -160 1060 -140 {}
N 1060 -380 1060 -220 {}
N 560 60 580 60 {}
N 560 -20 560 60 {}
N 560 -20 620 -20 {}
N 620 -60 760 -60 {}
N 760 -60 1400 -60 {}
N 760 0 760 200 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -60 0 0 {name=MN0C l=1u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN0 l=2u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MP1 l=2u w=184u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MP1C l=0.5u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -60 0 0 {name=MN1C l=1u w=72u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 60 0 0 {name=MN1 l=2u w=72u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MP2 l=2u w=92u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MP2C l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 60 0 0 {name=MN2 l=2u w=8.8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 760 -300 2 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1060 -190 2 0 {name=C2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 760 -30 0 0 {name=C4 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1060 140 0 0 {name=C3 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {iopin.sym} -200 -120 0 1 {name=p1 lab=ibias}
C {iopin.sym} -200 -380 0 1 {name=p2 lab=vdda}
C {iopin.sym} -200 200 0 1 {name=p3 lab=vss}
C {iopin.sym} 1400 -250 0 0 {name=p4 lab=vbp}
C {iopin.sym} 1400 -140 0 0 {name=p5 lab=vcp}
C {iopin.sym} 1400 110 0 0 {name=p6 lab=vbn}
C {iopin.sym} 1400 -60 0 0 {name=p7 lab=vcn}
C {lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -60 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -200 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 -200 0 1 {name=l4 sig_type=std_logic lab=vdda}
