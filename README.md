# ccl_lpf3: receive low-pass filter IP, third-order CCII ladder (IHP SG13G2)

ccl_lpf3 is a continuous-time low-pass filter for the baseband receive path of a network PHY. It is a
third-order doubly terminated Butterworth ladder (R_S, C1, L2, C3, R_L) with a 60 MHz corner. The floating
inductor L2 is simulated by four second-generation current conveyors (CCII) around one grounded capacitor,
following the signal-flow-graph basic cell of "New Possibilities in Active Circuit Synthesis Using Current
Conveyors" (H. Sedef, 1994, doctoral thesis, in Turkish), Sections 4.2, 4.3 and 4.5.1. Every resistor is a
1 kOhm rppd and every capacitor a grounded cap_cmim with a 3-bit trim. A test mode puts the X and Y nodes of
one conveyor at a time on two test pins, stepped by a small sequencer on the 1.2 V standard cells.

```
 inp --R_S--+-- n1 --------------------------------+-- out (n3) --+-- R_L -- vcm
            |   |Y                             Y|  |              |
         C1 bank [u1 CCII+]X-Ra-vcm    vcm-Ra-X[u2 CCII-]      C3 bank, 1 pF next stage
            |   |Z                             Z|  ^
            |   +---------> n2 <----------------+  |Z
            |               |                    [u3 CCII+]X-Rb-vcm   (Y = n2)
            |            C2 bank
            +<-Z [u4 CCII-]X-Rb-vcm   (Y = n2)

 ibias -> bias_gen -> vbp, vcp, vbn, vcn of u1..u4       trim[2:0] -> C1, C2, C3 banks
 tm_en, tm_step, rst_n -> tm_seq (1.2 V) -> sel[3:0] -> 4 x lvl_shift -> 8 x tgate -> test_x, test_y
```

u1 and u2 put Ga(V1 - V3) into n2, and u3 and u4 return Gb V2 to out and n1, so the current from n1 to
out is (V1 - V3)/(s C2 Ra Rb), which is the inductor L2 = C2 Ra Rb.

## Ports

| pin | domain | description |
|---|---|---|
| inp | analog | input at 1.0 V common mode from a low-impedance driver; R_S is inside |
| out | analog | ladder node n3, unbuffered, for a 1 pF next stage; 6.02 dB flat loss |
| vcm | analog | 1.0 V reference, returns R_L, Ra and Rb |
| ibias | analog | 50 uA reference current into the IP |
| trim0, trim1, trim2 | 3.3 V static | capacitor trim code, 0 = -30 % to 7 = +30 % of Cn |
| test_x, test_y | analog | test pins, X and Y of the selected conveyor |
| tm_en, tm_step, rst_n | 1.2 V logic | test enable, step clock, active-low reset; tm_en moves only while tm_step is low |
| vdda, vddd, vss | supply | 3.0 to 3.6 V analog, 1.08 to 1.32 V logic, ground |

## Blocks

| block | view | file |
|---|---|---|
| ccii_pos, ccii_neg | xschem leaf | xschem/ccii_pos.sch, xschem/ccii_neg.sch |
| bias_gen | xschem leaf | xschem/bias_gen.sch |
| cap_bank1, cap_bank2, cap_bank3 | xschem leaves | xschem/cap_bank1.sch to cap_bank3.sch |
| tgate, lvl_shift | xschem leaves | xschem/tgate.sch, xschem/lvl_shift.sch |
| ccl3_core, test_mux, ccl_lpf3 | SPICE | spice/ |
| ccl3_core, bias_gen, test_mux | drawn from the kit's Magic generators | layout/ccl3_core.tcl, layout/bias_gen.tcl, layout/test_mux.tcl, layout/geometry.tcl |
| tm_seq | SystemVerilog, placed and routed in sg13g2_stdcell by the stock OpenROAD flow | rtl/tm_seq.sv, flow/ |
| ccl_lpf3 | real-number SystemVerilog model of the whole IP | model/ccl_lpf3.sv |

