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
| ccl3_core, bias_gen | drawn from the kit's Magic generators | layout/ccl3_core.tcl |
| tm_seq | SystemVerilog, placed and routed in sg13g2_stdcell by the stock OpenROAD flow | rtl/tm_seq.sv, flow/ |

The ladder capacitors have the lossless values, Cn = 2.65, 5.3 and 2.65 pF. Code k gives
(0.700 + 0.0857 k) Cn at each node, node parasitics and the 1 pF next stage included. The trim search runs
at 27 C and 3.3 V for the run's process corner and takes the code nearest 59.52 MHz, which puts the 0 C and
105 C ends of the typical corner about symmetrically around 60 MHz, since the conveyors' lag still drifts
with temperature (doc/failures/ccii-follower-speed.md). Typical lands on code 4. The decks that type the
typical code (func, hd3, noise, idd, offset, stab, powerup and the mismatch run of the trim bench) use 4.

## Layout

ccl3_core and bias_gen are drawn by one Magic Tcl script, layout/ccl3_core.tcl, which places the kit's
device generators and types every strap. `make layout` writes build/layout/ccl3_core.gds and
build/layout/bias_gen.gds and adds EXTBlock over each rppd. A channel crosses the core at mid height.
Below it sit the C1 bank, u4, the C2 bank, u3 and the C3 bank, from left to right. Above it sit u1, the
resistor row and u2, drawn upside down so that their ports also face the channel. Both conveyor columns
face the C2 bank, so n2 and the x nodes stay between them. Each conveyor is folded into three rows, with
the devices on x, y and z in the row next to its ports and the y devices nearest the pins. Ladder nodes
and the other signals run on Metal3 risers and Metal4 tracks in the channel, the ladder nodes on the
tracks nearest the lower blocks. vdda and vss leave each block on 1.2 um risers and run under TopMetal1
straps along the upper edge of the channel, but inside the blocks they stay on 0.4 um Metal4. The device
sizes of each leaf sit in one table in the script (draw_ccii_pos, draw_ccii_neg, draw_bias_gen), and the
bank unit and base sizes in draw_banks.

![ccl3_core layout](doc/ccl3_core_layout.png)

signoff/ccl3_core.toml checks both blocks (DRC, LVS, capacitance extraction, the flat loss through the
extracted core, and the planted C2 fault). Every bench of signoff/lpf3.toml simulates both blocks from
their extracted layouts. The figures below are from commit c7e4ffe.

| figure | value |
|---|---|
| core size | 1141 x 333 um (bias_gen 277 x 42 um) |
| kit DRC (`run_drc.py --mp=1 --density_thr=1 --no_density`) | 0 errors on both blocks |
| core_loss_1m (`signoff run signoff/ccl3_core.toml`) | -6.064 to -6.020 dB over the three corners |
| extracted wiring on n1, n2, out, to ground and to other nets | 153, 277, 193 fF |
| extracted wiring on x1 to x4 | 117 to 138 fF |

The wiring is still several times the schematic's estimated wire loads. Extracting the blocks alone puts
about half of each ladder node's wiring inside the conveyors and the bank top plates, and the rest in the
channel and its risers. The trim search on the extracted core picks these codes:

| corner | code | corner at 27 C, 3.3 V | corner over 0 to 105 C and 3.0 to 3.6 V |
|---|---|---|---|
| typical | 4 | 59.00 MHz | 58.29 to 60.97 MHz |
| slow | 2 | 57.88 MHz | 57.10 to 60.13 MHz |
| fast | 7 | 59.18 MHz | 58.52 to 60.90 MHz |

These come from `signoff sim signoff/lpf3.toml trim --corner CORNER -j 2`. Every value meets f3db_trim
and the 6 % stretch row. Fast uses code 7, the most capacitance, so a part faster than this corner has no
code left to pull it down. trim_drift is missed at every corner (-1.35 to +3.88 %), and trim_peaking is
missed at fast, 105 C (0.30 dB at 3.0 V). Leaving one trim1 unit out of the drawn C2 bank
(tests/faults/ccl3_core_c2_unit_missing.patch) fails LVS, since xc2/XC3 then holds 466.5 instead of 622
um2 of MIM.

## Results

The figures below come from the run that `signoff run signoff/lpf3.toml --only faults -j 6` makes of
the whole specification before it plants the faults, on the tree of commit df57032
(build/signoff/lpf3/faults/clean-spec), read from each run's log. Both drawn blocks
(ccl3_core and bias_gen) are simulated from their extracted layouts (capacitance only) in every bench
that includes them, and the conveyor, bank, gate and shifter leaves are netlists of the schematic inside
them where they are not drawn. Each corner is judged at both temperature ends and both supply ends where
the row asks for them, and the worst value is shown.

