# The lock plot read its preset from a sample inside the code pins' edge

**Seen.** `make docs-plots PLOT=lock RUN=build/ci_fbe3825/loop/tt COMMIT=fbe3825`: the panel
of positions labelled the presets 64 and 128 and drew both lines 15 and 9 steps off, where the
run's preset was 79 / 134 (the loop bench's window.txt).

**Cause.** scripts/plot_lock.py took the preset as the first decoded position after the
release that differed from the reset code. The code pins change over the bridges' 10 ps edge,
and the wrdata sample 4 ps into it decoded to (64, 128), neither the reset position nor the
preset.

**Fix.** The preset is read SETTLE_NS (50 ps) after its load, and the trace starts there; a
test writes one such mid-edge row into a copy of the synthetic run and fails with the preset
read at once (tests/test_loop_plot.py).
