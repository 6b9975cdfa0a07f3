# Ladder: passband droop after the conveyor rework

**Seen**: trim bench on the reworked conveyors with the nominal banks. The gain at 30 MHz fell to -0.68 dB relative to DC at typical and -0.84 dB at slow, 0 C, against the -0.5 dB of droop_30m, and the 240 MHz attenuation at slow, 0 C was 29.2 dB against 30 dB (`signoff sim signoff/lpf3.toml trim --corner typical` and `--corner slow`, commit 4a0c7b7). An ideal Butterworth with its corner at 59 MHz loses only 0.08 dB at 30 MHz. The loss was already 0.04 dB at 1 MHz and 0.15 dB at 5 MHz, so it was not the corner's shape.

**Cause**: two parts, found with scratch copies of the response deck.

- Bias-line bounce. Signal reaches the shared bias lines through the gate capacitance of the wide current sources and cascodes (MT, MPX, MOC, MZC and the rest), and the lines were held only by 50 uA and 25 uA diodes and 0.6 pF each. ccii_pos cancels a vbp step, because MPX and MPZ see it alike, but ccii_neg removes its standing current with MS on vbn, so a vbp step reaches its Z output. Alone, ccii_neg's Z gain rose from 1.0024 at DC to 1.0145 at 10 MHz with its own bias_gen. With 1 uF on every bias line (scratch only) the droop at 30 MHz fell from 0.64 to 0.34 dB; vbp and vcn carried most of it.
- Too much lead. CF (6 um) and CX (7 and 12 um) put a lead of about 12 deg into the Z current to cancel the follower's lag, but a lead network raises the Z gain with frequency as well, and a transconductor whose phase leads puts a loss across the simulated inductor. The passband droops with both.

**Fix**: bias_gen runs its vbp/vcp branch at 200 uA and its vcn diode at 100 uA, four times the old currents at the same current density, so the same bias voltages come out of four times lower impedance (bias_gen 0.29 mA against its 0.4 mA budget, total 4.97 mA at typical). CF is 3 um in both conveyors, CX is 3 um in ccii_pos and 6 um in ccii_neg. The droop is then -0.47 dB at worst (slow, 0 C, 3.6 V), the 240 MHz attenuation at least 32.8 dB, and the corner drifts -1.0 % to +3.1 % from its 27 C value (`signoff sim signoff/lpf3.toml trim` at each corner, with these sizes). The loop margin rose to 66.9 deg (ccii_pos, fast) and stab_pm is at least 64.2 deg. With RDO and RDZ added afterwards (ccii-z-gain-matching.md), the droop is -0.40 dB at worst, the attenuation at least 32.4 dB, the peak 0.14 dB (fast, 105 C), and every corner end lies within 58.9 to 61.7 MHz on the schematic.

**Cost**: with less lead the corner sits higher, so the codes move up by one: typical lands on code 4 (59.04 MHz at 27 C), slow on code 2 and fast on code 7, which leaves no spare code above fast. Every deck that types the typical code now types 4. A middle setting (CF 4.5 um, CX 5 and 9 um) put slow on code 1 at 62.4 MHz at 27 C, which reaches 65.0 MHz at 105 C, so it was dropped.

**On the extracted core**: the drawn wiring puts 117 to 138 fF on each X node and 153 to 277 fF on the ladder nodes (ccl3_core at commit c7e4ffe). The X load adds lag, so the peak at fast, 105 C and 3.0 V rose to 0.30 dB against the plan's 0.2 dB, while the droop at slow, 0 C improved to -0.39 dB (`signoff sim signoff/lpf3.toml trim --corner fast` and `--corner slow`, commit c7e4ffe). More lead would trade the peak back for droop, so the balance between the two ends is set by the spread of the conveyors' lag over the corners (ccii-follower-speed.md). trim_peaking stays pending with 0.30 dB.
