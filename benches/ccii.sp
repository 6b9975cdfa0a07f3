ccii: one ccii_pos and one ccii_neg, each with its own bias_gen, X on a 1 kOhm rppd to vcm, Z held at 1.0 V

* SUPPLIES
* One vdda source per conveyor and per bias_gen, so each current is read alone
vddp vddp 0 {vdd}
vddn vddn 0 {vdd}
vdbp vdbp 0 {vdd}
vdbn vdbn 0 {vdd}

* BIAS
* Each bias_gen on its own bench reference, fed from vref so that no conveyor supply carries it
vref vref 0 {vdd}
.include reference.spice
xrbp ibp vref bench_reference
xrbn ibn vref bench_reference
xbp ibp vdbp 0 vbpp vcpp vbnp vcnp bias_gen
xbn ibn vdbn 0 vbpn vcpn vbnn vcnn bias_gen

* COMMON MODE
vcmp vcmp0 0 1.0
rcmp vcmp0 vcmp 2
vcmn vcmn0 0 1.0
rcmn vcmn0 vcmn 2

* Y DRIVE
* The 500 Ohm source resistors are noiseless, so vn_nv is the conveyor and its bias_gen alone
vys ys 0 dc 1.0 ac 0
rysp ys yp1 500 noisy=0
vyyp yp1 yp 0
rysn ys yn1 500 noisy=0
vyyn yn1 yn 0

* X LOADS
vxmp xp xpr 0
xrxp xpr vcmp 0 rppd w=4u l=15.16u m=1 b=0
ixp 0 xp dc 0 ac 0
vxmn xn xnr 0
xrxn xnr vcmn 0 rppd w=4u l=15.16u m=1 b=0
ixn 0 xn dc 0 ac 0

* CONVEYORS
* i(vz*) is the current out of Z
vzp zp 0 dc 1.0 ac 0
vzn zn 0 dc 1.0 ac 0
xdp yp xp zp vddp 0 vbpp vcpp vbnp vcnp ccii_pos
xdn yn xn zn vddn 0 vbpn vcpn vbnn vcnn ccii_neg

.control
set num_threads=1
* SUPPLY CURRENTS AND BIAS LINES
op
let vbp_v = v(vbpp)
let vcp_v = v(vcpp)
let vbn_v = v(vbnp)
let vcn_v = v(vcnp)
print vbp_v vcp_v vbn_v vcn_v
let idd_ma_pos = -i(vddp)*1e3
let idd_ma_neg = -i(vddn)*1e3
let idd_bias_ma_pos = -i(vdbp)*1e3
let idd_bias_ma_neg = -i(vdbn)*1e3
print idd_ma_pos idd_ma_neg idd_bias_ma_pos idd_bias_ma_neg

* FOLLOWER AND CURRENT GAIN
* Y from 0.75 to 1.25 V moves X by about +/-250 uA; eps_i is signed
dc vys 0.75 1.25 0.5
let dvy_p = v(yp)[1]-v(yp)[0]
let dvy_n = v(yn)[1]-v(yn)[0]
let eps_v_pct_pos = 100*(1-(v(xp)[1]-v(xp)[0])/dvy_p)
let eps_v_pct_neg = 100*(1-(v(xn)[1]-v(xn)[0])/dvy_n)
let eps_i_pct_pos = 100*((i(vzp)[1]-i(vzp)[0])/(i(vxmp)[1]-i(vxmp)[0])-1)
let eps_i_pct_neg = 100*(-(i(vzn)[1]-i(vzn)[0])/(i(vxmn)[1]-i(vxmn)[0])-1)
print eps_v_pct_pos eps_v_pct_neg eps_i_pct_pos eps_i_pct_neg

* INVERTING MIRROR HEADROOM
* Z at its 0.76 V low end; vdss is the model's own saturation voltage
alter vzn dc=0.76
op
let sat_margin_mv_neg = 1e6
let margin = 1e3*(@n.xdn.xmpd.nsg13_hv_pmos[vds] - @n.xdn.xmpd.nsg13_hv_pmos[vdss])
if margin < sat_margin_mv_neg
  let sat_margin_mv_neg = margin
end
let margin = 1e3*(@n.xdn.xmpdc.nsg13_hv_pmos[vds] - @n.xdn.xmpdc.nsg13_hv_pmos[vdss])
if margin < sat_margin_mv_neg
  let sat_margin_mv_neg = margin
