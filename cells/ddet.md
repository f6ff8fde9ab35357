# ddet: the odd loop's duty detector

**What it does.** Integrates the output clock CK and its complement over one controller
cycle (8 input periods) onto two capacitors and compares them. PRE high clears CA and CB
to VSS; while INT is high one shared current charges CA while CK is high and CB while CK
is low; when CMP rises a StrongARM comparator decides and an SR latch holds HIGH until
the next compare. HIGH = 1 when CK's duty is above 50%: the odd line must be shortened.

**Topology (36 transistors, two ideal capacitors).**
- Steering drive: CKB = not CK (MKP/MKN, nfin=2); CKD = CK through an always-on
  transmission gate (MGN/MGP, nfin=1) of the same delay; two identical inverters make
  GA = not CKD and GB = not CKB, so the edges that bound each interval have the same shape.
- Integrator: INTB = not INT (MIP/MIN, nfin=2); one tail MT (pmos nfin=2) on while INT is
  high, steered by MSA to CA (CK high) and by MSB to CB (CK low); MRA/MRB (nfin=3) hold CA
  and CB at VSS while PRE is high. One steered current makes the two integrations match
  whatever the tail's own mismatch. CA and CB are ideal 65 fF x cfac.
- Comparator: tail MS0 (nfin=3); three parallel input instances a side (MIA1-3 on CA,
  MIB1-3 on CB, nfin=2 each), because under the project's mismatch model each instance
  draws its own threshold offset and only parallel instances average it; cross-coupled
  MNX/MNY (nfin=2) and MPX/MPY (nfin=1); MEO/MEX equalise the outputs and the inner nodes
  while CMP is low.
- Hold: an SR latch of two NAND2 (ML1-ML8, nfin=1).
- Every driven net carries {cwire}.

**Figures.** This first cut is exercised by the closed loop (benches/loop.tcl), whose odd
loop locks at tt with it and holds the output at 49.4% duty (build/run/loopdev_tt6,
schematic). Its offset under mismatch (row dd_offset) is an open item in signoff/pending.
