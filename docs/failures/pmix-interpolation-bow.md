# pmix: bowed delay curve without an integrating capacitor

**Seen.** In an exploratory variant of `benches/cells/pmix_tb.sp` (MIX read by one inverter,
enable pmos nfin=1, taps from NAND2 gates of nfin=2), tt, schematic: with no capacitor on
MIX, MIX fell in 10 ps (10-90) while the taps were 25 ps apart. The delay per code bowed:
worst INL 2.3 steps (rising) and 2.6 steps (falling), worst DNL 0.72 steps, the first steps
about 1.0 ps and the last 0.6 ps against a mean of 1.56 ps.

**Cause.** MIX crossed the next stage's threshold before the units on the late tap had
switched, and the late units' still-conducting devices pulled against the early ones. The
crossing time is then not the weighted mean of the two tap times.

**Fix.** CMIX, 24 fF scaled by cfac, on MIX. MIX's 10-90 transition is now 57 to 61 ps at
tt, 93 to 108 ps at ss and 38 to 39 ps at ff, against tap spacings of 25, 32 and 20 ps. In the
same variant, 12 fF gave a worst INL of 1.09 steps (rising) and 1.18 steps (falling), and
24 fF gave 0.69 and 0.73. The final cell gives a worst INL of 1.00 steps at tt, 0.71 at ss and
1.27 at ff, and a worst DNL of 0.30 steps (pmix.md). A larger CMIX would lower the bow further,
but it would cost delay and settling time at ss. There, at 2.4 GHz and code 16, MIX now comes
within 4 mV of the rail before its next transition starts (the bench with MIN/MAX
measurements added, ss).
