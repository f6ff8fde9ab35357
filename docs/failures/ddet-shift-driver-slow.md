# ddet: the shift driver and the hold latch were slow at the slow corner

**Seen.** In the first version of the shifted PMOS comparator (BP driven by an nfin=16
inverter, 30 fF shift capacitors, NOR latch with nfin=2 PMOS), a probe of the nominal cell at
ss near its flip (inner nodes saved, by hand, schematic; a scratch run folder outside the repository, not kept;
recorded with commit 5fc9a4a)
showed BP falling from 0.67 V to 0.10 V over 90 ps after CMP, the tail turning on about
40 ps after CMP, the decision near 130 ps, and HIGH at its rail only 180 ps after CMP,
against the bench's 220 ps run after CMP and the reading's 150 ps minimum.

**Cause.** BP drives 60 fF of shift capacitors plus the tail and the resets; the NOR's two
series PMOS of nfin=2 raise HIGH slowly into the controller's input gate.

**Fix.** MCP/MCN nfin=32 with 24 fF shift capacitors (still a fifth of 120 fF): BP falls
within about 45 ps at ss, the decision comes near 90 ps and HIGH (still through nfin=2 PMOS)
is at its rail by 170 ps (probe at ss, scratch folder, not kept); the NOR's PMOS then went to
nfin=3 for the rising edge of HIGH, which took about 50 ps. The 64 fins of MCP/MCN load CMP,
which the controller's kit inverter drives; CMP's edge at the detector is slower (about
30 ps to 90 %), which the tail's wait for BP absorbs.
