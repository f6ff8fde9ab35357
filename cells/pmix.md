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
**Unit i, 16 of them (10 transistors each).** Bit inverter MPFi/MNFi (nfin=1) makes FBi. Two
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
- Each F bit loads the controller's driver with 3 pmos fins (MPFi, MPEAi) and 2 nmos fins
  (MNFi, MNEBi).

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
Deck `benches/cells/pmix_tb.sp`, run by `tclsh scripts/run_deck.tcl -corner C -kit -dir
build/run/pmix_tb_C benches/cells/pmix_tb.sp` for C = tt, ss, ff, with 0.5 ps maximum step.
- TA and TB come from two copies of a coarse tap: a pulse source (8 ps edges) through
  200 ohm, an nfin=2 inverter, then a NAND2 of nfin=3 with its other input high, the size of
  the coarse section's output NAND2. The taps are 25 ps apart at tt, 32 ps at ss and 20 ps at
  ff.
- The clock is 2.4 GHz, the rate of E and O at a 4.8 GHz input.
- F0..F15 come from the kit's INVx1_ASAP7_75t_L.
- OUT carries a copy of the XOR's input devices (two nmos and two pmos gates of nfin=2) and
  cwire.
- Each code is held for two periods and measured in the second one. Delays run from TA's
  vdd/2 crossing to OUT's.

| Figure | tt | ss | ff |
|---|---|---|---|
| TA to OUT, code 0 / code 16, rising (ps) | 90.34 / 115.11 | 137.77 / 169.46 | 62.02 / 81.83 |
| step_r / step_f, mean step (ps) | 1.548 / 1.565 | 1.981 / 2.002 | 1.238 / 1.253 |
| dnl_r_max / dnl_f_max (steps) | 0.24 / 0.21 | 0.18 / 0.16 | 0.30 / 0.26 |
| inl_r_max / inl_f_max (steps, endpoint line) | 1.00 / 0.84 | 0.71 / 0.67 | 1.27 / 1.02 |
| rise - fall over n = 0..16 (ps) | -0.29 .. +0.13 | -0.29 .. +0.05 | -0.42 .. +0.08 |
| mm_max, worst abs(rise - fall) (ps) | 0.29 | 0.29 | 0.42 |
| tap spacing rise / fall at code 0, 8, 16 (ps) | 25.04 25.09 24.96 / 25.10 25.13 24.90 | 32.05 32.12 31.95 / 32.16 32.14 31.84 | 20.04 20.08 19.96 / 20.06 20.14 19.94 |
| TA edges rise / fall, 10-90 (ps) | 13.94 / 19.50 | 18.75 / 24.46 | 11.83 / 17.54 |
| MIX fall / rise, 10-90, code 0 (ps) | 57.53 / 60.79 | 93.35 / 104.58 | 37.80 / 38.57 |
| MIX fall / rise, 10-90, code 16 (ps) | 57.42 / 60.90 | 93.15 / 107.83 | 37.74 / 38.65 |
| S2 rise / fall, 10-90 (ps) | 61.62 / 59.57 | 104.13 / 93.87 | 40.04 / 40.67 |
| OUT rise / fall, 10-90 (ps) | 5.67 / 4.95 | 8.64 / 7.28 | 4.37 / 3.86 |
| swapped taps, swp_r / swp_f at n = 4 (ps) | +0.09 / -0.06 | +0.14 / -0.09 | +0.07 / -0.05 |
| swapped taps, swp_r / swp_f at n = 8 (ps) | -0.01 / +0.01 | -0.01 / 0.00 | -0.01 / +0.01 |
| swapped taps, swp_r / swp_f at n = 12 (ps) | -0.10 / +0.07 | -0.15 / +0.09 | -0.09 / +0.07 |
| p_pmix, the cell's supply, 2.4 GHz, code 8 (uW) | 49.1 | 49.4 | 49.3 |
| p_taps, the two tap copies with their pre-drivers (uW) | 6.1 | 5.0 | 7.8 |

The mixer is monotonic at every corner. The rising-edge steps run from 1.18 to 1.89 ps at tt,
1.63 to 2.28 ps at ss and 0.87 to 1.58 ps at ff: larger near TA and smaller near TB (the
bow). The
swapped-tap rows compare a delay measured from the early tap TB, at code n, with code
16-n's delay from TA; they agree within 0.15 ps. p_pmix includes the crowbar current of
MP1/MN1 and MP2/MN2, which read slow nodes. It is well inside the specification's 2 mW for
the whole analog part.

### Delay per code (TA edge to OUT edge, ps; rise - fall in ps)
Same deck and runs (build/run/pmix_tb_tt, _ss, _ff).

