ccl_lpf3 function: test-mode session, then a 10 MHz tone through the whole circuit

* KLU runs this deck 10 to 16 % faster; ngspice runs no .noise with it, so noise.sp and ccii.sp keep Sparse
.option klu
.include ../spice/ccl_lpf3.spice
.include ../build/logic/tm_seq.spice
.include fixture.spice

* Production trim code of the run's corner
.include ../spice/trim_table.spice

xdut inp out vcm ibias trim0 trim1 trim2 test_x test_y tm_en tm_step rst_n vdda vddd 0 ccl_lpf3

* TONE
* 100 mV peak from 0.8 us, after the test-mode session has ended
vsrc src 0 dc 1.0 sin(1.0 0.1 10meg 0.8u)

* TESTER SESSION
* Reset, enter, four steps, then leave with tm_step idle
vrst rsts 0 pwl(0 0 50n 0 51n {vdd_lo})
ven ens 0 pwl(0 0 100n 0 101n {vdd_lo} 650n {vdd_lo} 651n 0)
vstep steps 0 pwl(0 0 200n 0 201n {vdd_lo} 240n {vdd_lo} 241n 0
+ 300n 0 301n {vdd_lo} 340n {vdd_lo} 341n 0
+ 400n 0 401n {vdd_lo} 440n {vdd_lo} 441n 0
+ 500n 0 501n {vdd_lo} 540n {vdd_lo} 541n 0)
rrst rsts rst_n 1k
ren ens tm_en 1k
rstep steps tm_step 1k

.control
save v(out) v(src)
* Absolute tolerances a hundred times tighter than the kit's defaults, because runs stalled at tm_step
* edges with "timestep too small", as the offset bench's samples did (doc/failures/offset-timestep.md)
option abstol=1e-12 vntol=1e-6
tran 0.5n 1.8u 0 0.5n

* DFT OVER FIVE PERIODS
let w = 2*pi*10e6
let oc = v(out)*cos(w*time)
let os = v(out)*sin(w*time)
let sc = v(src)*cos(w*time)
let ss = v(src)*sin(w*time)
meas tran out_cos integ oc from=1.3u to=1.8u
meas tran out_sin integ os from=1.3u to=1.8u
meas tran src_cos integ sc from=1.3u to=1.8u
meas tran src_sin integ ss from=1.3u to=1.8u
let amp_out = sqrt(out_cos^2 + out_sin^2)
let amp_src = sqrt(src_cos^2 + src_sin^2)
let pass = 20*log10(amp_out/amp_src)
echo "pass_db = $&pass"
.endc
.end
