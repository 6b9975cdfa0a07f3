* Extracted top with two shorted dummies and a continued line
.subckt ccl_lpf3 a b vdda vss
X0 a g vss vss sg13_hv_nmos ad=0.4p pd=2u as=0.4p ps=2u w=2u l=1u
X1 vss vss vss vss sg13_hv_nmos ad=0.4p pd=2u as=0.4p ps=2u w=2u l=1u
X2 vdda vdda vdda vdda sg13_hv_pmos ad=0.4p pd=2u
+ as=0.4p ps=2u w=2u l=1u
X3 vss vss vss rppd w=4u l=15u
X4 a b vss rppd w=4u l=15u
X5 b vss cap_cmim w=12u l=12u
X6 vss vss cap_cmim w=12u l=12u
.ends
