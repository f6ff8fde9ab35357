# The calibration at 80% input duty stops on the staircase's spread check

The runs on this page are of the line of 24 taps (positions 0 .. 368, ESTART 48) that the
design had at the commits they name; the line now has 28 taps (0 .. 432, ESTART 64).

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

**Cause (read from the waves of both runs; no run of its own yet).** An integration error
of the simulation, not a disturbance of the circuit. The early edge is the odd line's 28th
after the release: input crossing to DO 872.81 ps against 873.99, 874.37 and 874.30 ps for
the next three; of the 1.18 ps, 0.64 ps is already in the receiver and divide-by-2 (input
to O 49.79 ps against 50.36 to 50.46 ps), a block that no code pin reaches (the supplies are
ideal sources, and the code pins drive only their own line). The odd line's F0..F15 had set
(352 -> 368) 15.0 ps before that edge entered the line, and the events of that change cut
the time steps around O's rise to 3.1 ps or less, where at 80% duty E's and O's rises
otherwise sit in runs of the bench's largest step, 4.167 ps (50 an input cycle). Over the
run, the receiver and divider's delay dips by 0.54 ps on average at the rises that follow a
code pin's crossing by 16 ps or less, against -0.05 ps at the other 58. At 20% duty the
input's fall, 41.7 ps into each period, keeps the steps at 2.9 ps or less around every rise
of E and O, and the same coincidence costs 0.26 ps (P = 368's spread 0.48 ps). The
staircase's stepper changes a line's codes 22.5 ps after that line's output rise, so where
a position's delay is a whole number of periods plus 10 to 30 ps, the next edge enters the
line just after a code change (here D_odd(352) = 4T + 12.3 ps). The edge counted as clean
rightly: its code had settled before it entered the line. In the closed loop the
controller's codes land about 80 ps after a rise of E, away from the line's entries, so the
coincidence does not arise there; the edge moves P = 368's mean by 0.27 ps, against a fine
step of 1.76 ps there.

**The same at ff, 20% duty.** The clean-clone CI run of commit 5dff3b9 stopped bench loop's
calibration at ff the same way: "the clean edges at P = 368 spread 1.52 ps", the odd line's
first clean edge there 1.4 ps off the other three (708.46 ps against 709.82 to 709.98 ps),
an edge in whose flight the even line's code changed. The staircase of that corner run by
hand at 100 time steps an input cycle (`tclsh benches/loop.tcl model -corner ff -cal-only 1
-steps 100 -jobs 2` on a clone of that commit outside the repository, not kept) held the
same position's four clean edges within 0.158 ps, and every other position within 0.09 ps.

**Fix.** First the staircase ran at 100 time steps an input cycle (STAIR_STEPS; the closed run
at STEPS = 50), its 1.5 ps bound on a position's clean edges unchanged: with it the
calibration at 80% duty at tt ran to its end (every clean edge within 0.240 ps;
docs/design/loop_duty80.md, commit 1fc67d4), at about 8 more minutes a corner. Now the cause
itself is gone: the stepper sets both lines' codes at its slots, the rises of E and of O
delayed 40 ps (benches/lib/calib.tcl, STAIR_SLOT_DELAY), so that every code change lands 60
to 63 ps after E's or O's rise, 142 to 151 ps before the next, at every corner and duty, and no
edge enters a line just after one; the staircase runs at the closed run's 50 steps
(STAIR_STEPS = STEPS), the bound unchanged. By hand at 50 steps on commit d4a24d5 (the page
"The calibration's staircase in pieces", section The staircase at 50 steps): no rise of E or O
with a code change in the 40 ps before it (with the old stepper 3 to 9 a staircase within 16
ps, their delay 0.1 to 0.35 ps short on average and up to 1.1 ps; on this design its staircases at 50
steps stayed within 0.61 to 0.73 ps, since the coincidence missed the positions held for
several edges), every position's clean edges within 1.01 ps in bench loop's staircase at tt, ss
and ff and at tt 80% (the odd line at P = 368 within 0.39 ps), 1.25 ps in its lock staircase
(ff), 0.67 ps in bench model's. The closed run's own controller does not land its codes 80 ps
after a rise of E, as read above: its code pins cross from 20 ps before E's or O's rise (tt)
to at it (ss) and at the input's own crossing (ff).
