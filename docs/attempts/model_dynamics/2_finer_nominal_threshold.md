# Attempt 2 at row model_dynamics: the duty detector's threshold to 0.03 %

**Change.** The calibration's nominal run of the duty detector (`benches/dd_offset.tcl
-nominal-only 1`, which gives the model its dd_offset_pct) bisects to a bracket of 0.03125 %
of source duty (STOP_NOMINAL_ONLY, seven halvings) instead of the row's search's 0.25 %
(four). Three more runs of the cell a calibration, about 20 s of one core. The row's own
search (bench dd_offset, every seed) is unchanged.

**Measured.** `tclsh benches/dd_offset.tcl -corner C -nominal-only 1 -freqs 4.8 -jobs 1 -dir
build/ddnom/C` on main after commit 05627c0 (schematic; not committed): the nominal threshold
at 4.8 GHz

| Corner | 0.25 % bracket (CI run of 44e6e9a) | 0.03 % bracket | runs, CPU | where the model's odd decision at edge 16 turns (attempt 1) |
|---|---|---|---|---|
| tt | -0.3721 % | -0.3242 % (resolution 0.0302) | 9, 1.65 min | -0.27 % |
| ss | -0.1307 % | -0.0839 % (resolution 0.0312) | 9, 1.53 min | +0.15 % |
| ff | -0.3732 % | -0.2636 % | 10, 1.73 min | below -0.6 % |

`python3 scripts/dynamics_probe.py` with these values on the CI run's folders (attempt 1)
reads 35.1241 % at tt, 38.4990 % at ss and 11.7486 % at ff: unchanged. The finer bracket moves
the threshold by 0.05 to 0.11 %, but the cell bench's threshold still lies 0.05 % (tt) and
0.23 % (ss) below the point where the model takes the transistors' decision.

**Result.** Not met. The change stays (the model's threshold is now known to 0.03 % instead of
0.25 %). What is left is the difference between the cell bench's threshold and the one the
closed loop sees: in bench dd_offset the detector's CK comes from a copy of the output buffer
driven by an ideal source, in the loop from the XOR and the output buffer driven by the lines;
a nominal run driven as the loop drives it is the next attempt.

**Later.** With the duty detector's window retimed to CKOUT (cells/ddet.md: its threshold no
longer moves with the phase of the window) and the lines of 28 taps, bench loop read the row
at 13.96 / 5.27 / 12.37 % at tt / ss / ff (`signoff sim signoff/tadlo.toml loop --corner C
--out build/signoff/loop2_C`, commit 3df1d22; schematic against the model): met at every
corner, so the row is off the pending list. Its wrong-model test cases that read under the
file's 35 % in one order stay listed misses (signoff/pending, dynamics-model-misses).
