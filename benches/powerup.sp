ccl_lpf3 power-up: vdda first, vddd 5 us later, then a 10 MHz tone

* KLU runs this deck 10 to 16 % faster; ngspice runs no .noise with it, so noise.sp and ccii.sp keep Sparse
.option klu
.include ../spice/ccl_lpf3.spice
.include ../build/logic/tm_seq.spice

* Production trim code of the run's corner
.include ../spice/trim_table.spice

xdut inp out vcm ibias trim0 trim1 trim2 test_x test_y tm_en tm_step rst_n vdda vddd 0 ccl_lpf3

* SUPPLY SEQUENCE
* vdda ramps in 1 us, vddd stays at 0 V until 5 us
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 5u 0 5.5u {vdd_lo})
vref vref 0 pwl(0 0 1u {vdd})
.include reference.spice
xref ibias vref bench_reference
vcmsrc vcmsrc 0 pwl(0 0 1u 1.0)
rcm vcmsrc vcm 2

* INPUT AND LOAD
* The previous stage may be up first, so the input sits at 1.0 V from time zero
vlevel level 0 1.0
vsrc src level dc 0 sin(0 0.1 10meg 6u)
rsrc src inp 10
cload out 0 1p

* TESTER, WITH A CURRENT PROBE ON EACH PIN
vprobex test_x px 0
vprobey test_y py 0
cpadx px 0 2p
ctstx px 0 10p
rtstx px 0 10meg
cpady py 0 2p
ctsty py 0 10p
rtsty py 0 10meg

* TRIM PINS
vtrim0 t0 0 pwl(0 0 1u {vdd})
vtrim1 t1 0 pwl(0 0 1u {vdd})
rtrim0 t0 trim0 1k
rtrim1 t1 trim1 1k
rtrim2 trim2 0 1k

* TESTER LOGIC
* Reset released at 5.8 us once vddd is up, tm_en and tm_step stay low
vrst rsts 0 pwl(0 0 5.8u 0 5.801u {vdd_lo})
rrst rsts rst_n 1k
ren tm_en 0 1k
rstep tm_step 0 1k

.control
save v(out) v(src) i(vprobex) i(vprobey)
tran 1n 7.2u 0 2n

* GATE CURRENT BEFORE AND AFTER VDDD
let pin_current = abs(i(vprobex)) + abs(i(vprobey))
meas tran gate_early max pin_current from=0 to=5u
meas tran gate_late max pin_current from=5u to=6u
let gate_ua = 1e6*max(gate_early, gate_late)
echo "gate_leak_ua = $&gate_ua"

* TONE AFTER POWER-UP
let w = 2*pi*10e6
let oc = v(out)*cos(w*time)
let os = v(out)*sin(w*time)
let sc = v(src)*cos(w*time)
let ss = v(src)*sin(w*time)
meas tran out_cos integ oc from=6.7u to=7.2u
meas tran out_sin integ os from=6.7u to=7.2u
meas tran src_cos integ sc from=6.7u to=7.2u
meas tran src_sin integ ss from=6.7u to=7.2u
let pass = 20*log10(sqrt(out_cos^2 + out_sin^2)/sqrt(src_cos^2 + src_sin^2))
echo "pass_db = $&pass"
.endc
.end
