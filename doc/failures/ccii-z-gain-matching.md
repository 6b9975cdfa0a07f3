# ccii: Z current gain spreads by 2.6 to 2.9 % (open)

The Z current of each conveyor is a copy of the X current taken by MZ from the gate node of MO, so the MO-MZ pair sets the Z gain mismatch. The target is a sigma of at most 1 % per conveyor.

**Seen**: scratch Monte Carlo at typical (mos_tt_mismatch and the other typical mismatch sections, seeds 1 to 20) with the ccii bench's load and its eps_i measurement (Y from 0.75 to 1.25 V), on the conveyors of commit 4bf05fa. The Z gain sigma is 2.56 % for ccii_pos and 2.86 % for ccii_neg.

**Cause**: the kit's hv NMOS mismatch is larger at short L than the plan assumed. Two diode-connected 80/0.45 um devices at 336 uA differ by 2.67 mV of Vgs (sigma over 30 seeds, about 16 mV um), and two 160/0.9 um devices by 0.67 mV. A 1 mV offset in series with the gate of MZ moves the Z gain of ccii_pos by 0.63 %, while the cascodes, the PMOS sources and the pair move it by less than 0.04 % per mV. The inverting mirror of ccii_neg (MPD and MPO at 12/0.45 um) adds about 0.5 % (the difference in quadrature with MO and MZ degenerated).

**Tried**: an rppd of 4 x 3 um (about 210 Ohm) under MO and under MZ brings the sigma to 0.90 % (ccii_pos) and 1.03 % (ccii_neg). It costs 1 deg of follower lag and 6 deg of margin, and the follower error rises from 0.18 % to 0.47 % at typical against 0.3 %. With 4 x 2 um (about 150 Ohm) the sigma is 1.12 % and the follower error 0.37 %. We left the degeneration out, since it trades a met row for an unmet target and the margin and lag are short already (ccii-follower-speed.md).

With the 4 x 3 um degeneration and the input pair at 60/0.7 um, the follower error is back at 0.26 %, but the lag at typical is 13.0 deg with 62.6 deg of margin at ff, 0 C, against 9.6 deg now. A wider pair (90/0.7 um) with less CC lands on the same lag-margin line, and wider MO and MZ (120/0.45 um) lose margin.

At the corner level the spread is sigma/mean 1.20 % against 0.8 % (`signoff sim signoff/lpf3.toml trim_mismatch --corner typical`, 10 samples, 58.28 to 60.61 MHz). With about 0.9 % per conveyor the Z gains would add about 0.6 %.

**Still open**: matching the Z copy costs follower speed in this topology, so it waits for the follower speed decision (ccii-follower-speed.md).
