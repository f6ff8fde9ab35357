# The even loop locked near the line's bottom end at the slow corner

**Seen.** At ss the even search from P = 0 stopped at P_E = 11 (4.8 GHz), about 22 ps of
line delay above the bottom end (the calibration's ss figures, 2.25 ps a position; the loop
bench's lock positions, schematic). A slowdown of the receiver, div2, the line or the replica
after lock (a temperature rise, a supply droop) must then be taken out by shortening the
even line, and 22 ps is less than the operating range can bring: the design page "Drift of
the loop's path after lock" measures the loop's path at fixed codes over 0 to 105 C and
0.7 V +-5% (schematic).

**Cause.** The coarse search started at the line's bottom end and stopped at the first
rising input edge above it, wherever that lay: at ss the fixed part of the loop
(t_rd + D(0) + t_rep, 392 ps) sits just under 2T at 4.8 GHz (417 ps), so the first edge
needed only 11 positions. Nothing in the search kept room below the lock.

**Fix.** The even search starts at ESTART (a parameter of tadlo_ctrl, a multiple of 16)
instead of 0, so the first rising edge it finds lies at least D(ESTART) - D(0) above the
bottom end; an edge below ESTART is passed and the loop locks one period later. ESTART's
value, chosen from the drift with margin at the fast corner (the smallest step), and the
headroom that remains above the lock at 3.2 and 4.8 GHz are in the controller's page
("Design choices") and the drift page. Bench logic checks the search from ESTART (the
sweep with a periodic input for targets below it) and tracks a drift of that size after lock
in both directions with no saturation and no loss of lock.
