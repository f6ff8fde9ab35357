# dd_offset: the duty detector misses 2 % under mismatch; where the offset comes from

**Seen.** Bench dd_offset on the committed ddet (schematic, 65 fF, nfin=2 switches, three
comparator input instances a side): worst of seeds 1 to 16 2.14 % (tt), 2.82 % (ss) and
4.03 % (ff), all at seed 8; rms over the seeds 1.03, 1.20 and 2.26 % (`signoff sim
signoff/tadlo.toml dd_offset --corner C`). A later version of the cell with 80 fF and nfin=4
switches, run by hand with the same bench, gave 2.58 % at ss (seed 8, rms 1.05 %).

**Cause.** A sensitivity run of that later version at ss (`-variants`: one device at a time
with delvtrand = +15 mV, the rest without mismatch; bisection bracket 0.078 %) moved the flip from +0.083 % by:
steering switch MSA -0.62 %, MSB +0.62 %; one comparator input instance MIA1 -0.55 %, MIB1
+0.55 % (each of six); MKP, MAP +0.16 %, MKN, MAN -0.16 %, MBP -0.08 %; MNX -0.16 %, MPX
+0.08 %; MGN, MGP, MIP, MT, MRA, MS0, MEO, MEX, ML1, ML4 less than the bracket. A positive delvtrand
lowers the device's |Vt| (a one-fin nmos_lvt and pmos_lvt at tt, |Vgs| = 0.35 V, |Vds| = 0.7 V:
+15 mV raises the drain current by 19 %, -15 mV lowers it by 18 %; the known-answer test of the
mismatch module runs this through ngspice on the kit), so each signed figure above is that of a
threshold 15 mV lower in magnitude; a 15 mV higher |Vt| moves the flip the other way. Summed in
squares (mirrors taken equal): comparator inputs 1.34 % rms, switches 0.88 %, steering
drive 0.41 %, cross pairs 0.25 %. Two mechanisms dominate: the comparator's input offset,
15 mV per instance over a gain of only about 10 mV per % of duty at ss and ff; and the switch
that conducts sets the tail node T (it is saturated while its capacitor is below |Vtp|), so
its threshold sets the current of the tail, which works with little Vsd. Under the project's
mismatch model each device line draws its own 15 mV whatever its nfin, so only parallel
instances average a threshold.

At ff a second mechanism appeared once the above were reduced: with 80 fF the capacitors end
a window near 0.66 V (the cell bench's figure for that version), the input pair is then so strongly on that the comparator's cross pairs
decide much of the compare, and their mismatch dominates. In a version with the parallel
instances below and 80 fF, seed 8 at ff read -5.58 %; with only some devices mismatched
(`-variants` with a pattern of device names), its comparator devices other than the
inputs (cross pairs, tail, equalisers, latch, window and tail of the integrator) alone gave
-4.25 %, its inputs -0.89 %, its switches -0.50 %, its steering drive -0.42 % (nominal
-0.42 %). With 100 fF its NMOS cross pair alone (four instances a side) gave -1.75 %.

**Fix, outside the committed cell.** Same topology and ports, 96 transistors: 120 fF; each
steering switch as eight parallel nfin=1 instances; sixteen nfin=1 comparator input instances
a side (tail nfin=8); the NMOS cross pair as eight and the PMOS cross pair as four nfin=1
instances a side. Bench dd_offset on it, run by hand in a copy of the project holding it
(`tclsh benches/dd_offset.tcl -corner C`, schematic): worst 1.14 % at tt (seed 12, rms
0.55 %), 1.56 % at ss (seed 12, rms 0.79 %) and 1.44 % at ff (seed 8, rms 0.67 %). Steps on the
way (same bench, ss/ff): the 80 fF version with 82 transistors met ss (1.17 %, rms 0.61 %) but
gave 5.58 % at ff. The committed cell is unchanged: the candidate has not been run in the closed
loop (bench loop), and its cell bench not at ss and ff.
