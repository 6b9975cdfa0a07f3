# ccl_lpf3 top: DRC and LVS

`make top` drew build/layout/ccl_lpf3.gds with layout/ccl_lpf3.tcl and checked it on commit b9fa7a8.
The drawn top holds ccl3_core, bias_gen, tm_seq.
This file is written by layout/top.tcl and is replaced by every run.

| check | result | time |
|---|---|---|
| DRC, kit KLayout deck | 0 errors | 85 s |
| extraction, Magic | done | 17 s |
| LVS, netgen against spice/ccl_lpf3.spice | mismatch (Top level cell failed pin matching.) | 0 s |

The three steps took 102 s in all.

test_mux is not drawn yet (no build/layout/test_mux.gds), so the schematic's xmux, its
test_x and test_y pins and the sel lines have no drawn counterpart, and LVS cannot match.
With xmux left out of the schematic (build/top/ccl_lpf3.schematic.nomux.spice), the netlists match uniquely, with port errors only on test_x and test_y, which test_mux alone connects.

Devices extracted from the drawn top, with 126 shorted dummies left out before LVS:

| device | count |
|---|---|
| sg13_hv_nmos | 450 |
| cap_cmim | 49 |
| sg13_hv_pmos | 398 |
| sg13_lv_nmos | 110 |
| sg13_lv_pmos | 110 |
| rppd | 18 |
| rsil | 4 |

netgen's summary:

```
Number of devices: 352 **Mismatch**        |Number of devices: 412 **Mismatch**        
Number of nets: 200 **Mismatch**           |Number of nets: 222 **Mismatch**           
Netlists do not match.
Final result: Top level cell failed pin matching.
```

## Commands

```
make top
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ccl_lpf3.tcl
/opt/eda/bin/python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/layout/ccl_lpf3.gds --topcell=ccl_lpf3 --run_dir=build/top/drc --mp=1 --density_thr=1 --no_density
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/extract.tcl
netgen -batch lvs "build/top/ccl_lpf3.layout.kept.spice ccl_lpf3" "build/top/ccl_lpf3.schematic.spice ccl_lpf3" $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl build/top/lvs.report
```
