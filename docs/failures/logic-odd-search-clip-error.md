# A clipped search step ended calibration in error

The runs on this page are of the line of 24 taps (positions 0 .. 368, ESTART 48) that the
design had at the commits they name; the line now has 28 taps (0 .. 432, ESTART 64).

**Seen.** With ideal detectors, the odd search stopped in ERROR with cause 2 (the odd search
saturated) for targets inside the line's span: e.g. P_E 18 and the duty's 50% point at P_O
342, where the coarse step 338 -> 370 is clipped to 368 although the target lies below the
end. The sweep of tb/tb_sweep.sv (bench logic) on the controller of commit 837b839 (copied with
its own ports, build/swold): 2719 of 2836 targets inside the span locked, 117 ended in error 2.

**Cause.** rtl/tadlo_ctrl.sv raised C_SAT_O (and C_SAT_E) on any clipped request of a search,
so a coarse step of +32 (OS) that passed the top end on its way to a target still inside the
span was taken for a target beyond it.

**Fix.** A clipped step is clamped to the end and the search goes on (the bisection from the
end finds any target inside the span); the error is raised only when the line already stands
at the end its request points beyond, for both searches (the move table's end flags, eend and
oend). The sweep then reads 2836 of 2836 runs locked and 47 of 47 targets outside the span in
their error (bench logic, commit 5fbe82c, build/run/logic2).
