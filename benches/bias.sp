bias_gen supply current and bias headroom, extracted block on the bench reference

* SUPPLY AND REFERENCE
* The reference has its own supply, so i(vdda) is the block's current alone
vdda vdda 0 {vdd}
vref vref 0 {vdd}
.include reference.spice
xref ibias vref bench_reference

xdut ibias vdda 0 vbp vcp vbn vcn bias_gen

.control
set num_threads=1
save i(vdda) v(vdda) v(ibias) v(vbp) v(vcp) v(vbn) v(vcn)
tran 10n 5u
meas tran ia avg i(vdda) from=4u to=5u
meas tran va avg v(vdda) from=4u to=5u
meas tran vi avg v(ibias) from=4u to=5u
meas tran vp avg v(vbp) from=4u to=5u
meas tran vc avg v(vcp) from=4u to=5u
meas tran vn avg v(vbn) from=4u to=5u
meas tran vl avg v(vcn) from=4u to=5u
let idd = -ia*1e3
let ref_room = va - vi
let vbp_drop = va - vp
let vcp_drop = va - vc
echo "idd_ma = $&idd"
echo "ibias_v = $&vi"
echo "ref_room_v = $&ref_room"
echo "vbp_drop_v = $&vbp_drop"
echo "vcp_drop_v = $&vcp_drop"
echo "vbn_v = $&vn"
echo "vcn_v = $&vl"
.endc
.end
