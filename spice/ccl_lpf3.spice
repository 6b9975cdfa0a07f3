* Receive low-pass filter top: bias, ladder core, test multiplexer and sequencer

.include ccl3_core.spice
.include test_mux.spice

.subckt ccl_lpf3 inp out vcm ibias trim0 trim1 trim2 test_x test_y tm_en tm_step rst_n vdda vddd vss

* BIAS
xbias ibias vdda vss vbp vcp vbn vcn bias_gen

* LADDER
xcore inp out vcm trim0 trim1 trim2 vbp vcp vbn vcn n1 n2 x1 x2 x3 x4 vdda vss ccl3_core

* TEST MODE
* Y of u1 to u4 is n1, out, n2 and n2
xseq tm_en tm_step rst_n sel0 sel1 sel2 sel3 vddd vss tm_seq
xmux sel0 sel1 sel2 sel3 x1 n1 x2 out x3 n2 x4 n2 test_x test_y vdda vddd vss test_mux

* WIRE LOADS OF THE DRAWN TOP
* Straps from the core to test_mux and to the IP's out pin, from a flat extraction of the drawn top less
* the core and test_mux extracted alone (README, The top). The banks' fixed capacitors give back n1's and
* out's share, so each ladder node keeps its nominal total.
xwn1 n1 vss cparasitic c=46f
xwn2 n2 vss cparasitic c=4.5f
xwout out vss cparasitic c=65f
xwx1 x1 vss cparasitic c=3.3f
xwx2 x2 vss cparasitic c=14.7f
xwx3 x3 vss cparasitic c=14.4f
xwx4 x4 vss cparasitic c=3.3f

* ESTIMATED WIRE LOADS
xwsel0 sel0 vss cparasitic c=10f
xwsel1 sel1 vss cparasitic c=10f
xwsel2 sel2 vss cparasitic c=10f
xwsel3 sel3 vss cparasitic c=10f
.ends ccl_lpf3
