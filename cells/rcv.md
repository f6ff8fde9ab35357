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
| MN1, MN2, MP1, MP2 (pairs) | 3 | Each input pin then carries 6 fins of gate, next to the phase detector's two nfin=4 gates: the source sees less than twice the detector's own load. |
| MNT, MPT (tails) | 5 | The tails set the current at the crossing, which is what moves Y. A run of this bench at ss with the first draft (pairs and tails nfin=2, inverters nfin=1 and 2, and the div2 of that time as load) gave 29.8 ps (full swing) and 32.3 ps (small swing) to OUT rising and did not toggle div2 with a 20 ps input pulse; the final sizes give 22.5 and 25.2 ps and do. |
| MP3, MN3 | 2 | Y is a high-impedance node: a small first inverter keeps its load low. |
| MP4, MN4 | 3 | Drives div2's clock NAND (3 + 4 fins of gate) with 3.2 ps edges at tt. |

Away from the crossings one of the two tails is cut off (X sits near a rail), so with the
input switched there is no standing current: the receiver's power is the charging of its own
nodes and of div2's clock input.

## Measured figures (schematic, pre-layout)
Deck `benches/cells/rcv_tb.sp`, run as
`tclsh scripts/run_deck.tcl -corner CORNER -dir build/run/rcv_tb_CORNER benches/cells/rcv_tb.sp`
for CORNER = tt, ss, ff. All at 4.8 GHz. Bench: each side from a pulse source with 15 ps
edges (0-100%) through 100 ohm x rfac, INP and INN complementary; each pin loaded with a copy
of the phase detector's input devices (two nmos nfin=4 gates); OUT drives the real div2, whose
E and O carry copies of a line's NAND2 input (nfin=3) and E a copy of div4's clock inverter.
Delays run from the crossing of INP over INN at the pins to OUT's vdd/2 crossing.

| Figure (rcv_tb.sp name) | tt | ss | ff |
|---|---|---|---|
| Delay to OUT rising, full swing, 20% duty (dr_full_20) | 17.8 ps | 22.5 ps | 14.5 ps |
| Delay to OUT rising, full swing, 50% / 80% (dr_full_50, dr_full_80) | 17.7 / 17.5 ps | 22.4 / 22.0 ps | 14.4 / 14.2 ps |
| Delay to OUT rising, vdd/2 +-150 mV, 20% duty (dr_small_20) | 19.8 ps | 25.2 ps | 15.5 ps |
| Delay to OUT rising, vdd/2 +-150 mV, 50% / 80% (dr_small_50, dr_small_80) | 19.7 / 19.5 ps | 25.2 / 24.8 ps | 15.5 / 15.4 ps |
| Delay to OUT falling, full swing, 20% / 80% (df_full_20, df_full_80) | 17.3 / 17.8 ps | 21.5 / 22.3 ps | 14.2 / 14.6 ps |
| Delay to OUT falling, small swing, 20% / 80% (df_small_20, df_small_80) | 18.6 / 18.9 ps | 23.0 / 23.2 ps | 15.0 / 15.2 ps |
| OUT high time at 20% duty (input high 41.7 ps), full / small swing (out_high_*_20) | 41.1 / 40.5 ps | 40.7 / 39.5 ps | 41.4 / 41.2 ps |
| OUT low time at 80% duty (input low 41.7 ps), full / small swing (out_low_*_80) | 41.4 / 42.3 ps | 41.5 / 43.3 ps | 41.2 / 41.9 ps |
| OUT 20-80% rise / 80-20% fall, full swing, 50% (out_tr20_80_full_50, out_tf80_20_full_50) | 3.2 / 3.0 ps | 4.5 / 4.0 ps | 2.6 / 2.6 ps |
| div2 toggles from OUT: E period over 4 cycles, every channel (e_per8_*) | 1666.7 ps (8 input periods) | same | same |
| Receiver power, full swing 20% / 50% / 80% (p_uw_full_*) | 5.27 / 5.31 / 5.26 uW | 4.53 / 4.58 / 4.52 uW | 6.54 / 6.59 / 6.53 uW |
| Receiver power, small swing 20% / 50% / 80% (p_uw_small_*) | 5.27 / 5.30 / 5.28 uW | 4.65 / 4.73 / 4.78 uW | 6.71 / 6.68 / 6.63 uW |
| Standing current, both inputs held at vdd/2, no clock (quiescent_ua_inputs_at_vdd2) | 20.5 uA | 17.8 uA | 30.4 uA |
| Narrowest full-swing input high time that still toggles div2 (toggle_h16 ... toggle_h32) | 16 ps | 20 ps (16 ps fails) | 16 ps |

The small swing costs 2.0 ps of delay at tt (2.8 ps at ss, 1.0 ps at ff) on the timing edge.
That difference is common to every rising edge, so the loop takes it up; it is not jitter.
The OUT high time at 20% duty stays within 2.2 ps of the input's 41.7 ps at every corner and
swing, about three times the 12 ps that div2 needs at ss (see div2's page).

## Limits and open points
- The standing current of about 20 uA at tt flows only when both inputs sit at the same
  level with no clock (both tails and the first inverter conduct). With a clock the receiver
  takes about 5 uW at 4.8 GHz.
- The delay's sensitivity to supply noise and its added random jitter are not estimated here;
  that belongs to the clock-path estimate (bench rj).
- Input offset under mismatch is not run: the receiver's offset moves OUT's edge by a fixed
  amount that the loop takes up, since the phase detector samples the pins.
