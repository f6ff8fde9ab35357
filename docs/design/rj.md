# Random jitter: an estimate from .noise and edge sensitivities

The specification's row "added random jitter 1 ps rms or less" is judged on
`rj.rms_estimate_ps`, printed by bench `rj` (benches/rj.tcl, with the measurement code in
tadlo.rj). It is an **estimate**, not a noise simulation: ngspice has no periodic noise
analysis and its devices are silent in transient, so the bench combines what ngspice can
simulate, each switching node's edge sensitivity (charge kicks in a transient) and each
device's noise at the bias points of the cycle (`.noise` of one device at each bias), by the
formula below. The jitter of the noiseless run (bench loop's jitter_pp_ps) is deterministic
jitter and is never added in. Every figure on this page is from the transistor schematics
(pre-layout), with junction areas and the estimated wire loads.

## What is simulated
The clock path from the input pins to CKOUT, as in the loop: CKP and CKN from a source with
real edges (tanh, 12 ps from 10 to 90%) through 100 ohm x rfac into the stated pin load
(20 fF x cfac each), 4.8 GHz and 20% input duty; rcv, div2 (its reset released after two
input cycles), both lines (coarse and pmix) with their codes held, each code pin driven by a
kit inverter from a DC source as the logic drives it; xor and obuf into the user's 20 fF.
Each block carries its next stage: DE also drives the replica (xor and obuf copies into
20 fF x cfac), E a kit inverter in place of div4's clock input, CKOUT a kit inverter in place
of the duty detector's input. The phase detector, the duty detector, div4 and the logic are
not in the deck: the loops are open, with the lines at fixed codes. The runs start from all nodes
at 0 with the supply, the input pins and the code sources ramped in 100 ps and the reset
low (no operating point: failure note "rj: the operating point at ff did not converge");
trapezoidal rule, 1 ps maximum step, KLU, rshunt = 1 Tohm.

**Codes.** By hand, the lock positions recorded by the loop bench's calibration in the
clean-clone CI run of commit 10677b6 (even / odd: tt 78 / 138, ss 11 / 57, ff 141 / 213).
Under signoff a bench shares no results with another, so bench rj does not read them: it
covers them, with both lines at the largest position any corner locked at for that line in
that run (even 141, odd 213). A longer code puts more coarse stages in the path, each of
which adds its own noise, so the cover bounds every corner's lock codes; the mixer's weights
at a code change its share of the noise a little, which the cover does not bound (the runs
below at tt show both).

## Edge sensitivity from charge kicks
Three ngspice runs (the run folder's ref/, noise/ and kick/):

1. **ref/**, the path without kicks for 11 input cycles. For each wave (an input rising edge)
   each node of two chains is followed to its crossing of vdd/2: chain E (CKOUT's rising
   edges: pins, rcv X, Y, Z, CK, div2 PHB, PH, SB, E, the even line's stages M0, T0, ... to the
   main tap, the tap's NAND2, NAND3 and NOR2 and TA or TB, the mixer's MIX, M1, M1B, S2, M2,
   DE, then xor AC and X, obuf X1, X2 and CKOUT) and chain O (the same through S, O, the odd
   line, DO and xor BC). The main tap is the one with the larger mixer weight. Each node's
   crossing relative to the wave's input edge and its 20-80% time W (on its own swing) are
   read from the last two whole waves, one of each parity (DE's or DO's rising and falling
   edges).
2. **kick/**, the same deck, its waves laid out by count from the reference's crossings
   (tadlo.rj wave_layout): 2 unkicked waves, 12 kicked and 2 unkicked, where no read
   unkicked wave may have, at any node of its chain, an edge of a kicked wave or of one of the
   first 6 (not settled) immediately before or after its own: its chain's previous and next
   waves, and at a node of both chains (the XOR's output and the buffer) the other chain's
   nearest edges (failure note "rj: at ss with the lines at the cover, the kick run had not
   settled"). Waves between are run and not read. At every corner and code run so far the
   layout is waves 7 and 8 unkicked, 10 to 21 kicked, 23 and 24 unkicked, and the run lasts 5
   cycles more for the last of them to reach CKOUT: 30 input cycles. In each kicked wave every third
   node of each chain (positions i = e mod 3 in the e-th kicked wave; the front, from rcv to PH, is shared by both
   chains and kicked once) takes a Gaussian current pulse (sigma 1 ps, from a B-source, which
   sets no breakpoint) of about 10 mV on its capacitance (0.02 fC; 0.05 fC on S2, X and
   obuf's inner nodes; 0.25 fC on MIX and CKOUT) at tau = u W after its own crossing, u in
   -1.5 .. 2.0: each node's kicks step through that span by the golden ratio from a phase of
   its own (a coarse stage j starts at j (sqrt(2) - 1), its T node half the span and the odd
   line a quarter of it further, so that a class's stages sample different u; failure note
   "rj: every stage of a class kicked at the same phase"). 12 kicked waves give each chain
   node (72 at tt, 54 at ss, 88 at ff and under signoff, counting the XOR's and obuf's nodes once for each chain) four kicks,
   two of each parity; the coarse stages' classes gather 4 (the even line at ss, two
   stages) to 20 kicks, 56 (ss) to 128 (tt) over all classes, which the shape pools.
3. **Reading.** At a node of both chains (the XOR's output and the buffer) each chain's
   crossing must be its own: one that the other chain also reads (their edges there within
   25 ps, as with lines at fixed codes that leave CKOUT's duty far from half) fails the bench
   (failure note "rj: both chains read one edge at the XOR's output"). A node's shift in a
   wave is its crossing less the wave's input edge less the
   same in the unkicked waves of that parity (the mean of those before and after the kicks;
   if they differ by more than 0.05 ps the run has not settled and the bench fails). A kick's
   contribution is the shift of the unkicked node two positions after it less that of the
   unkicked node before it (the kicks of one wave are three positions apart, so the two
   between stay unkicked, and a kick's effect is read after it has passed one more stage).
   Where that span enters the mixer from the main tap's branch, the expected shift is w_main
   times the branch node's plus w_side times the side tap's output (measured); a node of the
   main branch reaches CKOUT with the mixer weight w_main, any other with 1. h = contribution
   / charge, in s/C. The bench prints closure_worst_ps: in each kicked wave, the sum of the
   kicks' contributions against CKOUT's own shift (the differences telescope along the chain,
   so this checks the mixer's step and the reading, not the unit gain).
4. **h(tau) of each node.** The coarse stages are identical, so each line's M nodes and T
   nodes of one parity form a class. Every class's kicks, each divided by its class's
   amplitude, are pooled and binned over u (14 bins; fewer than 7 filled fails the bench)
   into one shape phi(u) of peak 1 (the amplitudes: first each class's largest kick, then
   twice the least-squares fit to the shape). A stage node's h is phi times its class's
   least-squares amplitude times its own gain to CKOUT; any other node's is phi times the
   least-squares fit to its own four kicks, each parity apart. That the stage's shape, in
   units of each node's own 20-80% time, holds for the other nodes is the estimate's weakest
   assumption: with two kicks a parity their fit cannot tell a node whose sensitivity peaks
   earlier or later than a stage's (an open problem, below).

## Device noise at the bias points
**noise/** holds one nfin=1 nmos_lvt and one pmos_lvt, source and bulk at 0 (the pmos with
every voltage negative), the drain current through a 0 V source read by a current-controlled
voltage source (noiseless), and `.noise` at 1 MHz and 1 GHz at every point of a 9 x 9 grid of
|Vgs| and |Vds| from 0 to vdd (162 analyses, under a second). From the two frequencies,
S(f) = S_th + K / f gives each point's white part S_th (A^2/Hz, one-sided) and flicker
coefficient K (A^2). The default sparse solver (KLU breaks .noise). ngspice's noise
densities are one-sided: a 1 kohm resistor's is 4.0714e-9 V/sqrt(Hz) at 27 C, sqrt(4kTR)
(checked here with a five-line deck). At tt, one nfin=1 nmos at Vgs = Vds = 0.7 V: S_th =
3.09e-24 A^2/Hz, K = 6.4e-17 A^2 (the 1/f corner near 20 MHz); the pmos 1.90e-24 and 4.1e-17.

Each device of the path takes, at each instant tau of its node's edge, the noise of its
terminal voltages in the kick run's last whole (unkicked) waves, interpolated on the grid
and scaled by its fin count; the source is the terminal nearer its rail, the body effect of
a stacked device is not modelled. A device's noise enters the chain node on its drain or
source; a device inside a stack (its channel on an inner node only) takes the chain node
reached through inner nodes; a device of the side tap's selection takes its main-branch
counterpart's h scaled by w_side / w_main. Devices that reach no chain node (stages past
the taps, unselected taps, gate capacitors) move no CKOUT edge and are left out. The code
drivers' noise (kit inverters on the C and F pins) is not included.

## The formula
For one CKOUT edge kind (chain E or O, and the parity), over the devices d, each with the
sensitivity h_n of its node n (s/C), tau from the node's crossing:

    sigma_t^2 = sum_d [ 1/2 * integral S_th,d(tau) h_n(tau)^2 dtau
                        + ( integral sqrt(K_d(tau)) h_n(tau) dtau )^2 * ln(f_hi / f_lo,d) ]

- The first term is white noise through a linear time-varying response: a current of
  one-sided PSD S (two-sided S / 2) through an impulse response h gives a variance of
  S / 2 times the integral of h^2 (Parseval). It counts every frequency: the loops correct
  none of it that matters (their bandwidths are far below the 1/width of h).
- The second takes flicker noise as slow against the edge (|H(f)| = |H(0)| = the integral of
  h sqrt(K)) and integrates K / f over the band that no loop corrects.
- Devices are independent; a device's thermal and flicker noise are independent.
- Assumptions: small-signal linearity of the kicks (about 10 mV); the shape of the coarse
  stage's h on the other nodes; no body effect in the noise; the unit gain of a shift along
  the chain between the nodes read; the mixer's gains equal to its code's weights n/16.

**Known answer** (tests/test_rj.py): an RC node, R's current noise 4kT/R into C, read by a
threshold of slope SR: h(tau) = exp(tau / RC) / (C SR) for tau <= 0, and the estimator's
arithmetic must return sqrt(kT/C) / SR within 0.2% (a factor of 2 in the PSD convention
would give sqrt(2) more). Flicker: h constant over W with constant K gives
(h W sqrt(K))^2 ln(f_hi / f_lo) exactly, and h that changes sign halfway cancels.

## The band
- Upper end, flicker: 1.2 GHz, half the rate of one kind of CKOUT edge (each kind repeats
  every two input cycles, 2.4 GHz): the edges sample the noise at that rate. Above a few tens
  of MHz the devices' 1/f noise is below their white noise, which the first term counts in
  full, so this end matters little (ln(1.2e9 / 1e6) = 7.1 against ln(1.2e10 / 1e6) = 9.4).
- Lower end, by block: the even loop compares the input pins with the replica of DE's path and
  corrects the slow noise of everything inside it (rcv, div2 and the even line) below its
  bandwidth; it moves the odd line by the same codes, so rcv's and div2's slow noise at the
  falling edges is corrected too. The odd loop corrects the odd line's own slow noise. Nothing
  corrects xor and obuf, which are outside both loops (the replica is a copy, its own
  devices). The bands used: 1 MHz for rcv, div2 and the even line; 100 kHz for the odd line;
  10 kHz (a record of 100 us, about 480,000 cycles) for xor and obuf. The loops' tracking
  rate is far higher (the even loop can move one fine step, 1.7 ps at tt, every 2 CLK8
  cycles, 3.3 ns; the odd one every 6, 10 ns); these ends are set low so that the estimate
  counts more flicker rather than less. Each decade lower adds ln(10) / ln(f_hi / f_lo) of a
  block's flicker variance.
- The replica's and the phase detector's own slow noise, which the even loop writes onto
  the output below its bandwidth, is not included.

## Figures
`rms_estimate_ps`: the worse of CKOUT's rising edges (chain E) and falling edges (chain O),
each the worse of its two kinds (from DE's or DO's rising and falling edges). The breakdown
is that of the worst kind: rj_rcv_ps, rj_div2_ps, rj_line_e_ps, rj_line_o_ps, rj_xor_ps,
rj_obuf_ps (the rms of each block's devices), rj_thermal_ps and rj_flicker_ps; also
rj_rise_ps, rj_fall_ps, rj_kind_E0_ps .. rj_kind_O1_ps, closure_worst_ps, kick_samples,
devices, analysis_seconds. rj.json holds, for each kind, each block's and each chain node's
variance (a node's: the devices whose noise enters it; they add up to the kind's total).
`scripts/plot_rj.py RUN ... OUT.png` draws the breakdown of the
worst kind by block and source from runs' rj.json.

## Results (schematic)
**Through signoff**, the bench of commit e259878 (the kick run laid out by count, 30 input
cycles; the check that each chain reads its own edges), `signoff sim signoff/tadlo.toml rj
--corner C --out build/signoff/tadlo.sim.rj.C`
for C = ss, tt, ff, run folders build/signoff/tadlo.sim.rj.C/spec/rj/C, 20 December 2026;
both lines at the cover (141 / 213). ps rms, estimates; per block thermal / flicker of the
worst kind (as in the table below); closure the worst kicked wave's.

| corner | rms_estimate_ps | rising / falling | worst kind | rcv | div2 | even line | odd line | xor | obuf | thermal | flicker | closure | analysis / wall |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | **1.611** (missed) | 1.611 / 1.553 | E0 | 0.289 / 0.006 | 0.484 / 0.011 | 1.312 / 0.056 | - | 0.732 / 0.026 | 0.127 / 0.005 | 1.610 | 0.063 | 0.069 | 449 s / 7 min 38 s |
| tt | **0.957** (met) | 0.943 / 0.957 | O0 | 0.203 / 0.004 | 0.174 / 0.005 | - | 0.831 / 0.044 | 0.381 / 0.014 | 0.075 / 0.003 | 0.956 | 0.047 | 0.042 | 479 s / 8 min 9 s |
| ff | **0.670** (met) | 0.656 / 0.670 | O0 | 0.142 / 0.003 | 0.125 / 0.003 | - | 0.588 / 0.030 | 0.251 / 0.009 | 0.054 / 0.002 | 0.669 | 0.032 | 0.034 | 472 s / 8 min 3 s |

analysis: the three ngspice runs' own analysis time (the bench's analysis_seconds); wall: the
whole `signoff sim`, two runs side by side on a machine at a load average of 7 to 8 on 8
cores. The same runs on commit 781594d (the bench without that check) gave the same figures
to the last digit printed, at 489, 782 and 798 s of analysis on a machine loaded to 11. The largest nodes (rj.json's split of the
worst kind): ss X 0.73 ps (21% of the variance), the even mixer's S2 0.67 (17%), div2's SB
0.43, the tap's NAND2 A9 0.42, and the even line's 20 coarse stage nodes about 0.21 each
(0.90 ps together); tt X 0.38 (16%), the odd mixer's S2 0.28 (8%); ff X 0.25, S2 0.20. At ss
the cover puts ten coarse stages in the even line's path and fourteen in the odd's
(stage 0 to the main tap), where the recorded lock has two and five: by hand at the recorded positions (11 / 57, run folder
build/run/rj_ss, the same bench) ss reads **1.289 ps** (rising, E0; falling 1.244; rcv
0.299, div2 0.499, even line 1.009, xor 0.540, obuf 0.115; analysis 426 s), within 0.013 ps of
the earlier bench's 1.276 below. At tt and ff the figures agree with the earlier bench's
within 0.004 ps (tt through signoff 0.960, ff by hand at 141 / 213 0.671).

**Earlier, by hand.** Bench rj (its deck starting from all nodes at 0 with the supply ramped),
`tclsh benches/rj.tcl -corner C -dir build/run/rj_C -jobs 1` with the bench and
measurement code of commit 747dd4d (later commits changed the bench's -jobs default, its
comments, one line of the printout and the reference's length check, not a figure), 20 December 2026, on a machine that other runs kept loaded (load average about 14 on 8 cores), at the
recorded lock positions. ps rms, estimates. Per block, thermal / flicker, of the edge kind
that sets rms_estimate_ps (E: CKOUT's rising edges, from DE; O: falling, from DO; the digit
the parity, from DE's or DO's rising or falling edge); a block's rms is the root of the sum
of its devices' variances, so the blocks add in squares.

| corner (positions) | rms_estimate_ps | rising / falling | worst kind | rcv | div2 | even line | odd line | xor | obuf | thermal | flicker | CPU of the bench |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt (78 / 138) | **0.860** (met) | 0.856 / 0.860 | O1 | 0.200 / 0.004 | 0.178 / 0.005 | - | 0.723 / 0.038 | 0.368 / 0.013 | 0.083 / 0.004 | 0.859 | 0.041 | 510 s |
| ss (11 / 57) | **1.276** (missed) | 1.276 / 1.247 | E1 | 0.294 / 0.006 | 0.484 / 0.011 | 1.000 / 0.041 | - | 0.541 / 0.020 | 0.116 / 0.005 | 1.275 | 0.048 | 505 s |
| ff (141 / 213) | 0.671 | 0.653 / 0.671 | O1 | 0.137 / 0.003 | 0.122 / 0.003 | - | 0.592 / 0.030 | 0.250 / 0.009 | 0.055 / 0.002 | 0.670 | 0.032 | 601 s |

Run folders build/run/rj_tt, rj_ss and rj_ff (each holds rj.json with the samples, the
shape and every kind's variances). CPU: GNU time's user and system time of the whole
bench (three ngspice runs and the Python steps), one ngspice run at a time.
Through signoff: `signoff sim signoff/tadlo.toml rj --corner tt` on this tree with the same
bench (its run folder build/signoff/tadlo.sim.rj/spec/rj/tt, kept as build/run/rj_signoff_tt_fw6
before a later trial emptied it; positions at the cover, 141 / 213): **0.960 ps**,
"row random_jitter, met on the schematic" at tt; rising / falling 0.947 / 0.960, worst kind
O1, rcv 0.200, div2 0.178, odd line 0.834, xor 0.381, obuf 0.076, thermal 0.958, flicker
0.047; 492 s of CPU. The cover reads 0.10 ps above the tt lock codes (0.860 ps), as the
argument for it expects. At ss that bench with the lines at the cover gave no figure (failure
note "rj: at ss with the lines at the cover, the kick run had not settled").

At ss the largest terms of the rising edges (each node's devices, rms): the mixer's S2
node 0.68 ps (28% of the variance; S2 carries 2.8 fF x cfac and is slow on purpose:
the phase mixer's page), the XOR's output X 0.54 ps (18%), the even tap's NAND2 output A1 0.43 ps,
div2's SB 0.43 ps; the coarse stages about 0.2 ps a node. Flicker is under 0.05 ps at every
corner: the edges are short, so the integral of h sqrt(K) over one is small, and the bands
are wide (ln(1.2e9 / f_lo) from 7 to 12). The figure is therefore set by white noise on
slow or lightly loaded nodes; the band's ends hardly matter.

![random jitter estimate by block and source](../plots/jitter_by_source.png)

Drawn by `make docs-plots PLOT=rj RUN="build/ci44/rj/tt build/ci44/rj/ss build/ci44/rj/ff"
COMMIT=44e6e9a` (scripts/plot_rj.py) from bench rj's three run folders of the clean-clone CI
run of commit 44e6e9a (build/signoff/tadlo/spec/rj/C of that clone, copied into build/ci44/rj/
to draw them; estimates, schematic, the lines at the cover 141 / 213): 0.960 / 1.601 / 0.675
ps at tt / ss / ff, the README's results table. The figures drawn before it were of the bench
of commit e259878 under `signoff sim`, and before that of runs by hand at the recorded lock
positions.

## Open problems
- The nodes other than the coarse stages have two kicks a parity, fitted to the stage's
  shape, and their figures move with the fit: two early runs at tt, whose stage kicks had
  clustered at a few values of u, read 0.81 and 0.96 ps with two fits, and on the second a
  fit that also shifted the shape in u gave 2.59 ps (its two-point fits put a kick on the
  shape's tail and blew up), so that fit was dropped ("Attempts at the row random_jitter").
  More kicked waves would settle it at about 1.3 times the cost for 18.
- The bench's three ngspice runs take 449 to 479 s of analysis a corner (7.5 to 8 core-minutes;
  about 790 s at a load average of 11), most of it the kick run's 30 input cycles of about
  1,400 BSIM-CMG instances (27 before the layout).
- Under signoff the lines sit at the cover (141 / 213) at every corner, and at ss that is
  ten and fourteen coarse stages in the paths where the recorded lock has two and five: 1.611 ps
  against 1.289 ps at the recorded positions. A bound per corner (the bench finding its own
  corner's lock positions, as bench line does for its skew part) would read lower at ss, but
  depends on which period the even search locks at; not built. At the lock positions the ss
  figure still misses (design attempts in "Attempts at the row random_jitter").
- The cover bounds the coarse stages in the path, not CKOUT's duty: at ss, 141 / 213 leave
  a low time of about 50 ps of 208, so the XOR's output is still moving when the next edge
  comes (0.73 ps there against 0.54 ps at the ss lock positions, where the odd line's edge
  comes 112 ps after the even one's). A cover that keeps the odd line half a period after the
  even one at the bench's own corner is not built.
- In a kicked wave a kick on a node of both chains (the XOR's output and the buffer) may lie
  inside the other chain's edge there and be read into that chain's samples (at ss with the
  cover, chain O's kicks on X up to 2 W after its crossing reach chain E's next edge 50 ps
  later); the layout keeps this out of the unkicked references only.
- Not included: the code drivers', the replica's and the phase detector's noise (the last two
  reach the output through the even loop below its bandwidth), the supply's noise, and the
  body effect of stacked devices in the noise table.
