# Level shifter woke up undecided with only a weak pull-down

The first lvl_shift relied on the always-on pull-down MW (hv NMOS 0.3/20 um, gate on vdda) alone to wake deselected while vddd is absent. In the power-up case of the switches testbench at the slow corner (ss, 0 °C, vdda ramp to 3.0 V in 1 µs), probing the latch showed q ahead of qb during the ramp, by about 0.1 V at vdda = 0.9 V. The latch only turned the right way once MW came out of weak inversion near vdda = 1.0 V, and the tgate enable rose to 0.12 V on the way (peak gate current 0.12 µA).

The cause is load asymmetry at the outputs. out drives the large NMOS gates of two tgates and stays low early in the ramp, while outb drives two small PMOS gates and rises with vdda, coupling q up through the gate capacitance of its inverter. With PMOS and NMOS thresholds close together, a process corner with a fast PMOS could let the latch regenerate in the wrong direction before MW conducts.

We added two 40 fF cap_cmim: CU from vdda to qb and CD from q to vss. qb now follows vdda from the start of the ramp and q stays below 0.1 V, so the state is set by capacitive division before any device conducts, and MW holds it on slow ramps. The fix carries no static current. Peak gate current in the same run fell to 0.01 µA, and crossings at ss, sf and fs, 0 and 105 °C, ramps of 10 ns to 100 µs and a 40 % wider MP2 all woke deselected in scratch decks run outside the testbench. The delay grew from 1.4 to 4.4 ns at the slow corner.
