* 50 uA bench reference into an ibias pin, from its own supply

* The 1 MOhm source impedance returns through 1 uF, so it carries no DC current and the pin takes exactly
* 50 uA at every corner and supply. vpin reads that current.
.subckt bench_reference ibias supply
iref supply source 50u
rsource source return 1meg
cblock return 0 1u
vpin source ibias 0
.ends
