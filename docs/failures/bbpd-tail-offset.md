# bbpd: a common tail put the threshold 3 ps early and let the latch decide

Seen: a StrongARM latch with one FB-clocked tail (tail 16, input pair 8, cascodes 6,
pMOS latch 4, a cross-coupled nMOS pair 8 fins, DP/DN precharged) had its threshold at
-2.8 ps at tt, -3.7 ps at ss and -2.1 ps at ff: FB had to lead the input's rising crossing
by about 3 ps for a tie. A linear mismatch estimate (each device's threshold moved by 5 mV
in turn, the threshold shift scaled to 15 mV, root of the sum of squares) gave a sigma of
2.5 ps at tt, with the cascodes and the pMOS latch at 0.9 to 1.6 ps each: the worst of 16
seeds would come near 5 ps, over the 4 ps of the specification's row. Larger cascodes
brought the sigma down only by moving the threshold further out (-3.5 ps at 0.56 ps).
These were bisection decks of the threshold that were not kept.

Cause: in precharge the tail node floats near 0.6 V, charged through whichever input is
high. At FB's edge the inputs are both near vdd/2, so the pair cannot conduct until the
tail device has pulled that node down: the input's part of the race starts late and is
weak, and the latch's own mismatch weighs as much as the input.

Fix: the tail was replaced by two clocked switches above the input pair (MT1, MT2), whose
sources sit at VSS, so the pair conducts from the first moment of the compare, and the
pair was made 32 fins. The cross-coupled nMOS pair was then no longer needed and only
added mismatch. The threshold is now -0.59 ps at tt and the sigma estimate 0.59 ps
(`benches/cells/bbpd_tb.sp`).
