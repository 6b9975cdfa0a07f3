# ccii: Z current gain spreads by 2.6 to 2.9 % (open)

The Z current of each conveyor is a copy of the X current taken by MZ from the gate node of MO, so the MO-MZ pair sets the Z gain mismatch. The target is a sigma of at most 1 % per conveyor.

**Seen**: scratch Monte Carlo at typical (mos_tt_mismatch and the other typical mismatch sections, seeds 1 to 20) with the ccii bench's load and its eps_i measurement (Y from 0.75 to 1.25 V), on the conveyors of commit 4bf05fa. The Z gain sigma is 2.56 % for ccii_pos and 2.86 % for ccii_neg.

**Cause**: the kit's hv NMOS mismatch is larger at short L than the plan assumed. Two diode-connected 80/0.45 um devices at 336 uA differ by 2.67 mV of Vgs (sigma over 30 seeds, about 16 mV um), and two 160/0.9 um devices by 0.67 mV. A 1 mV offset in series with the gate of MZ moves the Z gain of ccii_pos by 0.63 %, while the cascodes, the PMOS sources and the pair move it by less than 0.04 % per mV. The inverting mirror of ccii_neg (MPD and MPO at 12/0.45 um) adds about 0.5 % (the difference in quadrature with MO and MZ degenerated).

**Tried**: an rppd of 4 x 3 um (about 210 Ohm) under MO and under MZ brings the sigma to 0.90 % (ccii_pos) and 1.03 % (ccii_neg). It costs 1 deg of follower lag and 6 deg of margin, and the follower error rises from 0.18 % to 0.47 % at typical against 0.3 %. With 4 x 2 um (about 150 Ohm) the sigma is 1.12 % and the follower error 0.37 %. We left the degeneration out, since it trades a met row for an unmet target and the margin and lag are short already (ccii-follower-speed.md).

With the 4 x 3 um degeneration and the input pair at 60/0.7 um, the follower error is back at 0.26 %, but the lag at typical is 13.0 deg with 62.6 deg of margin at ff, 0 C, against 9.6 deg now. A wider pair (90/0.7 um) with less CC lands on the same lag-margin line, and wider MO and MZ (120/0.45 um) lose margin.

At the corner level the spread is sigma/mean 1.20 % against 0.8 % (`signoff sim signoff/lpf3.toml trim_mismatch --corner typical`, 10 samples, 58.28 to 60.61 MHz). With about 0.9 % per conveyor the Z gains would add about 0.6 %.

**Fix taken**: once the bias lines were quieted and the lead capacitors made smaller (ladder-passband-droop.md), the loop margin rose to 72 and 77 deg at typical, which leaves room for the degeneration. RDO and RDZ (rppd 4/3 um, about 210 Ohm) now sit under MO and MZ in both conveyors. We accept the follower error that comes with it (0.47 % at typical, 0.83 % at fast, against the plan's 0.3 %), because it is systematic and the trim takes it out, while the Z gain spread is not trimmed. Figures with the degeneration (`signoff sim signoff/lpf3.toml BENCH --corner typical`, 10 samples where named):

| figure | before | with RDO and RDZ |
|---|---|---|
| pass gain over 10 samples (function_mismatch) | -6.80 to -5.94 dB, 3 outside | -6.21 to -5.90 dB, all inside |
| corner sigma/mean over 10 samples (corner_mismatch, code 4) | 1.21 % | 1.06 % |
| loop margin, worst of the corner ends, pos / neg | 66.9 / 70.9 deg (fast) | 63.3 / 67.1 deg (fast) |
| follower lag at typical, pos / neg | 9.8 / 11.2 deg | 10.8 / 12.2 deg |

**Still open**: the corner spread is 1.06 % against 0.8 %. The rest is likely the spread of the net Z lag between samples (every degree moves the corner by 1.15 %) and the inverting mirror of ccii_neg, whose devices cannot grow without adding lag to the Z path. Three attempts are recorded here (first cut 1.8 %, the reworked conveyors 1.20 %, the degeneration 1.06 %), so corner_mismatch stays in signoff/pending with 1.06 % as its best figure.
