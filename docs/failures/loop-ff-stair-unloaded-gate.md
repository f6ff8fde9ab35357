# The calibration's staircase at ff stopped at a CLK8 edge: an unloaded gate output

**Seen.** In the clean-clone `.ci/run` of commit 8234ae0, bench loop and bench model at ff
both stopped in their staircase run (benches/lib/calib.tcl) with "Timestep too small; time =
9.46502e-09, timestep = 5.20875e-24: cause unrecorded", so neither printed a figure at ff.
tt and ss ran through. The same deck run again by hand (a copy of the run folder with every
node written out, outside the repository, not kept; recorded with commit ef8e605) stopped at the same time.

**Cause, from that run's last points.** The stop comes 1.9 ps after CLK8 crosses VDD/2 on its
way up, at a steady 4.167 ps step. In the last accepted step the largest change of any node
is at the output of the kit inverter that stands for the controller's input gate on CLK8
(XLCLK8, output nc_CLK8 and its extracted parasitic nodes): from 0.757 V (above the 0.735 V
supply, pushed up through the gate's own capacitance by CLK8's rise) to 0.330 V in one step,
while its input moved from 0.27 to 0.45 V. That output drives nothing but its own parasitic
network, which the kit's netlist gives almost no capacitance (the model cards carry no fringe
or overlap capacitance), so its time constant is far below the step and Newton finds no
solution for the next one. The loop decks leave the outputs of all three of the logic's input
gates (CLK8, PD_LATE, DD_HIGH) unloaded in the same way.

**Fix.** Load each input gate as the logic loads it: its output
drives a flip-flop's input, so the deck gives nc_CLK8 the clock pin of the kit's
DFFHQNx1_ASAP7_75t_L (0.49 fF in its Liberty at typical) and nc_PD_LATE and nc_DD_HIGH its D
pin (0.59 fF). The same deck at ff with only those three capacitors added (by hand, a
scratch run folder outside the repository, not kept) ran through its whole 14.9 ns with no stop. The change moves
every loop deck, at every corner. It is in benches/lib/loopdeck.tcl's common deck.

**The closed loop at ff with the fix** (by hand, not in the bench yet: a clone of commit
ef8e605 with the three capacitors added to benches/lib/loopdeck.tcl's common deck, `signoff
sim signoff/tadlo.toml loop --corner ff --out DIR`, DIR a scratch folder outside the
repository, schematic, not kept; recorded with commit ac8f8a7): both
closed runs ran through, and the bench printed locked = 1, duty 49.56 %, phase error 1.74 ps,
jitter p-p 5.00 ps, model agreement 10.50 %, 1,416 transistors (the capacitors are not
devices; the count includes the kit's inverters).

**The bench with the fix** (`signoff sim signoff/tadlo.toml loop --corner ff` and `--corner
tt` on copies of the tree with the bench's one closed run, outside the repository, not
kept, recorded with commit 90dab9f; schematic): ff ran through and printed the same window figures as the run above
(locked 1, duty 49.56 %, phase error 1.74 ps, jitter 5.00 ps, model agreement 10.50 %). At tt
the jitter read 8.19 ps, against 6.50 ps without the three capacitors (the commit 8234ae0
decks): a change of 1.7 ps from 1.6 fF on three nodes outside the clock path, which shows
how far the time grid at 50 steps a cycle moves that figure (docs/design/convergence.md).

In the clean-clone `.ci/run` of commit 10677b6 (README, Results) bench loop and bench model
both ran through at ff with the bench's change: locked 1, duty 49.56 %, phase error 1.74 ps,
jitter 5.00 ps, model agreement 10.50 %, even and odd lock 331 and 296 cycles.
