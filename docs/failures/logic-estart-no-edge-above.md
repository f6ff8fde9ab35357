# logic: the even search from ESTART ended in error (1, or 2) where a lock lay below ESTART

The runs on this page are of the line of 24 taps (positions 0 .. 368, ESTART 48) that the
design had at the commits they name; the line now has 28 taps (0 .. 432, ESTART 64).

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

**Not fixed by that restart.** Bench logic's case with the line scaled to the span row's least
step at 3.2 GHz: there the edge at 2T lies just inside the top end (P_E near 366, 611 input
cycles), so the even search does not pass the top end, and the odd line's 50% point half a
period above lies beyond it: error 2, where a lock one period lower, below ESTART, exists.

**Fix of that.** Where the odd search stands at an end and asks beyond it (error 2 found) and
the even search has not restarted yet, the edge where the error would have been entered goes
back to EVEN instead: both lines load P = 0 whole, lock_e clears, and the even search
restarts from P = 0, armed afresh, its first decision three edges on as after DIV; its lock
sets low_room. Error 2 stands only where the odd search from that lock fails too; the
restart is taken once (it shares the flag of the first restart). The positions loaded are
those of the error's safe code, so only the failure path changes. The least-step case at 3.2
GHz now locks (lock_e given up at CLK8 edge 76, the restart at 86, lock at 152: P_E 33, P_O
198, low_room set, no error), but the even lock comes at 859 input cycles, over the 600 of
even_lock, so the case stays a listed miss with these figures; the restart adds at most 31
CLK8 (248 input cycles) to the lock given up, and no case can take this path within 600
(the controller's page, "The lock times"). NTO stays 192 CLK8: the longest calibration that
locks reaches TRACK 172 edges after DIV in bench logic's sweep (at most 186 with the odd
line's held edges), the longest honest error enters ERROR at 173. Bench logic's sweep adds
2078 runs with a lower and an upper edge (1964 lock at the lower one after the restart, 114
at the upper one where its odd point lies inside); `signoff sim signoff/tadlo.toml logic
--corner tt` at commit 7ecbd50 (run folder build/signoff/tadlo.sim.logic/spec/logic/tt,
model): failures = 0, reset_unknown_outputs = 0.
