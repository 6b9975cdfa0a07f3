# ccl_lpf3 top: DRC and LVS

`make top` drew build/layout/ccl_lpf3.gds with layout/ccl_lpf3.tcl and checked it on commit 89ec7cf with local changes.
The drawn top holds ccl3_core, bias_gen, test_mux, tm_seq.
This file is written by layout/top.tcl and is replaced by every run.

| check | result | time |
|---|---|---|
| DRC, kit KLayout deck | 0 errors | 95 s |
| extraction, Magic | done | 21 s |
| LVS, netgen against spice/ccl_lpf3.spice | match | 0 s |

The three steps took 117 s in all.

Devices extracted from the drawn top, with 126 shorted dummies left out before LVS:

| device | count |
|---|---|
| sg13_hv_nmos | 490 |
| cap_cmim | 57 |
| sg13_hv_pmos | 418 |
| sg13_lv_nmos | 114 |
| sg13_lv_pmos | 114 |
| rppd | 18 |
| rsil | 4 |

## Commands

```
make top
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ccl_lpf3.tcl
/opt/eda/bin/python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/layout/ccl_lpf3.gds --topcell=ccl_lpf3 --run_dir=build/top/drc --mp=1 --density_thr=1 --no_density
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/extract.tcl
netgen -batch lvs "build/top/ccl_lpf3.layout.kept.spice ccl_lpf3" "build/top/ccl_lpf3.schematic.spice ccl_lpf3" $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl build/top/lvs.report
```
