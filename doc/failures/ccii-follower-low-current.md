# ccii: follower error at the fast corner with Y at +0.25 V (open)

**Seen**: benches/ccii.sp with Y swept from 0.75 to 1.25 V. eps_v_pct is 0.19 % at typical and 0.15 % at slow, but 0.61 % at fast (ff, 3.6 V, 105 C). A finer sweep at fast shows the slope of X against Y at 0.998 up to Y = 1.0 V, 0.992 at 1.15 V and 0.962 at 1.25 V, where X sources 269 uA into the bcs rppd.

**Cause**: MO then carries only about 30 uA of its 300 uA standing current. Its gate (node a) falls to 0.45 V and the source of the load cascode MLC2 (n2) sits at 0.34 V, so MLC2 has 0.11 V across it and leaves saturation. The first stage loses most of its gain at that end of the swing. The plain load cascode gate (vcn) is set for the output stacks, not for a gate node that swings 0.3 V downwards.

**Fix proposed, not made**: give MLC1/MLC2 a lower gate line or more width, so that n2 sits near 0.25 V with ML2 still saturated. A larger standing current would also help but the supply budget (0.75 mA) has no room. Either change moves the compensation node n2, so the margin and lag runs must be repeated.
