# pmix: the phase mixer (fine section of a line)

Ports: `TA TB F0 F1 ... F15 OUT VDD VSS`. 173 transistors (`nmos_lvt` / `pmos_lvt`,
l = 20 nm), two capacitors of the design (scaled by cfac) and a `{cwire}` on every net it
drives.

F0..F15 is a thermometer code. With n bits set (F0..F{n-1}), n of the 16 units follow TB and
16-n follow TA, so OUT's edge lies n/16 of the way from TA's edge to TB's, for n = 0..16 ("Line
codes" in "Architecture and the contracts between blocks"). This is the 16-step phase-mixer
fine section of Section 3.2 of "A Design of a Dual Delay Line DLL with Wide Input Duty Cycle
Range": the mixer divides the delay between two taps one coarse stage apart, so its step
follows the coarse stage over PVT. OUT is non-inverting with respect to TA and TB, and both
of its edges are used: the line's output drives CKOUT's rising edges (even line) or falling
edges (odd line) on both of its own edges.

Every unit treats TA and TB alike. TB may therefore be later than TA (even segment) or
earlier (odd segment): with the taps swapped, code n gives code 16-n's delay, measured from
the early tap. The bench checks this (table below).

## Topology and why
**Unit i, 16 of them (10 transistors each).** Bit inverter MPFi/MNFi (nfin=3) makes FBi. Two
tri-state inverters drive the shared node MIX: one from TA (MPIAi MPEAi MNEAi MNIAi), on when
Fi = 0, and one from TB (MPIBi MPEBi MNEBi MNIBi), on when Fi = 1.
- The input devices (gate TA or TB) sit at the rails and the enable devices at MIX, so a
  disabled branch's switching inner node stays off MIX.
- Input devices nfin=1, the smallest device. Each of TA and TB loads the coarse section with
  16 nmos + 16 pmos gates of nfin=1, the load the coarse section is sized for. The gate
  capacitance of an enabled branch differs a little from a disabled one's. In the bench the
  tap spacing moves by up to 0.3 ps between codes 0 and 16 (sp_r, sp_f below).
- Enable pmos nfin=2, enable nmos nfin=1. With nfin=1 for both (before S2 was added), OUT's
  falling edge came 9.6 to 9.9 ps after its rising edge at tt, because the pmos stack was the
  weaker one.
- Fi drives one enable of each branch (MPEAi, MNEBi) and FBi the other (MNEAi, MPEBi). For
  the bit inverter's delay after Fi changes, one side of the unit has neither enable on: the
  nmos side when Fi clears (MNEBi off at once, MNEAi on one inverter later), the pmos side
  when it sets. A bit that changes while MIX moves therefore leaves that unit's current out
  for that time, and the edge comes late (section "A bit that changes while MIX moves"
  below; failure note line-code-mixer-bit-in-transition). The other side meanwhile has both
  enables on, which is harmless while that side's input devices are off.
- Bit inverter nfin=3 (nfin=1 before). It drives 3 enable fins (MNEAi 1, MPEBi 2) and
  {cwire}; with 1 fin its half-supply crossing came 7.7 ps after Fi's at ss, with 3 fins 5.1
  ps, and the late edge went from +0.87 to +0.61 ps in the run below. 2 fins gave 5.7 ps and
  +0.66 ps, 4 fins 4.9 ps and +0.59 ps: past 3 fins the inverter's own drains and the slower
  F edge (more gate on the pin) take back most of what the width gives.
- Each F bit loads the controller's INVx1 with 5 pmos fins (MPFi 3, MPEAi 2) and 4 nmos
  fins (MNFi 3, MNEBi 1), 9 fins (5 with the nfin=1 inverter).

**CMIX, 24 fF (scaled by cfac), on MIX.** This is the integrating capacitor. MIX's 10-90
transition is 57 to 61 ps at tt, 93 to 108 ps at ss and 38 to 39 ps at ff, against tap
spacings of 25, 32 and 20 ps. The unit currents of both taps therefore add up before MIX
reaches the next stage's threshold, and the steps stay even. With no CMIX, MIX switched in
10 ps and the worst INL was about 2.3 steps (failure note pmix-interpolation-bow). What is
left is a bow: the late units' conducting devices pull against the early ones while MIX
moves, so the steps shrink slowly toward the late tap (INL below).

