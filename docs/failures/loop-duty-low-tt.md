# Loop bench: duty 47.3% at tt in the strict window

**Seen.** The closed run of the loop bench at tt on the sequenced controller (by hand,
`tclsh benches/loop.tcl loop -corner tt -dir DIR -jobs 2 -lock 77,137`, window of 12
controller cycles from 62.19 ns; DIR a scratch folder outside the repository, not kept;
recorded with commit 50d3be8) read duty_pct = 47.29, below the specification's
47.5 to 52.5%, with both loops locked (LOCK from 35.48 ns, lol and err low, codes within 2
steps). The odd line dithered about P_O = 132.1 and the even line about 75.5: the odd line
56.5 positions above the even one, where the calibration's loop equation put 60 (137 - 77).

**Cause.** Not established. The odd loop holds CKOUT's duty where the duty detector flips,
but the detector's own bench puts its nominal threshold at tt at -0.12% (the loop bench's
calibration, `tclsh benches/loop.tcl loop -corner tt -dir DIR`, its dd_offset run, DIR a scratch folder
not kept; recorded with commit b6d2ef1),
so the detector alone does not explain 2.7 points. Left to look at: the detector's threshold
as the loop drives it (CKOUT's own edges and the controller's PRE, INT and CMP timing, which
its bench does not reproduce), and the odd loop's decision (one odd step is about 0.8 points
of duty at 4.8 GHz). At fixed codes, Gear at 50 steps reads the duty 0.56 to 0.78 points
above trap at 200 (docs/design/convergence.md), which the odd loop would correct rather
than show.

**Fix.** Open.
