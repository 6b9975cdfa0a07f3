# ccii: X resistance at 60 MHz is about 40 to 70 Ohm, not 20 (open)

**Seen**: benches/ccii.sp, rx_ohm_pos 46 (typical), 42 (slow), 69 (fast); the first cut (Miller capacitor from X to the gate of the output device, L = 1 um) gave 344 Ohm.
**Cause**: a class-A CCII with a common-source output has Rx = 1/(gm_o * A1(f)). With 1 kOhm on X the output stage's gain is only gm_o * 1k (about 4), so a Miller capacitor hardly multiplies, and the gate node of MO carries MO and its Z copy MZ (plus MZC's neighbours). In sg13_hv (L >= 0.45 um) the output devices' gm/Cgg, the pair's gm within 0.75 mA, and a 60 deg margin with 150 fF on X do not reach 20 Ohm: for a loop that rolls off at one pole, 20 Ohm at 60 MHz needs a loop gain of 50 there, i.e. a crossover near 3 GHz.
**Fix so far**: MO, MZ and the load at L = 0.45 um; compensation moved to the load's cascode source (CC 0.49 pF from X into n2, Ahuja style), which also closes a fast local loop through MLC2 around MO and so lowers Rx at 60 MHz to about 45 Ohm with 62 to 68 deg of margin. A larger CC lowers Rx further (0.86 pF: 38 Ohm) but adds lag (3.9 deg at typical).
**Still open**: ways out are more current in the pair and the output (the budget is 0.75 mA), a class-AB output, or a constant-gm bias (see ccii-lag-temperature.md).
