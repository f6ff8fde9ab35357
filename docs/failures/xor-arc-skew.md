# xor: the two A arcs differed by 6.5 ps

Seen: the first xor was a complementary XOR with every stack device at 2 fins and 1-fin
input inverters. With the drivers and load of `benches/cells/xor_tb.sp` (nfin=2 drivers,
obuf into 20 fF, no replica) at tt, the arc from A falling (B low) to CKOUT rising took
6.5 ps longer than the arc from A rising (B high). The B arcs differed by 6.2 ps the same
way. That is 6.5 ps of deterministic jitter on CKOUT's rising edges.

Cause: parity. The A-rising arc switches MNA, whose gate is A itself. The A-falling arc
switches MNAC, whose gate is AC, one inverter later. Likewise for B through BC.

Fix: the branch reached through the inverter was sized up and the direct switching device
down to one fin (MNA 1 / MNB 2 against MNAC 2 / MNBC 3; MPB 1 / MPAC 2 against MPBC 2 /
MPA 2; MNIB 2). The skews are now -0.0005 ps (A) and 0.46 ps (B) at tt, within 0.6 ps at ss
and ff ("xor: the edge combiner").
