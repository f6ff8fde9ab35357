# Attempts at the row random_jitter (added random jitter 1 ps rms or less, an estimate)

The row is judged on rj.rms_estimate_ps of bench rj ("Random jitter: an estimate from
.noise and edge sensitivities", which has the method and its assumptions). Every figure
here is an estimate from the transistor schematics (pre-layout), not a noise simulation.
No change to the design was tried: these are the bench's own versions, each run by hand
with `tclsh benches/rj.tcl -corner C -dir DIR -jobs 1` at the recorded lock positions.

## 1. First complete runs, tt (scratch folders, not kept as a record)
The first two runs that gave a figure (positions 78 / 138, from an operating point) read
0.81 ps (each stage class's own binned profile) and 0.96 ps (one shape pooled over the
classes); on the second set of kicks a fit that also shifted the shape in u gave 2.59 ps
and was dropped. In both the kicks of a class had fallen at a few values of u only (failure
note "rj: every stage of a class kicked at the same phase"), so neither is a measurement;
they showed that the estimate lies near the limit at tt and that the noise is almost all
thermal (flicker about 0.04 ps).

## 2. From an operating point, tt and ss
Kicks spread over u, the shape pooled over the stage classes. tt 0.860 ps (met), ss
1.300 ps (missed; build/run/rj_tt_opstart, build/run/rj_ss_opstart, the latter's estimate
read again from its own runs with the stacked devices' conduction counted: 1.409 ps
before). The run at ff could not start from an operating point (failure note "rj: the
operating point at ff did not converge").

## 3. From all nodes at 0 with the supply ramped (the bench as committed)
Run folders build/run/rj_tt, rj_ss and rj_ff (commit 747dd4d's bench): tt 0.860 ps
(met), ss **1.276 ps (missed)**, ff 0.671 ps (met); under `signoff sim` at tt, with the lines
at the cover of every corner's lock positions (141 / 213), 0.960 ps (met). The table by
block and source is on the method's page. At ss with the lines at the cover (141 / 213,
where signoff puts them) the bench gives no figure: its unkicked waves differ by 0.195 ps
(failure note "rj: at ss with the lines at the cover, the kick run had not settled").

## What sets the figure
White noise: flicker is under 0.05 ps at every corner. At ss, on CKOUT's rising edges (the
even line at 11, two coarse stages), the largest terms are the mixer's S2 node (0.68 ps rms
alone, 28% of the variance), the XOR's output X (0.54 ps, 18%), the tap's NAND2 output A1
(0.43 ps), div2's SB (0.43 ps), MIX (0.27 ps); each coarse stage node about 0.2 ps. At ss
every edge is slower (the lower supply and 105 C), and a node's jitter grows with its edge's
time. The row would need the variance at
ss cut by about 40%: S2 and X alone hold 46% of it.

## What was not tried
- A design change. The biggest terms are slow edges on small nodes: the mixer's S2 (its
  2.8 fF x cfac capacitor slows the stage on purpose: the phase mixer's page), the XOR's output X,
  div2's slave nodes and the coarse stages. A faster S2 (a smaller capacitor) or larger
  devices on X and in the chain lower them, at a cost in power and in what those sizes were
  chosen for (rise/fall matching, the fine step); none was simulated.
- More kicks for the nodes other than the coarse stages (two a parity now); with 24 kicked
  waves the bench would cost about 12 core-minutes a corner instead of about 9.
- The noise of the code drivers, the replica and the phase detector (left out, stated in the
  method).
