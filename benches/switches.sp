Test-pin switches: NMOS test gate and level shifter

.include ../build/netlist/tgate.spice
.include ../build/netlist/lvl_shift.spice

* TESTER LOAD
.subckt tester pin vss
cpad pin vss 2p
cload pin vss 10p
rload pin vss 10meg
.ends

* GATE ON, 10 UA DRAWN FROM THE PIN
von_en on_en 0 {vdd}
von_a on_a 0 1.0
xg_on on_a on_b on_en 0 tgate
xt_on on_b 0 tester
ion on_b 0 10u

* GATE OFF, CAPACITANCE AT 1.0 V AND LEAKAGE AT 1.24 V
voff_en off_en 0 0
voff_a off_a 0 dc 1.0 ac 1
voff_l leak_a 0 1.24
xg_off off_a off_b off_en 0 tgate
xt_off off_b 0 tester
xg_leak leak_a leak_b off_en 0 tgate
xt_leak leak_b 0 tester

* SHIFTER DELAY, TWO GATES AS LOAD
vdda_d vdda_d 0 {vdd}
vddd_d vddd_d 0 {vdd_lo}
vin_d in_src 0 pulse(0 {vdd_lo} 10n 0.2n 0.2n 50n 200n)
rin_d in_src in_d 200
xls_d in_d out_d outb_d vdda_d vddd_d 0 lvl_shift
vcm_d cm_d 0 1.0
xgx_d cm_d pin_xd out_d 0 tgate
xgy_d cm_d pin_yd out_d 0 tgate
xtx_d pin_xd 0 tester
xty_d pin_yd 0 tester

* VDDD LOST WHILE SELECTED
* The sequencer's sel output falls with its own supply, so the input follows vddd down.
.param tloss=1.5u
vdda_l vdda_l 0 {vdd}
vddd_l vddd_l 0 pwl(0 {vdd_lo} {tloss} {vdd_lo} {tloss+0.1u} 0)
vin_l in_l_src 0 pwl(0 0 0.5u 0 {0.5u+0.2n} {vdd_lo} {tloss} {vdd_lo} {tloss+0.1u} 0)
rin_l in_l_src in_l 200
xls_l in_l en_l enb_l vdda_l vddd_l 0 lvl_shift
vcm_l cm_l 0 1.0
xgx_l cm_l pin_xl en_l 0 tgate
xgy_l cm_l pin_yl en_l 0 tgate
xtx_l pin_xl 0 tester
xty_l pin_yl 0 tester

* POWER-UP
* vdda ramps first and vddd stays at 0 for 5 us. Shifter 1 stays deselected, shifter 2 is selected at 9 us.
* Each shifter has its own supplies so that its static current can be read.
.param tsel=9u
vdda1 vdda1 0 pwl(0 0 1u {vdd})
vdda2 vdda2 0 pwl(0 0 1u {vdd})
vddd1 vddd1 0 pwl(0 0 5u 0 6u {vdd_lo})
vddd2 vddd2 0 pwl(0 0 5u 0 6u {vdd_lo})
vin1 in1_src 0 0
vin2 in2_src 0 pwl(0 0 {tsel} 0 {tsel+0.2n} {vdd_lo})
rin1 in1_src in1 200
rin2 in2_src in2 200
xls1 in1 en1 enb1 vdda1 vddd1 0 lvl_shift
xls2 in2 en2 enb2 vdda2 vddd2 0 lvl_shift

* Ladder node live at 1.0 V from time zero, as when the previous stage is up first
vcm cm_src 0 1.0
rcm cm_src cm 20
xgx1 cm gx1 en1 0 tgate
xgy1 cm gy1 en1 0 tgate
xgx2 cm gx2 en2 0 tgate
xgy2 cm gy2 en2 0 tgate
vmx1 gx1 px1 0
vmy1 gy1 py1 0
vmx2 gx2 px2 0
vmy2 gy2 py2 0
xtx1 px1 0 tester
xty1 py1 0 tester
xtx2 px2 0 tester
xty2 py2 0 tester

.control
* GATE ON
save on_a on_b i(von_a)
foreach tag 076 100 124
  let va = $tag/100
  alter von_a dc = $&va
  op
  let ron = (v(on_a) - v(on_b))/(-i(von_a))
  echo ron_{$tag}_ohm = $&ron
end

* GATE OFF
save off_a i(voff_a) i(voff_l)
op
let leak = -i(voff_l)*1e12
echo off_leak_pa = $&leak
ac lin 1 60e6 60e6
let coff = -imag(i(voff_a))/(2*pi*60e6)*1e15
echo off_cap_ff = $&coff

* SHIFTER DELAY
save in_d out_d outb_d vdda_d vddd_d
tran 5p 120n
let half_hi = v(vdda_d)[0]/2
let half_lo = v(vddd_d)[0]/2
meas tran td_sel_out trig v(in_d) val=$&half_lo rise=1 targ v(out_d) val=$&half_hi rise=1
meas tran td_sel_outb trig v(in_d) val=$&half_lo rise=1 targ v(outb_d) val=$&half_hi fall=1
meas tran td_desel_out trig v(in_d) val=$&half_lo fall=1 targ v(out_d) val=$&half_hi fall=1
meas tran td_desel_outb trig v(in_d) val=$&half_lo fall=1 targ v(outb_d) val=$&half_hi rise=1
let delay = max(max(td_sel_out, td_sel_outb), max(td_desel_out, td_desel_outb))*1e9
echo ls_delay_ns = $&delay

* VDDD LOST
* Times follow tloss = 1.5 us; en is read 1 us after vddd starts to fall
save en_l vdda_l
tran 1n 2.7u
meas tran ls_loss_sel_v find v(en_l) at=1.5u
meas tran loss_en_at find v(en_l) at=2.5u
* A failed meas keeps the old value, so a shifter that never falls prints the end of the run
let loss_cross = 2.7e-6
meas tran loss_cross when v(en_l)=0.3 fall=1 from=1.5u
let loss_fall = (loss_cross - 1.5e-6)*1e9
let loss_en = loss_en_at
* A shifter that never selected proves nothing, so it prints vdda
if ls_loss_sel_v < 0.9*v(vdda_l)[0]
  let loss_en = v(vdda_l)[0]
end
echo ls_loss_en_v = $&loss_en
echo ls_loss_fall_ns = $&loss_fall

* POWER-UP
save i(vmx1) i(vmy1) i(vmx2) i(vmy2) i(vdda1) i(vdda2) i(vddd1) i(vddd2) en1 enb1 en2 enb2
tran 2n 14u
let igate = max(max(abs(i(vmx1)), abs(i(vmy1))), max(abs(i(vmx2)), abs(i(vmy2))))
meas tran igate_peak max igate from=0 to=8.9u
let wake = igate_peak*1e6
echo wake_leak_ua = $&wake

let idd1 = -(i(vdda1) + i(vddd1))
let idd2 = -(i(vdda2) + i(vddd2))
meas tran idd_early1 avg idd1 from=8u to=8.9u
meas tran idd_early2 avg idd2 from=8u to=8.9u
meas tran idd_late1 avg idd1 from=13u to=14u
meas tran idd_late2 avg idd2 from=13u to=14u
let desel = max(max(idd_early1, idd_early2), idd_late1)*1e6
let selected = idd_late2*1e6
echo ls_idd_desel_ua = $&desel
echo ls_idd_sel_ua = $&selected

* enable levels at the end
meas tran ls_en_sel_v find v(en2) at=14u
meas tran ls_en_desel_v find v(en1) at=14u
.endc
.end
