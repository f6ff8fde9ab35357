# pmix bench: a code change inside a measured edge

**Seen.** In an early form of `benches/cells/pmix_tb.sp`, ss, schematic: the falling-edge
delays of codes 0 to 15 were shifted but code 16's was not. The last falling step was 1.35 ps, against 1.78 ps
for the step before it (mean 2.00 ps), and the rise/fall difference jumped by 0.3 ps at code 16.

**Cause.** The bench changed the code 104 ps after the falling tap edge it was measuring. At
ss, OUT's falling edge was still in progress then (TA to OUT was 88 to 120 ps), so each F bit
switching disturbed MIX mid-transition. After code 16 no code changes, so its edge was the
only clean one.

**Fix.** Each code now changes 40 ps before a rising tap edge, when MIX sits at a rail and the
units hold it there. A full settling period follows, and only the period after it is
measured. The step at code 16 is now in line with the others at every corner.
