# Offset bench stalls at a tm_step edge

## Symptom

On the extracted core, one of the 30 mismatch runs of benches/offset.sp stopped with "timestep too small" within 0.4 ns of a tm_step edge, while the stdcell flops switched. The CI runs of commits b993fa0 and 04bd9bb both lost fast sample 6 at 200.365 ns; run alone, the same deck stalled at the same time, so the stall is repeatable for a given deck and seed. ngspice named a different node (vcm, ibias) depending on small changes to the bench, so the node it names is not the cause.

## Attempts

| change | fast samples completed | run |
|---|---|---|
| 1 ns step ceiling, kit tolerances | 9 of 10 (sample 6 stalls) | CI of commit 04bd9bb |
| 5 ns tester edges | 8 of 10 | earlier run, same tree |
| 100 pF on vcm and 2 pF on ibias | sample 6 still stalls | deck of sample 6 alone |
| rshunt = 1 TOhm | 9 of 10 (sample 9 stalls at 250.37 ns) | `signoff sim signoff/lpf3.toml offset --corner fast --samples 10` |
| gmin = 1e-11 | 9 of 10 (sample 9 stalls) | the ten fast decks run alone |
| abstol = 1e-11, vntol = 1e-5 | 10 of 10 | the ten fast decks run alone |

## Fix

The deck sets abstol = 1e-11 A and vntol = 1e-5 V, ten times tighter than the defaults. With it all 30 decks (typical, slow and fast, samples 1 to 10) completed when run alone, and the read error was at most 0.000615 mV (slow, sample 8) against 2 mV. Tighter tolerances only cost time; the figure agrees with the earlier runs that completed.

## The same stall in the func bench

Once Ra and Rb got their rsil part, mismatch sample 9 of the func bench (row function_mismatch) stalled at 240 ns, a tm_step edge, with "timestep too small" on node out (CI run of commit 0baf63c). The func deck now sets the same abstol and vntol as the offset deck, and all 10 typical samples complete, from -6.269 to -6.023 dB (`signoff sim signoff/lpf3.toml func --corner typical --samples 10`). function_typ reads -6.11531 dB, as in that CI run.

After the wire rework the typical run at 105 C stalled the same way at 440.3 ns, just after a tm_step edge, on node out (CI run of commit 114d9db). Its deck, run alone, completed with abstol = 1e-12 A and vntol = 1e-6 V (pass_db -6.10546 dB), and also with rshunt = 1 TOhm at the earlier tolerances (-6.10547 dB). The func deck now takes the tighter tolerances.
