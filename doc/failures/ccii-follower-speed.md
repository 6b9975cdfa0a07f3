# ccii: the follower stays near 400 MHz, not 1 GHz (open)

The conveyor targets ask for a Y-to-X follower of at least 1 GHz, that is X lagging Y by at most 4 deg at 60 MHz at every corner end, with at least 60 deg of loop margin on 1 kOhm and 150 fF. A fast follower is what holds the net Z lag within +/-1 deg of its typical value, since the lag scales with C/gm and gm falls with temperature at a fixed bias. We made three attempts and none reached the target. The conveyor left in the tree is attempt 1 with a larger compensation capacitor in ccii_neg.

## Attempt 1: the reworked schematics as found

Both conveyors had been redrawn with the input pair at 60/0.45 um, MO and MZ at 80/0.45 um, CC of 16 um (pos) and 17 um (neg) into the load cascode source, CX on X and CF from Y into the Z copy for the lead. Figures from `signoff sim signoff/lpf3.toml ccii --corner typical|slow|fast` on 2026-12-24, pos/neg, at the corner itself unless a range over its four temperature and supply ends is given:

| corner | follower lag (deg) | worst margin (deg) | R_X (Ohm) | net Z lag (deg) | eps_v (%) | current (mA) |
|---|---|---|---|---|---|---|
| typical | 9.6 / 10.4 | 68.4 / 64.5 | 30 / 26 | -2.28..-0.32 / -2.08..0.82 | 0.18 / 0.19 | 0.96 / 1.24 |
| slow | 10.1 / 10.9 | 73.0 / 70.5 | 28 / 23 | -3.63..-1.59 / -3.72..-0.72 | 0.15 / 0.17 | 0.94 / 1.21 |
| fast | 10.5 / 11.4 | 63.4 / 58.8 | 43 / 41 | -1.01..0.96 / -0.47..2.51 | 0.40 / 0.52 | 0.96 / 1.25 |

The follower lag is 8.4 to 13.1 deg over all points and the net Z lag spans 4.6 deg (pos) and 6.2 deg (neg) over the twelve sign-off points. ccii_neg had 58.8 deg of margin at the fast corner's 0 C, 3.0 V end.

## Attempt 2: resizing within the two-stage follower

We ran scratch decks with the ccii bench's loads and measurements for one conveyor at tt 27 C, ss 0 and 105 C, and ff 0 and 105 C. Moving the lead from CX (on X) to CF (on Y), MO and MZ down to 60/0.45 um, the pair to 45/0.45 um, the mirror load to L = 0.45 um and CC down to the 60 deg line gave ccii_pos a lag of 7.7 deg at typical and 9.7 deg at ss, 105 C, with 60.2 deg of margin at ff, 0 C. The net Z lag still spanned -3.1 to +1.0 deg. The lead that ccii_pos needs from CF alone puts about 185 fF on Y (target 100 fF), and ccii_neg needs about 4 deg more lead for its inverting mirror, which would take either 430 fF on Y or a CX that costs the margin back. A random search of 60 sizings of the same circuit (pair, load, cascodes, MO, CC, CX, bias units within 1.05 mA) found no lag below 9.3 deg at 60 deg of margin, and 8 % more current in the tail and output bought 0.4 deg.

The trade is the same for every knob: at 60 deg of margin the lag at 60 MHz is 7.5 to 9.5 deg. With 20 fF added at one node at a time (a scratch variant with CC of 12 um, no CX and MO and MZ at 40 um), the margin at typical fell most at the CC-RC node (3.6 deg) and the load cascode source n2 (3.0 deg), then at the source of MO (2.5 deg), at X (2.0 deg) and at the pair's common source (1.2 deg), and not at all at the gate node of MO. The non-dominant poles therefore sit at the cascode sources and at X, near 1 GHz, and the crossover with 60 deg of margin stays near 0.5 GHz.

## Attempt 3: folded cascode with a source-follower output

We tried a PMOS pair into a folded cascode with a wide-swing PMOS load, driving an NMOS source follower at X over a 300 uA sink, with the follower's drain current copied to Z by a cascoded PMOS mirror (0.8 to 0.9 mA, scratch decks as above). The X pole moves up, but the folding nodes and the mirror doublet cost as much margin. Over 400 random sizings no point reached 60 deg of margin, the best lag at 55 deg was 9.1 deg and at 50 deg 7.2 deg, and the PMOS sensing mirror added about 10 deg of Z lag. We dropped it.

## Left in the tree

ccii_neg's CC went from 17 to 17.5 um, which gives at least 62.4 deg of margin at every end of the fast corner. The figures of ccii_pos are those of attempt 1, and ccii_neg gives a follower lag of 10.9 deg at typical, 11.4 deg at slow and 11.9 deg at fast, with a net Z lag of -3.73 to +2.60 deg over the twelve points.

With the capacitors at their nominal values, the trim bench (`signoff sim signoff/lpf3.toml trim`) picks code 3 at typical (59.25 MHz at 27 C), code 1 at slow (58.04 MHz) and code 6 at fast (59.09 MHz). The corner then moves by as much as -1.4 % at 0 C and +4.8 % at 105 C against the +/-0.5 % row, and there is no peaking. The search target is now 59.19 MHz, so that the typical corner's 0 C and 105 C ends (-1.28 % and +4.00 % from 27 C) sit symmetrically about 60 MHz. The droop at 30 MHz reaches -0.84 dB (slow, 0 C) against -0.5 dB, and at slow, 0 C the 240 MHz attenuation is 29.2 dB against 30 dB.

Still open, with the best figures:

- follower lag: 9.6 deg (pos) and 10.9 deg (neg) at typical, 13.7 deg worst, against 4 deg
- net Z lag spread: 4.6 deg (pos) and 6.3 deg (neg) against 2 deg
- R_X: 22 to 43 Ohm in magnitude against 20 Ohm (its real part is 3.6 to 5 Ohm)
- follower error at fast: 0.40 % and 0.52 % against 0.3 % (see ccii-follower-low-current.md)

More current in the output device and its Z copy would help but does not fit the 1.05 and 1.35 mA budgets. A quick scratch run with thin-oxide MO and MZ (sg13_lv_nmos, 20/0.13 um) behind the hv cascodes gave about 6.5 deg of lag at 60 deg of margin in ccii_pos, with R_Z down to 105 to 170 kOhm, so the output device alone is not the limit. That variant also leaves the gate node of MO without a clamp during power-up, so it was not pursued.

## Since then

The lead capacitors were made smaller and the bias lines quieter to remove a passband droop (ladder-passband-droop.md), and RDO and RDZ were added for the Z gain match (ccii-z-gain-matching.md). With both, the follower lag at typical is 10.8 deg (pos) and 12.2 deg (neg), and the net Z lag at 60 MHz is 0.9 and 3.0 deg at typical, 27 C and 3.3 V (`signoff sim signoff/lpf3.toml ccii --corner typical`). The project rows ccii_z_lag_pos and ccii_z_lag_neg are set to these values within 1 deg and are missed at the corner ends.
