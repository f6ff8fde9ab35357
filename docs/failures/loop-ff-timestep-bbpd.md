# Loop bench: "Timestep too small" at ff inside the phase detector's compare

**Seen.** In the clean-clone CI run of signoff on commit 1e78afe, the closed loop at ff
stopped with "Timestep too small" 35.5 ns into the run (Gear, 50 steps an input cycle);
the bench then ran it again at 51 steps a cycle, which ran through, and printed figures
from that second run. pd_offset had seen the same stop on the detector's input node
(docs/failures/pd-offset-coarse-step-abort.md).

**Cause.** The input pins were the source's 100 ohm (x rfac) into nothing but the gates
they drive: the receiver's and the phase detector's input pair (M1 and M2, 32 fins each),
a few fF, a time constant under 1 ps. At each compare FB turns the tail switches on, the
pair's drains (Y1, Y2) are pulled down and the 4-fin latch (M3 to M6) regenerates; the
pair's gate-to-channel charge kicks the pin node, and with no capacitance of its own the
pin follows the kick within a fraction of one 4.17 ps step. A latch deciding on a
near-balanced input (the locked loop puts FB's edge on the input's crossing) and a pin
node with almost no capacitance are the two nodes that the simulator could not follow
within one step; a different time grid (51 steps) missed the instant, which is why the
retry ran through and why it fixed nothing.

**What was run here to confirm it (by hand, not kept).** The bench of that commit (no pin
load, both presets +3) at ff with the phase detector's inner nodes saved (a scratch folder outside the repository)
was stopped at 9.1 ns to free its core, before it reached 35.5 ns. Eighteen decks of the
phase detector alone at ff (the loop's input source through 100 ohm, FB from a 10 ps edge
through 100 ohm at the input's crossing -2 to +2 ps, 60 input cycles, Gear at 50 steps a
cycle; a scratch folder) all ran through, with the pin load and without it. So the cause above is
inferred from the circuit (the pin node's time constant, the latch's kick) and from
pd_offset's stop, not yet confirmed by a run here: the
stop needs the whole top's conditions at that instant.

**Fix.** The deck now carries the stated input pin load, circuit::CPIN = 20 fF x cfac on
each of CKP and CKN (the wiring from the PHY's clock receiver to the DLL and the input
devices' own pins, about 100 um of route), in every deck of the loop bench (closed runs
and calibration alike, benches/lib/loopdeck.tcl, common_deck). With the source's 100 ohm
it gives the pins a time constant of 2 ps (1.3 ps at ff), so the kickback lands on a real
node. The phase detector cell carries {cwire} on every inner node. The retry at one step
more a cycle (run_with_retry) is gone: a run that stops fails the bench, and the bench
prints which run stopped and where its log is. With the pin load, the closed run at ff on the
sequenced controller ran clear to 28.4 ns (a scratch run folder outside the repository, not kept, recorded with commit efa8f3d;
stopped there by hand to free
its core), and the convergence replays of the whole top at ff (Gear at 50, 100 and 200 steps,
trap at 200) ran through (docs/design/convergence.md); whether the ff closed run passes
35.5 ns is CI's to show. The calibration staircase at ff stopped in a deck that has the pin
load (docs/failures/loop-calibration-staircase-stops.md), so the load is not the whole
answer to stops at ff.
