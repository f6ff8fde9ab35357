# The closed loop at 80% input duty (by hand)

Bench loop's closed run at tt with the input at 80% duty, the end of the input's duty range
opposite the 20% that signoff runs (the specification's range is 20% to 80%).

## The run
`tclsh benches/loop.tcl loop -corner tt -duty 0.8 -lock 78,139 -jobs 1 -dir
build/run/loop80_tt_lock` on a clone of commit 5dff3b9 outside the repository (not kept),
schematic. The lock positions are those that the calibration at 20% duty found on the same
design (`make loop CORNER=tt` on a fresh clone of commit 3a3c4b0, 78 and 139): the
calibration at 80% stopped on its staircase's spread check at 50 time steps an input cycle
(docs/failures/loop-calibration-80-duty-spread.md) and has not been run at the staircase's
present 100 steps (signoff/pending, loop-duty-80). The loop's lock rests on the input's
rising edges only, so the lock positions do not depend on the duty in the loop equation;
the calibration at 80% on commit 4c3c33e had found 79 and 139. With -lock the bench skips
the calibration, so it prints no model comparison. Preset even 81, odd 136 (three fine steps
above and below), 4,000.9 s of analysis.

## Figures (schematic, tt, 4.8 GHz, 80% input duty)
| Figure | 80% duty (this run) | 20% duty (make loop, commit 3a3c4b0) |
|---|---|---|
| locked (strict) | 1 | 1 |
| LOCK's first edge after the release | 24th CLK8 edge, 41.3 ns | 29th |
| duty_pct | 49.95 % | 50.46 % |
| phase_error_ps | 3.12 ps (output early) | 2.86 ps |
| jitter_pp_ps (rising / falling) | 5.24 / 3.97 ps | 4.99 ps |
| power_mw | 0.424 mW | 0.425 mW |
| settle_ns | 1.79 ns | |
| dither centre, even / odd | 77.5 / 136.2 | |

Every part of `locked` held: LOCK low after the release and high from the 24th edge to the
run's end, both loss-of-lock bits and the error low, each loop's state within two steps of
its dither.
