ccl3_core flat loss and corner: AC through the drawn core with its bias generator
.include fixture.spice

* BIAS GENERATOR
* bias_gen has a configuration of its own, so the core's bench takes its schematic. xschem writes
* the leaf as a top level with its .subckt line commented out, so the deck wraps it.
.subckt bias_gen ibias vdda vss vbp vcp vbn vcn
.include ../build/netlist/bias_gen.spice
.ends bias_gen

* Production trim code of the run's corner
.include ../spice/trim_table.spice

xbias ibias vdda 0 vbp vcp vbn vcn bias_gen
xdut inp out vcm trim0 trim1 trim2 vbp vcp vbn vcn n1 n2 x1 x2 x3 x4 vdda 0 ccl3_core

vsrc src 0 dc 1.0 ac 1

.control
set num_threads=1
save v(out)
ac dec 50 100k 200meg
let gain = vdb(out)
meas ac loss_1m find gain at=1e6
let edge = loss_1m - 3
meas ac f3db when gain=edge fall=1
let loss = loss_1m
let corner = f3db/1e6
echo "loss_db = $&loss"
echo "f3db_mhz = $&corner"
.endc
.end
