test_mux readout: the drawn multiplexer with conveyor 1 selected and with none

* CONVEYOR 1 SELECTED
* The other conveyors' nodes sit at the top of the ladder swing, where the off gates leak most
vdda vdda 0 {vdd}
vddd vddd 0 {vdd_lo}
vsel sel_hi 0 {vdd_lo}
vx1 x1 0 1.0
vy1 y1 0 1.0
vhigh high 0 1.24
xsel sel_hi 0 0 0 x1 y1 high high high high high high test_x test_y vdda vddd 0 test_mux
rtx test_x 0 10meg
rty test_y 0 10meg

* NONE SELECTED
* Test pins held at 1.0 V read the leakage of all eight gates
vpin_x pin_x 0 1.0
vpin_y pin_y 0 1.0
xoff 0 0 0 0 high high high high high high high high pin_x pin_y vdda vddd 0 test_mux

.control
set num_threads=1
op
let err_x = abs(v(test_x) - v(x1))*1e3
let err_y = abs(v(test_y) - v(y1))*1e3
let err = max(err_x, err_y)
let ron_x = (v(x1) - v(test_x))/(v(test_x)/10e6)
let ron_y = (v(y1) - v(test_y))/(v(test_y)/10e6)
let leak = max(abs(i(vpin_x)), abs(i(vpin_y)))*1e12
echo "read_err_mv = $&err"
echo "ron_x_ohm = $&ron_x"
echo "ron_y_ohm = $&ron_y"
echo "off_leak_pa = $&leak"
.endc
.end
