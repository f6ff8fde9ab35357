# The calibration at 80% input duty stops on the staircase's spread check

**Seen.** Bench loop by hand at tt with the input at 80% duty, `tclsh benches/loop.tcl loop
-corner tt -duty 0.8 -jobs 3 -dir build/run/loop80_tt` on a clone of commit 3a3c4b0 outside
the repository (not kept; schematic): the calibration's staircase ran through, and its
analysis (`python3 -m tadlo.loopcal stair`) stopped with "stair: the clean edges at P = 368
spread 1.56 ps", over the 1.5 ps that the staircase allows a position. Read from the same
waves with tadlo.loopcal's stair_analysis: only the odd line at P = 368 spreads over 0.5 ps;
its four clean edges lie -1.06, +0.12, +0.50 and +0.43 ps from their mean. Every other
position of both lines held within 0.5 ps. The same calibration at 20% (`make loop
CORNER=tt` on a fresh clone of that commit) ran through and found the lock positions 78 and
139; at 80% on commit 4c3c33e (before the mixer's bit inverters went to nfin=3) it had run
through with 79 and 139.

**Cause.** Not found. One of four edges is early by about 1 ps at the odd line's longest
delay (875 ps, over four input periods in flight), at 80% duty only; a code change of the
even line or a late first edge after the reset's release (div2's first edge is up to 5.6 ps
late, signoff/pending div2-first-edge-late) may reach it, neither shown by a run.

**Fix.** Open: the closed loop at 80% duty has not run (signoff/pending, loop-duty-80).
