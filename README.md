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
| tm_seq | SystemVerilog, synthesised to sg13g2_stdcell | rtl/tm_seq.sv, flow/synth.tcl |

The ladder capacitors are 1.153 times the lossless values (3.06, 6.12 and 3.06 pF at code 3 equivalent
Cn), because the conveyors' excess phase raises the corner by about 15 % at typical. The trim search then
centres the typical corner on code 3 (doc/failures/ladder-excess-phase.md).

## Results

RESULTS_TABLE

## Build and test

The project needs the IHP SG13G2 kit under PDK_ROOT, ngspice, xschem, Yosys, tclsh with tcllib, and the
sign-off tool `signoff`, which judges every row of the specification and is not part of this project.
Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything
that failed is on the pending list (signoff/pending).

```
make        # leaf netlists, the synthesised sequencer, and the func bench at the typical corner
make test   # measurement tests, then signoff run on every configuration in signoff/
```

While designing, one bench runs at one corner with `signoff sim signoff/lpf3.toml BENCH --corner typical`.
Project benches that gate no locked row are ccii, banks, switches, seq and powerup.

## Open items

signoff/pending lists every row that is not met, every part of the specification that is not built yet,
and every figure of the plan that is still short. The main ones are the drawn core (the corner row is
judged on the extracted layout), the real-number model, the logic bench and flow, the conveyors' X
resistance and the drift of their excess phase.
