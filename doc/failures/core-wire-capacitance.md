# Core wires: wider straps moved the trim codes

**Seen**: after the core's straps were sized for the wire rows, the trim search moved every corner one code down (typical 3, slow 1, fast 6; `signoff sim signoff/lpf3.toml trim`, run folders build/me-trim2-*). At slow and code 1 the 240 MHz attenuation fell to 29.39 dB against 30 dB, and the slow corner drifted +1.35 % at 105 C against 0.5 %.

**Cause**: the wider TopMetal1 ladder tracks, Metal3 risers, bank risers and conveyor port tracks added 92, 119 and 87 fF at n1, n2 and out in the extraction (`signoff extract signoff/ccl3_core.toml ccl3_core`, against the same command on the previous core), about 5 % of each node at code 0. The plan keeps each whole node, wiring included, at its nominal value, and the trim table was set for that.

**Fix**: the fixed capacitor of each bank shrinks by the added wiring (C1 32.95 to 32.01 um square, C2 46.905 to 46.055, C3 20.795 to 19.35, in xschem/cap_banks.tcl and layout/ccl3_core.tcl). The corners returned to codes 4, 2 and 7 with every trim row met (build/me-trim3-*). The X nodes kept about 40 fF more than before, which raised the slow drift (ladder-drift.md).

The drawn top then added 46 fF at n1 and 65 fF at out with its straps to test_mux and the out pin, which spice/ccl_lpf3.spice now carries, and C1 and C3 gave that back too. With every load in place the corners sat 1.5 to 2.5 % under the search target at their codes, and the slow corner's 30 MHz droop came to -0.495 dB against -0.5 dB (build/me-trim5-slow). Each fixed capacitor therefore sits a further 1.5 % of its node at code 4 lower, which is inside the plan's 2 % for the whole node: C1 31.085 um square, C2 45.45 and C3 17.43.

## Shorts while sizing the straps

Two shorts reached LVS while the risers were moved next to the block edges. The resistor block's vss stub crossed the Via3 arrays of the X and n2 risers at the upper conveyor's port heights, and the 4 um tall cut arrays of the supply risers reached the y port stubs that pass them. Each showed as all ports shorted in `signoff run signoff/ccl3_core.toml`. The resistor block's vss now meets the vss strap where the strap passes over it, and the supply arrays are 3.2 um tall on Metal4 with their upper cuts on a taller area, since only Metal4 has neighbours at a port.
