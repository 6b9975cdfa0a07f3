ccl_lpf3 magnitude response from 1 MHz to 1 GHz at the trim code given as the code parameter
.include ../../spice/ccl_lpf3.spice
.include ../../build/logic/tm_seq.spice
.include ../../benches/fixture.spice

xdut inp out vcm ibias trim0 trim1 trim2 test_x test_y tm_en tm_step rst_n vdda vddd 0 ccl_lpf3
vsrc src 0 dc 1.0 ac 1

* NORMAL MODE
vrst rst_n 0 0
ven tm_en 0 0
vstep tm_step 0 0
.csparam run_code={code}

.control
set num_threads=1
save v(out)

* 40 POINTS A DECADE
ac dec 40 1meg 1g
let magnitude = vdb(out)
wrdata magnitude.dat magnitude

let dc_db = magnitude[0]
let relative = magnitude - dc_db
meas ac corner when relative=-3.0103 fall=1
let corner_mhz = corner/1e6
echo "code_used = $&run_code"
echo "gain1m_db = $&dc_db"
echo "corner_mhz = $&corner_mhz"
.endc
.end
