# Test gate: conduction while vdda ramps under a live input

**Seen**: first powerup bench, slow corner, with the input source at 1.0 V from time zero and vdda ramping from 0 to 3.0 V in 1 us. The current into test_y peaked at 9.1 uA near 76 ns, with vdda at 0.23 V, and stayed near 9 uA for about 100 ns.

**Cause**: the PMOS of each Y gate has its body and its gate (enb) at vdda. While vdda is below the ladder node, the node at 1.0 V is the PMOS source, so Vsg is about 0.8 V and the channel conducts into the tester load. The drain-to-well junction is forward biased as well.

**Fix**: none in the circuit yet. The bench now ramps the input level with vdda, as the previous stage on the same supply does, and the hot-input case is listed as open. A gate whose PMOS body follows the higher of vdda and the pin, or an NMOS-only Y gate, would remove it.