| row | limit | typical | slow | fast | source | status |
|---|---|---|---|---|---|---|
| f3db_trim | 55.2 to 64.8 MHz | 58.29 to 60.97 | 57.10 to 60.13 | 58.52 to 60.90 | extracted core | met |
| f3db_trim_stretch | 56.4 to 63.6 MHz | as above | as above | as above | extracted core | met (stretch) |
| droop_30m | at least -0.5 dB | -0.24 | -0.39 | -0.10 | extracted core | met |
| atten_240m | at least 30 dB | 33.2 | 32.2 | 34.5 | extracted core | met |
| hd3_10m | at most -40 dBc | -60.5 | -62.1 | -56.4 | extracted core | met |
| noise_out | at most 400 uVrms | 163 | 155 | 188 | extracted core | met |
| idd | at most 6 mA | 4.96 | | | extracted core | met |
| offset_read | at most 2 mV, 10 samples | 0.0004 | 0.0006 | 0.0004 | extracted core with mismatch | met |
| function_typ | -6.52 to -5.52 dB | -6.12 | | | extracted core | met |
| function | -6.52 to -5.52 dB | -6.08 to -6.12 | -6.07 to -6.12 | -6.09 to -6.12 | extracted core | met |
| stab_pm | at least 45 deg | 56.3 | 59.5 | 53.7 | extracted core | met |
| model_f3db | at most 3 % | | | | | open: model not built |
| logic_bench | 0 failures | | | | | built after this run (Build and test) |
| flow_violations | 0 | 0 | | | routed tm_seq | met (see Test-mode logic) |
| flow_slack | at least 0 ns | 0.184 | | | routed tm_seq | met (see Test-mode logic) |

The trim code is the same at both supplies and both temperatures of each corner, and the corner moves
from its 27 C value by the drift shown:

| corner | code | corner at 27 C, 3.3 V | drift over 0 to 105 C, 3.0 to 3.6 V | peak above DC |
|---|---|---|---|---|
| typical | 4 | 59.00 MHz | -1.20 to +3.35 % | 0.09 dB |
| slow | 2 | 57.88 MHz | -1.35 to +3.88 % | 0 |
| fast | 7 | 59.18 MHz | -1.12 to +2.90 % | 0.30 dB |

The project's own rows in signoff/lpf3.toml, from the same run:

| row | limit | worst figure | source | status |
|---|---|---|---|---|
| ccii_follower_lag_pos / neg | 0 to 4 deg | 11.8 / 13.2 deg (fast) | schematic conveyors, extracted bias_gen | open |
| ccii_z_lag_pos / neg | typical value +/- 1 deg | -0.59 to +3.44 / +1.24 to +6.50 deg | as above | open |
| ccii_loop_margin_pos / neg | at least 60 deg | 62.2 / 66.5 deg (fast, 0 C) | as above | met |
| ccii_rx_pos / neg (real part) | at most 20 Ohm | 8.7 / 12.1 Ohm at the corners, up to 11.4 / 15.1 Ohm at 105 C | as above | met |
| ccii_rz_pos / neg | at least 200 kOhm | met at every corner | as above | met |
| ccii_follower_error_pos / neg | -0.3 to 0.3 % | 0.73 / 0.83 % (fast) | as above | open |
| ccii_current_pos / neg | 1.05 / 1.35 mA | 0.96 / 1.24 mA | as above | met |
| trim_drift | -0.5 to 0.5 % | +3.88 % (slow, 105 C) | extracted core | open |
| trim_peaking | at most 0.2 dB | 0.30 dB (fast, 105 C, 3.0 V) | extracted core | open |
| trim_code_typical | 4 | 4 | extracted core | met |
| corner_mismatch | sigma/mean at most 0.8 %, 10 samples | 0.50 % (58.34 to 59.39 MHz) | extracted core with mismatch | met |
| function_mismatch | -6.52 to -5.52 dB, 10 samples | -6.19 to -5.99 dB | extracted core with mismatch | met |
| seq_errors, shifter_wake, powerup_pin_current, powerup_pass | | met at every corner | schematic | met |

The corner spread under mismatch was 1.06 % on the schematic core before the layout
(`signoff sim signoff/lpf3.toml trim_mismatch --corner typical --samples 10`, commit 5387c08), and the
same ten seeds give 0.50 % on the extracted core. We have not traced why the drawn core spreads less.

## Between and across the corners

`make between` runs the trim bench at 15 process points from the bcs to the wcs values of rppd and
cap_cmim (steps of 2.9 % in RC), at each of the kit's five MOS corners and at both temperature and supply
ends, 300 runs in all (sweeps/between.md). It ran on the schematic core, commit 64beccd, before the layout
landed. The worst corner was +7.16 % from 60 MHz (64.30 MHz, ff MOS, RC 1.02, 105 C, 3.6 V) against the
specification's 8 %, the lowest gain at 30 MHz -0.47 dB and the least attenuation at 240 MHz 31.5 dB.
It has not been rerun on the extracted core.

