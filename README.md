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
| tm_seq | SystemVerilog, synthesised to sg13g2_stdcell | rtl/tm_seq.sv, flow/synth.tcl |

The ladder capacitors have the lossless values, Cn = 2.65, 5.3 and 2.65 pF. Code k gives
(0.700 + 0.0857 k) Cn at each node, node parasitics and the 1 pF next stage included. The trim search runs
at 27 C and 3.3 V for the run's process corner and takes the code nearest 59.19 MHz, which puts the 0 C and
105 C ends of the typical corner symmetrically about 60 MHz. The conveyors' lag still drifts with
temperature, so those ends are -1.3 % and +4.0 % from 27 C (doc/failures/ccii-follower-speed.md).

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

All figures below come from one run of `signoff run signoff/lpf3.toml` in CI on a clean clone of
commit ade15c0 (verdict SIGNOFF OPEN), repeated on commit 8751ab5 with identical figures. Every circuit figure is from the schematic (leaf netlists with
junction areas and estimated wire loads), whole circuit as transistors. Each corner is judged at both
temperature ends and both supply ends where the row asks for them, and the worst value is shown.

| row | limit | typical | slow | fast | source | status |
|---|---|---|---|---|---|---|
| f3db_trim | 55.2 to 64.8 MHz | 59.46 to 61.71 | 60.67 to 63.27 | 57.16 to 59.19 | schematic, printed as trim.f3db_schematic_mhz | open: judged on the extracted core, not drawn yet |
| f3db_trim_stretch | 56.4 to 63.6 MHz | as above | as above | as above | schematic | stretch, open with f3db_trim |
| droop_30m | at least -0.5 dB | -0.08 | -0.20 | +0.04 | schematic | met |
| atten_240m | at least 30 dB | 35.9 | 34.6 | 37.6 | schematic | met |
| hd3_10m | at most -40 dBc | -63.2 | -61.9 | -60.4 | schematic | met |
| noise_out | at most 400 uVrms | 197 | 190 | 225 | schematic | met |
| idd | at most 6 mA | 3.76 | | | schematic | met |
| offset_read | at most 2 mV, 10 samples | 0.0006 | 0.0008 | 0.0007 | schematic with mismatch | met |
| function_typ | -6.52 to -5.52 dB | -6.12 | | | schematic | met |
| function | -6.52 to -5.52 dB | -6.10 to -6.14 | -6.09 to -6.15 | -6.13 | schematic | met |
| stab_pm | at least 45 deg | 61.4 | 55.6 | 57.2 | schematic | met |
| model_f3db | at most 3 % | | | | | open: model not built |
| logic_bench | 0 failures | | | | | open: logic bench not built |
| flow_violations | 0 | | | | | open: flow not built |
| flow_slack | at least 0 ns | | | | | open: flow not built |

Note that the gain at 30 MHz rises to +0.53 dB above DC at the fast corner and 105 C, because the
conveyors' excess phase adds peaking there. The row bounds only the droop.

The trim code is the same at both supplies and both temperatures of each corner:

| corner | code | corner at 27 C, 3.3 V |
|---|---|---|
| typical | 3 | 60.15 MHz |
| slow | 1 | 61.47 MHz |
| fast | 6 | 57.78 MHz |

Project benches that gate no locked row were run one corner at a time with `signoff sim`:

| bench | figure | typical | slow | fast |
|---|---|---|---|---|
| ccii | X resistance at 60 MHz, ccii_pos / ccii_neg | 46 / 42 Ohm | 42 / 39 Ohm | 69 / 65 Ohm |
| ccii | excess phase at 60 MHz, ccii_pos / ccii_neg | 2.9 / 7.0 deg | 1.5 / 5.1 deg | 6.3 / 11.5 deg |
| ccii | R_Z at Z = 0.76 V, ccii_pos / ccii_neg | 343 / 998 kOhm | 356 / 947 kOhm | 280 / 812 kOhm |
| ccii | loop phase margin, X on 1 kOhm and 150 fF, pos / neg | 64.8 / 61.5 deg | 67.5 / 62.6 deg | 66.0 / 64.5 deg |
| ccii | supply current, ccii_pos / ccii_neg | 0.72 / 1.02 mA | 0.71 / 1.00 mA | 0.72 / 1.03 mA |
| switches | tgate on resistance at 1.0 V | 236 Ohm | 281 Ohm | 253 Ohm |
| switches | gate current during power-up, shifter and gate alone | 0.006 uA | 0.010 uA | 0.005 uA |
| powerup | test-pin current, vddd 5 us after vdda | | 0.22 uA | 0.10 uA |
| powerup | pass gain after power-up | | -6.15 dB | -6.13 dB |
| seq | sequence errors, stdcell transistors | 0 | 0 | 0 |

The banks bench at typical gives 2.00 to 3.84 pF (C1), 4.01 to 7.69 pF (C2) and 1.00 to 2.84 pF (C3)
for codes 0 to 7, before the node parasitics.

## Build and test

The project needs the IHP SG13G2 kit under PDK_ROOT, ngspice, xschem, Yosys, tclsh with tcllib, and the
sign-off tool `signoff`, which judges every row of the specification and is not part of this project.
Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything
that failed is on the pending list (signoff/pending).

```
make        # leaf netlists, the synthesised sequencer, the layout, and the func bench at the typical corner
make test   # measurement tests, then signoff run on every configuration in signoff/
```

While designing, one bench runs at one corner with `signoff sim signoff/lpf3.toml BENCH --corner typical`.
Project benches that gate no locked row are ccii, banks, switches, seq and powerup.

## Open items

signoff/pending lists every row that is not met, every part of the specification that is not built yet,
and every figure of the plan that is still short. The main ones are the drawn core (the corner row is
judged on the extracted layout), the real-number model, the logic bench and flow, the conveyors' X
resistance and the drift of their excess phase.
