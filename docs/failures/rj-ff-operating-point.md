# rj: the operating point at ff did not converge

**Seen.** Bench rj by hand at ff (`tclsh benches/rj.tcl -corner ff -dir build/run/rj_ff
-jobs 1`, positions 141 / 213) failed in its first run, ref/: gmin stepping, source stepping
and the transient operating point all failed ("Transient op failed, timestep too small";
"trouble with node ckp"). The same decks had started from an operating point at tt and ss
(KLU, rshunt = 1 Tohm, the supply at vdd from the start, the reset low).

**Cause.** The one the loop bench met (failure note "Loop bench: the operating point that
would not converge"): the path holds latches (div2's master and slave) whose DC solution is
not unique, and the KLU solver's stepping did not find one at ff.

**Fix.** The bench asks for no operating point: the supply, the input pins and the code
sources ramp from 0 in 100 ps and the transients start from all nodes at 0 (`uic`), with the
reset held low for two input cycles, as in the loop decks. The six input cycles before the
first measured wave cover the ramp; the check that the unkicked waves before and after the
kicks agree within 0.05 ps shows whether the path has settled. The runs at tt and ss were
made again from that start (the figures in "Random jitter: an estimate from .noise and edge
sensitivities" are those); from an operating point they had read 0.860 ps at tt and
1.300 ps at ss (run folders build/run/rj_tt_opstart and rj_ss_opstart, the second's estimate
read again from its own runs after the stacked devices' conduction was added).
