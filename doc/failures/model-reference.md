# Model files and the bench reference

**Seen**: the committed model parameter files, run in Icarus at every trim code against the extracted IP on an exact 50 uA reference, missed the specification's 3 % agreement at code 0. The model bench gave 3.20 % at typical, 3.07 % at slow and 2.45 % at fast (row model_shipped_f3db, `signoff sim -j 3 signoff/lpf3.toml model` on commit c568015). On commit 41bf4d2 the same bench had passed model_f3db with 2.37 % at typical.

**Cause**: benches/fixture.spice fed ibias from an ideal 50 uA with 1 MOhm from vref (at vdda) beside it. ibias sits at about 2.0 V, the gate of bias_gen's NMOS cascode diode, so the IP took 51.28 uA at typical (the model bench's probe on commit 3e80fe9), and more at 3.6 V. The conveyor benches had 1 MOhm to ground beside their 50 uA, which took about 2 uA from it. The model bench fits its parameters and compares the model through the same fixture, so the reference's error cancelled in model_f3db. It also refits at every run, so the committed files, fitted on commit 58ea2b9 before the core's rework, were never compared with the present transistors.

**Fix**: benches/reference.spice is a 50 uA reference whose 1 MOhm source impedance returns through 1 uF, so the pin takes exactly 50 uA at every corner and supply, and a probe reads it. The fixture, the bias, power-up and conveyor decks and the conveyor loop bench use it. Row model_shipped_f3db runs the committed file of the run's corner against the transistors, only when the probe reads 50 uA. `make records` on commit c568015 refit the files, so the row then equals model_f3db (2.35 %, 2.72 % and 1.92 %).

**Cost**: the reference no longer rises with vdda, so the corner's own supply drift shows. trim_drift reached +0.59 % at slow, 105 C, 3.6 V against 0.5 % (+0.37 % with the old reference) in `signoff sim signoff/lpf3.toml trim --corner slow` on commit c568015. No circuit change was made for it, and it is on signoff/pending.
