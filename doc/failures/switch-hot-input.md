# Test gate: conduction while vdda ramps under a live input

**Seen**: first powerup bench, slow corner, with the input source at 1.0 V from time zero and vdda ramping from 0 to 3.0 V in 1 us. The current into test_y peaked at 9.1 uA near 76 ns, with vdda at 0.23 V, and stayed near 9 uA for about 100 ns.

**Cause**: the PMOS of each Y gate has its body and its gate (enb) at vdda. While vdda is below the ladder node, the node at 1.0 V is the PMOS source, so Vsg is about 0.8 V and the channel conducts into the tester load. The drain-to-well junction is forward biased as well.

**Fix**: every test gate is now an NMOS alone (xschem/tgate.sch, 12/0.6 um, two fingers), with its gate driven from the level shifter at 3.3 V. With vdda collapsed the gate sits at 0 V, so no channel forms from a ladder node at 0.76 to 1.24 V, and there is no PMOS well to forward bias. The 3.3 V gate drive keeps the on resistance at 228 to 380 Ohm over 0.76 to 1.24 V at the slow corner (`signoff sim signoff/lpf3.toml switches --corner slow`, commit baef798). The powerup bench holds the input at 1.0 V from time zero, and its row powerup_pin_current (at most 1 uA) reads 0.23 uA at the slow corner (`signoff sim signoff/lpf3.toml powerup --corner slow`, commit baef798).
