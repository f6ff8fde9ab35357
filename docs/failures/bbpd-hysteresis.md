# bbpd: 4.3 ps of hysteresis from the SR latch

Seen: with NAND2 gates whose nMOS driven by the sense amplifier stood at the top of the
stack (next to the output), a bisection of the threshold at tt gave +0.2 ps after a compare
that left LATE = 0 and -4.4 ps after one that left LATE = 1: the detector held its last
answer over 4.3 ps of FB delay.

Cause: the load of A and B depended on the stored state. With LATE = 1 the nMOS on B had
its source and drain at 0 V (channel formed, full gate capacitance) and the one on A had
a floating, high source (no channel). Near the threshold the race between A and B is
nearly balanced, so that difference decided it.

Fix: the nMOS driven by A (and by B) moved to the bottom of its stack, source at VSS, so
its channel sees the same bias whatever the latch holds. The hysteresis fell to 0.16 ps in
that cell, and to about 0.01 ps in the final one (bisect_hysteresis_ps of
`benches/cells/bbpd_tb.sp`).