**Output path with a second slow node (13 transistors).**
MIX -> MP1/MN1 (M1) -> MP1B/MN1BT/MN1B (M1B) -> S2 stage (S2) -> MP2/MN2 (M2) -> MP3/MN3 -> OUT.
- Why S2: MIX falls through nmos stacks on OUT's rising edge and rises through pmos stacks on
  its falling edge. The pmos/nmos strength ratio moves with corner, so MIX alone gave a
  rise/fall skew of -3.8 to -4.5 ps at ss while tt was balanced (failure note
  pmix-rise-fall-corner-skew). S2 is a second slow node that moves the other way round. Each
  OUT edge then passes one nmos-driven and one pmos-driven slow node, and the ratio cancels.
- S2 stage MPS2I / MPS2E / MNS2E / MNS2I, nfin 2 / 4 / 2 / 2, with the enables tied on: two
  unit branches in parallel, with the same stacks. CS2 is 2.8 fF (scaled by cfac). With S2's
  own drains and MP2/MN2's gates, S2's capacitance per branch is close to MIX's, so S2 moves
  like MIX at every corner and for every cfac. Its nmos-driven and pmos-driven 10-90
  transitions come within 3 ps of MIX's (table). S2 is two branches rather than one, so that its
  node is not dominated by wire and gate load.
- MP1/MN1 and MP2/MN2, nfin=4: equal inverters, so MIX and S2 are read at the same threshold.
  Their four fins load the two slow nodes only a little. (Under the project's mismatch model
  every device gets the same 15 mV, whatever its size; see "Threshold-offset sensitivity".)
- MP1B / MN1BT / MN1B, nfin=2: a NAND2-like stage with its nmos stack's tied-high device
  next to the output. It drives S2 with edges of the kind the coarse section's NAND2 taps
  give MIX. A plain inverter (in a variant with a one-branch S2) left -2.1 to -3.2 ps of skew
  at all corners; this stage, sized with S2, gave the smallest skew over the corners of the
  drivers simulated.
- MP3/MN3, nfin 5/6: the output inverter into the XOR's input. Its edges are 4 to 9 ps
  (10-90). The nmos has one fin more than the pmos to centre the remaining rise/fall
  difference. In variants at tt, 3/3 (with CS2 2.6 fF) gave -0.75 to -0.33 ps, and 3/4 (with
  CS2 2.9 fF) +0.10 to +0.52 ps.

Transistors: 16 x 10 + 2 + 3 + 4 + 2 + 2 = 173, within the cell's budget of 180.
Every net the cell drives (FBi, the 64 branch inner nodes, MIX, M1, M1B, M1BN, S2P, S2N, S2,
M2, OUT) carries `{cwire}` to VSS.

## Measured figures (schematic, pre-layout)
Deck `benches/cells/pmix_tb.sp`, run by `tclsh scripts/run_deck.tcl -kit -corner C -dir
build/run/pmix_tb_C benches/cells/pmix_tb.sp` for C = tt, ss, ff, with 0.5 ps maximum step
(20 December 2026, the cells at 1881009, bit inverters nfin=3, junction areas included;
run folders build/run/pmix_tb_tt and _ss; the runs took 19 minutes at tt and 14 at ss on one
thread; ff was not run in the time the run had, and the earlier deck was run at tt only).
At tt the run's log holds two operating-point warnings (gmin stepping failed, source stepping
then converged), so run_deck reports the run as failed although every measurement is in it;
see below and failure note pmix-tb-operating-point-gmin.
- TA and TB come from the real coarse section (cell coarse): its symmetric output NAND2s
  (PMOS 5 / NMOS 3 stacks) drive the mixer, as in a line. Its IN comes from a copy of div2's
  output stage (nfin 4/3) fed with 8 ps edges through 100 ohm x rfac. Steps 0..16 select taps
  0 (TA) and 1 (TB); steps 17..19 taps 1 (TB, early) and 2 (TA). The tap spacing is the coarse
  section's own stage.
- The clock is 2.4 GHz, the rate of E and O at a 4.8 GHz input.
- F0..F15 and C0..C27 come from the kit's INVx1_ASAP7_75t_L.
- OUT drives what DE drives in the IP: the real xor (B held at VDD) into obuf and 20 fF, and
  the real replica.
- Each code is held for two periods and measured in the second one. Delays run from TA's
  vdd/2 crossing to OUT's.

