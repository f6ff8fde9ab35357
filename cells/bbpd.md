# bbpd: the even loop's bang-bang phase detector

**What it does.** A sense-amplifier bang-bang phase detector after Section 3.2 of "A Design
of a Dual Delay Line DLL with Wide Input Duty Cycle Range". While FB is low it precharges;
at FB's rising edge it resolves the input pins INP against INN, and an SR latch holds the
result on LATE until the next compare. LATE = 1 when the input was already high at FB's
rising edge: FB (and so the output) is late, and the even line must be shortened.

**Topology (20 transistors).**
- Input pair M1/M2 (nfin=32), gates on INP and INN, sources on VSS.
- Clocked switches MT1/MT2 (nfin=8), gates on FB, join the pair's drains Y1/Y2 to the
  latch's inner nodes DP/DN at FB's rising edge.
- StrongARM latch: M3/M4 (nmos, nfin=4) and M5/M6 (pmos, nfin=4), cross-coupled, on A and B.
- Precharge pmos MPA, MPB, MPP, MPN (nfin=1) hold A, B, DP and DN at VDD while FB is low.
- Hold: two NAND2 of 1-fin devices, set by A and reset by B; the sense amplifier drives
  the bottom nMOS of each stack. During precharge A and B are both high and LATE holds.
- Every driven net carries {cwire}; every device its junction areas (conventions).

**Why these sizes.**
- The input pair is 32 fins because at the crossing both gates sit near vdd/2, and the
  pair must carry enough current that the race is decided within about 2 ps of FB, by the
  input rather than by the latch's own mismatch.
- Switches above the pair, not a common tail: a tail node floats near 0.6 V in precharge
  and holds the pair off for the first picoseconds of each compare, which put the
  threshold 3 ps early (docs/failures/bbpd-tail-offset.md).
- Latch devices of 4 fins regenerate in about 4 ps at tt; larger ones slow DP/DN, smaller
  ones let the latch's mismatch decide. Precharge devices of 1 fin: the least charge for FB.
- The SR latch's stacks put the sense amplifier's device at the bottom, so the load on A
  and B does not depend on the stored state: a top-of-stack version held its last answer
  over 4.3 ps (docs/failures/bbpd-hysteresis.md).
- An earlier cut with one FB-clocked tail and no pull-down that follows the latch stalled
  for 110 ps near its threshold (docs/failures/bbpd-stall.md).

**Figures.** Bench `pd_offset` (benches/pd_offset.tcl; the cell in its loop surroundings,
16 mismatch seeds at 15 mV): the figures of the signoff run that the README names. Before
junction areas were added to every device, `signoff sim signoff/tadlo.toml pd_offset` on
this cell (schematic) gave a worst seed of 1.72 ps at tt, 1.91 ps at ss and 1.38 ps at ff
against the 4 ps row, and a threshold of the cell without mismatch (FB's crossing less the
input's at the flip) of -0.58, -0.20 and -0.37 ps. The cell's own bench,
benches/cells/bbpd_tb.sp, checks one change of LATE a sweep, no glitch, the hysteresis
and the decision within the FB high phase.
