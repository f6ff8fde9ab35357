# pd_offset: the time step moved the threshold by up to 0.12 ps

**Seen.** The threshold of one cell depends on the time step of its runs. At tt, against
runs with a uniform maximum step of 0.25 ps (nominal cell -1.2804 ps, seed 1 -1.7176 ps,
both directions, with the presetting compare one or two input periods into the run):
- a uniform maximum step of 1 ps: nominal -1.3464 ps (after0) and -1.2853 ps (after1);
- a uniform maximum step of 2 ps: nominal -1.1647 ps, seed 1 -1.5897 ps;
- breakpoints every 1.25 ps from 12 ps before to 25 ps after the tested compare's
  crossings, 2 ps outside: nominal -1.2937 / -1.2317 ps, seed 1 -1.7305 ps;
- the same from 25 ps before to 40 ps after: nominal -1.2778 ps, seed 1 -1.7155 ps.
Each was a full search (bisection to 0.0625 ps) of `benches/pd_offset.tcl -seeds 1-1`,
schematic, run folders outside the repository (not kept).

**Cause.** Near the threshold the decision rests on a few mV of imbalance in the first
picoseconds of the compare; a step error there acts as an offset. The window must take in
FB's buffer, whose input moves about 25 ps before FB's crossing, and the start of the
latch's regeneration after it.

**Fix.** The bench's window is 25 ps before to 40 ps after the tested compare's crossings,
with breakpoints every 1.25 ps (steps there are 0.3 ps on average and never longer than
1.25 ps; tadlo.pdoffset checks the steps near the crossings), and 2 ps outside: 0.003 ps
from the 0.25 ps runs at tt, at about a third of their cost.