| Figure (bench name) | tt | ss | ff |
|---|---|---|---|
| TA to OUT, code 0, rising (dr0) | 108.76 | 163.48 | not run |
| TA to OUT, code 16, rising (dr16) | 136.24 | 199.09 | not run |
| TA to OUT, code 0, falling (df0) | 106.60 | 161.15 | not run |
| TA to OUT, code 16, falling (df16) | 133.99 | 196.60 | not run |
| step_r, mean step (step_r) | 1.717 | 2.226 | not run |
| step_f, mean step (step_f) | 1.712 | 2.216 | not run |
| dnl_r_max (steps) (dnl_r_max) | 0.22 | 0.16 | not run |
| dnl_f_max (steps) (dnl_f_max) | 0.22 | 0.17 | not run |
| inl_r_max (steps) (inl_r_max) | 0.94 | 0.65 | not run |
| inl_f_max (steps) (inl_f_max) | 0.94 | 0.74 | not run |
| mm_max, worst abs(rise - fall) (mm_max) | 2.26 | 2.48 | not run |
| rise - fall, code 0 (mm0) | 2.16 | 2.32 | not run |
| rise - fall, code 8 (mm8) | 2.22 | 2.21 | not run |
| rise - fall, code 16 (mm16) | 2.25 | 2.48 | not run |
| tap spacing, rise, code 0 (sp_r0) | 27.59 | 35.77 | not run |
| tap spacing, fall, code 0 (sp_f0) | 27.59 | 35.79 | not run |
| TA 10-90% rise (ta_tr) | 14.79 | 20.85 | not run |
| TA 90-10% fall (ta_tf) | 15.73 | 20.73 | not run |
| TA 20-80% rise (ta_tr2080) | 9.98 | 13.99 | not run |
| TA 80-20% fall (ta_tf8020) | 10.22 | 13.46 | not run |
| MIX fall 10-90, code 0 (mix_tf0) | 66.84 | 106.82 | not run |
| MIX rise 10-90, code 0 (mix_tr0) | 69.80 | 118.97 | not run |
| S2 rise 10-90 (s2_tr0) | 68.03 | 113.93 | not run |
| S2 fall 10-90 (s2_tf0) | 65.91 | 103.17 | not run |
| OUT rise 10-90 (out_tr) | 7.35 | 11.29 | not run |
| OUT fall 10-90 (out_tf) | 6.40 | 9.44 | not run |
| swapped taps, swp_r, n = 4 (swp_r4) | 0.02 | 0.04 | not run |
| swp_f, n = 4 (swp_f4) | -0.05 | 0.49 | not run |
| swp_r, n = 8 (swp_r8) | 0.01 | 0.02 | not run |
| swp_r, n = 12 (swp_r12) | 0.01 | 0.01 | not run |
| swp_f, n = 12 (swp_f12) | -0.02 | -0.03 | not run |
| p_pmix, the cell at code 8 (uW) (p_pmix) | 58.2 | 57.0 | not run |
| p_taps, the tap source (uW) (p_taps) | 70.3 | 58.7 | not run |

Rise - fall stands at +2.16 to +2.26 ps at tt and +2.18 to +2.48 ps at ss over every code (+2.1 to +2.4
and +2.2 to +2.6 ps with the nfin=1 bit inverter), against +0.7 to +1.0 ps with the
earlier taps in the same run conditions and the 0.29 ps that this page quoted before the
junction areas: a line's rise - fall becomes an alternating error of CKOUT's rising edges
(deterministic jitter), so this is an open point (below). The mixer stays monotonic; the
swapped-tap check agrees within 0.05 ps at tt and 0.49 ps at ss (swp_f4). p_taps is now the whole coarse section with its
input driver, not two NAND2 copies.

Bench line at ff with the nfin=3 cell (`signoff sim signoff/tadlo.toml line --corner ff`,
build/signoff/tadlo.sim.line, the tree at a42913c, schematic): line_span 525.63 ps at 0 C and
569.13 ps at 105 C (the row asks at least 345 ps); delay at position 0 132.92 / 145.84 ps,
at 368, the top of the line of 24 taps of that tree, 658.58 / 715.02 ps.

**The bit inverter, nfin=1 against nfin=3** (the same deck and corners; nfin=1 is the cell of
af83cf8, run folders build/before/pmix_tb_tt and _ss, the same figures as this page gave
before; nfin=3 the cell of 1881009, build/run/pmix_tb_tt and _ss). Nothing moves by more than
0.3 ps: the F bits are static while a code is measured, and only the FBi nodes' stiffness
against MIX's coupling through the enables' gates changes. The codes stay monotonic (the
smallest DNL is -0.22 step at tt and -0.17 at ss).