The ladder capacitors have the lossless values, Cn = 2.65, 5.3 and 2.65 pF. Code k gives
(0.700 + 0.0857 k) Cn at each node, node parasitics and the 1 pF next stage included. The trim search runs
at 27 C and 3.3 V for the run's process corner and takes the code nearest 59.52 MHz. The production trim
table, spice/trim_table.spice, types the code of each process corner once (typical 4, slow 2, fast 7), and
every deck that runs the ladder at a fixed code takes its corner's code from it through corner_id. The
trim bench prints its search's distance from the table (row trim_code).

Ra and Rb are 1 kOhm, each an rppd with a 93 Ohm rsil part (2 um wide) towards vcm. rsil's temperature coefficient
cancels the corner's drift from the conveyors' lag (doc/failures/ladder-drift.md).

## Layout

ccl3_core, bias_gen and test_mux are each drawn by a Magic Tcl script of their own (layout/ccl3_core.tcl,
layout/bias_gen.tcl, layout/test_mux.tcl), which places the kit's device generators and types every
position, track, riser slot and strap width. The procedures they share (device rows under a channel of
typed tracks, contact stacks, cut arrays) are in layout/geometry.tcl. `make layout` writes the three GDS
files under build/layout and adds EXTBlock over each rppd (layout/extblock.tcl), which Magic leaves out.

A channel crosses the core at mid height. Below it sit the C1 bank, u4, the C2 bank, u3 and the C3 bank,
from left to right, aligned at their top edges. Above it sit u1, the resistor block and u2, upside down and
aligned at their bottom edges, so that every port faces the channel and the ports of both conveyor types
meet it at the same heights. The columns are mirrored about the C2 bank's axis, which the resistor block
and C2's top-plate riser share. The channel has four bands:

| band | layer | nets |
|---|---|---|
| lowest | Metal4 | trim0 to trim2 and the bias lines at 0.4 um, x3 and x4 at 3 um |
| ladder | TopMetal1, 4 um | n2, n1, out, with n1 between n2 and out |
| supplies | TopMetal1, 12 um | vss, vdda |
| highest | Metal4, 3 um | x1, x2 |

Each block's ports reach the channel on typed risers in the gaps beside the conveyor columns: wide Metal3
for the ladder and X nodes, 4.4 um TopMetal2 for the supplies (nearest the block edge) and 0.3 um Metal3
for the trim and bias lines. The banks' top plates rise straight to their ladder tracks on TopMetal2. The
resistor block stands each rsil part of Ra and Rb in line below its rppd part, so that every ladder end
faces the channel and every vcm end faces the core's top edge. Its five vcm ends return on their own
Metal4 arms to the vcm pad, which is the star point and the core's vcm pin. inp, vcm, vdda and vss are
pins on the core's top edge (vdda and vss on 10 um TopMetal2 straps over the resistor block), the test
taps of x1 to x4 and n2 leave through the gaps to the top edge on 0.3 um Metal3, n1 and out end at the
left and right edges, and the trim and bias pins are on the left edge. Inside each conveyor the devices
that carry the X and Z currents sit nearest the ports, and x, z, vdda and vss run on wide tracks as far as
their last current-carrying drop. The device sizes of each leaf sit in one table in its script, and the
bank unit and base sizes in draw_banks.

Each rppd is drawn shorter than its 1 kOhm share by the wire measured on its path, at 65 Ohm/um of rppd
w=4u: R_S by 8.9 Ohm (inp, n1 to C1 and the top's inp strap), R_L by 8.1 Ohm, Ra by 8.3 Ohm and Rb by
11.7 Ohm (X path, link, vcm arm and the top's vcm strap). spice/ccl3_core.spice carries the drawn lengths.
`make wired` checks the result: it runs the trim bench at each corner on the design (full lengths, no
wires) and on the drawn core with every measured wire in series (doc/wired.md). The two agree within
+0.28 to -0.54 %, the largest at fast and 105 C from metal's temperature coefficient. R_S was drawn for
8.9 Ohm of wire, and the inp drop of the 2 um rsil row has since made it 10.1 Ohm. The benches of CI
simulate the drawn core without its wires, so their corner sits about 1.5 % above the wired core's.

Extraction is capacitance only, so the drawn wires' resistance is measured by layout/wires.tcl (bench
wires). It flattens the GDS, builds a resistor network of the metal and via shapes between the two ends of
each path in a paths file, and prints each path's resistance with the kit's typical and high-end sheet and
via resistances (libs.tech/magic/ihp-sg13g2-extract.tech). It also prints the highest ratio of the path's
peak current to the kit's current-density rule at 105 C (libs.doc/doc/SG13G2_os_process_spec.pdf,
Section 2.15) over every strap and via array on the path, the drawn lengths of n1 and out, and the part of
n2 that has no mirror image about the C2 bank's axis. layout/ccl3_core.tcl writes the paths file,
build/layout/ccl3_core.paths, beside the GDS, from the coordinates that it types. Each record is one line,
with coordinates in um in the top cell:

| record | meaning |
|---|---|
| `path NAME GROUP CURRENT_A LAYER X Y LAYER X Y` | series path with its peak current; GROUP is arm (star point first), series or rail |
| `length NAME LAYER X Y [X_LO Y_LO X_HI Y_HI]` | drawn length of the net at the point, Metal2 and above, in the window if one is given; the first two are compared |
| `mirror NAME AXIS_X LAYER X Y [X_LO Y_LO X_HI Y_HI]` | part of that length without an image about x = AXIS_X |

![ccl3_core layout](doc/ccl3_core_layout.png)

layout/picture.py, the one layout script in Python, draws these pictures with KLayout's layout view
(`make picture`), because KLayout's renderer has no Tcl interface and Magic's `plot pnm` writes PNM in its
own display styles. Every other layout script is Tcl.

signoff/ccl3_core.toml checks the core (DRC, LVS, capacitance extraction, the flat loss through the
extracted core, and the planted C2 fault), and signoff/bias_gen.toml checks bias_gen on its own (DRC, LVS,
extraction, and its analog supply current on the 50 uA reference against 0.4 mA, row bias_idd, which
`signoff run signoff/bias_gen.toml` in the CI run of commit a227c5b put at 0.294 to 0.300 mA over the
three corners).
The core's bench takes the schematic bias_gen. Every bench of signoff/lpf3.toml simulates the drawn blocks
from their extracted layouts. The figures below are from the runs named beside them, on the reworked core.

| figure | value |
|---|---|
| core size | 1113 x 381 um |
| core_loss_1m (`signoff run signoff/ccl3_core.toml`) | met, SIGNOFF PASS |
| extracted wiring on n1, n2, out, to ground and to other nets (`signoff extract`) | 245, 396, 279 fF |
| extracted wiring on x1 to x4 | 163 to 184 fF |
| n2 to out (bench coupling) | 2.8 fF |

The wires of the rework added 92, 119 and 87 fF at n1, n2 and out, which the banks' fixed capacitors
give back (doc/failures/core-wire-capacitance.md). Leaving one trim1 unit out of the drawn C2 bank
(tests/faults/ccl3_core_c2_unit_missing.patch) fails LVS.

test_mux is drawn by layout/test_mux.tcl as one row under a channel of typed tracks: the eight test gates
nearest the left edge, where every port is labelled on Metal4, then the four level shifters. Its device
sizes sit in one table at the top of the script. test_x and test_y run on the two tracks nearest the
gates and end at the same x, so each carries about 13 fF of extracted wiring in place of the 60 fF that
the schematic estimated. signoff/test_mux.toml checks it alone (DRC, LVS, capacitance extraction and the
read error through the extracted gates at each corner), and signoff/lpf3.toml simulates it from its
extracted layout. `make rules` runs layout/rules.tcl on it with `--absent topmetal2`, since it goes no
higher than TopMetal1.

With the drawn test_mux in place of the schematic one, the powerup bench's test-pin current rose from
0.054 to 0.234 uA at typical (0.264 uA slow, 0.129 uA fast, against 1 uA). The peaks are displacement
current of a few fC, about 20 ns wide, while the conveyors wake near vdda = 2.2 V, with every en at 0 V.
The extracted netlist puts about 0.9 fF between each conveyor node and its test pin (x1 to test_x, for
example), which the schematic gate does not have.

### The top

