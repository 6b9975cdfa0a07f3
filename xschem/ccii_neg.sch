v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {300 uA tail (6 bias units), no cascode: no room at 3.0 V} 330 -280 0 0 0.2 0.2 {}
T {60/0.45 pair: small gate load on X} 250 -230 0 0 0.2 0.2 {}
T {L = 0.7 um load for DC gain} 420 100 0 0 0.2 0.2 {}
T {40 um cascodes keep the compensation node low-ohmic} 420 -20 0 0 0.2 0.2 {}
T {CC 17 um square, into the load cascode source} -60 -150 0 0 0.2 0.2 {}
T {325 uA (6.5 units): linear to +/-275 uA at X} 640 -320 0 0 0.2 0.2 {}
T {80/0.45: gate area at a set by speed} 640 100 0 0 0.2 0.2 {}
T {CX 12 um: more lead, to offset the mirror's lag} 720 -100 0 0 0.2 0.2 {}
T {CF adds lead from Y without loading X} 920 0 0 0 0.2 0.2 {}
T {wide-swing mirror, 12/0.45 for speed} 840 -400 0 0 0.2 0.2 {}
T {MPO at 0.99 of MPD centres the Z gain error over corners} 1040 -300 0 0 0.2 0.2 {}
T {325 uA sink on vbn takes the standing current out of Z} 1040 100 0 0 0.2 0.2 {}
T {12.5 uA local cascode line, CP holds it still} 1240 -400 0 0 0.2 0.2 {}
T {vbp, vcp, vbn and vcn as in ccii_pos} -180 -140 0 0 0.2 0.2 {}
N 240 -360 300 -360 {lab=vdda}
N 300 -360 620 -360 {lab=vdda}
N 620 -360 820 -360 {lab=vdda}
N 820 -360 1020 -360 {lab=vdda}
N 1020 -360 1220 -360 {lab=vdda}
N 1220 -360 1300 -360 {lab=vdda}
N 300 -360 300 -290 {lab=vdda}
N 300 -290 300 -260 {lab=vdda}
N 300 -230 300 -190 {}
N 220 -190 300 -190 {}
N 300 -190 380 -190 {}
N 220 -190 220 -160 {}
N 380 -190 380 -160 {}
N 40 -160 180 -160 {lab=y}
N 220 -130 220 -100 {}
N 220 -100 220 -70 {}
N 220 -100 540 -100 {}
N 540 -100 540 80 {}
N 540 80 580 80 {}
N 540 80 540 150 {}
N 540 150 740 150 {}
N 740 150 740 80 {}
N 740 80 780 80 {}
N 380 -130 380 -80 {}
N 380 -80 380 -70 {}
N 300 -80 380 -80 {}
N 300 -80 300 80 {}
N 260 80 300 80 {}
N 300 80 340 80 {}
N 380 -10 380 50 {}
N 220 -10 220 20 {}
N 220 20 220 50 {}
N 120 20 220 20 {}
N 120 -70 120 -40 {}
N 220 110 220 200 {lab=vss}
N 220 80 220 110 {lab=vss}
N 380 110 380 200 {lab=vss}
N 380 80 380 110 {lab=vss}
N 160 200 220 200 {lab=vss}
N 220 200 380 200 {lab=vss}
N 380 200 620 200 {lab=vss}
N 620 200 820 200 {lab=vss}
N 820 200 1020 200 {lab=vss}
N 1020 200 1220 200 {lab=vss}
N 620 110 620 200 {lab=vss}
N 620 80 620 110 {lab=vss}
N 620 -10 620 50 {}
N 620 -190 620 -160 {lab=x}
N 620 -160 620 -130 {lab=x}
N 620 -130 620 -70 {lab=x}
N 420 -160 620 -160 {lab=x}
N 620 -160 700 -160 {lab=x}
N 620 -130 700 -130 {lab=x}
N 620 -360 620 -330 {lab=vdda}
N 620 -330 620 -300 {lab=vdda}
N 620 -270 620 -250 {}
N 820 -360 820 -330 {lab=vdda}
N 820 -330 820 -300 {lab=vdda}
N 820 -270 820 -250 {}
N 820 -190 820 -130 {}
N 820 -130 820 -70 {}
N 820 -130 900 -130 {}
N 900 -300 900 -130 {}
N 860 -300 900 -300 {}
N 900 -300 980 -300 {}
N 820 -10 820 20 {}
N 820 20 820 50 {}
N 820 20 900 20 {}
N 820 110 820 200 {lab=vss}
N 820 80 820 110 {lab=vss}
N 1020 -360 1020 -330 {lab=vdda}
N 1020 -330 1020 -300 {lab=vdda}
N 1020 -270 1020 -250 {}
N 1020 -190 1020 -130 {lab=z}
N 1020 -130 1020 -70 {lab=z}
N 1020 -130 1100 -130 {lab=z}
N 1020 -10 1020 50 {}
N 1020 110 1020 200 {lab=vss}
N 1020 80 1020 110 {lab=vss}
N 1220 -360 1220 -330 {lab=vdda}
N 1220 -330 1220 -300 {lab=vdda}
N 1300 -360 1300 -330 {lab=vdda}
N 1180 -300 1180 -270 {lab=vcpl}
N 1180 -270 1220 -270 {lab=vcpl}
N 1220 -270 1300 -270 {lab=vcpl}
N 1220 -270 1220 -70 {lab=vcpl}
N 1220 -10 1220 50 {}
N 1220 110 1220 200 {lab=vss}
N 1220 80 1220 110 {lab=vss}
C {ipin.sym} 40 -160 0 0 {name=p1 lab=y}
C {iopin.sym} 700 -160 0 0 {name=p2 lab=x}
C {iopin.sym} 1100 -130 0 0 {name=p3 lab=z}
C {iopin.sym} 240 -360 0 1 {name=p4 lab=vdda}
C {iopin.sym} 160 200 0 1 {name=p5 lab=vss}
C {iopin.sym} -120 -300 0 1 {name=p6 lab=vbp}
C {iopin.sym} -120 -260 0 1 {name=p7 lab=vcp}
C {iopin.sym} -120 -220 0 1 {name=p8 lab=vbn}
C {iopin.sym} -120 -180 0 1 {name=p9 lab=vcn}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -260 0 0 {name=MT l=2u w=276u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -260 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -160 0 0 {name=M2 l=0.45u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -160 0 1 {name=M1 l=0.45u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -40 0 0 {name=MLC2 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -40 0 0 {name=l2 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 220 -40 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -40 0 1 {name=MLC1 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -40 0 1 {name=l4 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 380 -40 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 80 0 1 {name=ML2 l=0.7u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 80 0 0 {name=ML1 l=0.7u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 120 -100 0 0 {name=CC model=cap_cmim w=17.5u l=17.5u m=1 spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l6 sig_type=std_logic lab=x}
C {sg13g2_pr/rppd.sym} 120 -10 0 0 {name=RC w=2u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MPX l=2u w=299u ng=26 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l7 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -220 0 0 {name=MPXC l=0.5u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -220 0 0 {name=l8 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 620 -220 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -40 0 0 {name=MOC l=0.45u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -40 0 0 {name=l10 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 620 -40 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 80 0 0 {name=MO l=0.45u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 -100 0 0 {name=CX model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -70 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -300 0 1 {name=MPD l=0.45u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -220 0 1 {name=MPDC l=0.45u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -220 0 1 {name=l13 sig_type=std_logic lab=vcpl}
C {lab_pin.sym} 820 -220 0 0 {name=l14 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -40 0 0 {name=MZC l=0.45u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -40 0 0 {name=l15 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 820 -40 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 80 0 0 {name=MZ l=0.45u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 -10 0 0 {name=CF model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -40 0 0 {name=l17 sig_type=std_logic lab=y}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MPO l=0.45u w=11.88u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -220 0 0 {name=MPOC l=0.45u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -220 0 0 {name=l18 sig_type=std_logic lab=vcpl}
C {lab_pin.sym} 1020 -220 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -40 0 0 {name=MSC l=0.45u w=108u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -40 0 0 {name=l20 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1020 -40 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 80 0 0 {name=MS l=2u w=117u ng=13 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 80 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=MPB l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1300 -300 0 0 {name=CP model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -40 0 0 {name=MSBC l=0.45u w=4.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -40 0 0 {name=l23 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1220 -40 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 80 0 0 {name=MSB l=2u w=4.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 80 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1300 -270 0 1 {name=l26 sig_type=std_logic lab=vcpl}
