# ccii_neg: the inverting mirror added 18 deg of lag at 60 MHz

**Seen**: benches/ccii.sp, typical: lag60_deg_neg 21.9 against lag60_deg_pos 3.4 with a plain cascoded PMOS diode stack (150/1 um devices, two Vgs).
**Cause**: two slow poles (diode node and cascode node, each loaded by two large long PMOS gates and the 100 um Z-copy cascode drain). The plain stack also needs 2 Vgs, which at ss, 3.0 V and Ix = +275 uA leaves the vcn cascode MZC under 0.3 V.
**Fix**: a wide-swing mirror: MPD's gate on the cascode's drain pd, the cascodes MPDC/MPOC on a local low-voltage line vcpl (MPB diode fed by MSB/MSBC from vbn/vcn, 12.5 uA), short (0.45 um, the hv minimum) devices at a higher overdrive. pd now sits one Vgs below vdda (1.7 V at slow). Extra lag down to 3.6 to 5.1 deg (slow 5.11 against 1.46, typical 7.04 against 2.93, fast 11.47 against 6.32); MPO is 0.993 of MPD to centre the mirror's systematic gain error (+0.7 % at typical, +1.3 % at fast before) within +/-0.6 %.
**Still open**: the neg path lags the pos path by 3.6 to 5.1 deg; a lead in the n2 capacitor branch or a lead inside ccii_neg could centre it.