layout/ccl_lpf3.tcl assembles the IP. It reads the blocks' GDS into Magic as read-only cells (the core,
bias_gen, test_mux, and tm_seq's routed GDS from the stock flow), places each at a typed position and
orientation, takes every port's position from the block's label, and draws the IP's pins and the straps
between them. Each strap's layer, width and track are typed in the script. The IP is 1166 x 521 um.

The core sits at the bottom. Its inp, vdda, vcm and vss pins on the top edge continue as TopMetal2 straps,
each as wide as the core's own, straight up to the IP's pins on the top edge. test_mux and tm_seq form a
row over the core's top edge, and the straps pass over test_mux, which draws no TopMetal2. bias_gen
stands beside the core's left edge, reflected about its diagonal (Magic's 90v) so that its pins face
down at the height of the core's bias pins. vbp, vcp, vbn and vcn drop from it and turn straight into the
core's pins, and the trim lines and ibias run out to the IP's left edge below it. out continues on
TopMetal1 to the IP's right edge.

test_mux keeps its ports on its left edge, which stands 10 um right of the core's x4 tap. x1, x4 and n2
rise from their taps on 0.3 um Metal3 and enter test_mux's tracks on 0.4 um Metal4, n2 on both y3 and y4.
x3 and x2 leave the right gap on 0.4 um Metal4 lanes under test_mux, 6 um apart, and rise beside the
others. n1 climbs the gap beside bias_gen and out climbs beside the core's right edge, each to a Metal4
lane to test_mux, out above test_mux so that it does not run beside the X lanes. tm_seq is mirrored top
to bottom, so that its sel pins face test_mux and its labelled supply bars face up. The sel lines leave it
on Metal3, drop on Metal5 and enter test_mux on Metal4. rst_n, tm_en, tm_step, test_x, test_y and vddd
leave at the top edge.

Above the row, TopMetal1 bands carry vss and vdda (8 um) from the core's straps to two TopMetal2 risers
over bias_gen, and vddd (4 um) from the vddd strap to test_mux. test_mux's rails climb to the bands on
1 um Metal5. tm_seq's ring is tapped at its labels, VDD on the outer TopMetal2 bar from the vddd strap
and VSS on the inner bar from a TopMetal1 return to the vss band.

The script writes build/layout/ccl_lpf3.paths for the wire script (`tclsh layout/wires.tcl
build/layout/ccl_lpf3.gds build/layout/ccl_lpf3.paths`), one `path` record from each IP pin to its
block pin and `length` records for the test straps. On commit 968ba64 it gives:

| path | metal, width | typical | high end | limit |
|---|---|---|---|---|
| vcm, IP pin to the core's pin | TopMetal2, 5.8 um, 140 um long | 0.27 Ohm | 0.36 Ohm | 0.5 Ohm |
| inp, IP pin to the core's pin | TopMetal2, 4.2 um, 140 um long | 0.37 Ohm | 0.50 Ohm | 1.5 Ohm |
| vdda_core, vss_core, IP pin to the core's pin | TopMetal2, 10 um, 140 um long | 0.15 Ohm | 0.21 Ohm | 0.35 Ohm |
| out, IP pin to the core's pin | TopMetal1, 4 um | 0.02 Ohm | 0.03 Ohm | |
| vdda_bias, vss_bias | band, 4.8 um TopMetal2 riser, 2 um Metal4 | 4.18, 5.14 Ohm | 5.68, 6.80 Ohm | |
| vddd_seq, vss_seq | 4 um TopMetal2, 6 um TopMetal1 return | 0.09, 1.13 Ohm | 0.12, 1.86 Ohm | |
| vdda_mux, vss_mux, vddd_mux | band, 1 um Metal5 | 13.9, 13.1, 15.8 Ohm | 20.2, 19.2, 23.2 Ohm | |

The straps at the core's top edge are single TopMetal2 shapes from pin to pin, so they need no cuts. The
high-end vcm strap and the core's 0.37 Ohm stay well inside the 1 Ohm of each vcm return. R_S is drawn for
this inp strap (0.37 Ohm), and Ra, Rb and R_L for the vcm strap of the previous top (0.21 Ohm, 0.06 Ohm
less than this one). bias_gen draws 0.31 mA at most and test_mux only leakage and the
shifters' switching charge, so their supplies drop under 2 mV and well under 1 mV. The worst current
density is 20 % of the kit's rule at 105 C (the bias supplies' 1 um drops at 0.4 mA), and the core's
6 mA on its TopMetal2 straps is 4 %.

