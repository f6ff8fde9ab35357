# Attempts at model_acquire (the model's acquisition against the transistors', at most 20 %)

The row compares the output's phase error in ps at each controller edge, from the release to
lock and through the dither, of the closed run on transistors and of the model's case from
the same preset (RMS of the difference over the preset's initial phase error;
tadlo.measure acquire-error, docs/design/model.md).

## 1. The figure as defined, on the design of commit 3a3c4b0 (tt, schematic)
`make loop CORNER=tt` on a fresh clone of commit 3a3c4b0 outside the repository (not kept;
run folder build/signoff/tadlo.sim.loop/spec/loop/tt of that clone): the closed run locked
(locked 1, duty 50.46 %, phase error 2.86 ps, jitter p-p 4.99 ps, power 0.425 mW,
settle_model_error_pct 10.51 %), and acquire_model_error_pct read **31.10 %**: 44 controller
edges compared, RMS difference 1.588 ps, initial phase error 5.108 ps (the preset, three fine
steps from the lock position). From the two per-edge files of that run (closed/ and model/
acquire_phase.csv), the model's rising-edge error lies 1.26 ps above the transistors' on
average (RMS 1.64 ps) and its falling-edge error 0.88 ps below (RMS 1.54 ps). Both loops
dither by a step either way after lock, and the two runs' dithers are not in step (at edges
21 and 37 the transistors read -3.7 ps and the model -0.4 ps on the rising edges), so the
difference keeps about a fine step (1.7 ps) of RMS through the dither whatever the model's
accuracy: against a 5.1 ps initial error that alone is about a third, over the row's 20 %.

**What it shows.** The static part (1.3 ps on the rising edges, 0.9 ps on the falling) is
the model's, and the dither's misalignment is the figure's. Not yet tried: a figure that
compares the dither's mean and amplitude rather than its phase after lock, or a preset
further from lock within the specification's "a few fine steps", and the model's static
offsets against the transistors' at the corner. Bench loop at ss and ff with this figure
has not run to its end (signoff/pending).
