# logic: the even search from ESTART ended in error 1 where the only lock lay below ESTART

**Seen.** With the even search starting at ESTART = 48, tb/tb_sweep.sv's ideal-detector runs
with the single edge at TE = 16, 47 and 48 (at or below the start) read late from the first
decision, were never armed, climbed to the top end and ended in ERROR with cause 1, though a
lock exists at TE. The same holds for a periodic input whose next edge above the start lies
beyond the top end (a line near the specification's least span at 3.2 GHz).

**Cause.** The search from ESTART never looks below ESTART: where no rising edge lies between
D(ESTART) and D(368) the coarse search asks beyond the top end, and that request was the error.

**Fix.** Where the coarse search from ESTART stands at the top end and would pass it, it
restarts once from P = 0 (the move MV_ZERO, a constant selected by the decision, like the
other moves) and is armed afresh; error 1 is raised only if the search from 0 also passes the
top end. A lock found by the restarted search sets the sticky status bit low_room (cleared by
low_room_clr through its two-flop synchroniser, reset by rst_n only). The restart lengthens the
longest calibration (20 coarse decisions from 48 to the top end, then up to 23 from 0), so the
time-out NTO went from 128 to 192 CLK8: with 128 the runs with no edge in the span would end
in the time-out (cause 3) instead of cause 1. Bench logic's sweep (commit of this note's
change): 1716 runs with the only edge below ESTART lock at it with low_room set; the 2644
runs above it and the 4 periodic runs one period later lock with low_room clear; 47 runs
outside the span end in their error and cause.

**Not fixed by it.** Bench logic's case with the line scaled to the span row's least step at
3.2 GHz: there the edge at 2T lies just inside the top end (P_E near 366, 611 input cycles),
so the even search does not pass the top end, and the odd line's 50% point half a period
above lies beyond it (error 2). The case stays a listed miss.