| test strap | drawn length | metal |
|---|---|---|
| x1 | 46 um | 0.3 um Metal3, 0.4 um Metal4 |
| x4 | 49 um | 0.3 um Metal3, 0.4 um Metal4 |
| n2 (y3 and y4) | 71 um | 0.3 um Metal3, 0.4 um Metal4 |
| x2 | 28 + 212 um | 0.3 um Metal3, 0.4 um Metal4 lane under test_mux |
| x3 | 40 + 199 um | 0.3 um Metal3, 0.4 um Metal4 lane under test_mux |
| n1 | about 705 um | 4 um TopMetal1 stub, 0.3 um Metal3, 0.4 um Metal4 |
| out | about 1005 um | 0.3 um Metal3, 0.4 um Metal4 |

The X and n2 lengths are the wire script's `length` records, the lanes under test_mux (x2_under,
x3_under) and the rest left of it, with the 0.4 um pads of their cuts. n1 and out are summed from the
script's coordinates, since no window holds their straps without the core's own wiring. A flat
capacitance extraction in Magic (`flatten`, `extract all`, `ext2spice cthresh 0`) of the top, the core and
test_mux on commit 968ba64, outside make, puts the top's straps at 3.3, 14.7, 14.4 and 3.3 fF on x1 to
x4 and 4.5 fF on n2. Of x2's and x3's, 2.3 fF each is coupling between their lanes. The straps add 46 fF
on n1 and 65 fF on out, 1.7 % and 2.5 % of Cn. spice/ccl_lpf3.spice carries these loads, so every bench
of signoff/lpf3.toml sees them, and the C1 and C3 banks' fixed capacitors shrink by n1's and out's share
(README, Layout, and doc/failures/core-wire-capacitance.md).

`make top` builds build/layout/ccl_lpf3.gds, runs the kit's KLayout DRC on one thread (density left out,
as for the blocks), extracts the top in Magic and compares it with netgen against spice/ccl_lpf3.spice,
the leaves, the routed tm_seq and the kit's stdcells, and writes the result to doc/top.md. On commit
968ba64 it found no DRC error and a unique LVS match in 112 s (92 s of it DRC). `make test` runs the same
check with its report in build/top/report.md, so CI checks the top on every commit.

![ccl_lpf3 layout](doc/ccl_lpf3_layout.png)

## Model and test-mode logic

model/ccl_lpf3.sv models the whole IP in real numbers for chip simulation. benches/model.tcl fits its
parameters from block simulations of the transistors at the run's corner, runs it in Icarus at every
trim code, and compares its corner with the transistors' at the same code (row model_f3db). It also
prints the model's 10 MHz flat loss (row model_pass), which the ccii_neg mirror-width fault moves.
`make records` runs that bench at the three corners and writes the fitted parameter files in model/ and
the model's records in doc/data/. The bench then runs the committed file of the run's corner at every
code against the same transistors (row model_shipped_f3db), so a design change that leaves those files
behind fails CI until `make records` refits them. It compares them only when the reference puts exactly
50 uA into ibias at the operating point, and otherwise prints no figure, which fails the row.

tm_seq is placed and routed by the stock OpenROAD flow (flow/config.mk, flow/constraint.sdc), and the
benches simulate its routed netlist as kit transistors. `make logic` runs the flow only when
rtl/tm_seq.sv or a file in flow/ has changed, and then starts it from an empty build/flow. Fill cells,
which hold no transistors, are left out of build/logic. The flow bench (benches/flow.tcl) reads build/flow
as `make logic` left it, counts the router's DRC markers and the antenna violations, and times the
routed design from its parasitics at the stdcells' slow and fast corners, one at a time, derated by 0.95
early and 1.05 late. It fails when the results are older than the RTL or any file in flow/.

The logic bench (benches/logic.tcl) runs two Icarus testbenches once, with no corner. logic_tb steps
tm_seq's RTL through the test-mode sequence around the model and checks which conveyor reaches the test
pins, and reset_tb resets the gate netlist build/logic/tm_seq.v and fails on any unknown output. Their
failures add up to logic.failures, which the ring-wrap fault (tests/faults/tm_seq_ring_wrap.patch) moves.