| Figure (bench name) | tt nfin=1 / nfin=3 (change) | ss nfin=1 / nfin=3 (change) |
|---|---|---|
| TA to OUT, code 0, rising (dr0) | 108.96 / 108.76 (-0.20) | 163.75 / 163.48 (-0.27) |
| TA to OUT, code 16, rising (dr16) | 136.23 / 136.24 (+0.01) | 199.06 / 199.09 (+0.03) |
| TA to OUT, code 0, falling (df0) | 106.60 / 106.60 (+0.00) | 161.13 / 161.15 (+0.02) |
| TA to OUT, code 16, falling (df16) | 134.13 / 133.99 (-0.15) | 196.80 / 196.60 (-0.19) |
| step_r, mean step (step_r) | 1.705 / 1.717 (+0.013) | 2.207 / 2.226 (+0.019) |
| step_f, mean step (step_f) | 1.721 / 1.712 (-0.009) | 2.229 / 2.216 (-0.013) |
| dnl_r_max (steps) (dnl_r_max) | 0.22 / 0.22 (-0.00) | 0.16 / 0.16 (-0.00) |
| dnl_f_max (steps) (dnl_f_max) | 0.22 / 0.22 (+0.00) | 0.17 / 0.17 (+0.00) |
| inl_r_max (steps) (inl_r_max) | 0.94 / 0.94 (-0.00) | 0.65 / 0.65 (-0.00) |
| inl_f_max (steps) (inl_f_max) | 0.92 / 0.94 (+0.01) | 0.73 / 0.74 (+0.01) |
| mm_max, worst abs(rise - fall) (mm_max) | 2.36 / 2.26 (-0.10) | 2.62 / 2.48 (-0.13) |
| rise - fall, code 0 (mm0) | 2.36 / 2.16 (-0.20) | 2.62 / 2.32 (-0.29) |
| rise - fall, code 8 (mm8) | 2.24 / 2.22 (-0.02) | 2.25 / 2.21 (-0.04) |
| rise - fall, code 16 (mm16) | 2.10 / 2.25 (+0.15) | 2.26 / 2.48 (+0.22) |
| tap spacing, rise, code 0 (sp_r0) | 27.59 / 27.59 (-0.00) | 35.77 / 35.77 (+0.00) |
| tap spacing, fall, code 0 (sp_f0) | 27.59 / 27.59 (-0.00) | 35.79 / 35.79 (-0.00) |
| TA 10-90% rise (ta_tr) | 14.80 / 14.79 (-0.01) | 20.85 / 20.85 (-0.01) |
| TA 90-10% fall (ta_tf) | 15.73 / 15.73 (+0.00) | 20.73 / 20.73 (+0.00) |
| TA 20-80% rise (ta_tr2080) | 9.99 / 9.98 (-0.01) | 14.00 / 13.99 (-0.00) |
| TA 80-20% fall (ta_tf8020) | 10.22 / 10.22 (-0.00) | 13.46 / 13.46 (-0.00) |
| MIX fall 10-90, code 0 (mix_tf0) | 67.01 / 66.84 (-0.17) | 107.08 / 106.82 (-0.25) |
| MIX rise 10-90, code 0 (mix_tr0) | 69.83 / 69.80 (-0.03) | 119.34 / 118.97 (-0.37) |
| S2 rise 10-90 (s2_tr0) | 68.03 / 68.03 (+0.00) | 113.93 / 113.93 (+0.00) |
| S2 fall 10-90 (s2_tf0) | 65.91 / 65.91 (-0.00) | 103.17 / 103.17 (-0.00) |
| OUT rise 10-90 (out_tr) | 7.36 / 7.35 (-0.00) | 11.29 / 11.29 (+0.00) |
| OUT fall 10-90 (out_tf) | 6.40 / 6.40 (+0.00) | 9.44 / 9.44 (+0.01) |
| swapped taps, swp_r, n = 4 (swp_r4) | 0.12 / 0.02 (-0.10) | 0.19 / 0.04 (-0.15) |
| swp_f, n = 4 (swp_f4) | -0.12 / -0.05 (+0.08) | 0.57 / 0.49 (-0.08) |
| swp_r, n = 8 (swp_r8) | 0.01 / 0.01 (+0.01) | 0.02 / 0.02 (+0.01) |
| swp_r, n = 12 (swp_r12) | -0.10 / 0.01 (+0.11) | -0.15 / 0.01 (+0.16) |
| swp_f, n = 12 (swp_f12) | 0.05 / -0.02 (-0.08) | 0.08 / -0.03 (-0.11) |
| p_pmix, the cell at code 8 (uW) (p_pmix) | 58.2 / 58.2 (+0.0) | 56.9 / 57.0 (+0.1) |
| p_taps, the tap source (uW) (p_taps) | 70.3 / 70.3 (+0.0) | 58.7 / 58.7 (+0.0) |

