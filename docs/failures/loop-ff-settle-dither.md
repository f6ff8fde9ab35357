# Bench loop at ff: the settling figure took a dither step of the transistors' loop

**Seen.** `signoff sim signoff/tadlo.toml loop --corner ff --out build/signoff/loop_ff` on the
line of 28 taps with the retimed duty detector, the loop deck's d_cosim output delay still at
108 ps (schematic against the model): settle_ns 3.0426 on the transistors against 1.7908 in
the model, settle_model_error_pct 41.14 % against the row's 20 % (model_dynamics 50.7 %,
model_acquire 59.1 %); lock, duty, phase error, jitter and power were met. tt and ss in the same
set of runs read 0.10 and 0.11 %.

**Cause.** Not a wrong model parameter. The two runs take different dither paths from the
same preset: the odd loop's decision at CLK8 edge 16 and the even loop's at edge 19 went the
other way in each (both within a fraction of a step of their detector's threshold). At the
20 ps step the transistors' even loop was at the top of its dither (P_E 139 for 10 ns) and took
one step down at the first decision after the step, another 10 ns later (139, 138, 137); the
model's was a step lower and moved later. The settling measure (tadlo.measure.settle_ns, band
2 ps about the mean of the last 64 cycles) then timed the transistors' first step, 1.44 ps at ff,
as part of the settling: the band is less than two fine steps there, so one step of dither
that lands after the step's pass-through moves the figure by a nanosecond.

**Fix.** None to the measure or its band. The deck's controller output delay was set to the
routed controller's own figure, 109 ps (108.8 ps in bench flow's run of commit 5d44717; the
deck had 108 from an earlier controller): with it the same bench read 10.50 % at ff and 11.51
/ 0.11 % at tt / ss (`--out build/signoff/loop2_C`, commit 3df1d22), as the clean-clone CI run
of fbe3825 did. The figure's sensitivity to the dither state at the step stays: a change
that moves a near-threshold decision before the step can move it again (signoff/pending,
settle-dither-sensitivity).
