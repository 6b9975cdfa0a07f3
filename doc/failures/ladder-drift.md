# Ladder: the corner rose 5 % from 0 C to 105 C

**Seen**: on the extracted core with Ra and Rb as plain rppd, the corner moved -1.20 to -1.13 % at 0 C and +3.04 to +3.35 % at 105 C from its 27 C value at typical (`signoff sim signoff/lpf3.toml trim --corner typical`), nearly linearly and alike at slow and fast, against the +/-0.5 % of trim_drift.

**Cause**: the conveyors' lag scales with C/gm, and gm falls with temperature at a fixed bias, so the excess phase of the simulated inductor and with it the corner grow with temperature (ccii-lag-temperature.md). The terminations and the X resistors only add rppd's own +1.6 % over the range.

**Fix**: Ra1, Ra2, Rb3 and Rb4 each carry an rsil part towards vcm. The corner falls by about 1.32 times any temperature coefficient common to Ra and Rb, and rsil's +3100 ppm/K against rppd's +170 ppm/K makes the fraction the only knob. We ran three fractions on the extracted core:

| rsil part | Ra, Rb | typical 0 C / 105 C (%) | slow 0 C / 105 C (%) | fast 0 C / 105 C (%) |
|---|---|---|---|---|
| 13 % | 998 Ohm | +0.61 to +0.68 / -1.94 to -1.66 | not run | not run |
| 9.0 % | 998 Ohm | +0.12 / -0.14 | 0.00 / +0.02 | +0.19 / -0.64 |
| 8.3 % | 1000 Ohm | +0.03 / +0.14 | -0.10 / +0.29 | +0.10 / -0.39 |

The 13 % row is a full `signoff sim` of the trim bench. The other two come from copies of its decks with the resistor lengths edited in the extracted netlist, at the 0 C, 3.6 V and 105 C, 3.0 V ends of each corner, which were the worst ends of the full runs. We kept 8.3 % (rppd w=4u l=13.89u in series with rsil w=1u l=10.68u, 82 Ohm of 1 kOhm). The spread that is left comes from the conveyors, whose lag drifts a little more at slow than at fast, so no common fraction cancels both ends exactly.

**Cost**: rsil's sheet resistance has its own process spread (6.02 to 7.98 Ohm/sq, drawn apart from rppd's), so 8.3 % of rsil moves the corner by up to about -/+1.6 % at its corners. `make between` sweeps it as its own axis (doc/between.md). rsil adds no noise over the rppd it replaces at the same total resistance.

## After the wire rework

The reworked core carries its X nodes on wider straps (about 40 fF more at each X node in the extraction), and at 8.3 % the slow corner drifted +0.70 % at 105 C and 3.0 V (`signoff sim signoff/lpf3.toml trim --corner slow`, run folder build/me-trim3-slow). 91 Ohm of rsil brought it to +0.41 %, but centring the corners on their codes (core-wire-capacitance.md) raised it to +0.52 % (build/me-trim6-slow). We kept 93 Ohm of rsil (9.3 %) with 907 Ohm of rppd, first as w=1u l=12.25u and then, for its mismatch, as w=2u l=25.54u (corner-mismatch-rsil.md). The same trim bench then gave, from 0 C to 105 C at both supplies, with the 2 um rsil parts (build/me-trim8-typical, -slow and -fast):

| corner | drift (%) |
|---|---|
| typical | -0.13 to +0.11 |
| slow | -0.10 to +0.41 |
| fast | -0.40 to +0.12 |

The rppd parts are also drawn shorter by their measured wires (README, Layout). The between-corner table in doc/between.md predates these changes.