What the real neighbours moved (the same deck before the change: taps from a plain nfin=3
NAND2 behind an nfin=2 inverter, 200 ohm, and a copy of the XOR's input devices on OUT; run
folders build/before/run/pmix_tb_C against build/run/pmix_tb_C, both with the nfin=1 bit
inverter; those folders now hold the runs of the tables above):

| Figure (bench name) | tt before / after (change) | ss | ff |
|---|---|---|---|
| TA to OUT, code 0, rising (dr0) | 109.18 / 108.96 (-0.22) | not run / 163.75 | not run / not run |
| TA to OUT, code 16, rising (dr16) | 133.91 / 136.23 (+2.33) | not run / 199.06 | not run / not run |
| TA to OUT, code 0, falling (df0) | 108.25 / 106.60 (-1.65) | not run / 161.13 | not run / not run |
| TA to OUT, code 16, falling (df16) | 133.22 / 134.13 (+0.92) | not run / 196.80 | not run / not run |
| step_r, mean step (step_r) | 1.545 / 1.705 (+0.160) | not run / 2.207 | not run / not run |
| step_f, mean step (step_f) | 1.561 / 1.721 (+0.160) | not run / 2.229 | not run / not run |
| dnl_r_max (steps) (dnl_r_max) | 0.19 / 0.22 (+0.03) | not run / 0.16 | not run / not run |
| dnl_f_max (steps) (dnl_f_max) | 0.16 / 0.22 (+0.05) | not run / 0.17 | not run / not run |
| inl_r_max (steps) (inl_r_max) | 0.81 / 0.94 (+0.14) | not run / 0.65 | not run / not run |
| inl_f_max (steps) (inl_f_max) | 0.66 / 0.92 (+0.26) | not run / 0.73 | not run / not run |
| mm_max, worst abs(rise - fall) (mm_max) | 1.05 / 2.36 (+1.31) | not run / 2.62 | not run / not run |
| rise - fall, code 0 (mm0) | 0.94 / 2.36 (+1.42) | not run / 2.62 | not run / not run |
| rise - fall, code 8 (mm8) | 1.02 / 2.24 (+1.23) | not run / 2.25 | not run / not run |
| rise - fall, code 16 (mm16) | 0.69 / 2.10 (+1.41) | not run / 2.26 | not run / not run |
| tap spacing, rise, code 0 (sp_r0) | 25.08 / 27.59 (+2.51) | not run / 35.77 | not run / not run |
| tap spacing, fall, code 0 (sp_f0) | 25.18 / 27.59 (+2.42) | not run / 35.79 | not run / not run |
| TA 10-90% rise (ta_tr) | 13.93 / 14.80 (+0.87) | not run / 20.85 | not run / not run |
| TA 90-10% fall (ta_tf) | 19.48 / 15.73 (-3.75) | not run / 20.73 | not run / not run |
| TA 20-80% rise (ta_tr2080) | not run / 9.99 | not run / 14.00 | not run / not run |
| TA 80-20% fall (ta_tf8020) | not run / 10.22 | not run / 13.46 | not run / not run |
| MIX fall 10-90, code 0 (mix_tf0) | 67.10 / 67.01 (-0.09) | not run / 107.08 | not run / not run |
| MIX rise 10-90, code 0 (mix_tr0) | 70.49 / 69.83 (-0.66) | not run / 119.34 | not run / not run |
| S2 rise 10-90 (s2_tr0) | 68.03 / 68.03 (-0.00) | not run / 113.93 | not run / not run |
| S2 fall 10-90 (s2_tf0) | 65.91 / 65.91 (+0.00) | not run / 103.17 | not run / not run |
| OUT rise 10-90 (out_tr) | 7.69 / 7.36 (-0.33) | not run / 11.29 | not run / not run |
| OUT fall 10-90 (out_tf) | 6.49 / 6.40 (-0.09) | not run / 9.44 | not run / not run |
| swapped taps, swp_r, n = 4 (swp_r4) | 0.10 / 0.12 (+0.02) | not run / 0.19 | not run / not run |
| swp_f, n = 4 (swp_f4) | -0.07 / -0.12 (-0.05) | not run / 0.57 | not run / not run |
| swp_r, n = 8 (swp_r8) | -0.01 / 0.01 (+0.01) | not run / 0.02 | not run / not run |
| swp_r, n = 12 (swp_r12) | -0.11 / -0.10 (+0.01) | not run / -0.15 | not run / not run |
| swp_f, n = 12 (swp_f12) | 0.08 / 0.05 (-0.02) | not run / 0.08 | not run / not run |
| p_pmix, the cell at code 8 (uW) (p_pmix) | 57.6 / 58.2 (+0.6) | not run / 56.9 | not run / not run |
| p_taps, the tap source (uW) (p_taps) | 6.1 / 70.3 (+64.2) | not run / 58.7 | not run / not run |

