# Attempt 3 at model_acquire: The whole staircase at the closed run's time step (cause d measured apart)

The runs on this page are of the line of 24 taps (positions 0 .. 368, ESTART 48) that the
design had at the commits they name; the line now has 28 taps (0 .. 432, ESTART 64).

One record of the attempts at row model_acquire (the model's acquisition against the transistors', at most 20 %); each other attempt has its own file beside this one.

The row compares the output's phase error in ps at each controller edge, from the release to
lock and through the dither, of the closed run on transistors and of the model's case from
the same preset (RMS of the difference over the preset's initial phase error;
tadlo.measure acquire-error, docs/design/model.md).

The staircase's deck of this branch (`tclsh benches/loop.tcl model -corner C -dry-run 1`,
the stair deck's .tran step changed from T/100 to T/50 by hand; ngspice in scratch folders
under build/) at tt and ff:

- tt: FB's delay at P = 80 420.33 ps at 50 steps, 417.34 at 100, and 420.40 ps in the
  closed run at 50 steps. The 50-step table lies 1.7 ps above the 100-step one at 0, 3.0 at
  80 and 6.0 at 368 (the error grows with the stages passed). With it and the arcs the figure
  reads **22.94 %** at tt; the lock solved on it is 78 / 139. What remains: the even table
  between the measured positions 64 and 80 reads 0.4 to 0.8 ps short of the closed run's at 76
  to 79 (the dither then sits one position high, 77 to 78 against 76 to 77) and the odd table,
  measured at 128 and 160 only, 1.5 to 3 ps short at 135 to 137.
- ff: the analysis stopped, "the clean edges at P = 368 spread 1.52 ps", the failure that
  made the staircase go to 100 steps (docs/failures/loop-calibration-80-duty-spread.md):
  the whole staircase cannot return to 50 steps.
- ss: not run.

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
