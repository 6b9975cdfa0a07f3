# Corner mismatch: the narrow rsil parts

**Seen**: the CI run of commit 89ec7cf missed corner_mismatch with 0.82 % (sigma over mean of the 10 fixed-seed samples of trim_mismatch at typical) against 0.8 %. The same bench gave 0.47 % on commit 823151b, before the wire rework.

**Cause**: we ran `signoff sim signoff/lpf3.toml trim_mismatch --corner typical --samples 10` at the commits in between. The figure rose in three steps: 0.61 % with the conveyors' wide tracks (67f7fe2), 0.72 % with the top's strap loads and the smaller C1 and C3 (c869da3), and 0.82 % with the corners centred and the rsil part at 93 Ohm (0d78e6d). The X nodes' strap loads were not the cause: without them the figure stayed at 0.82 %. Copies of the ten sample decks run with one kit mismatch library at a time gave 0.36 % from the MOS devices and 0.39 % from the resistors, and 0.30 % from the resistors with the four rsil parts held at their mean. The rsil parts were 1 um wide, so their width spread made up most of the rest, and it grew with their share of Ra and Rb.

**Fix**: each rsil part is drawn 2 um wide and 25.54 um long, with the same 93 Ohm. The trim_mismatch run then gave 0.61 %.
