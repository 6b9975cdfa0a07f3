* Third-order ladder core: terminations, four conveyors, three trim banks

.subckt ccl3_core inp out vcm trim0 trim1 trim2 vbp vcp vbn vcn n1 n2 x1 x2 x3 x4 vdda vss

* TERMINATIONS
* 1 kOhm with their wires, 60 um2 each so their mismatch stays a small part of the corner spread. Each
* rppd here and below is shorter than 1 kOhm by the wire resistance that the wires bench measures on
* its path (the lengths are those of layout/ccl3_core.tcl, where the figures are given).
xrs inp n1 vss rppd w=4u l=15.02u b=0 m=1
xrl out vcm vss rppd w=4u l=15.025u b=0 m=1

* CONVEYOR X RESISTORS
* 1 kOhm each with their wires, 907 Ohm of rppd and 93 Ohm of rsil towards vcm. The rsil part's
* +3100 ppm/K cancels the corner's drift from the conveyors' lag (doc/failures/ladder-drift.md).
xra1 x1  na1 vss rppd w=4u l=13.595u b=0 m=1
xsa1 na1 vcm vss rsil w=2u l=25.54u b=0 m=1
xra2 x2  na2 vss rppd w=4u l=13.595u b=0 m=1
xsa2 na2 vcm vss rsil w=2u l=25.54u b=0 m=1
xrb3 x3  nb3 vss rppd w=4u l=13.54u b=0 m=1
xsb3 nb3 vcm vss rsil w=2u l=25.54u b=0 m=1
xrb4 x4  nb4 vss rppd w=4u l=13.54u b=0 m=1
xsb4 nb4 vcm vss rsil w=2u l=25.54u b=0 m=1

* SIMULATED INDUCTOR
* u1 and u2 put Ga*(v(n1) - v(out)) into n2, u3 and u4 return Gb*v(n2) to out and n1
xu1 n1  x1 n2  vdda vss vbp vcp vbn vcn ccii_pos
xu2 out x2 n2  vdda vss vbp vcp vbn vcn ccii_neg
xu3 n2  x3 out vdda vss vbp vcp vbn vcn ccii_pos
xu4 n2  x4 n1  vdda vss vbp vcp vbn vcn ccii_neg

* LADDER CAPACITORS
xc1 n1  trim0 trim1 trim2 vss cap_bank1
xc2 n2  trim0 trim1 trim2 vss cap_bank2
xc3 out trim0 trim1 trim2 vss cap_bank3

.ends ccl3_core
