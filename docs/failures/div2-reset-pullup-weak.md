# div2: an nfin=1 reset pmos was too slow at ss

**Seen.** In div2_tb.sp at ss, with the reset pmos MPR at nfin=1, E was still at 0.46 V
100 ps after RSTB fell with the clock running (copy at 4.8 GHz, 20% duty).

**Cause.** MPR pulls SB high against the slave keeper's nmos and its footer in series while
the keeper holds SB low. At nfin=1 and 0.665 V, 105 C the pmos barely wins and the flip takes
more than 100 ps.

**Fix.** MPR is nfin=2 (with an equal, always-off MPRD on S to keep S and SB loaded alike).
E is below 2 mV and O within 1 mV of vdd 100 ps after RSTB falls, at tt, ss and ff.
