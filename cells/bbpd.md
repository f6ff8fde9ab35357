# bbpd: the even loop's bang-bang phase detector

**What it does.** A sense-amplifier bang-bang phase detector after Section 3.2 of "A Design
of a Dual Delay Line DLL with Wide Input Duty Cycle Range". While FB is low it precharges;
at FB's rising edge it resolves the input pins INP against INN, and an SR latch holds the
result on LATE until the next compare. LATE = 1 when the input was already high at FB's
rising edge: FB (and so the output) is late, and the even line must be shortened. Ports,
polarity and loads are those of the earlier cut: INP, INN, FB, LATE, VDD, VSS.

**Topology (39 transistors).**
- Input pair M1/M2 (nfin=32), gates on INP and INN, sources on VSS, drains Y1/Y2.
- MYS (nfin=1), gate on VDD, between Y1 and Y2.
- Clocked switches: MT1 is eight 1-fin instances in parallel (MT1a to MT1h) from Y1 to DP,
  MT2 the same from Y2 to DN, gates on FB.
- StrongARM latch on A and B: M3 and M4, each four 1-fin NMOS instances in parallel
  (M3a to M3d, M4a to M4d), sources on DP and DN; M5/M6 PMOS (nfin=4).
- Precharge: MPA and MPB (nfin=1) pull A and B to VDD while FB is low. DP and DN have no
  precharge device: they follow A and B through M3/M4 to about VDD - Vt.
- Hold: two NAND2 of 1-fin devices (MS1 to MS4, MR1 to MR4), set by A and reset by B; the
  sense amplifier drives the bottom NMOS of each stack. During precharge A and B are both
  high and LATE holds.
- Every inner net (Y1, Y2, DP, DN, A, B, LATE, LATEB, X1, X2) carries {cwire}; every device
  its junction areas (conventions).

