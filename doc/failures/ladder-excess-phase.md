# Ladder: corner 18 % high with the banks sized for ideal conveyors

**Seen**: trim bench at typical, 27 C and 3.3 V, first cut of every block together. Code 3 gave 75.5 MHz and code 5 was the nearest to 60 MHz. With typical that high, the fast corner would need more than code 7.

**Cause**: two parts. The banks were sized for 0.35, 0.45 and 0.35 pF of node parasitics, while the conveyors, gates and wire estimates come to 0.145 pF at n1, 0.26 pF at n2 and 0.14 pF at out (Cy and Cz from the ccii bench, the off gate from the switches bench), so every node was about 0.2 pF short. The larger part is the conveyors' excess phase at 60 MHz (ccii bench: 2.9 deg for ccii_pos and 7.0 deg for ccii_neg at typical), which raises the corner by about 13 % on its own.

**Fix**: the fixed capacitors now absorb the measured parasitics, and the whole capacitor set (fixed part and trim units) is scaled so that Cn is 1.153 times the lossless ladder value (3.06, 6.12 and 3.06 pF in place of 2.65, 5.3 and 2.65 pF). Code 3 then lands at 60.15 MHz at typical, code 1 at slow and code 6 at fast, with every corner between 57.2 and 63.3 MHz on the schematic (CI run of commit ade15c0).

**Tried and dropped**: in the trim bench at typical, 27 C and 3.3 V, a 100 Ohm rppd in series with the n2 capacitor for phase lead centred code 3 at 62.9 MHz with the nominal capacitors, but it puts 10 kOhm across the simulated inductor. Droop at 30 MHz went to -0.43 dB and the 240 MHz attenuation to 30.1 dB, too close to both limits.

**Since then**: the banks are back at the nominal values (codes 0 and 7 give 0.70 and 1.30 times 2.65, 5.3 and 2.65 pF for the whole node within 0.2 %, banks bench at typical), and the net Z lead of about 1.6 deg per conveyor puts typical on code 3 at 59.25 MHz. The conveyors' lag still drifts with temperature (see ccii-follower-speed.md).
