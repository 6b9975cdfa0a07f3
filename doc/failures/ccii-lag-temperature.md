# ccii: excess phase moves by about 5 deg from 0 C to 105 C (open)

**Seen**: benches/ccii.sp, lag60_deg_pos 1.46 (slow, 0 C), 2.93 (typical), 6.32 (fast, 105 C); lag60_deg_neg 5.11, 7.04, 11.47. The budget wants +/-1 deg of drift.
**Cause**: the lag is the loop's own lag (X voltage lags Y by about 14 deg at 60 MHz) less the lead of the current that X's internal capacitance (mostly CC) draws through MO, which Z copies (about 11 deg, set by Ra * C). The first part scales with C/gm; with fixed bias currents (ibias is a fixed 50 uA) gm falls with mobility as temperature rises, while the second part follows only rppd and cmim.
**Fix proposed, not made**: bias the conveyors from a constant-gm (beta-multiplier) reference whose gm follows 1/R of an rppd. Then gm * Ra is constant over temperature and process and both parts of the lag track R * C; this changes the bias_gen plan (ibias would only start it or set a trim), so it waits for a change of the plan.