**Why this topology and these sizes.** The offset's sensitivities of the earlier cut (20
transistors, measured at ss, ps for a 15 mV shift of one device) were MT2 +1.19, MT1 -0.56,
M3 -0.44, M2 +0.19, M5 +0.13, M1 -0.07: the clocked switches carried 79% of the variance
and the input pair 2%. The switches turn on along FB's edge at the pin, 17.5 ps from 20 to
80% (22.7 mV/ps, the replica's buffer into its 20 fF), so each mV of a switch's threshold
moves the compare by 0.044 ps. Its nominal threshold, -2.4 ps at tt and -2.9 ps at ss,
came from two things: Y1, which INP's falling edge pulled to -46 mV through M1 while MT1
was off, and DP/DN precharged to VDD, which had to fall by a threshold before the latch
NMOS conducted.
- **MYS ties Y1 to Y2.** Whichever pair device is on holds both drains at VSS between
  compares, so neither floats and neither depends on the input's duty: the nominal
  threshold now differs by 0.03 ps between 20% and 80% duty (tt). A 1-fin device, always
  on, beside the 32-fin pair: it takes little of the pair's differential current during a
  compare, and it needs no clock (the other way, resetting Y1/Y2 during precharge, needs
  FB's complement, a local inverter).
- **No precharge on DP and DN.** From VDD - Vt the latch NMOS conduct as soon as the
  switches do, so the decision comes 1.7 ps earlier at ss: with MPP/MPN kept (and the rest
  as here) the nominal threshold was -2.25 ps at ss; without them -0.53 ps at ss, -0.81 at
  tt and -0.59 at ff. Two devices fewer on FB and on the decision path. The hysteresis this
  leaves (DP/DN keep a little of the last compare through the precharge) is 0.09 ps
  nominal and at most 0.19 ps over the seeds at ss (at most 0.12 ps at tt, 0.04 ps at ff), and
  counts against offset_ps.
- **Switches and latch NMOS as parallel instances.** The switches still turn on along FB's
  slow edge at the pin. A local buffer would sharpen that edge but adds its own delay,
  which is offset: a version with two inverters on FB and on each input (35 transistors)
  moved the nominal threshold by 3.7 ps between ss and ff and spread the seeds by 1.44 ps
  (sigma at ss), against 1.3 ps for the earlier cut (docs/attempts: pd_offset, attempt 2).
  So the edge stays and the switches' threshold spread is reduced instead. Under the
  project's mismatch convention every instance draws its own 15 mV, so a switch made of
  eight 1-fin instances spreads as 15/sqrt(8) = 5.3 mV, as the area of 8 fins does by
  Pelgrom's law. Eight 1-fin instances a side keep each side's 8 fins of the earlier cut,
  and so its drive and FB's load. The latch NMOS, the next largest term, are four 1-fin
  instances a side (4 fins, as before). With 4 x 2-fin switches and 2 x 2-fin latch NMOS
  the seeds' sigma at ss was 0.92 ps (8 seeds of the draws of that time), with 8 x 1 and
  4 x 1 it was 0.68 ps; with the project's shared draws the 16 seeds' sigma is 1.0 ps at
  ss, 0.6 ps at tt and 0.43 ps at ff. Seed 6 is the worst at ss: the means of its two
  switches' instances differ by 21 mV (2.8 sigma of that difference) and those of its
  latch NMOS by 22 mV (2.1 sigma).
- **Input pair 32 fins** on the pins: a strong pair discharges DP/DN fast and keeps the
  decision early; its mismatch was 2% of the variance. It is the load on the input pins
  that the rcv cell and the pin wiring (20 fF) share.
- **M5/M6 4 fins**: regeneration; **MPA/MPB 1 fin**: the least charge FB has to pull.
- The SR latch's stacks put the sense amplifier's device at the bottom, so the load on A
  and B does not depend on the stored state: a top-of-stack version held its last answer
  over 4.3 ps (docs/failures/bbpd-hysteresis.md).
- Earlier cuts: a common FB-clocked tail floated near 0.6 V in precharge and put the
  threshold 3 ps early (docs/failures/bbpd-tail-offset.md); one tail with no pull-down that
  follows the latch stalled for 110 ps near its threshold (docs/failures/bbpd-stall.md).
  Rail-to-rail buffered inputs on this latch stalled the same way (docs/failures/
  bbpd-buffered-input-stall.md).

**Decision time.** From FB's crossing at the pin to LATE's, the nominal cell (bench
pd_offset): at tt 22.7 ps (LATE rising) and 34.5 ps (falling) for a compare 20 ps from the
input's crossing, 37 to 52 ps within 0.03 ps of the threshold, where the latch starts from
a near balance, and at most 58 ps over every run; at ss 31.4 / 47.2 ps, 51 to 76 ps near the threshold and at most 86 ps; at ff 17.5 / 27.1 ps, at
most 48 ps. Every decision settles within the FB high phase (208 ps at 4.8 GHz). LATE's
falling decision takes longer because it goes through LATEB.

**Power.** At tt, 4.8 GHz input at 50% duty, FB at 2.4 GHz: 2.75 uW with LATE static and
3.89 uW with LATE toggling at every compare, from the cell's own supply; FB's charge at
each rise is that of 0.99 fF (benches/cells/bbpd_tb.sp, `tclsh scripts/run_deck.tcl -kit
-corner tt -dir DIR benches/cells/bbpd_tb.sp`, DIR a scratch folder outside the repository,
not kept; recorded with commit 1d5bd22; schematic). In that run the
threshold sweeps read -0.77 ps and the bisection -0.80 ps, with 0.013 ps of hysteresis;
its sweeps at 20% and 80% duty reached only +27.9 ps at the pins with the 20 fF pin load
(two errors of its span checks), so they start 2 ps later now (not rerun).

**Coarse time step.** A sweep of 96 compares at ff through the threshold (0.125 ps a
compare, 40 ns, Gear, as the loop runs) stopped with "Timestep too small" on node inp at a
compare at some maximum steps and not at others, with this cell (3.9 and 4.25 ps) as with
the earlier cut (4.17 ps): open (docs/failures/pd-offset-coarse-step-abort.md).

**Figures.** Bench `pd_offset` (benches/pd_offset.tcl; the cell in its loop surroundings
with the stated 20 fF x cfac pin load, 16 mismatch seeds at 15 mV, 20% and 80% input duty;
schematic, by hand, `tclsh benches/pd_offset.tcl -corner C -dir build/run/pd_offset_C
-jobs 1`): worst seed 1.351 ps at tt, 3.187 ps at ss, 0.968 ps at ff, against the
specification's 4 ps; nominal threshold -0.825, -0.510 (-0.676 at 80% duty) and -0.579 ps
(the earlier cut: 3.92, 5.25 and 2.78 ps; -2.36, -2.88 and -1.60 ps). The section
pd_offset of the design page on benches has the table. The cell's
own bench, benches/cells/bbpd_tb.sp, checks one change of LATE a sweep, no glitch, the
hysteresis, the decision within the FB high phase, and the power.