end
let margin = 1e3*(@n.xdn.xmpo.nsg13_hv_pmos[vds] - @n.xdn.xmpo.nsg13_hv_pmos[vdss])
if margin < sat_margin_mv_neg
  let sat_margin_mv_neg = margin
end
let margin = 1e3*(@n.xdn.xmpoc.nsg13_hv_pmos[vds] - @n.xdn.xmpoc.nsg13_hv_pmos[vdss])
if margin < sat_margin_mv_neg
  let sat_margin_mv_neg = margin
end
let margin = 1e3*(@n.xdn.xms.nsg13_hv_nmos[vds] - @n.xdn.xms.nsg13_hv_nmos[vdss])
if margin < sat_margin_mv_neg
  let sat_margin_mv_neg = margin
end
let margin = 1e3*(@n.xdn.xmsc.nsg13_hv_nmos[vds] - @n.xdn.xmsc.nsg13_hv_nmos[vdss])
if margin < sat_margin_mv_neg
  let sat_margin_mv_neg = margin
end
print sat_margin_mv_neg
alter vzn dc=1.0

* Z OUTPUT RESISTANCE
dc vzp 0.75 0.77 0.01
let rz_lo_kohm_pos = 0.02/(i(vzp)[0]-i(vzp)[2])/1e3
print rz_lo_kohm_pos
dc vzp 1.23 1.25 0.01
let rz_hi_kohm_pos = 0.02/(i(vzp)[0]-i(vzp)[2])/1e3
print rz_hi_kohm_pos
dc vzn 0.75 0.77 0.01
let rz_lo_kohm_neg = 0.02/(i(vzn)[0]-i(vzn)[2])/1e3
print rz_lo_kohm_neg
dc vzn 1.23 1.25 0.01
let rz_hi_kohm_neg = 0.02/(i(vzn)[0]-i(vzn)[2])/1e3
print rz_hi_kohm_neg

* FOLLOWER LAG, NET Z LAG AND C_Y
* The net Z lag is that of the Z current against the Y voltage; the follower lag is X against Y
alter vys acmag=1
ac lin 1 60meg 60meg
let follower_lag_deg_pos = -180/pi*cph(v(xp)/v(yp))
let follower_lag_deg_neg = -180/pi*cph(v(xn)/v(yn))
* ccii_neg's Z current is inverted, so its phase is taken of the negated current; both stay in (-180, 180]
let z_lag_deg_pos = -180/pi*phase(i(vzp)/v(yp))
let z_lag_deg_neg = -180/pi*phase(-i(vzn)/v(yn))
print follower_lag_deg_pos follower_lag_deg_neg z_lag_deg_pos z_lag_deg_neg
ac lin 1 10meg 10meg
let cy_ff_pos = 1e15*imag(i(vyyp)/v(yp))/(2*pi*1e7)
let cy_ff_neg = 1e15*imag(i(vyyn)/v(yn))/(2*pi*1e7)
print cy_ff_pos cy_ff_neg

* X RESISTANCE AND C_Z
* 1 A into X, less what the load takes
alter vys acmag=0
alter ixp acmag=1
alter ixn acmag=1
ac lin 1 60meg 60meg
* rx is the real part; the magnitude zx is mostly the inductive part that the follower's lag makes
let zx_pos = v(xp)/(1-i(vxmp))
let zx_neg = v(xn)/(1-i(vxmn))
let rx_ohm_pos = real(zx_pos)
let rx_ohm_neg = real(zx_neg)
let zx_ohm_pos = mag(zx_pos)
let zx_ohm_neg = mag(zx_neg)
print rx_ohm_pos rx_ohm_neg zx_ohm_pos zx_ohm_neg
alter ixp acmag=0
alter ixn acmag=0
alter vzp acmag=1
alter vzn acmag=1
ac lin 1 10meg 10meg
let cz_ff_pos = -1e15*imag(i(vzp))/(2*pi*1e7)
let cz_ff_neg = -1e15*imag(i(vzn))/(2*pi*1e7)
print cz_ff_pos cz_ff_neg
alter vzp acmag=0
alter vzn acmag=0

* NOISE
* Referred to the Y source from the X output
noise v(xp) vys lin 1 10meg 10meg
let vn_nv_pos = 1e9*inoise_spectrum
print vn_nv_pos
noise v(xn) vys lin 1 10meg 10meg
let vn_nv_neg = 1e9*inoise_spectrum
print vn_nv_neg
.endc
.end
