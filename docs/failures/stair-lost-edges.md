# The staircase misreads a line that loses edges

The runs on this page are of the line of 24 taps (positions 0 .. 368, ESTART 48) that the
design had at the commits they name; the line now has 28 taps (0 .. 432, ESTART 64).

**Seen.** Bench model at tt on a copy of the cell of 24 taps with the coarse slip of the
planted fault of that cell (stage 12's input labelled IN) moved to stage 16 (`tclsh benches/loop.tcl model -corner tt -jobs 1
-dir build/run/model_tt` in a scratch copy of commit f98907c, schematic): the staircase read
FB's delay 696.42 ps at P = 256 and 724.03 ps at 272, where the slip makes tap 16 as late as
tap 0 and tap 17 as tap 1: 279.75 and 307.37 ps once two periods (416.67 ps) are taken off,
against 279.69 ps at 0 and 307.36 ps at 16 in the same run. Every check of the analysis
passed.

**Cause.** tadlo.loopcal `stair_analysis` pairs the k-th rise out of a line with the k-th rise
into it (a line is first-in first-out). When the stepper moves the code to a tap whose delay
is two periods shorter (tap 15 to tap 16 with the slip: about 410 ps at tt), the output
follows the new tap at once and the edges still in flight in the chain behind it never come
out: the line loses one rising edge, and from then on each edge out is paired with the edge
that entered a period pair before its own. No pulse is short and every edge out follows an
edge in, so neither the glitch check nor the ordering check sees it. A sound line's delay
rises with P, and the stepper's lists rise, so it cannot lose edges this way; a faulty or
badly mismatched one can.

**Fix.** None built. A count would catch it: the rises into a line that never came out by
the run's end must be those still in flight, about the last position's delay over 2 T. Bench
model's figures on such a line are marked in tests/faults/README.md.