## Results

doc/datasheet.md gives every row of the specification with its limit, its figure at each corner, its
source and the run that made it, together with the trim table, the area, the test-mode timing and the
real-number model. In the CI run of commit a227c5b, stab_pm is the one locked row that is missed.
signoff/pending lists it with its figure, together with these project rows: the conveyors' loop
margins, step overshoots, follower lags, net Z lags and follower errors (each for ccii_pos and
ccii_neg), ccii_neg_mirror_headroom and trim_drift. It also lists five figures of the plan outside the
rows: ccii-second-pole, fast-code-top, crossing-z-current-neg, ccii-z-gain-sigma and wired-corner-move.
Every other row is met.

Outside the sign-off corners, `make between` searched the code at 105 points between the corners on the
extracted core, with rsil's sheet resistance as its own axis (doc/between.md). It ran on commit cd2b193,
before the core's rework and the centring of the corners, so its figures do not hold for the present
design. The datasheet's Trim section says where the present design misses between the corners.
`make crossings` ran the conveyor, gate, shifter, sequencer and power-up benches with the passives
against the transistors and at the temperature and supply crossings (doc/crossings.md, on the schematic).

## Build and test

The project needs the IHP SG13G2 kit under PDK_ROOT, ngspice, xschem, Yosys, Icarus Verilog 13,
OpenROAD with the OpenROAD flow scripts (FLOW_HOME, /opt/orfs/flow by default), tclsh with tcllib, and the
sign-off tool `signoff`, which judges every row of the specification and is not part of this project.
Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything
that failed is on the pending list (signoff/pending).

```
make          # leaf netlists, the routed sequencer, the layout, and the func bench at the typical corner
make test     # measurement tests, then signoff run on every configuration in signoff/
make logic    # tm_seq through the stock OpenROAD flow into build/flow, then its netlists into build/logic
make records  # model bench at the three corners, fitted parameters and model records
make curves   # trim table, magnitude and corner against temperature of the extracted core, into doc/data
make plots    # the datasheet's plots from doc/data (gnuplot)
make between  # trim search at 35 process points between the corners, each at three rsil sheet values, into doc/between.md
make top      # the assembled IP, its DRC and LVS, into doc/top.md (also run by make test)
make area     # sizes of the drawn blocks and of the IP from the top's GDS
```

CI builds the netlists, the logic and the layout and then runs `make test`, which also draws the top
and checks its DRC and LVS. It leaves out the typical
func run of `make`, because `signoff run` repeats it. records, curves, plots, between and crossings are
long runs outside CI, and their results are committed with the commit they ran on.

While designing, one bench runs at one corner with `signoff sim signoff/lpf3.toml BENCH --corner typical`.
Project benches that gate no locked row are ccii, ccii_loop, banks, switches, seq, powerup and wires.
Every bench that biases the IP or a bias_gen takes its reference from benches/reference.spice, which
feeds exactly 50 uA at every corner and supply. Its 1 MOhm source impedance returns through 1 uF, so it
carries no DC current.

## Open items

signoff/pending lists every row that is not met and every figure of the plan that is still short. The
conveyors are the main one. Their loops are measured with every loop broken at the drain of the output
cascode (Tian's method, benches/looplib.tcl, in the stab and ccii_loop benches), and in the CI run of
commit a227c5b they keep only 25 to 35 deg there, against 45 deg for stab_pm and 60 deg for the conveyor
rows. A recompensation that met 60 deg slowed the follower to about 150 MHz, and the ladder then peaked
by up to 2.8 dB, so it was not kept (doc/failures/ccii-follower-speed.md). The follower lags 10.5 to
12.9 deg at 60 MHz against 4 deg, which keeps typical on code 4 and fast on the top code
(doc/failures/trim-centring.md).

trim_drift is missed at the slow corner (+0.59 % at 105 C and 3.6 V) since the bench reference feeds
ibias exactly 50 uA. The corner rises with vdda at every corner, and no circuit change has been made for
it yet (doc/failures/model-reference.md).
