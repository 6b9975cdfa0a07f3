ccii: one ccii_pos and one ccii_neg, each with its own bias_gen, X on a 1 kOhm rppd to vcm, Z held at 1.0 V

* SUPPLIES
* One vdda source per conveyor and per bias_gen, so each current is read alone
vddp vddp 0 {vdd}
vddn vddn 0 {vdd}
vdbp vdbp 0 {vdd}
vdbn vdbn 0 {vdd}

* BIAS
ibp 0 ibp 50u
rbp ibp 0 1meg
ibn 0 ibn 50u
rbn ibn 0 1meg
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
* cl* is the 150 fF of the loop test and rtm*/ctm* the test pins; both stay at 1 aF until altered
vxmp xp xpr 0
xrxp xpr vcmp 0 rppd w=4u l=15.16u m=1 b=0
ixp 0 xp dc 0 ac 0
clp xp 0 1e-18
rtmp xp tmp 300
ctmp tmp 0 1e-18
vxmn xn xnr 0
xrxn xnr vcmn 0 rppd w=4u l=15.16u m=1 b=0
ixn 0 xn dc 0 ac 0
cln xn 0 1e-18
rtmn xn tmn 300
ctmn tmn 0 1e-18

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

* LOOP GAIN
* The loop closes inside the leaf, so T = H/(1 - H) with H = v(x)/v(y), which equals v(x)/(v(y) - v(x))
alter clp c=150f
alter cln c=150f
ac dec 40 1meg 100g
let hp = v(xp)/v(yp)
let tp = hp/(1-hp)
let tpm = mag(tp)
let tpp = 180/pi*cph(tp)
meas ac fu_pos when tpm=1 fall=last
meas ac ph_pos find tpp at=fu_pos
let pm_deg_pos = 180+ph_pos
let hn = v(xn)/v(yn)
let tn = hn/(1-hn)
let tnm = mag(tn)
let tnp = 180/pi*cph(tn)
meas ac fu_neg when tnm=1 fall=last
meas ac ph_neg find tnp at=fu_neg
let pm_deg_neg = 180+ph_neg
print pm_deg_pos pm_deg_neg

* LOOP GAIN ON THE TEST PINS
* 300 Ohm, then 800 Ohm, in series with 12 pF; the lower margin is kept
alter ctmp c=12p
alter ctmn c=12p
ac dec 40 1meg 100g
let hp = v(xp)/v(yp)
let tp = hp/(1-hp)
let tpm = mag(tp)
let tpp = 180/pi*cph(tp)
meas ac fa_pos when tpm=1 fall=last
meas ac pha_pos find tpp at=fa_pos
let hn = v(xn)/v(yn)
let tn = hn/(1-hn)
let tnm = mag(tn)
let tnp = 180/pi*cph(tn)
meas ac fa_neg when tnm=1 fall=last
meas ac pha_neg find tnp at=fa_neg
set pha_pos = $&pha_pos
set pha_neg = $&pha_neg
alter rtmp r=800
alter rtmn r=800
ac dec 40 1meg 100g
let hp = v(xp)/v(yp)
let tp = hp/(1-hp)
let tpm = mag(tp)
let tpp = 180/pi*cph(tp)
meas ac fb_pos when tpm=1 fall=last
meas ac phb_pos find tpp at=fb_pos
let hn = v(xn)/v(yn)
let tn = hn/(1-hn)
let tnm = mag(tn)
let tnp = 180/pi*cph(tn)
meas ac fb_neg when tnm=1 fall=last
meas ac phb_neg find tnp at=fb_neg
let pm_tm_deg_pos = 180+phb_pos
let pm_tm_deg_neg = 180+phb_neg
if $pha_pos < $&phb_pos
  let pm_tm_deg_pos = 180+$pha_pos
end
if $pha_neg < $&phb_neg
  let pm_tm_deg_neg = 180+$pha_neg
end
print pm_tm_deg_pos pm_tm_deg_neg
alter ctmp c=1e-18
alter ctmn c=1e-18
alter clp c=1e-18
alter cln c=1e-18

* X RESISTANCE AND C_Z
* 1 A into X, less what the load takes
alter vys acmag=0
alter ixp acmag=1
alter ixn acmag=1
ac lin 1 60meg 60meg
let rx_ohm_pos = mag(v(xp)/(1-i(vxmp)))
let rx_ohm_neg = mag(v(xn)/(1-i(vxmn)))
print rx_ohm_pos rx_ohm_neg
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
