# Loop bench: the cost of one closed-loop run

**Seen.** A 1 ns slice of the whole transistor top (about 1,330 transistors in the analog
blocks and 170 kit inverters between the logic and the analog pins) took 42 s of
transient with the default sparse solver, 17 ms a Newton iteration: five times the cost a
transistor of a bare inverter chain had suggested. The kit's inverters bring their
extracted RC networks, which add about 2,500 nodes.

**Cause.** The matrix, not the devices: its size grows with the kit cells' parasitic
nodes, and the default solver's factorisation grows faster than the device count.

**Fix.** The bench's decks use KLU (`.options klu`): 28 s for the same slice. The run is
50 time steps an input cycle, and 200 only in the window where jitter is measured,
forced by the corners of a dummy source; its length is a count of controller cycles
chosen from the controller's Icarus bench (lock from a preset three steps off, settling
of a 20 ps step within about 22 controller cycles).

**Measured again on the closed deck with the stated pin load** (1.5 ns slices of the
closed run at tt, 50 steps a cycle, ngspice `rusage all`; by hand in a scratch folder outside the repository, not kept):

| deck | equations | accepted / rejected points | Newton iterations | CPU (s) | matrix load |
|---|---|---|---|---|---|
| the bench's (Gear, kit inverters with their extracted networks) | 7,435 | 496 / 125 | 2,469 | 58.6 | 87% |
| the same with trap | 7,435 | 426 / 62 | 1,912 | 46.6 | 87% |
| Gear, kit inverters without their networks (diagnosis only) | 4,051 | 382 / 103 | 1,919 | 42.6 | 91% |

So a time point costs about 0.1 s because each accepted point takes about 5 Newton
iterations (4 a point, rejected points included: one point in five is rejected by the
truncation-error test and redone at a smaller step), and each iteration evaluates every
BSIM-CMG instance: about 24 ms an iteration for 1,568 instances (1,390 in the analog top,
178 in the 89 kit inverters), some 15 us an instance. The matrix itself (factor and solve)
is 6% of the time. The 89 kit inverters' extracted RC networks add 3,384 of the 7,435
equations but hardly change the cost of an iteration; they cost time points (their small
capacitances set the truncation error where a code changes). Trap takes 20% less CPU than
Gear here (fewer points and fewer rejected), but it stopped at the phase detector's decision
in the past (loop-trap-timestep) and is only the convergence record's reference.
Nothing here is cut without a change of the circuit or of the integration: the run lengths
are what the bench controls (two runs at once from one preset, each as long as its check
needs).
