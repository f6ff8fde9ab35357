# div4: a release from reset while CK was high made Q rise off the clock

**Seen.** The cell bench's release copies (eight div4s on one 2.4 GHz CK, RSTB rising at
k/8 of a period after CK's rising crossing) on the earlier schematic, at tt
(`tclsh scripts/run_deck.tcl -kit -corner tt -dir build/run/div4_tb_before_tt
benches/cells/div4_tb.sp`): released while CK was high (k = 1, 2, 3), Q rose about 25 ps
after RSTB, 33, 85 and 137 ps away from where a clock edge puts it
(q_release_rise_dev_ps_1..3), with no rising edge of CK between the release and Q's rise
(q_release_edges = 0). Released at CK's rising or falling edge (k = 0, 4), Q rose on the
first rising edge after the release instead of the second, and at the falling edge Q
showed an 87 mV bump before it. Released while CK was low (k = 5, 6, 7), Q followed the
clock.

**Cause.** Reset forced both NANDs of each flip-flop, the master's B = NAND(A, RSTB) and
the slave's D = NAND(C, RSTB), to 1. While CK is high the slave is open and C = B = 1, so
the slave's latch holds C = 1 under a forced D = 1: D's own input says D = 0. When RSTB
rose, D fell to 0 one gate later, D2 = 0 made Q = not D2 rise, and the counter started
from a state that no clock edge had made. While CK is low the slave's loop C = not D = 0
agrees with D = 1, and the release was clean.

**Fix.** The slave's stored bit is D = not C (an inverter), and its feedback is the NAND:
EB = NAND(D, RSTB) back to C through the pass gate open while CK is low. Reset forces
B = 1 and EB = 1, so C = 1 from whichever pass gate is open (B while CK is high, EB while it
is low), and D = 0: every node of both latches agrees with the forced ones at any phase of
the clock, and a release changes nothing. The counter starts from (D1, D2) = 00 and
Q = not EB2 (= D2, and 0 in reset). Same 46 transistors, same port, polarity and
function. Q's rising edge now comes through EB2's NAND pulling down: 56.7 against 43.6 ps
from CK at tt; its falling edge 45.0 against 44.8 ps; duty 49.30 against 50.07 %; power
3.83 against 3.68 uW (build/run/div4_tb_tt and div4_tb_before_tt).

**Result.** The same deck on the new schematic at tt, ss and ff (build/run/div4_tb_tt,
div4_tb_ss, div4_tb_ff; figures on the page of div4, "Measured figures"): for all eight
release phases, Q's first rise and fall after the release lie within 0.002 ps of the
clock-to-Q delays of its next edges, always on the second rising edge of CK after the
release, with Q below 1.4 mV until then.
