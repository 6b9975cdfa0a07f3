Design review
=============

The plan was reviewed once before design work. Each finding below is a case that failed on the plan as
first written, with its fix and the run or test that now covers it. A second set of cases, raised later
against the same plan, follows in its own table. "Pending" means the covering run does not exist yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, 0 C and 3.0 V the ladder nodes swing down to 0.76 V, while NMOS cascodes biased at two Vgs
       need about 1.1 V. The Z stacks fall into triode, R_Z drops to 30 to 140 kOhm, the flat loss reaches
       6.6 dB and HD3 is about -49 dBc. The inverting mirror of ccii_neg needs 3.1 V of supply.
     - serious
     - bias_gen adds a low-voltage NMOS cascode line (vcn) that biases the cascodes of the X output
       device, its Z copies and the inverting mirror. Current sources keep plain cascode mirrors.
     - ccii bench (R_Z at Z = 0.76 and 1.24 V, slow and fast), rows function and hd3_10m at every corner
   * - R2
     - The trim search followed the run's supply, so one process corner could get one code at 3.0 V and
       another at 3.6 V, hiding the supply drift of a real part.
     - serious
     - The search runs at 27 C, 3.3 V and vdd_lo 1.2 V for the run's process, checks both in its log and
       prints the code, then measures at the run's own temperature and supply.
     - trim.code in values.csv, equal over the four runs of each corner; tests/test_trim_run.tcl (same
       code at 3.0 V/0 C and 3.6 V/105 C); tests/test_trim.tcl (a search log at another temperature or
       supply, garbled or incomplete, fails)
   * - R3
     - With typical between codes 3 and 4, slow lands between codes 1 and 2, where half a step is 5.2 %.
       Adding rppd and phase drift reaches 55.2 MHz, the lower limit.
     - serious
     - Typical is centred on a code, the search target is set once from the measured temperature drift,
       and the corner budget carries 1.0 deg of phase drift and 0.7 % of conveyor drift.
     - f3db_trim at the twelve corner, temperature and supply points (pending on the drawn core);
       trim.code and trim.f27_mhz in the datasheet
   * - R4
     - With outputs registered on tm_step alone, leaving test mode left the last conveyor on the test
       pins (12 pF on a ladder node, corner 10 to 24 MHz). A ring cleared to 0000 never selected again.
     - serious
     - The ring is cleared asynchronously while rst_n or tm_en is low, and 0000 steps to 0001.
     - seq bench at every corner (transistor level, seq_errors = 0); func bench leaves test mode with
       tm_step idle before its tone; logic bench pending
   * - R5
     - The planted circuit faults were aimed at the offset bench, where a swapped shifter is caught only
       by chance, and a core wiring slip would not move the model.
     - serious
     - Both circuit faults aim at function_typ: a width slip in the inverting mirror of ccii_neg (Z gain
       1.2) and a level shifter with swapped inputs. The func bench keeps the tester load on the pins.
     - [[fault]] entries in signoff/lpf3.toml; the model row once the model exists (pending)
   * - R6
     - With vdda up and vddd absent, both inputs of each level shifter sit at 0 V and its latch settles
       by mismatch, so a gate can connect a ladder node to the loaded test pins.
     - serious
     - Each lvl_shift is skewed by a weak pull-down on its select side, so it wakes deselected.
     - switches bench power-up case (wake_leak_ua below 1 uA) at every corner; powerup bench of the whole
       circuit at slow and fast (test-pin current 0.22 and 0.10 uA, pass gain -6.15 and -6.13 dB after)
   * - R7
     - At rppd bcs, Ra is 0.91 kOhm and the X current near fc reaches 261 uA against a 250 uA target.
     - minor
     - The linear-range target is 275 uA.
     - ccii bench at the fast corner
   * - R8
     - The noise budget counted R_S and R_L as 23 uVrms and left out Ra and Rb.
     - minor
     - Corrected to 31 uVrms for R_S and R_L and 52 uVrms for all six resistors, about 125 uVrms in all.
     - row noise_out at every corner
   * - R9
     - rppd's tc2 was left out, so its drift at 105 C is -1.6 % of corner, not -1.3 %.
     - minor
     - Corrected in the corner budget.
     - f3db_trim at 105 C

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With typical centred on code 3 and a 3.7 % residual, a process point between the sign-off corners
       (RC 1.157 times typical) needs 0.827 Cn, midway between codes 1 and 2. Half a step there is 5.2 %,
       and with the plan's drifts the corner reaches 8.1 % on paper. No sign-off run uses such a point.
     - serious
     - Not fixed. Centring on code 4 was looked at and dropped, because the conveyors' excess phase grows
       from slow to fast and the fast corner already needs code 6 with typical on code 3, so code 4 would
       leave it past code 7. The schematic spread over the twelve sign-off points is 57.2 to 63.3 MHz (CI run of commit ade15c0).
     - pending (trim-between-corners); no run yet covers a process point between corners
   * - S2
     - The corner row is bound to the extracted core, but the trim bench simulated the schematic, so a
       schematic pass would have closed it. 100 fF more per ladder node after layout moves the corner by
       about 4 %.
     - serious
     - The trim bench prints f3db_mhz only when signoff hands it an extracted ccl3_core. Until then it prints
       trim.f3db_schematic_mhz, and the row stays on the pending list.
     - f3db_trim pending on the drawn core; benches/trim.tcl

