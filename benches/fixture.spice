* Bench surroundings of ccl_lpf3: supplies, references, loads and trim pins

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd_lo}

* REFERENCES
* The 50 uA reference has its own supply, so i(vdda) is the IP's current alone
vref vref 0 {vdd}
.include reference.spice
xref ibias vref bench_reference
vcmsrc vcmsrc 0 1.0
rcm vcmsrc vcm 2

* INPUT DRIVER
rsrc src inp 10

* NEXT STAGE
cload out 0 1p

* TESTER ON THE TEST PINS
cpadx test_x 0 2p
ctstx test_x 0 10p
rtstx test_x 0 10meg
cpady test_y 0 2p
ctsty test_y 0 10p
rtsty test_y 0 10meg

* TRIM PINS
* Static 3.3 V levels through 1 kOhm, code from .param code
vtrim0 t0 0 {vdd*(code-2*floor(code/2))}
vtrim1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 t2 0 {vdd*floor(code/4)}
rtrim0 t0 trim0 1k
rtrim1 t1 trim1 1k
rtrim2 t2 trim2 1k
