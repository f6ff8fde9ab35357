# Loop bench: trapezoidal integration stopped at the phase detector's decision

**Seen.** The closed-loop run at tt stopped with "Timestep too small; cause unrecorded",
every time at the same instant (7.299 ns) for one preset, at an input rising crossing
(CKP and CKN both at 0.35 V). Plain trap, trap with xmu = 0.4 (with and without KLU) all
stopped there; xmu = 0.3 and 0.1 stopped elsewhere (3.40 ns, 0.11 ns). The same deck with
Gear integration ran through.

**Cause.** Locked, the loop puts FB's rising edge on the input's crossing, so the phase
detector's sense amplifier resolves an input of almost nothing: a regenerative node whose
time constant collapses while it decides. The trapezoidal rule rings on such a node, and
its error estimate drove the step to 5e-24 s.

**Fix.** The loop and line benches integrate with Gear (`method=gear`), which damps the
ringing; the step count a cycle (50, and 200 where jitter is measured) is unchanged. The
cells' own benches, which do not sit a latch on its balance point, keep trap.
