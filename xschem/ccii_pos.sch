v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {no tail cascode: no room at 3.0 V} -40 -80 0 0 0.2 0.2 {}
T {bulk on the common source} 240 -80 0 0 0.2 0.2 {}
T {load cascodes on vcn} 1020 -80 0 0 0.2 0.2 {}
T {output device, 300 uA standing} 1800 -80 0 0 0.2 0.2 {}
T {300 uA source} 240 180 0 0 0.2 0.2 {}
T {cascode compensation into n2} 1020 180 0 0 0.2 0.2 {}
T {vbn is not used} -400 160 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=y}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=x}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=z}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vdda}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vss}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vbp}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vcp}
C {iopin.sym} -400 80 0 0 {name=p8 lab=vbn}
C {iopin.sym} -400 120 0 0 {name=p9 lab=vcn}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT l=2u w=138u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=cs}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=M1 l=0.5u w=125u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l5 sig_type=std_logic lab=d2}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=x}
C {lab_pin.sym} 280 -30 0 1 {name=l7 sig_type=std_logic lab=cs}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=cs}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=M2 l=0.5u w=125u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=y}
C {lab_pin.sym} 540 -30 0 1 {name=l11 sig_type=std_logic lab=cs}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=cs}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=ML1 l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=d2}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MLC1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=ML2 l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1320 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MLC2 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 sig_type=std_logic lab=a}
C {lab_pin.sym} 1540 0 0 0 {name=l26 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1580 30 0 1 {name=l27 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1580 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 0 0 0 {name=MO l=0.45u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1800 0 0 0 {name=l30 sig_type=std_logic lab=a}
C {lab_pin.sym} 1840 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MOC l=0.45u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l33 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 260 0 0 {name=l34 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 290 0 1 {name=l35 sig_type=std_logic lab=o1}
C {lab_pin.sym} 20 260 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 260 0 0 {name=MPX l=2u w=276u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 290 0 1 {name=l37 sig_type=std_logic lab=px}
C {lab_pin.sym} 240 260 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 230 0 1 {name=l39 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 260 0 1 {name=l40 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 260 0 0 {name=MPXC l=0.5u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 1 {name=l41 sig_type=std_logic lab=x}
C {lab_pin.sym} 500 260 0 0 {name=l42 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 540 230 0 1 {name=l43 sig_type=std_logic lab=px}
C {lab_pin.sym} 540 260 0 1 {name=l44 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 260 0 0 {name=MZ l=0.45u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l45 sig_type=std_logic lab=z1}
C {lab_pin.sym} 760 260 0 0 {name=l46 sig_type=std_logic lab=a}
C {lab_pin.sym} 800 290 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 260 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 260 0 0 {name=CC model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 230 0 0 {name=l49 sig_type=std_logic lab=x}
C {lab_pin.sym} 1040 290 0 0 {name=l50 sig_type=std_logic lab=cc}
C {sg13g2_pr/rppd.sym} 1300 260 0 0 {name=RC w=2u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 230 0 0 {name=l51 sig_type=std_logic lab=cc}
C {lab_pin.sym} 1300 290 0 0 {name=l52 sig_type=std_logic lab=n2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 260 0 0 {name=MZC l=0.45u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 1 {name=l53 sig_type=std_logic lab=z}
C {lab_pin.sym} 1540 260 0 0 {name=l54 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1580 290 0 1 {name=l55 sig_type=std_logic lab=z1}
C {lab_pin.sym} 1580 260 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 260 0 0 {name=MPZ l=2u w=276u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 290 0 1 {name=l57 sig_type=std_logic lab=pz}
C {lab_pin.sym} 1800 260 0 0 {name=l58 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1840 230 0 1 {name=l59 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1840 260 0 1 {name=l60 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MPZC l=0.5u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l61 sig_type=std_logic lab=z}
C {lab_pin.sym} -20 520 0 0 {name=l62 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 490 0 1 {name=l63 sig_type=std_logic lab=pz}
C {lab_pin.sym} 20 520 0 1 {name=l64 sig_type=std_logic lab=vdda}
