# logic: the force path ended in error from a start at an end, and in the time-out far from lock

The runs on this page are of the line of 24 taps (positions 0 .. 368, ESTART 48) that the
design had at the commits they name; the line now has 28 taps (0 .. 432, ESTART 64).

**Seen.** With rtl/tadlo_ctrl.sv of commit 8735c95 around the model, a force start with P_E =
0 at 4.8 GHz ends in ERROR with cause 1 four CLK8 edges after DIV, although the normal
calibration locks at P_E 78 at tt and 143 at ff; the force starts (0, 180) at ff and (199,
368) at tt, both at 3.2 GHz, end in the time-out (cause 3) while both loops are still
converging. Bench logic's force sweep, run by hand on
that RTL (build/h/fsw_old; the sweep of tb/tb_force_sweep.sv with its escape counters taken
out), read 9 to 63 right of each configuration's 256 start pairs.

**Cause.** The force path's linear search treated a request beyond an end as the error, as the
normal path's searches do; but a linear search that meets an end has only seen the phase
region its start lies in (at 4.8 GHz the phase detector reads late at P = 0, the input's high
phase, whose rising edge lies below the line). And the time-out NTO = 192 CLK8 was sized for
the normal path's searches (coarse steps and a bisection), while a linear search from a far
start takes up to thousands of CLK8 (one step every 3 or 4 CLK8).

**Fix.** At an end with a request beyond it each loop escapes once: it moves away from the end
while the answer still points back to it, then searches on from the flip; the other end met
with a request beyond it is the failure (the even loop's error 1: no rising edge in the span).
The odd loop counts its escape only from the even lock on, since before it its point moves with
P_E. Where the odd search finds no 50% point from the even lock its start led to (at 3.2 GHz
ff's line, 537 ps against 2T = 625 ps, has none for P_E near 283), the force path enters DIV
again as the normal calibration instead of error 2. The force path has its own time-out NTF =
6784 CLK8, sized from its longest search (the controller's page, under the error causes).
Bench logic's force sweep (5385 runs, ideal detectors; `signoff sim signoff/tadlo.toml logic
--corner tt`, run folder build/signoff/tadlo.sim.logic/spec/logic/tt, commit ce5447e, model
tables) reads every run right, the longest 2321 CLK8 from DIV to TRACK; around the model the
review's starts lock (`python3 -m tadlo.logicbench --params tests/cases/model_C.txt
--force-presets`, commit ce5447e): P_E = 0 at 4.8 GHz at the 252nd CLK8 edge after the
release at tt, the 448th at ff; (0, 180) at ff 3.2 GHz at the 229th; (199, 368) at tt 3.2
GHz at the 336th.
