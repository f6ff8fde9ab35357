# rcv: differential-to-single-ended clock receiver

## What it does
`rcv INP INN OUT VDD VSS` turns the differential command clock into one CMOS clock for
div2. OUT rises at the rising crossing of INP over INN (non-inverting), as "Architecture and
the contracts between blocks" requires. Only OUT's rising edge carries timing: div2 toggles on
it, and every later edge of the DLL is rebuilt from it (Sections 2 and 3.1 of "A Design of a
Dual Delay Line DLL with Wide Input Duty Cycle Range": the input is divided and then rebuilt
from rising edges, so a narrow input pulse is never sent down a delay line). OUT's falling
edge only has to come late enough that div2 sees a wide enough high pulse at 20% duty, and
early enough at 80%.

The receiver sits inside the even loop, but needs no replica: the phase detector samples the
input pins themselves, so the loop absorbs the receiver's delay and its drift with corner.

## Topology (10 transistors)
- Stage 1, a self-biased complementary differential amplifier: an nmos pair MN1/MN2 and a pmos
  pair MP1/MP2 share the inputs (INP on MN1/MP1, INN on MN2/MP2). The nmos tail MNT and the
  pmos tail MPT are both gated by X, the drain node of the INP side. X sets its own bias, so
  there is no bias pin and no reference current, and the complementary pairs work at any input
  common mode from the full 0-to-vdd swing down to vdd/2 +-150 mV per side.
- Y, the drain node of the INN side, rises when INP crosses above INN.
- Stage 2: two inverters, MP3/MN3 then MP4/MN4, restore full swing and drive div2. Two
  inversions keep OUT non-inverting.
- Every driven net (X, Y, PT, NT, Z, OUT) carries `{cwire}`.

## Sizes and why
| Devices | nfin | Reason |
|---|---|---|
| MN1, MN2, MP1, MP2 (pairs) | 3 | Each input pin then carries 6 fins of gate, beside the phase detector's nfin=32 input device and the stated 20 fF pin load: a small part of what the source drives. (The sizes were set when the detector's input was modelled as two nfin=4 gates a pin.) |
| MNT, MPT (tails) | 5 | The tails set the current at the crossing, which is what moves Y. A run of this bench at ss with the first draft (pairs and tails nfin=2, inverters nfin=1 and 2, and the div2 of that time as load) gave 29.8 ps (full swing) and 32.3 ps (small swing) to OUT rising and did not toggle div2 with a 20 ps input pulse; the final sizes give 22.5 and 25.2 ps and do. |
| MP3, MN3 | 2 | Y is a high-impedance node: a small first inverter keeps its load low. |
| MP4, MN4 | 3 | Drives div2's clock NAND (3 + 4 fins of gate) with edges of about 4.5 ps (20-80%) at tt (table). |

Away from the crossings one of the two tails is cut off (X sits near a rail), so with the
input switched there is no standing current: the receiver's power is the charging of its own
nodes and of div2's clock input.

## Measured figures (schematic, pre-layout)
Deck `benches/cells/rcv_tb.sp`, run as
`tclsh scripts/run_deck.tcl -kit -corner CORNER -dir build/run/rcv_tb_CORNER benches/cells/rcv_tb.sp`
for CORNER = tt, ss, ff (20 December 2026, the cells as committed, junction areas included;
8 to 10 minutes a corner on one thread; tt with ngspice's default sparse solver, ss and ff
with KLU, which the deck now selects).
All at 4.8 GHz. Bench: each side from a pulse source with 15 ps edges (0-100%) through
100 ohm x rfac, INP and INN complementary. Each pin carries what the design puts on it: the
stated pin load (20 fF x cfac, as in the loop bench) and the real phase detector (bbpd, its
nfin=32 input device and its kickback), whose FB comes from the real replica driven by a
copy of the mixer's last two stages, rising at every other rising crossing as at lock
(fb_skew_ps is FB's rise less that crossing, in the 50% copy). OUT drives the real div2,
whose E and O carry copies of a line's input devices (the coarse section's stage 0) and E the
real div4. Delays run from the crossing of INP over INN at the pins to OUT's vdd/2 crossing.

