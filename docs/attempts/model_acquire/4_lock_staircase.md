# Attempt 4 at model_acquire: A lock staircase at the closed run's time step, with the arcs

The runs on this page are of the line of 24 taps (positions 0 .. 368, ESTART 48) that the
design had at the commits they name; the line now has 28 taps (0 .. 432, ESTART 64).

One record of the attempts at row model_acquire (the model's acquisition against the transistors', at most 20 %); each other attempt has its own file beside this one.

The row compares the output's phase error in ps at each controller edge, from the release to
lock and through the dither, of the closed run on transistors and of the model's case from
the same preset (RMS of the difference over the preset's initial phase error;
tadlo.measure acquire-error, docs/design/model.md).

Built in benches/lib/calib.tcl (`calibrate_lock`, bench loop only; the page on the
phase-domain model, section The lock staircase): after the staircase and the solve, a second
run of the same deck and stepper at STEPS = 50, each line through every position of a window
of 12 around the staircase's lock position (even 7 below to 4 above, odd 10 below to 1 above),
each held for two edges, after a first edge at the staircase's own first positions and a ramp
of at most 32 positions an edge (27 to 29 stepper entries, 63.5 to 67.5 input cycles); `tadlo.loopcal stair-lock` reads each line's rows; they replace the
staircase's rows in the model's tables there, and the lock positions (the closed run's
preset, the model's loop case) are solved again on them. Run here by hand from the CI run's
lock positions (decks written with the procedures of calib.tcl, scratch folders under
build/), and joined with the CI run's staircase re-read as in attempt 2:

| corner | tt | ss | ff |
|---|---|---|---|
| lock positions solved at 50 steps (at 100) | 78, 138 (80, 140) | 103, 150 (105, 151) | 140, 213 (143, 216) |
| the closed run's dither (its window) | 76.5, 135.7 | 102.5, 149.1 | 139.5, 210.9 |
| acquire_model_error_pct, (iv) the windows built | **6.87 %** | **17.93 %** | **4.62 %** |
| RMS difference / initial error, ps | 0.537 / 7.813 | 1.525 / 8.506 | 0.282 / 6.112 |
| the same, (iii) the odd window 7 below to 4 above | 6.48 % | 12.93 % | 7.02 % |

Four versions of its lists were run; the table's figures are the last two's, (iv) the one
built. (i) First entry the window's own first position (73, 133 at tt): 5.56 % at tt (RMS
0.434 ps; the model's codes follow the closed run's at every compared edge, 83 down to 76,
the dither 76 to 77, the odd code 135 to 137, the rising edges' errors within 0.5 ps and the
falling edges' 0.4 ps low through the dither); at ss the analysis stopped, "DO rose before
the first edge entered its line": the odd line at 144 is longer than the time from the
supplies' ramp to the release, and the reset's level left it after the release. (ii) First
entry at the staircase's own first positions (0 and 48), then straight into the window:
5.95 % at tt (rows within 0.44 ps of (i)'s) and 12.96 % at ss; at ff the analysis stopped, "a
glitch (a pulse under T/2) on DE": the jump from 0 to 136 switched the output to a tap that
the edge just out had not reached yet. (iii) As (ii) with a ramp up to the window by at most
32 positions an edge, as the staircase's own lists step, both windows 7 below to 4 above.
(iv) As (iii) with the odd window 10 below to 1 above: from a preset three steps below the
odd lock the controller moves P_O down with every step of P_E while the odd loop steps once in
four decisions (the CI run's closed run at ff went 3 below its preset), and a position
outside the window would take the staircase's row at 100 steps, 3 to 5 ps apart.

At tt and ff the model's codes follow the closed run's at every compared edge (ff: 146 down to
139, the dither 139 to 140, the odd code 210 to 213; the errors within 0.4 ps at ff, 0.9 ps
at tt). At ss the even codes follow the closed run's (108 down to 102, the dither 102 to 103);
the odd loop dithers a position below the closed run's from edge 32 (148 to 149 where the
closed run's falling-edge errors show 149 to 150: +2.3 to +2.6 ps against -0.1 and -2.6),
the residual. Between (iii) and (iv) at ss the even line's rows moved by up to 0.40 ps (at
102) and the odd line's by up to 0.19 ps, though the even line's list was the same in both:
the other line's codes change at other times, and one clean edge a position at 50 steps moves
that much; the odd dither's place, and with it the figure (12.93 against 17.93 %), turns on
so little at ss.

**What it shows.** With the table near the lock measured at the closed run's step and both
arcs in the model, the model's and the transistors' acquisitions take the same codes edge
for edge at tt and ff, and the even loop's at ss. At ss what is left is the duty detector's threshold in the loop (cause
b): the same recomputation with dd_offset 0.3 or 0.5 points above the bench's 0.37 % reads
4.86 % (the odd dither then in step), and 17.93 % at the bench's threshold or 0.5 below; at tt 0.5 below reads
17.27 % and at ff 0.5 below and above 15.04 and 13.67 %: the row is that sensitive to the
duty detector's threshold, a quarter of a fine step of the odd line's. The threshold as the
loop sees it (CKOUT's duty from its obuf, over INT) is not measured by any bench: bench
dd_offset drives the detector's CK pin from its own source. Read from the CI run's closed runs (CKOUT's
duty from its crossings over each INT window, codes.txt's INT and CMP, and DD_HIGH after each
compare; a reading of those runs, not a model parameter), the detector in the loop read 0 up
to and 1 from: 50.15 and 50.29 % at tt, 50.40 and 51.35 % at ss, 49.65 and 50.00 % at ff,
against the bench's thresholds 49.88, 50.37 and 49.88 %: at tt the loop's lies 0.27 to 0.41
points above the bench's, at ss up to 1 point above, at ff within the bracket.

Not measured here: the new closed run. With the lock solved at 50 steps the closed run's
preset moves (at tt to 81 135, at ss to 106 147, at ff to 143 210: three fine steps from
where it locks, as the bench means it), its initial error falls from 7.8 / 8.5 / 6.1 ps to
about 5.2 / 6.8 / 4.4 ps (three fine steps of each line), and the same RMS difference would
read about 1.25 to 1.5 times the figures above (ss about 22 %, over the limit, where the duty
threshold's residual sits; tt about 10 %, ff about 6.5 %). Only bench loop's own run, which CI
makes, judges the row. The pending row stays, with these figures: all three corners read
under 20 % recomputed against the CI run's closed runs, but not by the margin that the new
closed run's smaller initial error and the ss residual call for.

## How attempts 2 to 4 were measured

None of them is a new closed run: each is the model recomputed against the transistor runs of
the clean-clone CI run of 5e10bfa (its run folders of bench loop at tt, ss and ff, copied
into a scratch folder under build/; closed/acquire_phase.csv of each is the transistors'
side, unchanged). The model's loop case runs from the closed run's own preset (83 137 at tt,
108 148 at ss, 146 213 at ff) with PRE_CYCLES 50 and POST_CYCLES 12, and the figure is
`tadlo.measure acquire_model_error_pct` on its per-edge errors against the closed run's.
Recomputed so with that run's own model parameters (model/model_config.json), the figure
reads the CI run's 35.74 / 49.00 / 39.35 % at tt / ss / ff exactly. The new staircase figures
come from re-reading that run's stair/waves.txt with tadlo.loopcal stair of this branch
(`python3 -m tadlo.loopcal stair --waves .../stair/waves.txt --period-ps 208.333
--release-ns 0.5208 --vdd V`); the detectors' figures (pd_offset, dd_offset, dd_sense) stay
the run's. Every figure below: model recomputed against the transistor runs of the CI run of
5e10bfa (schematic).

**What the closed runs show at held codes** (read from closed/bbpd.txt and closed/waves.txt:
the input's rising crossing to FB's rise for the FB edges whose code held from their entry to
their exit, per position): the closed run's FB delay lies above the staircase's by 3.06 to
4.26 ps at P = 76 to 83 at tt, 4.94 to 5.53 ps at 102 to 108 at ss and 2.32 to 4.43 ps at
139 to 145 at ff. That is the whole of the 3 to 4 positions between the calibration's lock
and the closed run's dither (80 against 76.5 at tt, 105 against 102.5 at ss, 143 against
139.5 at ff).

## Where it stands

| attempt | tt | ss | ff |
|---|---|---|---|
| the CI run of 5e10bfa, as run | 35.74 % | 49.00 % | 39.35 % |
| 2. both arcs in the model | 39.05 % | 43.95 % | 45.72 % |
| 3. the whole staircase at 50 steps, both arcs | 22.94 % | not run | no table (P = 368's spread) |
| 4 (iii). the lock staircase at 50 steps, both arcs, both windows 7 below to 4 above | 6.48 % | 12.93 % | 7.02 % |
| 4 (iv). the same, the odd window 10 below to 1 above (built) | 6.87 % | 17.93 % | 4.62 % |

Attempts 2 to 4: the model recomputed against the transistor runs of the CI run of 5e10bfa.
Open: the duty detector's threshold as the loop sees it (the ss residual, and with it the
figure's turn on a few tenths of a ps of the tables at ss); the figure of a new closed run from
the presets that the lock staircase gives, which only CI's bench loop makes;
the row does not catch a latency under a controller cycle (the page on the phase-domain model,
What the agreement figures test).
