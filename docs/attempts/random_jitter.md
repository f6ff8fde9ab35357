# Attempts at the row random_jitter (added random jitter 1 ps rms or less, an estimate)

The row is judged on rj.rms_estimate_ps of bench rj ("Random jitter: an estimate from
.noise and edge sensitivities", which has the method and its assumptions). Every figure
here is an estimate from the transistor schematics (pre-layout), not a noise simulation.
No change to the design was tried: these are the bench's own versions, each run by hand
with `tclsh benches/rj.tcl -corner C -dir DIR -jobs 1` at the recorded lock positions.

## 1. First complete run, tt (scratch folder, not kept as a record)
The first run that gave a figure (positions 78 / 138): 0.81 ps with each stage class's own
binned profile, 0.96 ps with one shape pooled over the classes, from the same kicks. The
kicks of one class had fallen at two values of u only (failure note "rj: every stage of a
class kicked at the same phase"), so neither is a measurement; it showed that the
estimate lies near the limit at tt and that the noise is almost all thermal (flicker
0.04 ps).

## 2. From an operating point, tt and ss
Kicks spread over u, the shape pooled over the stage classes. tt 0.860 ps (met), ss
1.300 ps (missed; build/run/rj_tt_opstart, build/run/rj_ss_opstart, the latter's estimate
read again from its own runs with the stacked devices' conduction counted: 1.409 ps
before). The run at ff could not start from an operating point (failure note "rj: the
operating point at ff did not converge").

## 3. From all nodes at 0 with the supply ramped (the bench as committed)
RESULTS_ATTEMPT3

## What sets the figure
RESULTS_WHAT

## What was not tried
- A design change. The biggest terms are slow edges on small nodes: the mixer's S2 (its
  2.8 fF x cfac capacitor slows the stage on purpose, cells/pmix.md), the XOR's output X,
  div2's slave nodes and the coarse stages. A faster S2 (a smaller capacitor) or larger
  devices on X and in the chain lower them, at a cost in power and in what those sizes were
  chosen for (rise/fall matching, the fine step); none was simulated.
- More kicks for the nodes other than the coarse stages (two a parity now); with 24 kicked
  waves the bench would cost about 12 core-minutes a corner instead of about 9.
- The noise of the code drivers, the replica and the phase detector (left out, stated in the
  method).
