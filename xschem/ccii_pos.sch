v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {300 uA tail (6 bias units),} 380 -380 0 0 0.2 0.2 {}
T {no cascode: no room at 3.0 V} 380 -362 0 0 0.2 0.2 {}
T {60/0.45 pair: small} 20 -140 0 0 0.2 0.2 {}
T {gate load on X} 20 -122 0 0 0.2 0.2 {}
T {40 um cascodes keep the} -180 -50 0 0 0.2 0.2 {}
T {compensation node low-ohmic} -180 -32 0 0 0.2 0.2 {}
T {L = 0.7 um load for DC gain} 250 160 0 0 0.2 0.2 {}
T {CC 16 um square, into} -180 20 0 0 0.2 0.2 {}
T {the load cascode source} -180 38 0 0 0.2 0.2 {}
T {350 uA (7 units):} 760 -380 0 0 0.2 0.2 {}
T {linear to +/-275 uA at X} 760 -362 0 0 0.2 0.2 {}
T {80/0.45: gate area} 740 150 0 0 0.2 0.2 {}
T {at a set by speed} 740 168 0 0 0.2 0.2 {}
T {CX sets the lead of the} 900 20 0 0 0.2 0.2 {}
T {Z current (RC only)} 900 38 0 0 0.2 0.2 {}
T {CF 3 um: more lead} 1240 130 0 0 0.2 0.2 {}
T {droops the passband} 1240 148 0 0 0.2 0.2 {}
T {vbn is not used} -400 -140 0 0 0.2 0.2 {}
T {RDO, RDZ 4/3 um (210 Ohm):} 740 200 0 0 0.2 0.2 {}
T {degeneration for Z gain match} 740 218 0 0 0.2 0.2 {}
N -40 -400 350 -400 {}
N 350 -400 720 -400 {}
N 720 -400 1160 -400 {}
N -40 240 220 240 {}
N 220 240 480 240 {}
N 480 240 720 240 {}
N 720 240 880 240 {}
N 880 240 1160 240 {}
N 350 -400 350 -310 {}
N 350 -310 350 -280 {}
N 720 -400 720 -350 {}
N 720 -350 720 -320 {}
N 480 140 480 240 {}
N 480 110 480 140 {}
N 220 140 220 240 {}
N 220 110 220 140 {}
N 220 -190 350 -190 {}
N 350 -190 480 -190 {}
N 350 -250 350 -190 {}
N 220 -190 220 -160 {}
N 480 -190 480 -160 {}
N 0 -160 180 -160 {}
N 220 -130 220 -70 {}
N 220 -70 220 -50 {}
N 480 -130 480 -90 {}
N 480 -90 480 -50 {}
N 220 10 220 45 {}
N 220 45 220 80 {}
N 480 10 480 80 {}
N 260 110 350 110 {}
N 350 110 440 110 {}
N 350 -90 480 -90 {}
N 350 -90 350 110 {}
N 60 110 60 140 {}
N 60 200 60 220 {}
N 60 220 100 220 {}
N 100 45 100 220 {}
N 100 45 220 45 {}
N 220 -70 660 -70 {}
N 660 -70 660 110 {}
N 660 110 680 110 {}
N 660 110 660 180 {}
N 660 180 1100 180 {}
N 1100 110 1100 180 {}
N 1100 110 1120 110 {}
N 720 -290 720 -270 {}
N 720 -210 720 -160 {}
N 720 -160 720 -100 {}
N 720 -100 720 -50 {}
N 720 10 720 80 {}
N 520 -160 720 -160 {}
N 720 -160 860 -160 {}
N 880 -100 880 -70 {}
N 720 -100 880 -100 {}
N 880 -10 880 240 {}
N 1160 10 1160 45 {}
N 1160 45 1160 80 {}
N 1160 45 1300 45 {}
N 1160 -400 1160 -350 {}
N 1160 -350 1160 -320 {}
N 1160 -290 1160 -270 {}
N 1160 -210 1160 -130 {}
N 1160 -130 1160 -50 {}
N 1160 -130 1320 -130 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 330 -280 0 0 {name=MT l=2u w=276u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -160 0 0 {name=M2 l=0.45u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -160 0 1 {name=M1 l=0.45u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -20 0 0 {name=MLC2 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -20 0 1 {name=MLC1 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 110 0 1 {name=ML2 l=0.7u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 110 0 0 {name=ML1 l=0.7u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 60 80 0 0 {name=CC model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 60 170 0 0 {name=RC w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -320 0 0 {name=MPX l=2u w=322u ng=28 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -240 0 0 {name=MPXC l=0.5u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -20 0 0 {name=MOC l=0.45u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 110 0 0 {name=MO l=0.45u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 880 -40 0 0 {name=CX model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -20 0 0 {name=MZC l=0.45u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 110 0 0 {name=MZ l=0.45u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -320 0 0 {name=MPZ l=2u w=322u ng=28 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -240 0 0 {name=MPZC l=0.5u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1300 75 2 0 {name=CF model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {ipin.sym} 0 -160 0 0 {name=p1 lab=y}
C {iopin.sym} 860 -160 0 0 {name=p2 lab=x}
C {iopin.sym} 1320 -130 0 0 {name=p3 lab=z}
C {iopin.sym} -40 -400 0 1 {name=p4 lab=vdda}
C {iopin.sym} -40 240 0 1 {name=p5 lab=vss}
C {iopin.sym} -400 -300 0 1 {name=p6 lab=vbp}
C {iopin.sym} -400 -260 0 1 {name=p7 lab=vcp}
C {iopin.sym} -400 -220 0 1 {name=p8 lab=vbn}
C {iopin.sym} -400 -180 0 1 {name=p9 lab=vcn}
C {lab_pin.sym} 720 -240 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 480 -20 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -20 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -20 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -20 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 310 -280 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 680 -320 0 0 {name=l7 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 680 -240 0 0 {name=l8 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 520 -20 0 1 {name=l9 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 180 -20 0 0 {name=l10 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 680 -20 0 0 {name=l11 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1120 -20 0 0 {name=l12 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 60 50 0 1 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 1300 105 0 1 {name=l14 sig_type=std_logic lab=y}
C {lab_pin.sym} 1160 -240 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1120 -320 0 0 {name=l16 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1120 -240 0 0 {name=l17 sig_type=std_logic lab=vcp}
N 720 140 720 160 {}
N 720 220 720 240 {}
C {sg13g2_pr/rppd.sym} 720 190 0 0 {name=RDO w=4e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 110 0 1 {name=lbRDO sig_type=std_logic lab=vss}
N 1160 140 1160 160 {}
N 1160 220 1160 240 {}
C {sg13g2_pr/rppd.sym} 1160 190 0 0 {name=RDZ w=4e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 110 0 1 {name=lbRDZ sig_type=std_logic lab=vss}