| n | tt rise | tt fall | tt rise-fall | ss rise | ss fall | ss rise-fall | ff rise | ff fall | ff rise-fall |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 90.34 | 90.37 | -0.03 | 137.77 | 137.72 | +0.05 | 62.02 | 62.20 | -0.18 |
| 1 | 92.23 | 92.19 | +0.04 | 140.05 | 140.01 | +0.04 | 63.60 | 63.64 | -0.05 |
| 2 | 94.08 | 94.00 | +0.08 | 142.31 | 142.27 | +0.04 | 65.14 | 65.11 | +0.03 |
| 3 | 95.90 | 95.78 | +0.11 | 144.52 | 144.49 | +0.03 | 66.65 | 66.58 | +0.07 |
| 4 | 97.66 | 97.54 | +0.12 | 146.70 | 146.68 | +0.02 | 68.12 | 68.03 | +0.08 |
| 5 | 99.39 | 99.26 | +0.13 | 148.85 | 148.84 | +0.00 | 69.53 | 69.45 | +0.08 |
| 6 | 101.07 | 100.95 | +0.12 | 150.95 | 150.96 | -0.01 | 70.90 | 70.84 | +0.06 |
| 7 | 102.70 | 102.59 | +0.10 | 153.01 | 153.04 | -0.03 | 72.22 | 72.19 | +0.03 |
| 8 | 104.28 | 104.20 | +0.08 | 155.03 | 155.07 | -0.05 | 73.49 | 73.49 | -0.00 |
| 9 | 105.81 | 105.76 | +0.05 | 157.00 | 157.06 | -0.06 | 74.71 | 74.75 | -0.04 |
| 10 | 107.29 | 107.27 | +0.02 | 158.93 | 159.01 | -0.08 | 75.88 | 75.97 | -0.09 |
| 11 | 108.72 | 108.74 | -0.02 | 160.81 | 160.92 | -0.11 | 77.00 | 77.14 | -0.14 |
| 12 | 110.10 | 110.17 | -0.06 | 162.64 | 162.78 | -0.14 | 78.07 | 78.26 | -0.19 |
| 13 | 111.43 | 111.54 | -0.11 | 164.42 | 164.59 | -0.17 | 79.08 | 79.33 | -0.24 |
| 14 | 112.71 | 112.88 | -0.17 | 166.15 | 166.36 | -0.20 | 80.05 | 80.35 | -0.30 |
| 15 | 113.94 | 114.16 | -0.22 | 167.84 | 168.08 | -0.24 | 80.96 | 81.32 | -0.36 |
| 16 | 115.11 | 115.40 | -0.29 | 169.46 | 169.76 | -0.29 | 81.83 | 82.25 | -0.42 |

### INL per code (steps, endpoint line; DNL is its difference)
| n | tt rise | tt fall | ss rise | ss fall | ff rise | ff fall |
|---|---|---|---|---|---|---|
| 1 | +0.22 | +0.16 | +0.15 | +0.14 | +0.27 | +0.15 |
| 2 | +0.42 | +0.32 | +0.29 | +0.27 | +0.52 | +0.33 |
| 3 | +0.59 | +0.46 | +0.41 | +0.38 | +0.74 | +0.50 |
| 4 | +0.73 | +0.58 | +0.51 | +0.48 | +0.92 | +0.66 |
| 5 | +0.85 | +0.68 | +0.59 | +0.55 | +1.07 | +0.79 |
| 6 | +0.93 | +0.76 | +0.65 | +0.61 | +1.17 | +0.90 |
| 7 | +0.98 | +0.81 | +0.69 | +0.65 | +1.24 | +0.97 |
| 8 | +1.00 | +0.84 | +0.71 | +0.67 | +1.27 | +1.02 |
| 9 | +0.99 | +0.84 | +0.71 | +0.66 | +1.25 | +1.02 |
| 10 | +0.95 | +0.80 | +0.68 | +0.63 | +1.20 | +0.99 |
| 11 | +0.87 | +0.74 | +0.63 | +0.58 | +1.10 | +0.92 |
| 12 | +0.77 | +0.65 | +0.56 | +0.51 | +0.96 | +0.82 |
| 13 | +0.62 | +0.53 | +0.46 | +0.42 | +0.78 | +0.67 |
| 14 | +0.45 | +0.39 | +0.33 | +0.30 | +0.56 | +0.49 |
| 15 | +0.24 | +0.21 | +0.18 | +0.16 | +0.30 | +0.26 |

In the line the zig-zag of "Line codes" runs through this curve forward in even segments
and backward in odd ones. Since the curve depends only on how many units follow the late
tap, the delay still rises by one (uneven) step for each step of the controller's position.

### Sensitivity to the tap edges
Same deck, tt, with `.param ntap` (the tap NAND2's fins) changed from 3. Run folders:
build/run/pmix_tb_tt_ntap2 and _ntap4.

| ntap | TA edges rise / fall, 10-90 (ps) | rise - fall over n (ps) | inl_r_max / inl_f_max |
|---|---|---|---|
| 2 | 20.00 / 28.04 | -1.34 .. -0.88 | 0.84 / 0.65 |
| 3 (deck) | 13.94 / 19.50 | -0.29 .. +0.13 | 1.00 / 0.84 |
| 4 | 11.05 / 15.38 | +0.25 .. +0.64 | 1.10 / 0.96 |

The rise/fall balance holds for taps like the coarse section's nfin=3 NAND2. An nfin=2
NAND2 into this load gives 20 / 28 ps edges rather than 12 to 15 ps, and moves rise - fall by
about -1 ps.

### Threshold-offset sensitivity (tt)
One device at a time was given `delvtrand=15m`. Each run used a copy of pmix_tb.sp with the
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
- The bow: worst INL is 1.27 steps at ff, 1.00 at tt and 0.71 at ss, with DNL 0.30 steps or
  less and monotonic steps. No specification row reads INL, since both loops close around
  the line by bang-bang steps. A larger CMIX would flatten it at the cost of delay (169.8 ps
  TA to OUT at ss, code 16, already).
- The rise/fall skew is 0.42 ps or less at the three corners only for taps like the bench's
  (nfin=3 NAND2, about 14 / 19.5 ps at tt). It moves by about 1 ps for nfin=2 taps.
- Under 15 mV threshold offsets, the estimate above gives about 3 ps of rise/fall skew; no
  mismatch run was made.
- MIX and S2 are slow nodes. Their random-jitter share (S2 is the smaller one, 2.8 fF plus
  its own load) is not estimated here; the clock path's rj bench covers it.
- Only the 2.4 GHz rate was run; the delay per code at 1.6 GHz (a 3.2 GHz input) was not
  measured.
