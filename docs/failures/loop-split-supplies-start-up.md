# Bench loop: the closed run with a supply source a block group stopped at start-up

**Seen.** The clean-clone CI run of the merge of the register block, the model's arcs, div2's
new reset and the duty detector's current source, and `make loop CORNER=tt` on a fresh clone
of the same tree: the closed run stopped about 0.1 ns after the start, as the supplies'
100 ps ramp ended ("Timestep too small", a singular matrix at the internal drain node of
one device: div2's MPM at tt, a kit inverter of the reset's buffer at ff). The staircase
runs of the same trees, the same top on one supply, had run to their ends.

**What was run.** Copies of the tt closed deck, the same time grid (the whole run's .tran,
stopped by `stop when` at 0.3 ns), by hand with ngspice: the deck as written (each block group
fed from VDDA through its own zero-volt source) stopped as in the run; the same deck with the
top on VDDA alone (no zero-volt sources) ran through; with div2's subcircuit from before its
new reset it ran through, and with the duty detector's from before it stopped (at a coarse
stage's dummy device). At ff the deck with the top on VDDA alone also ran through, and so
did, on that grid, the split deck (the CI run's own stop there came on another grid).

**Cause, as far as it is known.** The eight zero-volt sources in series with the blocks'
supplies add a branch equation each in series with the supply, and at the ramp's end the
solve met a (near) singular matrix at an internal node of a device held fully on or off.
A zero-resistance supply network is not a physical one, and the stops do not come without
it; what in the new cells' start-up makes the solve fragile there is not found.

**Fix.** The closed deck has one supply for the analog top again, as before the power by
block (the split deck, its measurement and their tests are taken out). The power by block
of the datasheet stays open (signoff/pending, power-by-block); a measurement that needs no
source in series with a block's supply (each device's own current summed by the bench, or
a supply network with its real resistance) is not built.