### Delay per code (TA edge to OUT edge, ps; rise - fall in ps)
Same deck and runs (build/run/pmix_tb_tt, _ss; 1881009).

| n | tt rise | tt fall | tt rise-fall | ss rise | ss fall | ss rise-fall |
|---|---|---|---|---|---|---|
| 0 | 108.76 | 106.60 | +2.16 | 163.48 | 161.15 | +2.32 |
| 1 | 110.84 | 108.67 | +2.17 | 166.01 | 163.74 | +2.26 |
| 2 | 112.88 | 110.70 | +2.18 | 168.52 | 166.29 | +2.23 |
| 3 | 114.87 | 112.69 | +2.18 | 170.99 | 168.79 | +2.20 |
| 4 | 116.82 | 114.63 | +2.19 | 173.42 | 171.23 | +2.19 |
| 5 | 118.72 | 116.52 | +2.20 | 175.81 | 173.63 | +2.18 |
| 6 | 120.56 | 118.36 | +2.20 | 178.16 | 175.98 | +2.18 |
| 7 | 122.37 | 120.16 | +2.21 | 180.47 | 178.28 | +2.19 |
| 8 | 124.12 | 121.90 | +2.22 | 182.73 | 180.52 | +2.21 |
| 9 | 125.81 | 123.59 | +2.23 | 184.95 | 182.71 | +2.24 |
| 10 | 127.46 | 125.22 | +2.24 | 187.12 | 184.85 | +2.26 |
| 11 | 129.05 | 126.81 | +2.24 | 189.24 | 186.94 | +2.30 |
| 12 | 130.60 | 128.34 | +2.25 | 191.31 | 188.98 | +2.33 |
| 13 | 132.08 | 129.83 | +2.26 | 193.33 | 190.96 | +2.37 |
| 14 | 133.52 | 131.26 | +2.26 | 195.30 | 192.89 | +2.41 |
| 15 | 134.91 | 132.65 | +2.26 | 197.22 | 194.77 | +2.45 |
| 16 | 136.24 | 133.99 | +2.25 | 199.09 | 196.60 | +2.48 |

INL per code (steps, endpoint line; DNL is its difference):

| n | tt rise | tt fall | ss rise | ss fall |
|---|---|---|---|---|
| 1 | +0.21 | +0.21 | +0.14 | +0.17 |
| 2 | +0.40 | +0.39 | +0.27 | +0.32 |
| 3 | +0.56 | +0.55 | +0.38 | +0.45 |
| 4 | +0.69 | +0.69 | +0.47 | +0.55 |
| 5 | +0.80 | +0.79 | +0.54 | +0.63 |
| 6 | +0.87 | +0.87 | +0.60 | +0.69 |
| 7 | +0.92 | +0.92 | +0.64 | +0.73 |
| 8 | +0.94 | +0.94 | +0.65 | +0.74 |
| 9 | +0.93 | +0.92 | +0.65 | +0.73 |
| 10 | +0.89 | +0.88 | +0.62 | +0.70 |
| 11 | +0.82 | +0.81 | +0.58 | +0.64 |
| 12 | +0.71 | +0.70 | +0.51 | +0.56 |
| 13 | +0.58 | +0.57 | +0.42 | +0.45 |
| 14 | +0.42 | +0.41 | +0.30 | +0.33 |
| 15 | +0.22 | +0.22 | +0.16 | +0.17 |

In the line the zig-zag of "Line codes" runs through this curve forward in even segments
and backward in odd ones. Since the curve depends only on how many units follow the late
tap, the delay still rises by one (uneven) step for each step of the controller's position.

### A bit that changes while MIX moves (ss)
A deck of its own, not committed (run folders build/scratch/r_clr_ss, r_clr2_ss, r_clr3_ss,
r_clr4_ss, r_setx_ss, run by `tclsh scripts/run_deck.tcl -kit -corner ss`; schematic, the
cell of af83cf8 and variants of its netlist): several mixers side by side on the same
ideal taps (16 ps edges, TB 36 ps after TA, the coarse stage at ss), each F pin from an
INVx1 fed through 1 kohm as in the deck above, 1 fF on OUT. One mixer holds the old code,
one the new, and the others change one bit at a chosen time in the second period; the
table gives OUT's edge after the change against the old code's (the later of the two, so
an edge between the codes is at or below zero), and the half-supply crossing of FBi after
Fi's. An ideal bit change mid-transition leaves the edge between the two codes' edges.

