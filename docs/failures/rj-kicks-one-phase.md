# rj: every stage of a class kicked at the same phase

**Symptom.** The first complete run of bench rj (tt, positions 78 / 138, by hand in a scratch
folder) stopped in the estimate with "no coarse stage class has samples enough for the
shape": each class of coarse stage nodes (a line's M or T nodes, one parity) had 12 kicks,
but at only two values of u (tau over the node's 20-80% time), 0.28 and 1.62 for the even
line's M nodes, so the 14-bin profile had two bins filled.

**Cause.** Each node's kicks start at a phase taken from a hash of its name, then step by the
golden ratio. The hash kept the last three digits of a polynomial hash, and the names of
one class differ only in the stage number at the end, so the phases of stages 0 to 5 differed
by 0.001 and every stage of a class was kicked at the same u in each of its waves.

**Fix.** A coarse stage's phase is its stage index times the square of the golden ratio,
modulo 1 (stages 0 to 7: 0, 0.38, 0.76, 0.15, 0.53, 0.91, 0.29, 0.67), and any other node's
a CRC-32 of its name. The shape check that caught it stays: a class whose kicks fill fewer
than half the bins does not give a profile, and the bench fails when no class does.
