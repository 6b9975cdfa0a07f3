# ccii: the pair's tail had no room for a plain cascode

**Seen**: first cut, slow corner (ss, 3.0 V, 0 C), .op of ccii_pos: tail cascode source at 1.88 V and the pair's common source at 1.85 V, so the cascode sat in triode with Y at 1.0 V (worse at Y = 1.24 V).
**Cause**: the pair's source is Y + |Vgs| (about 1.85 V at ss) and a plain PMOS cascode (vcp = vdda - 2 Vgs) keeps its source device at Vsd = Vgs (1.1 V at ss), so 3.0 V leaves nothing.
**Fix**: the tail is one PMOS source (L = 2 um, on vbp) with no cascode; the plain cascode stays on the X and Z sources, where 3.0 V leaves room. The follower error is 0.15 to 0.19 % at slow and typical over Y = 0.75 to 1.25 V (fast: see ccii-follower-low-current.md).
**Covered by**: benches/ccii.sp, eps_v_pct_* at slow and fast.
