# Attempts at the row pd_offset (phase detector offset before trim, 4 ps or less)

## 1. Clocked switches above a 32-fin input pair, with junction areas (CI run of signoff, schematic)
Bench pd_offset (16 seeds at 15 mV, the cell in its loop surroundings) in the `.ci/run` that
the README names: worst seed 3.92 ps at tt and 2.78 ps at ff (met), 5.25 ps at ss (missed).
The cell without mismatch decides at -2.36, -2.88 and -1.60 ps (FB's crossing less the
input's), where the same cell before junction areas were added gave -0.58, -0.20 and
-0.37 ps and a worst seed of 1.72, 1.91 and 1.38 ps (`signoff sim`, by hand). So most of
the miss is the systematic part, which the junctions' capacitance on the latch and the
switches moved. Next: re-centre the threshold (the switches and the latch's sizes) with the
junctions on, then look at the spread.