Code 16 -> 15 (F15 clears) while TA and TB rise (MIX falls, OUT rises): code 16's rise is
1.81 ps after code 15's. The time t is the F source's edge after the start of TA's rising
edge; F15's pin crosses half supply about 10 ps after the source's edge, and at t = 60 ps
MIX crosses 30 ps after the pin.

| bit inverter | FB after F (ps) | OUT late by (ps), t = 30 / 45 / 60 / 75 / 90 ps |
|---|---|---|
| nfin=1 (af83cf8) | 7.7 | +0.01 / - / +0.87 / - / +0.64 |
| ideal complement (FBi = VDD - Fi, no delay) | 0 | -0.76 / +0.05 / +0.14 / +0.26 / +0.28 |
| nfin=2 | 5.7 | -0.20 / - / +0.66 / - / +0.57 |
| nfin=3 (this cell) | 5.1 | -0.24 / - / +0.61 / - / +0.53 |
| nfin=4 | 4.9 | - / +0.50 / +0.59 / +0.70 / - |
| two inverters a unit, 2/1 fins for MNEAi, 1/2 for MPEBi | 4.5 | -0.26 / - / +0.59 / - / +0.51 |
| the same, 3/1 and 1/3 | 3.9 | -0.29 / - / +0.55 / - / +0.47 |
| nfin=2 inverter, MPEAi and MNEBi from Fi through an always-on 1-fin transmission gate | 2.6 (FB after the gate's output) | - / - / +0.56 / - / - (code 16 itself 0.48 ps later) |

Code 0 -> 1 (F0 sets) with the taps swapped (TB 36 ps before TA, odd segment) while they
fall (MIX rises, OUT falls): the bit's pmos side has the gap. Code 0's fall is 1.77 ps after
code 1's. Nfin=1: +0.67 / +0.39 ps late at t = 30 / 60 ps (FB 6.5 ps after F); ideal
complement +0.14 / +0.18; nfin=3 +0.52 / +0.32 (4.8 ps); 3/1 and 1/3 +0.49 / +0.29.

What this shows: the late edge is the inverter's gap (MIX itself crosses 0.85 ps late with
nfin=1 at t = 60 ps; with FBi ideal it is +0.14 ps). The gap's cost is about 0.09 ps of edge
a ps of gap, but a faster inverter only shortens it to about 5 ps: the inverter cannot start
before Fi reaches its threshold, and a wider one loads Fi and itself. Even the ideal
complement leaves up to +0.28 ps: at the crossing both enables of a side are at half supply,
near the threshold at ss, so the unit's current still dips. The cell takes nfin=3: no more
devices and 4 more fins a pin, for 0.26 ps of the 0.73 ps that separates nfin=1 from the
ideal complement at t = 60 ps (0.15 ps of 0.53 in the set case). The split pair gains 0.06
ps more for 32 more transistors and 2 more fins a pin; the transmission gate moves the
static delay (the enable gates bounce through it). A true make-before-break (the enable that
turns on leading in both directions, on both sides) needs each enable from its own shaped
edge: by the count here four inverters a unit instead of one, 96 more transistors (not
simulated). And an overlap costs about as much as a gap of the same length, the other way
(an early edge), so it would have to be short as well. Not done.

### Sensitivity to the tap edges
The earlier deck (taps from a plain NAND2 of `ntap` fins, before the junction areas), tt,
with `.param ntap` changed from 3. Run folders: build/run/pmix_tb_tt_ntap2 and _ntap4.

| ntap | TA edges rise / fall, 10-90 (ps) | rise - fall over n (ps) | inl_r_max / inl_f_max |
|---|---|---|---|
| 2 | 20.00 / 28.04 | -1.34 .. -0.88 | 0.84 / 0.65 |
| 3 (deck) | 13.94 / 19.50 | -0.29 .. +0.13 | 1.00 / 0.84 |
| 4 | 11.05 / 15.38 | +0.25 .. +0.64 | 1.10 / 0.96 |

The rise/fall balance holds for taps like the coarse section's nfin=3 NAND2. An nfin=2
NAND2 into this load gives 20 / 28 ps edges rather than 12 to 15 ps, and moves rise - fall by
about -1 ps.

