# bbpd: the even loop's bang-bang phase detector

**What it does.** A sense-amplifier bang-bang phase detector after Section 3.2 of "A Design
of a Dual Delay Line DLL with Wide Input Duty Cycle Range". While FB is low it precharges;
at FB's rising edge it resolves the input pins INP against INN, and an SR latch holds the
result on LATE until the next compare. LATE = 1 when the input was already high at FB's
rising edge: FB (and so the output) is late, and the even line must be shortened.

**Topology (23 transistors).**
- Input pair M1/M2 (nfin=16) at the bottom, gates on INP and INN, sources on VSS, so the
  input pins see only these two gates beside the receiver.
- FB-gated tails MT1/MT2 (nfin=4) above them, then the cross-coupled latch M3/M4 (nmos
  nfin=4) and M5/M6 (pmos nfin=6); MX1/MX2 (nfin=4) on a common FB-gated tail MTX (nfin=8)
  add positive feedback at the bottom of the latch once it starts to tip.
- Precharge pmos MPA, MPB, MPP, MPN (nfin=1) hold A, B and the inner nodes DP, DN at VDD
  while FB is low, so each compare starts from the same state.
- Hold: an SR latch of two NAND2 (MS1-MS4, MR1-MR4, nfin=1) set by A and reset by B;
  during precharge both A and B are high and the latch keeps its state.
- Every driven net carries {cwire}.

**Why these sizes.** The input pair is the widest device because the decision's sign must
be right within a fraction of a picosecond of the input's crossing, where the pins' 15 ps
full-swing edges give about 90 mV a picosecond; the latch devices are sized for a
decision well inside one FB high phase (about 200 ps at 4.8 GHz); the SR latch is minimum,
since it drives only the controller's input inverter.

**Figures.** This first cut has no bench of its own in the project yet; it is exercised by
the closed loop (benches/loop.tcl), which locks at tt with it (build/run/loopdev_tt6,
schematic). The offset under mismatch (row pd_offset) and the sampling point's delay after
FB's crossing, which sets part of the static phase error (docs/attempts/phase_error.md),
are open items in signoff/pending.