Review of the first cut
-----------------------

The first transistor-level cut was run at every corner, at process points and with mismatch outside the
sign-off run, and its netlists and benches were read. The plan was then changed and read once more
against the specification (R14 to R19).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The code is chosen per process corner, so mismatch is never trimmed. Ten samples at typical with
       code 3 gave 58.8 to 62.5 MHz (sigma 1.8 %), so 3 sigma adds 5.3 % to the quantisation.
     - serious
     - The corner budget carries a mismatch line, and the Z gain and resistor matching are sized for it
       (R14, R15).
     - rows corner_mismatch and function_mismatch (10 samples at typical, code 4 typed in)
   * - R11
     - The follower lagged 14 deg at 60 MHz and Z copied an 11 deg lead, so the small net lag drifted
       with gm. The corner rose 3.8 % from 0 C to 105 C, peaked 0.78 dB at ff, 105 C and 3.6 V, and the
       capacitors had been scaled to 1.153 times nominal to hide the lag.
     - serious
     - A follower of at least 1 GHz, so that both terms are small, nominal capacitors, peaking of 0.2 dB
       at most and a drift of 0.5 % at most. The bias stays as specified.
     - rows ccii_follower_lag_pos/neg, ccii_z_lag_pos/neg, trim_drift, trim_peaking, f3db_trim
   * - R12
     - With the input at 1.0 V while vdda ramps, the PMOS of a Y test gate (gate and body on vdda)
       conducted 9.1 uA into test_y at the slow corner. The first bench ramped the input with vdda.
     - serious
     - The test gates are NMOS only. With vdda collapsed their gates sit at 0 V, and 3.3 V of gate drive
       covers the 0.76 to 1.24 V swing.
     - rows powerup_pin_current and shifter_wake (both benches hold their node at 1.0 V from time zero)
   * - R13
     - The seq, switches, powerup and ccii benches had no rows, so the sign-off run never ran them.
     - serious
     - Project rows in signoff/lpf3.toml for each.
     - rows seq_errors, shifter_wake, powerup_pin_current, powerup_pass and the ccii rows
   * - R14
     - The output device and its Z copy share the follower's second-pole node. A 1 GHz loop with 60 deg
       of margin limits their gate area to about 75 um2, which leaves 0.9 to 1.1 % of Z gain sigma.
     - serious
     - The output device and its copies are sized for speed. Matching area goes where it loads no fast
       node (the inverting mirror, degeneration, the resistors).
     - ccii rows (follower lag, loop margin), corner_mismatch
   * - R15
     - With the six rppd at 2 by 7.5 um, the resistors alone gave 0.30 % of corner sigma, and the
       mismatch line did not close (9.3 % between codes 1 and 2).
     - serious
     - Four times the rppd area (w=4u l=15.16u), corner sigma of 0.8 % at most, and a budget that states
       how far a part between codes 1 and 2 holds.
     - corner_mismatch; make between (doc/between.md)
   * - R16
     - A window of +/-1 deg on the net Z lag forbade the lead that centres code 3.
     - minor
     - The window is +/-1 deg about the typical value. Less lead than planned was kept, to avoid a
       passband droop, so typical lands on code 4 (doc/failures/ladder-passband-droop.md).
     - rows ccii_z_lag_pos/neg at both temperature and supply ends of every corner
   * - R17
     - An X resistance of 20 Ohm at 60 MHz needs a 3 GHz loop.
     - minor
     - The target bounds the real part of the X impedance.
     - rows ccii_rx_pos/neg
   * - R18
     - A mismatch sample cannot search without its mismatch, because a sampled run keeps its draw
       through alterparam and reset.
     - minor
     - The mismatch benches take the typical code of the production trim table, and a row fails when
       the search at any corner picks another code than the table's.
     - bench trim_mismatch (trim.tcl --table), row trim_code; tests/test_trim_run.tcl (table-code,
       table-usage, search-table-code)
   * - R19
     - Four conveyors at 1.2 mA and the bias came to 5.08 mA against a 5 mA target.
     - minor
     - ccii_pos 1.05 mA, ccii_neg 1.35 mA and 5.2 mA in all at typical.
     - rows ccii_current_pos/neg, idd

Review of the corner and model landings
---------------------------------------

