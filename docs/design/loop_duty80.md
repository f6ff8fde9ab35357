# The closed loop at 80% input duty (by hand)

The runs on this page are of the line of 24 taps (positions 0 .. 368, ESTART 48) that the
design had at the commits they name; the line now has 28 taps (0 .. 432, ESTART 64).

Bench loop's closed run at tt with the input at 80% duty, the end of the input's duty range
opposite the 20% that signoff runs (the specification's range is 20% to 80%).

## The calibration and the closed run at 80% duty (commit 1fc67d4)
`tclsh benches/loop.tcl loop -corner tt -duty 0.8 -jobs 3 -dir build/run/loop80_tt` on a
worktree of commit 1fc67d4 outside the repository (run folder not committed), schematic, the
calibration's staircase at 100 time steps an input cycle and the closed run at 50. The
calibration ran to its end (8.4 minutes of wall time for its staircase): every clean edge's
spread at most 0.240 ps (the odd line at P = 368, four edges), where at 50 steps it had
stopped at 1.06 ps (docs/failures/loop-calibration-80-duty-spread.md). It computed the lock
positions even 81 and odd 141 (the 20% calibration of the clean-clone CI run of 5e10bfa: 80
and 140), and the closed run started from the preset 84 / 138. Closed run: 104.3 ns, 3,129 s
of analysis.

| Figure | 80% duty (this run) | 20% duty (clean-clone CI run of 5e10bfa, tt) |
|---|---|---|
| locked (strict) | 1 | 1 |
| LOCK's first edge after the release | 32nd CLK8 edge, 54.6 ns | 32nd |
| duty_pct | 50.22 % | 50.36 % |
| phase_error_ps | 3.14 ps (output early) | 2.91 ps |
| jitter_pp_ps (rising / falling) | 5.23 / 3.89 ps | 6.06 ps |
| power_mw | 0.4245 mW | 0.425 mW |
| settle_ns | 2.00 ns | |
| settle_model_error_pct | 0.10 % | 0.10 % |
| acquire_model_error_pct | 30.44 % | 35.74 % |
| dither centre, even / odd | 77.45 / 136.45 | |

Every part of `locked` held (lock_held, lol_clear, err_clear, codes_held all 1). Every row
that bench loop judges is met at 80% input duty but model_acquire, which misses its 20 % at
both duties (signoff/pending, tadlo:spec:model_acquire). The closed run dithers 3.5 positions
below the calibration's even lock position at both duties, as at 20% (docs/attempts/model_acquire/).
The model's lock cases at this run's table (bench loop's model case, 4.8 and 3.2 GHz, three
duties): even 371, odd 264 input cycles, headroom at least 134.9 ps (the odd line above at
3.2 GHz).

## The earlier run from fixed lock positions (commit 5dff3b9)

`tclsh benches/loop.tcl loop -corner tt -duty 0.8 -lock 78,139 -jobs 1 -dir
build/run/loop80_tt_lock` on a clone of commit 5dff3b9 outside the repository (not kept),
schematic. The lock positions are those that the calibration at 20% duty found on the same
design (`make loop CORNER=tt` on a fresh clone of commit 3a3c4b0, 78 and 139): the
calibration at 80% stopped on its staircase's spread check at 50 time steps an input cycle
(docs/failures/loop-calibration-80-duty-spread.md) and had not then been run at 100 steps
(signoff/pending, loop-duty-80; it was since, the section above, and at 50 steps with the
stepper's slots: the page "The calibration's staircase in pieces", section The staircase at 50
steps, lock positions 81 and 141). The loop's lock rests on the input's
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
