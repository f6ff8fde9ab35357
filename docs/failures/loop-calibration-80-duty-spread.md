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

**Fix.** Open (signoff/pending, loop-duty-80): neither the circuit nor the 1.5 ps bound of
the staircase changes. The staircase's stepping should land its code changes at a fixed
phase away from the lines' entries, as the controller's do (for example on CLK8, holding a
position a CLK8 period, about twice the run), and the same deck with the stepper's output
delay moved by about 50 ps would confirm the cause (one run, about 7 minutes, not made).
