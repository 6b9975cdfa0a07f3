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
