* trim search
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=3.3
.param vdd_lo=1.2

.param code=0

.include "/work/main/trim_0_3.0/cells.spice"
.include "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "/work/main/spice/ccl_lpf3.spice"
.include "/work/main/build/logic/tm_seq.spice"
.include "/work/main/benches/fixture.spice"
xdut inp out vcm ibias trim0 trim1 trim2 test_x test_y tm_en tm_step rst_n vdda vddd 0 ccl_lpf3
vsrc src 0 dc 1.0 ac 1
vrst rst_n 0 0
ven tm_en 0 0
vstep tm_step 0 0

.control
op
let supply = v(vdda)
echo "search_vdd = $&supply"
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  ac dec 50 100k 1g
  let relative = vdb(out) - vdb(out)[0]
  meas ac corner when relative=-3.0103 fall=1
  echo "f3db_code$code = $&corner"
end
.endc
.end