| Figure (bench name) | tt | ss | ff |
|---|---|---|---|
| Delay to OUT rising, full swing, 20% duty (dr_full_20) | 22.24 | 28.81 | 17.58 |
| same, 50% duty (dr_full_50) | 22.22 | 28.83 | 17.54 |
| same, 80% duty (dr_full_80) | 22.10 | 28.69 | 17.41 |
| Delay to OUT rising, vdd/2 +-150 mV, 20% duty (dr_small_20) | 27.02 | 34.86 | 20.52 |
| same, 50% (dr_small_50) | 27.00 | 34.80 | 20.53 |
| same, 80% (dr_small_80) | 26.92 | 34.49 | 20.58 |
| Delay to OUT falling, full swing, 20% (df_full_20) | 21.48 | 27.59 | 17.19 |
| same, 80% (df_full_80) | 21.79 | 28.18 | 17.45 |
| Delay to OUT falling, small swing, 20% (df_small_20) | 25.53 | 32.32 | 19.91 |
| same, 80% (df_small_80) | 25.52 | 32.19 | 19.88 |
| OUT high time at 20% duty (input high 41.7 ps), full swing (out_high_full_20) | 40.90 | 40.44 | 41.27 |
| same, small swing (out_high_small_20) | 40.18 | 39.13 | 41.06 |
| OUT low time at 80% duty (input low 41.7 ps), full swing (out_low_full_80) | 41.97 | 42.18 | 41.63 |
| same, small swing (out_low_small_80) | 43.07 | 43.96 | 42.38 |
| OUT 20-80% rise, full swing, 50% (out_tr20_80_full_50) | 4.47 | 6.40 | 3.49 |
| OUT 80-20% fall, full swing, 50% (out_tf80_20_full_50) | 4.10 | 5.52 | 3.35 |
| div2 E period over 4 cycles (8 input periods = 1666.7 ps) (e_per8_full_20) | 1666.7 | 1666.7 | 1666.7 |
| Receiver power, full swing, 20% (uW) (p_uw_full_20) | 6.88 | 6.01 | 8.29 |
| same, 50% (uW) (p_uw_full_50) | 6.92 | 6.07 | 8.34 |
| same, 80% (uW) (p_uw_full_80) | 6.87 | 6.00 | 8.28 |
| Receiver power, small swing, 20% (uW) (p_uw_small_20) | 6.91 | 6.11 | 8.48 |
| same, 50% (uW) (p_uw_small_50) | 6.93 | 6.21 | 8.44 |
| same, 80% (uW) (p_uw_small_80) | 6.92 | 6.24 | 8.40 |
| Standing current, both inputs at vdd/2, no clock (uA) (quiescent_ua_inputs_at_vdd2) | 20.5 | 17.8 | 30.4 |
| Input high 16 ps toggles div2 (1 = yes) (toggle_h16) | 0 | 0 | 1 |
| same, 20 ps (toggle_h20) | 1 | 0 | 1 |
| same, 24 ps (toggle_h24) | 1 | 1 | 1 |
| same, 28 ps (toggle_h28) | 1 | 1 | 1 |
| same, 32 ps (toggle_h32) | 1 | 1 | 1 |
| FB rise less the input crossing (the bench's FB timing) (fb_skew_ps) | 2.12 | 2.91 | 1.37 |

The small swing costs 4.8 ps of delay at tt, 6.1 ps at ss and 2.9 ps at ff on the timing
edge (table). That
difference is common to every rising edge, so the loop takes it up; it is not jitter.

What the real neighbours moved (the deck as it was before the change, with two nfin=4 gates
a pin and no pin capacitor, a line's input modelled as an nfin=3 NAND2 and div4's as an
inverter, run at tt by `tclsh scripts/run_deck.tcl -corner tt -dir
build/before/run/rcv_tb_tt` on a copy of it, against build/run/rcv_tb_tt): every delay
from the pins' crossing is 0.11 to 0.15 ps longer and nothing else moves by more than
0.04 ps. No cell change follows from it.

| Figure (bench name) | tt before / after (change) | ss | ff |
|---|---|---|---|
| Delay to OUT rising, full swing, 20% duty (dr_full_20) | 22.13 / 22.24 (+0.12) | not run / 28.81 | not run / 17.58 |
| same, 50% duty (dr_full_50) | 22.11 / 22.22 (+0.11) | not run / 28.83 | not run / 17.54 |
| same, 80% duty (dr_full_80) | 22.00 / 22.10 (+0.11) | not run / 28.69 | not run / 17.41 |
| Delay to OUT rising, vdd/2 +-150 mV, 20% duty (dr_small_20) | 26.90 / 27.02 (+0.12) | not run / 34.86 | not run / 20.52 |
| same, 50% (dr_small_50) | 26.87 / 27.00 (+0.12) | not run / 34.80 | not run / 20.53 |
| same, 80% (dr_small_80) | 26.79 / 26.92 (+0.13) | not run / 34.49 | not run / 20.58 |
| Delay to OUT falling, full swing, 20% (df_full_20) | 21.35 / 21.48 (+0.13) | not run / 27.59 | not run / 17.19 |
| same, 80% (df_full_80) | 21.66 / 21.79 (+0.13) | not run / 28.18 | not run / 17.45 |
| Delay to OUT falling, small swing, 20% (df_small_20) | 25.37 / 25.53 (+0.15) | not run / 32.32 | not run / 19.91 |
| same, 80% (df_small_80) | 25.38 / 25.52 (+0.14) | not run / 32.19 | not run / 19.88 |
| OUT high time at 20% duty (input high 41.7 ps), full swing (out_high_full_20) | 40.89 / 40.90 (+0.01) | not run / 40.44 | not run / 41.27 |
| same, small swing (out_high_small_20) | 40.14 / 40.18 (+0.03) | not run / 39.13 | not run / 41.06 |
| OUT low time at 80% duty (input low 41.7 ps), full swing (out_low_full_80) | 42.00 / 41.97 (-0.03) | not run / 42.18 | not run / 41.63 |
| same, small swing (out_low_small_80) | 43.08 / 43.07 (-0.00) | not run / 43.96 | not run / 42.38 |
| OUT 20-80% rise, full swing, 50% (out_tr20_80_full_50) | 4.47 / 4.47 (+0.00) | not run / 6.40 | not run / 3.49 |
| OUT 80-20% fall, full swing, 50% (out_tf80_20_full_50) | 4.09 / 4.10 (+0.01) | not run / 5.52 | not run / 3.35 |
| div2 E period over 4 cycles (8 input periods = 1666.7 ps) (e_per8_full_20) | 1666.7 / 1666.7 (+0.0) | not run / 1666.7 | not run / 1666.7 |
| Receiver power, full swing, 20% (uW) (p_uw_full_20) | 6.89 / 6.88 (-0.01) | not run / 6.01 | not run / 8.29 |
| same, 50% (uW) (p_uw_full_50) | 6.93 / 6.92 (-0.01) | not run / 6.07 | not run / 8.34 |
| same, 80% (uW) (p_uw_full_80) | 6.88 / 6.87 (-0.01) | not run / 6.00 | not run / 8.28 |
| Receiver power, small swing, 20% (uW) (p_uw_small_20) | 6.91 / 6.91 (+0.00) | not run / 6.11 | not run / 8.48 |
| same, 50% (uW) (p_uw_small_50) | 6.93 / 6.93 (-0.00) | not run / 6.21 | not run / 8.44 |
| same, 80% (uW) (p_uw_small_80) | 6.92 / 6.92 (+0.00) | not run / 6.24 | not run / 8.40 |
| Standing current, both inputs at vdd/2, no clock (uA) (quiescent_ua_inputs_at_vdd2) | 20.5 / 20.5 (+0.0) | not run / 17.8 | not run / 30.4 |
| Input high 16 ps toggles div2 (1 = yes) (toggle_h16) | 0 / 0 (+0) | not run / 0 | not run / 1 |
| same, 20 ps (toggle_h20) | 1 / 1 (+0) | not run / 0 | not run / 1 |
| same, 24 ps (toggle_h24) | 1 / 1 (+0) | not run / 1 | not run / 1 |
| same, 28 ps (toggle_h28) | 1 / 1 (+0) | not run / 1 | not run / 1 |
| same, 32 ps (toggle_h32) | 1 / 1 (+0) | not run / 1 | not run / 1 |
| FB rise less the input crossing (the bench's FB timing) (fb_skew_ps) | not run / 2.12 | not run / 2.91 | not run / 1.37 |

The earlier figures on this page (17.8 ps to OUT rising at tt, 16 ps narrowest pulse) were
measured before the junction areas; with them the delays are about 4 ps longer at tt, and the
narrowest full-swing input high time that toggles div2 is 20 ps at tt, 24 ps at ss (20 ps
does not) and 16 ps at ff: the 41.7 ps of a 20% input at 4.8 GHz is still 1.7 times the
worst. The comparison with the earlier deck was run at tt only.

## Limits and open points
- The bench's FB timing comes from an estimate of the replica path's delay at each corner
  (`.param tfb`); fb_skew_ps shows how far from the crossing it landed.
- The standing current of about 20 uA at tt flows only when both inputs sit at the same
  level with no clock (both tails and the first inverter conduct). With a clock the receiver
  takes about 5 uW at 4.8 GHz.
- The delay's sensitivity to supply noise and its added random jitter are not estimated here;
  that belongs to the clock-path estimate (bench rj).
- Input offset under mismatch is not run: the receiver's offset moves OUT's edge by a fixed
  amount that the loop takes up, since the phase detector samples the pins.