The landed corners and model were read as netlists, benches and layout script, and checked in runs of our
own. The rows below are the findings that the conveyor rework covers. The wire findings (R21, R26) and
the model and document findings follow with their own work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - The stab bench formed v(x)/(v(y) - v(x)) from a closed-loop run, which sees only the loop through
       Y, and printed 53.7 deg for ccii_pos at typical. A break that every loop passes gives about 30 deg,
       and a 10 mV Y step overshot 9.4 to 13.1 % with X on 1 kOhm and 150 fF.
     - serious
     - The stab and ccii_loop benches break each conveyor at the drain of its output cascode (Tian's
       method, benches/looplib.tcl). The recompensation to 60 deg was tried three times and not kept,
       because the version that met 60 deg slowed the follower to about 150 MHz and the ladder then
       peaked 1.3 to 2.8 dB (doc/failures/ccii-follower-speed.md). stab_pm, the ccii_loop margin rows
       and the step rows stay pending with their figures.
     - stab (stab_pm), ccii_loop (ccii_loop_margin_pos/neg, ccii_step_overshoot_pos/neg);
       tests/test_loop.tcl (a two-pole network with a local loop, on which the old formula is 14 deg off)
   * - R22
     - func, hd3, noise, idd, offset, stab and powerup typed code 4 at every corner, while the search
       picked 2 at slow and 7 at fast, so slow and fast were judged at a code that no part takes.
     - serious
     - One production trim table (spice/trim_table.spice). Every fixed-code deck and the model bench
       take their corner's code from it through corner_id, and the trim bench prints its distance from
       the table at every corner.
     - row trim_code at every corner; tests/test_trim.tcl (table, corner_id);
       tests/test_trim_run.tcl (table-code, search-table-code)
   * - R25
     - The plan tied the follower's lag and its margin to one second pole. The lag follows the main
       loop's crossing with the local loops closed (344 MHz at typical), the damping follows the
       closed-loop poles.
     - serious
     - ccii_loop prints the main-loop crossing (fu_main_mhz) beside the every-loop margin (pm_deg) and
       the Y step. The crossing target of 0.86 GHz was not reached (265 to 364 MHz at typical).
     - ccii_loop at every corner end; pending rows ccii_follower_lag_pos/neg
   * - R33
     - rsil has its own process axis (6.02 to 7.98 Ohm/sq, drawn apart from rppd), which moves the corner
       when Ra and Rb carry an rsil part.
     - minor
     - Ra and Rb carry 9.3 % of rsil, set from the drift measured on the reworked core and checked at
       every corner (doc/failures/ladder-drift.md). make between sweeps rsh_rsil at 6.02, 7.0 and 7.98 Ohm/sq.
     - row trim_drift at every corner end; make between (doc/between.md)
   * - R34
     - Fast took code 7, the top code, because typical sat on code 4.
     - minor
     - Not fixed. Moving typical to code 3 with more lead drooped the passband at slow, and with a longer
       L2 (Ra and Rb at 1036 Ohm) it put slow on code 1, where the 240 MHz attenuation fell to 29.6 dB
       (doc/failures/trim-centring.md). The table stays 4, 2 and 7.
     - row trim_code; pending fast-code-top
   * - R21
     - The drawn core's wires changed the ladder: one shared 140 Ohm vcm return, 145 Ohm on inp, 100 Ohm
       on the rails, 0.4 um straps over the current rule, and a layout script that assigned tracks.
     - serious
     - vcm is a star of five Metal4 arms to the vcm pad; inp and the rails enter at the core's top edge;
       the ladder nodes run on TopMetal1 and the X nodes on 3 um Metal4 with wide risers and cut arrays.
       Every position, track, riser slot and bank shift is typed in the layout scripts.
       layout/wires.tcl measures each path from the drawn geometry.
     - rows wire_vcm_arm, wire_vcm_shared, wire_series, wire_rail, wire_density, wire_n1_out_length,
       wire_n2_symmetry, wire_n2_out_coupling; tests/test_wires.tcl (hand figures, over the rule, bad
       input)
   * - R26
     - Wire resistance sat outside the corner budget, and the trim hid it at the sign-off points.
     - serious
     - Each rppd is drawn shorter by the wire measured on its path (R_S 8.9, R_L 8.1, Ra 8.3, Rb 11.7
       Ohm, with the top's inp and vcm straps). make wired runs the trim bench with every measured wire
       in series at metal's +3500 ppm/K and compares the corner with the CI run's at every corner end.
     - make wired (doc/wired.md); tests/test_trim.tcl (wires list)
   * - R35
     - The fixture's reference gave ibias 51.28 uA, so stale model files passed unseen.
     - serious
     - Reference exactly 50 uA (benches/reference.spice); files refit (doc/failures/model-reference.md).
     - row model_shipped_f3db; trim_drift pending at slow
   * - R36
     - The datasheet gave between-corner figures and a row table from before the core's rework, and the
       README named misses that signoff/pending did not list.
     - minor
     - Figures withdrawn; table, drift and pending sentences from the CI run of commit a227c5b.
     - doc/rows.tcl; datasheet Trim
