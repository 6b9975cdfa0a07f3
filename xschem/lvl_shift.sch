v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT INVERTER ON VDDD} -300 -280 0 0 0.3 0.3 {}
T {CROSS-COUPLED LATCH ON VDDA} 100 -280 0 0 0.3 0.3 {}
T {OUTPUT INVERTERS ON VDDA} 760 -280 0 0 0.3 0.3 {}
T {Pull-downs get only 1.08 V of gate drive at the slow corner,} 100 -250 0 0 0.2 0.2 {}
T {so they sink about 4 times what the 1/2 um pull-ups source} 100 -230 0 0 0.2 0.2 {}
T {WAKE-UP SKEW} 100 240 0 0 0.3 0.3 {}
T {CU (40 fF) drags qb up with vdda and CD (40 fF) holds q down, so the latch wakes deselected while vddd is absent.} 100 270 0 0 0.2 0.2 {}
T {MPW holds it there once vdda passes its threshold.} 100 290 0 0 0.2 0.2 {}
N -300 -200 170 -200 {}
N 170 -200 360 -200 {}
N 360 -200 470 -200 {}
N 470 -200 600 -200 {}
N 600 -200 840 -200 {}
N 840 -200 1100 -200 {}
N -300 -150 -80 -150 {}
N -300 200 -80 200 {}
N -80 200 170 200 {}
N 170 200 470 200 {}
N 470 200 560 200 {}
N 560 200 660 200 {}
N 660 200 840 200 {}
N 840 200 1100 200 {}
N -80 -150 -80 -90 {}
N -80 -90 -80 -60 {}
N 170 -200 170 -90 {}
N 170 -90 170 -60 {}
N 470 -200 470 -90 {}
N 470 -90 470 -60 {}
N 840 -200 840 -90 {}
N 840 -90 840 -60 {}
N 1100 -200 1100 -90 {}
N 1100 -90 1100 -60 {}
N -80 90 -80 200 {}
N -80 60 -80 90 {}
N 170 90 170 200 {}
N 170 60 170 90 {}
N 470 90 470 200 {}
N 470 60 470 90 {}
N 840 90 840 200 {}
N 840 60 840 90 {}
N 1100 90 1100 200 {}
N 1100 60 1100 90 {}
N -300 0 -140 0 {}
N -140 -60 -140 0 {}
N -140 0 -140 60 {}
N -140 -60 -120 -60 {}
N -140 60 -120 60 {}
N -80 -30 -80 0 {}
N -80 0 -80 30 {}
N 170 -30 170 0 {}
N 170 0 170 30 {}
N 470 -30 470 -10 {}
N 470 -10 470 10 {}
N 470 10 470 30 {}
N 170 0 300 0 {}
N 300 -60 300 0 {}
N 300 -60 360 -60 {}
N 360 -60 430 -60 {}
N 280 10 470 10 {}
N 280 -100 280 10 {}
N 110 -100 280 -100 {}
N 110 -100 110 -60 {}
N 110 -60 130 -60 {}
N 360 -200 360 -140 {}
N 360 -80 360 -60 {}
N -140 60 -140 130 {}
N -140 130 110 130 {}
N 110 60 110 130 {}
N 110 60 130 60 {}
N -80 0 60 0 {}
N 60 0 60 150 {}
N 60 150 410 150 {}
N 410 60 410 150 {}
N 410 60 430 60 {}
N 470 -10 560 -10 {}
N 560 -10 660 -10 {}
N 560 -10 560 90 {}
N 560 150 560 200 {}
N 300 -160 300 -60 {}
N 300 -160 760 -160 {}
N 760 -160 760 -60 {}
N 760 -60 760 60 {}
N 760 -60 800 -60 {}
N 760 60 800 60 {}
N 840 -30 840 0 {}
N 840 0 840 30 {}
N 840 0 960 0 {}
N 660 -120 660 -10 {}
N 660 -120 1020 -120 {}
N 1020 -120 1020 -60 {}
N 1020 -60 1020 60 {}
N 1020 -60 1060 -60 {}
N 1020 60 1060 60 {}
N 1100 -30 1100 0 {}
N 1100 0 1100 30 {}
N 1100 0 1220 0 {}
N 1420 -90 1420 -60 {}
T {SELECT HOLD} 1300 -280 0 0 0.3 0.3 {}
T {qb stays low only while MN1 conducts. If vddd falls, MN1 turns off and MPW pulls qb up,} 1300 -250 0 0 0.2 0.2 {}
T {so en falls with no clock and no latch state to clear.} 1300 -230 0 0 0.2 0.2 {}
T {About 4 uA flows from vdda, and only while selected. MN1 sinks about 30 times that at vddd = 1.08 V.} 1300 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -60 0 0 {name=MPI l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 60 0 0 {name=MNI l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -60 0 0 {name=MP1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 60 0 0 {name=MN1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -60 0 0 {name=MP2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 60 0 0 {name=MN2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 360 -110 0 0 {name=CU model=cap_cmim w=5.1e-6 l=5.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 560 120 0 0 {name=CD model=cap_cmim w=5.1e-6 l=5.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -60 0 0 {name=MPO1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 60 0 0 {name=MNO1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -60 0 0 {name=MPO2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 60 0 0 {name=MNO2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -60 0 0 {name=MPW l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -90 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1380 -60 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -30 0 1 {name=l3 sig_type=std_logic lab=qb}
C {lab_pin.sym} 300 0 0 1 {name=l4 sig_type=std_logic lab=qb}
C {lab_pin.sym} 280 10 0 0 {name=l5 sig_type=std_logic lab=q}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} 960 0 0 0 {name=p2 lab=out}
C {opin.sym} 1220 0 0 0 {name=p3 lab=outb}
C {iopin.sym} -300 -200 0 1 {name=p4 lab=vdda}
C {iopin.sym} -300 -150 0 1 {name=p5 lab=vddd}
C {iopin.sym} -300 200 0 1 {name=p6 lab=vss}