### Threshold-offset sensitivity (tt)
With the earlier deck (before the junction areas), one device at a time was given `delvtrand=15m`. Each run used a copy of pmix_tb.sp with the
netlisted cell pasted in, that device line changed, and a 1 ps step; the unchanged copy gives
the same rise - fall as the deck within 0.01 ps. Run folders: build/run/pmix_v_s_DEVICE.
Here is how much rise - fall moved (ps, the same at codes 0, 8 and 16 within 0.02 ps):

| MN1 | MP1 | MN2 | MP2 | MNS2I | MPS2I | MNS2E | MPS2E | MN1B | MN1BT | MP1B | MN3 | MP3 | all 8 devices of unit 0 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| +1.46 | -1.23 | -1.47 | +1.28 | +0.48 | -0.78 | +0.87 | -0.65 | -0.24 | -0.09 | +0.25 | +0.28 | -0.23 | +0.01 |

A threshold offset on the inverters that read the slow nodes shifts one edge and the other
the other way. With an independent 15 mV on every device, the root-sum-square of this row
is about 3.1 ps. This is an estimate, linear in the offsets and not a Monte Carlo run: a
rise/fall skew of that order on a line under mismatch, mostly from MP1/MN1 and MP2/MN2.
Larger fins do not lower it under the project's mismatch model. The 16 units hardly count
(+0.01 ps for all 8 devices of one unit).

## What is marginal or not done
- **A bit that changes while MIX moves** still makes the edge late, by up to +0.61 ps at ss
  in the runs of "A bit that changes while MIX moves" (+0.87 ps with the nfin=1 inverter, and
  up to +0.70 ps at a time not run for nfin=3, judging by nfin=4). Bench line_codes passes at
  ss with 0.08 ps to spare in its inside case (the page "A line's codes changed while its
  edges are in flight"). A hand-over without the gap needs true and complement bits from the
  controller or shaped enables per unit; not done.
- **pmix_tb at tt: the operating point.** Newton from zero fails, dynamic and true gmin
  stepping fail with singular-matrix warnings at internal nodes of the coarse section's MOS
  capacitors (NMCM_*, drain = source = bulk = VSS), and source stepping converges; the log's
  "failed" warnings make run_deck report the run as failed. With the nfin=1 bit inverter
  dynamic gmin stepping completed. The state reached is the same (the tap figures agree to
  0.01 ps); the cause in the solver's path was not found (failure note
  pmix-tb-operating-point-gmin).
- The bow: worst INL is 1.27 steps at ff, 1.00 at tt and 0.71 at ss, with DNL 0.30 steps or
  less and monotonic steps. No specification row reads INL, since both loops close around
  the line by bang-bang steps. A larger CMIX would flatten it at the cost of delay (169.8 ps
  TA to OUT at ss, code 16, already).
- **Rise - fall with the real taps (open point, cell unchanged).** With the coarse section's
  own output NAND2s as taps (20-80% edges 9.99 / 10.22 ps at tt, 10-90% 14.80 / 15.73 ps,
  against 13.93 / 19.48 ps from the earlier plain nfin=3 NAND2) rise - fall is +2.16 to
  +2.26 ps at tt and up to +2.48 ps at ss (build/run/pmix_tb_tt, _ss; +2.10 to +2.36 and up to
  +2.62 ps with the nfin=1 bit inverter), where it was balanced to 0.29 ps on
  the earlier taps before the junction areas. The cell needs rebalancing towards a slower falling (or faster rising) edge at OUT. The
  sizing notes above give about +0.8 ps of rise - fall for one more nMOS fin on the output
  inverter (3/3 against 3/4), and the threshold sensitivities (earlier deck) -1.47 ps for
  15 mV more drive on MN2 and -1.23 ps on MP1. So the first candidates are one nMOS fin less
  on the output inverter (MN3 6 -> 5, about -0.8 ps) with MN2 or MP1 one fin stronger.
  Not run: a sizing sweep with this bench at the
  three corners, then the line bench and the loop's jitter row.
- Under 15 mV threshold offsets, the estimate above gives about 3 ps of rise/fall skew; no
  mismatch run was made.
- MIX and S2 are slow nodes. Their random-jitter share (S2 is the smaller one, 2.8 fF plus
  its own load) is not estimated here; the clock path's rj bench covers it.
- Only the 2.4 GHz rate was run; the delay per code at 1.6 GHz (a 3.2 GHz input) was not
  measured.
