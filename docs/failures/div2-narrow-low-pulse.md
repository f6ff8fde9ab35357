# div2: a narrow low clock pulse did not toggle at ss

**Seen.** In div2_tb.sp at ss, with the clock NAND at pmos nfin=2 / nmos nfin=3, a CK low time
of 18 ps did not toggle div2 with nfin=2 master passes (21 ps did), and 15 ps did not with
nfin=3 passes (18 ps did). At 80% input duty the receiver gives about 41 ps of low time, so
the margin was only about a factor of two.

**Cause.** PHB, the NAND output, carried 17 fins of gate (15 in the final cell). During a 15 ps low pulse its pull-up
(nfin=2) raised PHB to only 0.50 V, too little to open the master's nmos passes.

**Fix.** The NAND is pmos nfin=3 / nmos nfin=4. The narrowest low time that toggles at ss is
now 14 ps (10 ps fails) with nfin=2 passes, and the narrowest high time 12 ps.
