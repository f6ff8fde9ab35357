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
(20 fF x cfac each), 20% input duty, at both ends of the input's range, 3.2 GHz (f32) and
4.8 GHz (f48), each rate its own runs side by side (two ngspice runs at once, under signoff
too); rcv, div2 (its reset released after two input cycles), both lines (coarse and pmix)
with their codes held, each code pin driven by a kit inverter from a DC source as the logic
drives it; xor and obuf into the user's 20 fF.
Each block carries its next stage: DE also drives the replica (xor and obuf copies into
20 fF x cfac, whose output FB the lock positions read), E a kit inverter in place of div4's
clock input, CKOUT a kit inverter in place of the duty detector's input. The phase detector,
the duty detector, div4 and the logic are not in the deck: the loops are open, with the
lines at fixed codes. The runs start from all nodes
at 0 with the supply, the input pins and the code sources ramped in 100 ps and the reset
low (no operating point: failure note "rj: the operating point at ff did not converge");
trapezoidal rule, a maximum step of 1/480 ns (2.083 ps: 100 steps an input cycle at 4.8 GHz,
150 at 3.2 GHz, a whole number a period, so that every wave meets the time grid at the same
phase; section Cost), KLU, rshunt = 1 Tohm.

## The lock positions
At each rate the lines sit at that corner's lock positions at that rate, which the bench
finds from its own runs of the path and the project's lock solver (tadlo.loopcal solve, the
one the calibration and the model use): the even loop locks at the smallest P at or above
the search's start ESTART = 64 (tadlo.loopcal's, the controller's) whose whole delay D(P),
from the input's rising crossing to FB's rise, reaches N T for the smallest whole N with N T
>= D(64); the odd loop at the
smallest P with D_O(P) + t_rep + dm >= D(P_E) + T/2 (D_O the odd line's whole delay to DO's
rise, dm the odd arc's excess through the XOR and buffer). No position is typed in.

1. **find/** (beside noise/): the reference deck at 4.8 GHz, 10 input cycles, with the even
   line at ESTART and the odd line four coarse stages (64 positions) above it (tadlo.rj
   find-positions), so that at any corner its edge comes 0.4 to 0.7 of a period after the
   even line's and CKOUT's edges are the lock's arcs. tadlo.rj delays reads, on the last two
   whole waves, each line's whole delay to its output's rise (each wave followed node by node
   through its chain, so no period is guessed), its coarse stage delay (the mean step between
   successive stages' M nodes: 16 positions a stage), t_rep (DE's rise to FB's) and dm
   (DO's rise to CKOUT's fall less DE's rise to CKOUT's rise). tadlo.rj lock gives the solver
   each line as its measured delay plus one stage delay every 16 positions (the line is
   linear to about a code: in the staircases of bench model at tt, ss and ff, tests/cases/,
   the FB delay at the coarse taps from 0 to 272 lies within 1.3 ps of the straight line
   through its ends, and the mixer's bow inside a segment adds up to 1.9 ps, at mid-segment), and the solver the first positions
   at both rates.
2. **ref/** of each rate, at those positions: its own delays there, and the solver on them
   (the finder's stage delays) must return positions within POS_TOL = 1 code of the ones
   simulated (a code is the rounding of the solver's "smallest P that reaches"); otherwise
   the reference runs again at the new ones (ref_2/, at most three runs a rate, then the bench
   fails). At 4.8 GHz the first positions lay within a code of the reference's own at tt, ss
   and ff; at 3.2 GHz two codes above (the front's delays at 3.2 GHz are 2 to 3 ps longer
   than the 4.8 GHz finder's), where the 3.2 GHz reference ran again (ref_2/, 75 to 81 s of
   analysis; at 1 ps, commit a8ee8eb, the first positions lay a code above at tt and two at
   ss and ff). The positions
   simulated are printed (positions_even_f32, positions_odd_f32, positions_even_f48,
   positions_odd_f48), and beside them the solver's on the reference (lock_even_f32 ..), N
   (lock_periods_f32 ..), the even search's margin (how far D(ESTART) lies from the nearest whole
   period, the error in the delays that would change N: search_margin_f32_ps .., 31 ps at
   least) and the delays it used.

**How far from the closed loop's, and why that is enough.** The positions are the lock of
this deck's own delays, to a code; the closed loop's differ from them by:
- the time step and method: the closed run integrates at 50 steps an input cycle and the
  calibration's staircase at 100 (Gear), this deck at 100 or 150 (the trapezoidal rule). At
  tt the finder at 1 ps (commit a8ee8eb) read the even line at 48 1.9 ps shorter and the odd
  line at 112 5.3 ps shorter than bench model's staircase (tests/cases/model_tt.txt of that time, the 24-tap line's), and a
  line's delay moves by 3 to 5 ps at the lock between 50 and 100 steps (the page on the phase-domain model, The lock
  staircase): 1 to 3 codes;
- the detectors' own offsets, not in this deck: the phase detector's nominal offset (0.6 to
  0.8 ps, the model's pd_offset_ps at tt, ss, ff) is under half a code, the duty detector's
  (-0.12 to +0.37 % of duty, its dd_offset_pct) 0.3 to 0.8 ps at 4.8 GHz and 0.4 to 1.2 ps at
  3.2 GHz, under a code;
- the loop's dither, a code either way.
Against the lock positions that the same solver gives on bench model's staircases (Gear at
100 steps; tadlo.model on tests/cases/model_C.txt as they were, the 24-tap line's tables: tt 199 / 289 and 78 / 139, ss 105 / 174 and
105 / 151, ff 71 / 180 and 143 / 216 at 3.2 / 4.8 GHz) the bench's lie -2 to +2 codes on the
even line and +1 to +4 on the odd (tt 200 / 293 and 80 / 142, ss 103 / 175 and 105 / 153, ff
70 / 181 and 144 / 219; at 1 ps, commit a8ee8eb, -2 to +3 and +1 to +6). Five or six codes move the mixer's weights by a third and can put
one coarse stage in or out of a path; the bench at 1 ps at tt and 3.2 GHz at 199 / 290 read
1.104 ps against 1.101 ps at its own 202 / 295 (Results): 0.3 %. Two codes across a mixer's
end moved it more: at tt and 4.8 GHz, at the step of 1/480 ns, the odd line at 142 (the mixer
7/8 from tap 9, 1/8 from tap 8) read 0.955 ps, at 144 (all from tap 9) 0.980 ps, 2.6 %: the
main branch's nodes (tap 9's selection A9, BO1, DO0, TB and its last stage) reach CKOUT with
7/8 of their gain at 142 (A9 0.224 against 0.252 ps, BO1 0.185 against 0.235; the signoff
run, and the kick run at 81 / 144 by hand, section Cost).

## Edge sensitivity from charge kicks
Each rate's runs (the run folder's f32/ and f48/; noise/ is one table for both):

1. **ref/**, the path without kicks for 6 input cycles and as many as its path needs to
   reach CKOUT with 100 ps to spare (9 at tt). For each wave (an input rising edge)
   each node of two chains is followed to its crossing of vdd/2: chain E (CKOUT's rising
   edges: pins, rcv X, Y, Z, CK, div2 PHB, PH, SB, E, the even line's stages M0, T0, ... to the
   main tap, the tap's NAND2, NAND3 and NOR2 and TA or TB, the mixer's MIX, M1, M1B, S2, M2,
   DE, then xor AC and X, obuf X1, X2 and CKOUT) and chain O (the same through S, O, the odd
   line, DO and xor BC). The main tap is the one with the larger mixer weight. Each node's
   crossing relative to the wave's input edge and its 20-80% time W (on its own swing) are
   read from the last two whole waves, one of each parity (DE's or DO's rising and falling
   edges).
2. **kick/**, the same deck, its waves laid out by count from the reference's crossings
   (tadlo.rj wave_layout): 2 unkicked waves, 12 kicked, 12 swept and 2 unkicked, where no
   read unkicked wave may have, at any node of its chain, an edge of a kicked wave or of one
   of the first 6 (not settled) immediately before or after its own: its chain's previous
   and next waves, and at a node of both chains (the XOR's output and the buffer) the other
   chain's nearest edges (failure note "rj: at ss with the lines at the cover, the kick run
   had not settled"). Waves between are run and not read. At tt at both rates the layout is
   waves 7 and 8 unkicked, 10 to 21 kicked, 22 to 33 swept, 35 and 36 unkicked, and the run
   lasts as many cycles more as the plan counts for the last of them to reach CKOUT and for
   its bias points to lie inside the run (2 at tt: 39 input cycles).
   In each kicked wave every third
   node of each chain (positions i = e mod 3 in the e-th kicked wave; the front, from rcv to PH, is shared by both
   chains and kicked once) takes a Gaussian current pulse (sigma 1 ps, from a B-source, which
   sets no breakpoint) of about 10 mV on its capacitance (0.02 fC; 0.05 fC on S2, X and
   obuf's inner nodes; 0.25 fC on MIX and CKOUT) at tau = u W after its own crossing, u in
   -1.5 .. 2.0: each node's kicks (a swept node's apart, on its grid, below) step through that
   span by the golden ratio from a phase of its own (a coarse stage j starts at j (sqrt(2) - 1), its T node half the span and the odd
   line a quarter of it further, so that a class's stages sample different u; failure note
   "rj: every stage of a class kicked at the same phase"). 12 kicked waves give each chain
   node four kicks, two of each parity; the coarse stages' classes pool them.
   **Swept waves.** The nodes that are not coarse stages and carry the most variance, div2's
   slave output (SB for chain E, S for chain O), the main tap's NAND2 output A, the mixer's S2
   and the XOR's output X (tadlo.rj sweep_nodes), are swept in 12 waves of their own in which
   nothing else is kicked, each in every one. A swept node's kicks of one parity, its two in
   the kicked waves and its six in the swept ones, lie on one grid (tadlo.rj sweep_grid): six
   points over the kicked waves' span -1.5 .. 2 (the kicked waves take the second and fifth)
   and two over -5 .. -1.5, each in the middle of its share, the lower end raised where it
   would come within 20 ps of the end (2 W after it) of the node's previous edge of either
   chain: S2's at 3.2 GHz from about -3, at 4.8 GHz from -2.5 (tt) and -1.3 (ss); X's, whose
   previous edge is the other chain's half a period earlier, from -1.2 (4.8 GHz, ss) to -5. Chain O takes its
   swept waves' points from the grid's other end, so that SB and S, which switch at the same
   input edge and of which a kick on one moves the other's edge by about a tenth of its own
   effect (the slave's shared writers and keeper), are never kicked at the same u in the same
   wave. The span reaches further back than the kicked waves' because SB's and S's
   sensitivity is still at 0.4 of its peak at u = -2.4 (Results).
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
   least-squares amplitude times its own gain to CKOUT. A swept node's h is its own profile:
   its samples of that parity joined by the project's interpolation (PCHIP, which never
   overshoots), held at the first and last sample out to its span's ends
   (sweep_end_worst: the largest ratio of an end sample to its profile's peak, 0 where the
   profile has died away inside the span). Any other node's h is phi times the least-squares
   fit to its own four kicks, each parity apart: that the stage's shape, in units of each
   node's own 20-80% time, holds for them is the estimate's weakest assumption where it is
   left (rms_shape_fit_ps: the estimate with the swept nodes fitted that way too, on their
   two kicked waves' samples a parity alone, as before the sweep).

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
- Upper end, flicker: half the rate of one kind of CKOUT edge (each kind repeats every two
  input cycles): 1.2 GHz at 4.8 GHz, 0.8 GHz at 3.2 GHz; the edges sample the noise at that
  rate. Above a few tens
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
`rms_estimate_ps`: the worse of the two rates (`rj_rate_ghz` says which), each rate's the
worse of CKOUT's rising edges (chain E) and falling edges (chain O), each the worse of its
two kinds (from DE's or DO's rising and falling edges). Each rate's own figures carry its
prefix (f32_, f48_): f32_rms_estimate_ps, and the breakdown of its worst kind:
f32_rj_rcv_ps, f32_rj_div2_ps, f32_rj_line_e_ps, f32_rj_line_o_ps, f32_rj_xor_ps,
f32_rj_obuf_ps (the rms of each block's devices), f32_rj_thermal_ps and f32_rj_flicker_ps;
also f32_rj_rise_ps, f32_rj_fall_ps, f32_rj_kind_E0_ps .. f32_rj_kind_O1_ps,
f32_rms_shape_fit_ps, f32_sweep_end_worst, f32_closure_worst_ps, f32_kick_samples,
f32_devices; then the positions and their solver's figures (the section The lock positions),
analysis_seconds (every ngspice run's own) and bench_cpu_min (the bench's CPU at its exit).
Each rate's f32/rj.json and f48/rj.json hold, for each kind, each block's and each chain
node's variance (a node's: the devices whose noise enters it; they add up to the kind's
total), the same with the shape fit (kinds_shape), the samples and the swept nodes'
profiles; rj.json in the run folder is the worse rate's. `python3 -m tadlo.rj breakdown
--json F` prints a json's worst kind by node. `scripts/plot_rj.py RUN ... OUT.png` draws the
breakdown of the worst kind by block and source from runs' rj.json.

## Results (schematic)
**Through signoff, both rates at the corner's own lock positions, at the step of 1/480 ns**:
`signoff sim signoff/tadlo.toml rj --corner C --out build/signoff/rj2.C`, run folders
build/signoff/rj2.C/spec/rj/C (each rate's f32/ and f48/ with its ref/, kick/ and rj.json),
21 December 2026, the bench of commit 0e40ad1, on the line of 24 taps (positions 0 .. 368) and
the search's start ESTART = 48 of that commit. ps rms, estimates. Positions: simulated (the
solver's on the reference in brackets). Per block, thermal / flicker of the rate's worst kind; shape fit:
rms_shape_fit_ps; ends: sweep_end_worst; closure: the worst kicked or swept wave's.

| corner | rate | positions | rms_estimate_ps | rising / falling | worst kind | rcv | div2 | even line | odd line | xor | obuf | shape fit | ends | closure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | f32 | 200 / 293 (200 / 293) | **1.089** | 0.960 / 1.089 | O0 | 0.186 / 0.004 | 0.206 / 0.005 | - | 0.966 / 0.051 | 0.406 / 0.014 | 0.087 / 0.004 | 1.106 | 0.09 | 0.129 |
| tt | f48 | 80 / 142 (80 / 142) | **0.955** | 0.874 / 0.955 | O0 | 0.199 / 0.004 | 0.204 / 0.005 | - | 0.812 / 0.042 | 0.403 / 0.014 | 0.084 / 0.004 | 0.980 | 0.09 | 0.078 |
| ss | f32 | 103 / 175 (103 / 175) | **1.609** | 1.423 / 1.609 | O0 | 0.274 / 0.006 | 0.333 / 0.007 | - | 1.385 / 0.065 | 0.681 / 0.021 | 0.121 / 0.005 | 1.622 | 0.11 | 0.133 |
| ss | f48 | 105 / 153 (104 / 153) | **1.529** | 1.414 / 1.529 | O0 | 0.291 / 0.006 | 0.339 / 0.008 | - | 1.290 / 0.062 | 0.671 / 0.021 | 0.136 / 0.006 | 1.591 | 0.86 | 0.321 |
| ff | f32 | 70 / 181 (70 / 182) | **0.660** | 0.566 / 0.660 | O0 | 0.127 / 0.002 | 0.133 / 0.003 | - | 0.577 / 0.028 | 0.254 / 0.008 | 0.057 / 0.002 | 0.678 | 0.08 | 0.065 |
| ff | f48 | 144 / 219 (144 / 218) | **0.704** | 0.641 / 0.704 | O0 | 0.130 / 0.002 | 0.151 / 0.004 | - | 0.611 / 0.031 | 0.279 / 0.009 | 0.057 / 0.002 | 0.712 | 0.09 | 0.061 |

By node (each rate's worst kind, split as in the table By node below, which is of the runs at
1 ps): the odd line's coarse stages 0.798 ps (54 %, 19 stages) at tt and
3.2 GHz, 0.573 (36 %, 10) at 4.8 GHz; at ss and 3.2 GHz 0.990 (38 %, 12), S2 0.690 (18 %), X
0.681 (18 %), A 0.381 (6 %), S 0.260 (3 %), other 0.674 (18 %); at ff and 4.8 GHz 0.505
(51 %, 15), S2 0.261, X 0.278.

The row (rms_estimate_ps, the worse rate): **1.089 ps at tt (3.2 GHz), missed; 1.609 ps at ss
(3.2 GHz), missed; 0.704 ps at ff (4.8 GHz), met**. Cost: section Cost.

**The bench at 1 ps** (commit a8ee8eb; `signoff sim signoff/tadlo.toml rj --corner C --out
build/signoff/tadlo.sim.rj.C`, run folders build/signoff/tadlo.sim.rj.C/spec/rj/C, 21
December 2026), the same method with the maximum step at 1 ps; the breakdown by node and the
profiles below are of these runs:

| corner | rate | positions | rms_estimate_ps | rising / falling | worst kind | rcv | div2 | even line | odd line | xor | obuf | shape fit | ends | closure |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | f32 | 202 / 295 (201 / 294) | **1.101** | 0.974 / 1.101 | O0 | 0.190 / 0.004 | 0.204 / 0.005 | - | 0.980 / 0.051 | 0.406 / 0.014 | 0.082 / 0.004 | 1.120 | 0.09 | 0.126 |
| tt | f48 | 81 / 144 (80 / 143) | **0.976** | 0.859 / 0.976 | O0 | 0.204 / 0.004 | 0.209 / 0.005 | - | 0.833 / 0.043 | 0.405 / 0.014 | 0.083 / 0.004 | 0.994 | 0.07 | 0.056 |
| ss | f32 | 103 / 175 (103 / 175) | **1.616** | 1.423 / 1.616 | O0 | 0.274 / 0.006 | 0.333 / 0.007 | - | 1.386 / 0.065 | 0.694 / 0.022 | 0.126 / 0.005 | 1.635 | 0.11 | 0.104 |
| ss | f48 | 105 / 153 (104 / 153) | **1.537** | 1.404 / 1.537 | O0 | 0.292 / 0.006 | 0.344 / 0.008 | - | 1.291 / 0.063 | 0.684 / 0.022 | 0.133 / 0.006 | 1.608 | 0.87 | 0.287 |
| ff | f32 | 70 / 182 (70 / 182) | **0.669** | 0.563 / 0.669 | O0 | 0.128 / 0.003 | 0.146 / 0.003 | - | 0.577 / 0.028 | 0.270 / 0.009 | 0.056 / 0.002 | 0.687 | 0.08 | 0.096 |
| ff | f48 | 145 / 220 (145 / 220) | **0.705** | 0.645 / 0.705 | O0 | 0.137 / 0.003 | 0.142 / 0.003 | - | 0.617 / 0.032 | 0.269 / 0.009 | 0.059 / 0.003 | 0.719 | 0.04 | 0.087 |

The row at 1 ps: 1.101 ps at tt (3.2 GHz), missed; 1.616 ps at ss (3.2 GHz), missed; 0.705 ps
at ff (4.8 GHz), met. Flicker stays under 0.07 ps
everywhere: the figure is white noise. The worst kind is O0 at every corner and rate:
CKOUT's falling edges, made by the odd line, which at lock is half a period longer than the
even one and so holds more coarse stages.

**By node** (each rate's worst kind, rj.json's split: the devices whose noise enters each
node; rms and share of the kind's variance; the coarse stages are all the M and T nodes of
the path together, "other" every other node, the mixer's MIX, M1, M1B and M2, the tap's
selection, the front and the buffer among them):

| corner, rate | kind | coarse stages | S2 | X | A | SB or S | other |
|---|---|---|---|---|---|---|---|
| tt, 3.2 GHz (the row's) | O0 | 0.809 (54 %, 19 stages) | 0.420 (15 %) | 0.407 (14 %) | 0.188 (3 %) | 0.157 (2 %) | 0.394 (13 %) |
| tt, 4.8 GHz | O0 | 0.580 (35 %, 10 stages) | 0.417 (18 %) | 0.406 (17 %) | 0.247 (6 %) | 0.162 (3 %) | 0.437 (20 %) |
| ss, 3.2 GHz (the row's) | O0 | 0.988 (37 %, 12 stages) | 0.700 (19 %) | 0.694 (18 %) | 0.389 (6 %) | 0.257 (3 %) | 0.666 (17 %) |
| ss, 4.8 GHz | O0 | 0.926 (36 %, 11 stages) | 0.655 (18 %) | 0.685 (20 %) | 0.262 (3 %) | 0.268 (3 %) | 0.684 (20 %) |
| ff, 3.2 GHz | O0 | 0.458 (47 %, 12 stages) | 0.277 (17 %) | 0.271 (16 %) | 0.121 (3 %) | 0.111 (3 %) | 0.245 (13 %) |
| ff, 4.8 GHz (the row's) | O0 | 0.499 (50 %, 15 stages) | 0.277 (15 %) | 0.269 (15 %) | 0.125 (3 %) | 0.110 (2 %) | 0.267 (14 %) |

The four swept nodes hold 34 to 46 % of the variance (46 % at ss, 3.2 GHz; 34 % at tt, 3.2
GHz), the coarse stages 35 to 54 %, each coarse stage node about 0.20 ps at ss, 0.13 ps at
tt and 0.09 ps at ff. Against the fit of
the stage's shape to their two kicked waves' samples a parity (the method before the sweep,
rms_shape_fit_ps, the whole kind 1 to 5 % higher), their own profiles read S2 within 4 %
(0.420 against 0.438 ps at tt, 3.2 GHz), X 9 to 19 % lower (0.407 against 0.450 at tt,
0.694 against 0.772 at ss, 3.2 GHz), and A and S 6 to 22 % higher (A11 0.389 against 0.350,
S 0.257 against 0.221 at ss, 3.2 GHz). The profiles (tt, 3.2 GHz; u over the node's own 20-80% time, the grid's points at -4.1,
-2.4, -1.2, -0.6, 0.0, 0.5, 1.1, 1.7): S2's sensitivity is flat from u = -0.6 to 0 and gone
by +0.5 (its own 20-80% time, 42 ps at tt, is long and the edge is decided early in it),
where the stage's shape still holds 0.6 of its peak; X's and A's peak between -0.6 and 0, A
still at a quarter of its peak at +1.1, and both near zero at -2.4 but for chain E's X of
one parity (a fifth of its peak); SB's and S's reach back furthest, 0.39 of their peak at
-2.4 and 0.09 at -4.1 (before the write the slave's keeper holds them weakly). Every swept
profile has died away inside the span at tt and at 3.2 GHz (sweep_end_worst 0.09 to 0.11).
A kick on S moves SB's edge by
about a tenth of its own effect there, and the other way (the swept waves of the bench's
first version, chain E read while only chain O's S was kicked): the two are swept at
different u in each wave. Below u = -1.5, where the kicked waves stop, the swept profiles
hold 5 to 6 % of A's h^2 integral, 1 to 5 % of S2's, 0 to 10 % of X's and 9 to 21 % of SB's
and S's (tt, ss); the stage's shape itself still holds half its peak there (phi 0.47 at tt),
as A does (three quarters at -1.2): the coarse stages' tails below -1.5, about 5 % of their
variance if they follow A, are not counted (an open problem, below).

At 4.8 GHz and ss the windows of S2 and X are longer than the time to their next edge (S2's
20-80% time there is 56 to 59 ps, X's up to 32 ps against X's edges 104 ps apart): their
sweep starts late (u = -1.3 and -1.2 to -2.3, sweep_end_worst 0.87) and a swept wave's late
kick lies in the next wave's edge (closure 0.29 ps; failure note "rj: at 4.8 GHz and ss the
swept kicks on S2 and X reach the neighbouring edge"). The 3.2 GHz figure, the larger and
the row's at ss, has the full windows.

**The positions, a few codes off.** By hand at tt, 3.2 GHz only, at 199 / 290, a code from
the model's lock there (199 / 289; `tclsh benches/rj.tcl -corner tt -rates f32 -positions
199,290 -dir build/run/rj_tt_f32_199_290 -jobs 2`, commit a8ee8eb; 18.8 core-minutes, 19
minutes of wall time): **1.104 ps** (O0; odd line 0.985, xor 0.405; shape fit 1.121; the
reference's own lock 201 / 294), against 1.101 ps at the bench's 202 / 295: three and five
codes move the estimate by 0.3 %. A first version of the sweep (each of X, SB and S swept by
one chain at a time, five samples a parity over -4 .. 2; `tclsh benches/rj.tcl -corner tt
-dir build/run/rj_sw12_tt -jobs 2` with the measurement code of commit 0c216cf and the bench
as committed in a8ee8eb but for those settings) read X at 0.329 ps at tt, 3.2 GHz, where the bench's eight samples read 0.407: five
samples were too few for X's narrow peak.

![random jitter estimate by block and source](../plots/jitter_by_source.png)

Drawn by `make docs-plots PLOT=rj RUN="build/signoff/rj2.tt/spec/rj/tt
build/signoff/rj2.ss/spec/rj/ss build/signoff/rj2.ff/spec/rj/ff" COMMIT=0e40ad1`
(scripts/plot_rj.py) from the three signoff runs at the step of 1/480 ns (the first table of
Results; estimates, schematic; each run folder's rj.json, the worse rate's): 1.089 / 1.609 /
0.704 ps at tt / ss / ff. The figure drawn before it was of the same bench at 1 ps (commit
a8ee8eb, 1.101 / 1.616 / 0.705 ps), and before that of the 4.8 GHz-only bench at the cover
in the clean-clone CI run of commit 44e6e9a (0.960 / 1.601 / 0.675 ps).

### Earlier benches: 4.8 GHz only, the lines at recorded positions or a cover
**Through signoff**, the bench of commit e259878, 4.8 GHz only (the kick run laid out by count, 30 input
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

## Cost
**Where the CPU goes.** Under `signoff sim signoff/tadlo.toml rj --corner C` (commit a8ee8eb:
`--out build/signoff/tadlo.sim.rj.C`, at a load average of 7 to 10 on 8 cores from other
runs; commit 0e40ad1, the step of 1/480 ns: `--out build/signoff/rj2.C`, at 5 to 8), each
run's own analysis time (its log's `Total analysis time`; the noise table takes under a tenth
of a second), the bench's bench_cpu_min (every ngspice run and the Python steps, about 40 s)
and the wall time, two ngspice runs at a time. The bench now takes **13.7 to 15.9
core-minutes a corner**, against 32.3 to 36.7 at 1 ps:

| corner, commit | step | finder | references, 3.2 GHz | reference, 4.8 GHz | kick run, 3.2 / 4.8 GHz | analysis | bench_cpu_min | wall |
|---|---|---|---|---|---|---|---|---|
| tt, a8ee8eb | 1 ps | 205 s | 205 s | 144 s | 987 / 693 s | 2,235 s | 32.3 | 24 min 4 s |
| ss, a8ee8eb | 1 ps | 138 s | 186 + 185 s | 139 s | 780 / 510 s | 1,939 s | 33.0 | 22 min 26 s |
| ff, a8ee8eb | 1 ps | 166 s | 177 + 165 s | 138 s | 940 / 671 s | 2,256 s | 36.7 | 25 min 3 s |
| tt, 0e40ad1 | 1/480 ns | 53 s | 71 + 67 s | 47 s | 402 / 279 s | 918 s | 15.9 | 10 min 27 s |
| ss, 0e40ad1 | 1/480 ns | 58 s | 75 + 81 s | 61 s | 345 / 261 s | 882 s | 15.3 | 9 min 52 s |
| ff, 0e40ad1 | 1/480 ns | 54 s | 64 + 66 s | 50 s | 328 / 227 s | 789 s | 13.7 | 9 min 3 s |

The runs at 1 ps took one time point a picosecond (8,198 in the 4.8 GHz kick run at tt, none
rejected, 3.4 Newton iterations each): the maximum step, not the circuit, set their count,
and nine tenths of the analysis was the devices' evaluation (matrix load 603 of 693 s). The
two kick runs were three quarters of the analysis, the references and the finder the rest.

**The maximum step.** The kick runs of the signoff runs at a8ee8eb at tt (both rates) and ss
(3.2 GHz), run again by hand with only their `.tran` step changed (the same deck, kicks and plan, so the same positions and kick
times; `ngspice -b deck.sp` on a copy of the run folder's kick/ in build/run/exp_s2/RATE and
build/run/exp_s3/RATE, build/run/exp_s3/ss_f32, then `python3 -m tadlo.rj estimate` with
that run's reference, noise table and the bench's bands, as benches/rj.tcl calls it; the
measurement code of commit 4d8ddf7, the same as a8ee8eb's), the rate's rms_estimate_ps and
the kick run's analysis:

| corner, rate | 1 ps (a8ee8eb, signoff) | 2 ps | 1/480 ns (2.083 ps) |
|---|---|---|---|
| tt, 3.2 GHz | 1.1010 ps, 987 s | 1.1134 ps, 402 s | **1.0983 ps**, 336 s |
| tt, 4.8 GHz | 0.9764 ps, 693 s | no figure: its unkicked waves of one parity 0.069 ps apart (the check's 0.05), 275 s | **0.9801 ps**, 232 s |
| ss, 3.2 GHz (the row's at ss) | 1.6158 ps, 780 s | - | **1.6194 ps**, 300 s |

At 2 ps, 104.2 steps a period at 4.8 GHz, every wave meets the time grid at another phase and
the crossings, read by linear interpolation between time points, carry an error that
changes from wave to wave: the unkicked waves before and after the kicks read the front's
nodes 0.069 ps apart and the bench fails (at 1 ps, 208.3 steps a period, they lay up to
0.022 ps apart at ff, 0.013 at tt, at xdiv2.ph and ck). At 1/480 ns the period is a whole
number of steps at both rates (100 at 4.8 GHz, 150 at 3.2), every wave meets the grid at the
same phase and the error is the same in every wave, which each shift (a wave less the
unkicked ones of its parity) cancels: the unkicked waves agree within 0.001 ps (tt, 4.8 GHz),
and the estimate moves by -0.0027 and +0.0037 ps at tt (3.2 and 4.8 GHz) and +0.0036 ps at ss
(3.2 GHz, the worse rate there), below 0.02 ps, in a third of the analysis. The kicks' width
bounds the step (section Open problems). The path's delays at this step are about
0.3 % longer (CKOUT 0.8 to 1.0 ps later at 4.8 GHz, tt), so the bench's own lock positions
move by up to two codes (tt: 200 / 293 and 80 / 142 against 202 / 295 and 81 / 144), which
moves the figures of the whole bench further (tt: 1.089 against 1.101 ps at 3.2 GHz, the
row's, -0.012 ps; 0.955 against 0.976 at 4.8 GHz, where at 142 the odd mixer takes 1/8 from
its side tap: section The lock positions). At ss, where the positions stayed, the whole bench
read 1.609 against 1.616 ps at 3.2 GHz (its own reference's plan; with a8ee8eb's plan the same
step read 1.6194: where the kicks fall moves the figure by 0.010 ps), at ff 0.704 against 0.705 ps (4.8 GHz, one code lower on both
lines).

**What was weighed and kept** (the same signoff runs' waves, read with tadlo.rj's crossings):
- FIRST_WAVE (6) and the references' length (6 input cycles and the path's, read on waves 5
  and 6): from the start, wave 4 lies 0.8 to 5.6 ps from the settled crossings at the XOR's
  output, the buffer and CKOUT, wave 5 up to 0.30 ps (ss, 4.8 GHz, at X and X1) and wave 6
  within 0.015 ps of the waves after the kicks, at every corner and rate. The first read
  unkicked wave of a kick run must be settled and so must its neighbours: wave 7, as laid
  out. A reference read one wave earlier would put wave 4's error into the plan and the lock
  delays; one wave fewer in a kick run is 2.6 % of it.
- N_PRE and N_POST (2 each): one unkicked wave of each parity before and after the kicks,
  the least that gives each parity its baseline and the settling check; the gaps (waves 9
  and 34) keep every read unkicked wave's neighbouring edges unkicked (section Edge
  sensitivity from charge kicks).
- The kick run carrying its own reference: its first nine waves repeat the reference's (the
  same deck before the first kick; the plan's crossings and those of the kick run's unkicked
  waves agree within 0.02 ps at 1 ps, 0.3 ps at 4.8 GHz and ss where the reference reads
  wave 5), but the plan, where each kick goes, is made from the reference before the kick run
  starts, and an ngspice run cannot take new sources once it has begun.
- The finder as a rate's reference: its lines sit at the search's start and four stages
  above (48 / 112), no rate's lock; each rate's reference sits at that rate's positions. The
  finder's 10 input cycles (FIND_LAT 4) are what its path needs at ss, before any path is
  known.
- The second 3.2 GHz reference: at this step the finder's first positions at 3.2 GHz lay two
  codes from the reference's own at tt, ss and ff, where the 3.2 GHz reference ran again
  (66 to 81 s of analysis). A tolerance of two codes would save it but eases the check; it is kept at one.
- The swept waves (12, a third of each kick run): eight points a parity are what X's narrow
  peak needs (five read it 19 % low at tt, 3.2 GHz: section Results).

## Open problems
- Cost: 13.7 to 15.9 core-minutes a corner under signoff at the step of 1/480 ns (section
  Cost), against the 4.8 GHz-only bench's 8; the two kick runs are 69 to 74 % of its
  analysis. The step cannot grow further on the grid that both periods share (the next,
  1/384 ns, 2.6 ps) without wider kicks: the trapezoidal sum of a Gaussian pulse
  of sigma 1 ps on a grid of h misses its charge by up to 2 exp(-2 pi^2 sigma^2 / h^2)
  with the pulse's phase on the grid, 2 % at 2.083 ps and 11 % at 2.6 ps. The 3.2 GHz
  reference runs twice where the 4.8 GHz finder's first positions lie two codes off.
- The kicked waves' span (u from -1.5) cuts the coarse stages' left tail: the stage's shape
  still holds half its peak there and the NAND2 output A, swept, holds 5 to 6 % of its h^2
  integral below it (about 5 % of a stage node's variance if the stages follow A). Widening the kicked waves' span
  costs no simulation but spreads their samples, and at 4.8 GHz and ss it would bring the
  two chains' kicks at the XOR's output into each other's edges.
- At 4.8 GHz and ss S2's and X's sensitivity windows are longer than the time to their next
  edge, so the sweep cannot read their full profiles there (failure note "rj: at 4.8 GHz and
  ss the swept kicks on S2 and X reach the neighbouring edge"); the 3.2 GHz figure, which
  sets the row at ss, is not affected. Reading two neighbouring edges together (each swept
  kick's effect on the next edge as well as on its own) would need a joint fit of both.
- The nodes neither coarse stages nor swept (MIX, M1, M1B, M2, the tap's NAND3 and NOR2,
  the front, the buffer: "other", 13 to 21 % of the variance) still take the stage's shape on
  two kicks a parity; the sweep found that shape within 4 % for S2 and 6 to 22 % off for X, A
  and S.
- In a kicked wave a kick on a node of both chains (the XOR's output and the buffer) may lie
  inside the other chain's edge there and be read into that chain's samples (at ss with the
  cover, chain O's kicks on X up to 2 W after its crossing reach chain E's next edge 50 ps
  later); the layout keeps this out of the unkicked references, and the swept waves keep
  their own kicks clear of the previous edge, not the kicked waves.
- The positions are this deck's lock, not the closed loop's: -2 to +3 codes off on the even
  line and +1 to +6 on the odd against the model's (section The lock positions; 0.3 % of the
  estimate at tt, 3.2 GHz). The duty detector's and the
  phase detector's offsets are not in the solve.
- Not included: the code drivers', the replica's and the phase detector's noise (the last two
  reach the output through the even loop below its bandwidth), the supply's noise, and the
  body effect of stacked devices in the noise table.