`make crossings` runs the ccii, switches, seq, powerup and banks benches at slow and cold, fast and hot at
3.0 and 3.6 V, and with the passives against the transistors (ss MOS with bcs rppd and cap_cmim, ff MOS
with wcs), 45 runs on the schematic, commit e526e16 (sweeps/crossings.md). Every gate, shifter, sequencer
and power-up figure holds. The conveyors miss what they miss at the sign-off corners (follower lag,
follower error, net Z lag), and ccii_neg's Z current error reaches -1.47 % against 1 % at ss MOS with bcs
passives and 105 C, which is listed in signoff/pending.

## Test-mode logic

tm_seq is placed and routed by the stock OpenROAD flow with the settings in flow/config.mk, and the
tester's 100 ns step is constrained in flow/constraint.sdc. The flow repairs timing at the stdcells' slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) corners together, from the Liberty copies of its platform
(revision 0.1.3). The flow bench (benches/flow.tcl) counts the router's DRC markers and the antenna
violations of the routed design. It then times the design again from its extracted parasitics
(6_final.spef), one corner at a time with the kit's own Liberty (revision 0.1.4), derated by 0.95 early
and 1.05 late. The figures below come from `make logic` and
`signoff sim signoff/lpf3.toml flow --corner typical` on commit 93ffabd.

| figure | value |
|---|---|
| cells, fill left out | 19: 4 flops, 2 gates, 3 clock buffers, 4 hold delays, 6 port buffers |
| cell area | 357 um2 |
| core | 59.5 x 56.7 um (3375 um2) in a 95 x 95 um die |
| routing DRC and antenna violations | 0 and 0 |
| setup slack, slow and fast | 9.41 and 9.64 ns |
| hold slack, slow and fast | 0.72 and 0.18 ns |
| flow run time | 42 s on two threads |

The worst setup slack is the recovery of the flops' clear, since the SDC launches rst_n and tm_en 40 ns
after the falling step edge. The worst hold slack is the ring's own shift at the fast corner, which the
flow has padded with the four delay cells.

## Build and test

The project needs the IHP SG13G2 kit under PDK_ROOT, ngspice, xschem, Yosys, Icarus Verilog 13,
OpenROAD with the OpenROAD flow scripts (FLOW_HOME, /opt/orfs/flow by default), tclsh with tcllib, and the
sign-off tool `signoff`, which judges every row of the specification and is not part of this project.
Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything
that failed is on the pending list (signoff/pending).

```
make        # leaf netlists, the routed sequencer, the layout, and the func bench at the typical corner
make test   # measurement tests, then signoff run on every configuration in signoff/
make logic  # tm_seq through the stock OpenROAD flow into build/flow, then its netlists into build/logic
```

`make logic` runs the flow only when rtl/tm_seq.sv or a file in flow/ has changed, and then starts it from
an empty build/flow. The netlists of build/logic are the flow's routed design, so every bench simulates
the clock buffers and hold delays that the flow added. Fill cells, which hold no transistors, are left
out. The flow bench reads build/flow as `make logic` left it, and it fails when the results are older
than the RTL or any file in flow/.

CI builds the netlists, the logic and the layout and then runs `make test`; it leaves out the typical
func run of `make`, because `signoff run` repeats it.

The logic bench (benches/logic.tcl) runs two Icarus testbenches once, with no corner. logic_tb steps
tm_seq's RTL through the test-mode sequence around the real-number model and checks which conveyor
reaches the test pins, and reset_tb resets the gate netlist build/logic/tm_seq.v and fails on any
unknown output. Their failures add up to logic.failures. `signoff sim signoff/lpf3.toml logic --corner
typical` gives 0 failures over 978 and 36 checks (commit 3dfa3a4), and the ring-wrap fault
(tests/faults/tm_seq_ring_wrap.patch, applied to a copy and rebuilt with `make logic`) gives 13. The
model bench is not yet in signoff/lpf3.toml, and signoff/pending says what is missing.

While designing, one bench runs at one corner with `signoff sim signoff/lpf3.toml BENCH --corner typical`.
Project benches that gate no locked row are ccii, banks, switches, seq and powerup.

## Open items

signoff/pending lists every row that is not met, every part of the specification that is not built yet,
and every figure of the plan that is still short. The conveyors are the main one: their follower lags
11 to 13 deg at 60 MHz against 4 deg after three recorded attempts, so the corner drifts up to +3.9 %
over temperature and peaks 0.3 dB at the fast corner, though the corner row holds at every point. The
real-number model's bench and the datasheet are the next issue's work.
