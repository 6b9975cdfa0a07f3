# Level shifter kept its selection after vddd was lost

**Seen**: switches testbench, vddd-loss case at the typical corner, run by hand on the previous lvl_shift with the case's deck. A shifter selected at 0.5 us kept en at 3.3 V 1 us after vddd and sel fell to 0 V, with vdda held at 3.3 V, and en never crossed 0.3 V in the run. A gate held on this way puts the 12 pF of tester load on a ladder node and moves the corner to about 10 MHz.

**Cause**: the shifter was a cross-coupled latch on vdda. Once vddd is gone, both input transistors (MN1 on sel and MN2 on its inverse) are off, so nothing writes the latch and it keeps whatever state it had. The weak pull-down MW on the deselect side set the state only at power-up, when the latch was still undecided.

**Fix**: MW is replaced by a weak pull-up MPW (hv PMOS 1/20 um, gate on vss) on the select node qb. qb now stays low only while MN1 conducts, so when sel falls with vddd, MPW pulls qb up and en falls with no clock and no latch state to clear. The cross-coupled pair still gives the fast edge in normal switching. MPW draws current only while the shifter is selected, and MN1 sinks about 30 times as much at 1.08 V. CU and CD stay for the power-up ramp. MP1 and MP2 go to 1/2 um and the input inverter to l = 0.26 um, at the same ratios, so that every device can be drawn by the project's row procedure.

Figures from `signoff sim signoff/lpf3.toml switches --corner typical|slow|fast` on this leaf:

| corner | en 1 us after vddd falls (V) | en below 0.3 V after (ns) | delay (ns) | selected current (uA) | deselected current (uA) |
|---|---|---|---|---|---|
| typical | 0.00 | 71 | 3.62 | 4.30 | 0.0002 |
| slow | 0.00 | 62 | 4.87 | 3.43 | 0.00001 |
| fast | 0.00 | 87 | 3.46 | 4.56 | 0.018 |

vddd falls to 0 V in 100 ns in this case, and en crosses 0.3 V while vddd is still between 0.17 V (fast) and 0.41 V (slow).
