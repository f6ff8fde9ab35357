# The odd line's room above a lock, at the fast corner

**Seen.** At ff, at 3.2 GHz, a lock made at the slow end of the operating range (0.665 V,
105 C) and then moved to its fast end (0.735 V, 0 C) needs the odd line at about 706 ps, above
its top end with 24 taps (659.9 ps at position 368). The even line takes out the faster path
by lengthening; the odd line must follow it to stay half a period later, and cannot.

**Cause.** The room above a lock was bounded for the even line only: the drift page ("Drift of
the loop's path after lock") asked that D(368) - D(P_E) exceed the drift of the path at the
top end. The odd line sits half a period above the even one (D_O = D_E + T/2, the odd loop's
50% point), so after the move it needs D_E' + T/2, where D_E' is the even line's delay at the
fast point, and the even line's bound says nothing of that. It binds at ff (the line at its
shortest at the fast point) and at 3.2 GHz (the largest half period). Analysis showed that no
rule for the even search's start on 24 taps serves every rate: the room is short by about
6 ps at ff even with an ideal rule.

**Fix.** The line has 28 taps (positions 0 to 432, top 16 x 27; cells/coarse.md) and the even
search starts at position 64 (the controller's ESTART). Measured on the schematic with
`tclsh benches/drift.tcl -corner ff -pe 0 -po 432 -fin-ghz 3.2 -dir build/run/drift_ff32_e0
-jobs 1` and the same with `-pe 432 -po 0 -dir build/run/drift_ff32_e432` (commit 5f51a1f, the
cell of 3c2ce97; the whole analog top open loop at fixed codes; the delays t_rd, D_E, D_O and
t_rep that the script prints), in ps:

| | slow point (105 C, 0.665 V) | fast point (0 C, 0.735 V) |
|---|---|---|
| t_rd + t_rep (receiver and div2; replica) | 47.72 + 41.72 = 89.44 | 40.12 + 34.64 = 74.76 |
| even line D_E(0) / D_E(432), span | 169.06 / 893.71, 724.65 | 139.18 / 756.18, 617.00 |
| odd line D_O(0) / D_O(432), span | 168.45 / 892.97, 724.52 | 138.66 / 755.66, 617.00 |

With the even line's delay taken linear in P between its ends (its stages are identical), the
path at ESTART = 64 at the slow point is 89.44 + 169.06 + 64/432 x 724.65 = 365.9 ps, between
T and 2T at every rate from 3.2 to 4.8 GHz, so the lock is at N = 2: at 3.2 GHz, 625 ps, with
D_E = 535.6 ps (P_E about 218). At the fast point the even line takes D_E' = 625 - 74.76 =
550.2 ps (about 288), and the odd line needs D_E' + T/2 = 706.5 ps, against its top end of
755.7 ps: 49.2 ps of room (the odd path's offset at equal codes taken as 0; the two lines read
within 0.6 ps of each other at both ends). The need, 2.5 T - 74.76 ps, is largest at 3.2 GHz.
The odd line at 368, where the line of 24 taps ended, reads 664.3 ps here (linear between its
ends), 42 ps short of the need, as with 24 taps.
