# coarse: operating point needed source stepping at ff

Seen: a deck with the cell and only a couple of start values at ff logged "Dynamic gmin
stepping failed" and "True gmin stepping failed" before source stepping converged; the
deck runner counts that as a failure. At tt and ss dynamic gmin stepping completed, with
singular-matrix warnings on internal nodes (#di, #t) of the gate-capacitor devices.

Cause: from ngspice's all-zero guess Newton does not converge on a chain of 50 inverting
gates with high gain. The gate capacitors (MCT, MCM, MDM: drain, source and body on one
rail) have internal nodes with almost no conductance while off, which the gmin steps
report as singular.

Fix: the bench sets `.nodeset` on every chain node for the start state (IN high: Mj low
and Tj high for even j, the reverse for odd j). Dynamic gmin stepping then completes at
tt, ss and ff (still with one or two singular-matrix warnings on those devices' internal
nodes; nodesets on every node of the cell and itl1=500 did not remove them at ff). The
levels above (line, tadlo) should give each coarse instance the same nodesets (its nodes
M0..M24 and T0..T24), or expect gmin stepping.
