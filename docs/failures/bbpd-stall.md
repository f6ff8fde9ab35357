# bbpd: a compare near the threshold stalled for 110 ps

Seen: the first sense amplifier, a StrongARM latch with one FB-clocked tail and no other
pull-down, took 110 to 115 ps from FB to a resolved output at tt for offsets just on the
LATE = 0 side of its threshold, against 10 to 25 ps elsewhere (a 0.5 ps sweep of the FB
delay in a short exploration deck that was not kept). B and DN sat near 0.3 V, A near
0.54 V, for tens of ps.

Cause: the input swings rail to rail during the compare. The side that led at FB's edge
(INN high) lost its only pull-down when INN fell, so B floated at mid-level; the other
side's cascode had that mid-level on its gate and pulled A down only weakly against its
pMOS. Nothing regenerated until leakage did.

Fix: each side was given a pull-down that follows the latch and not the input (first a
cross-coupled nMOS pair to the tail, 17 to 20 ps). The final cell (clocked switches above
a 32-fin input pair, "bbpd: the phase detector") decides within about 2 ps of FB, before
the input reverses; its bench, `benches/cells/bbpd_tb.sp`, checks that LATE settles within
the FB high phase and measures 20 to 97 ps at 0.01 ps from the threshold over the corners.
