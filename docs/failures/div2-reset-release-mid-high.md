# div2: a release from reset while CK was high made a short pulse on E and O

**Seen.** The loop bench's calibration at tt with the input at 80% duty (a copy of
benches/loop.tcl with DUTY set to 0.80, before the bench had -duty) stopped with "stair: a
glitch (a pulse under T/2) on DE": near the reset's release E and O carried one pulse of
about 103 ps, and DE pulses of 83 and 95 ps. The bench releases RSTB half an input period
after a rising edge, which at 80% duty is in the middle of CK's high phase.

Deck `benches/cells/div2_reset_tb.sp` (sixteen copies: the real receiver, div2 with a line's
input devices on E and O, div4 on E with its kit INVx1, RSTB rising at k/8 of a period after
CK's rising crossing, 20% and 80% input duty at 4.8 GHz) on the earlier schematic, at tt, ss
and ff (`tclsh scripts/run_deck.tcl -kit -corner CORNER -dir build/run/div2_reset_before_CORNER
benches/cells/div2_reset_tb.sp`, the deck of commit 1a16e05 on the cells of 837b839). The
shortest E and O pulses after the release (min_e_pulse_ps_*, min_o_pulse_ps_*, ps; T = 208.3;
the release phases, rel_phase_*, lie within 0.03 of k/8, k = 0 a little before CK's rise):

| k | tt 80% E / O | tt 20% E / O | ss 80% E / O | ss 20% E / O | ff 80% E / O | ff 20% E / O |
|---|---|---|---|---|---|---|
| 0 | 205.3 / 205.1 | 206.8 / 206.5 | 203.7 / 201.7 | 207.2 / 205.4 | 205.7 / 206.1 | 206.5 / 206.8 |
| 1 | 181.2 / 180.9 | 181.8 / 175.5 | 180.7 / 178.7 | 207.2 / 207.1 | 180.8 / 181.3 | 181.3 / 181.6 |
| 2 | 155.1 / 154.9 | 207.8 / 207.5 | 154.7 / 152.6 | 207.2 / 206.4 | 154.8 / 155.2 | 207.7 / 208.0 |
| 3 | 129.1 / 128.8 | 207.8 / 207.5 | 128.6 / 126.6 | 207.2 / 206.4 | 128.7 / 129.2 | 207.7 / 208.0 |
| 4 | 103.0 / 102.8 | 207.8 / 207.5 | 102.6 / 100.5 | 207.2 / 206.4 | 102.7 / 103.1 | 207.7 / 208.0 |
| 5 | 77.0 / 76.8 | 207.8 / 207.5 | 76.8 / 74.4 | 207.2 / 206.4 | 76.7 / 77.1 | 207.7 / 208.0 |
| 6 | 206.7 / 207.3 | 207.8 / 207.5 | 205.0 / 203.8 | 207.2 / 206.4 | 207.8 / 208.0 | 207.7 / 208.0 |
| 7 | 206.5 / 206.2 | 207.8 / 207.5 | 205.0 / 202.8 | 207.2 / 206.4 | 207.0 / 207.4 | 207.7 / 208.0 |

release_fails: 21 (tt), 23 (ss), 18 (ff).

Every release inside CK's high phase (k = 1 to 5 at 80%, whose high phase ends near 0.8; k = 1
at 20% at tt and ff, whose high phase ends near 0.2) gave a first pulse T less the time from
CK's rise to the release: the k = 4 figure is the calibration's 103 ps. Q (CLK8) kept its
pulses (818.9 ps and more) at every phase and corner: div4 counts E's rising edges, and the short pulse moved no rising
edge closer than T to the next.

**Cause.** PHB = NAND(CK, RSTB). With CK high, RSTB's rise dropped PHB at once, PH rose, the
slave opened in mid-cycle and E and O toggled a clock-to-output delay after RSTB, not after a
clock edge; the next rising edge of CK toggled them again (cell page of div2, "Limits and
open points", as it stood).

**Fix.** RSTB acts on the clock only through RF, a synchroniser in div2 that takes RSTB at a
falling edge of CK: stage A, B = not(RSTB and (CK or BN)), falls while CK is high once RSTB
is high; stage R, RF = not(B or (CK and RFB)), rises while CK is low once B is low, one gate
after CK's fall; both clear at once when RSTB falls (MPR still pulls SB high directly).
PHB = NAND(CK, RF), so RF rises only in a low phase and PHB's first fall after the release
is at a rising edge of CK. 16 transistors more (48), 5 fins more on CK (MNA2, MPA2, MNB2 at
nfin=1, MPB2 at nfin=2, beside the NAND's 7); MPC2, the NAND's pmos on RF, is nfin=1 (it only
holds PHB high in reset). A first draft with a local clock inverter (2 fins on CK) and three
stages from it put RF's mid-swing 46 ps after CK's fall at ss, after CK rose again at 80%
duty, and the first E pulse came 11.6 ps short (a draft, run by hand, not kept): RF's rise
must take one gate from CK. With the committed cell, `benches/cells/div2_reset_rf_tb.sp` at
ss (build/run/div2_reset_rf_ss) gives RF's mid-swing 11.7 ps and its 90% 32.1 ps after CK's
fall in a 42.9 ps low phase, and the first PHB fall 9.32 ps after CK's rise against 9.16 ps
at the next edge.

**Result.** The same deck on the new schematic at tt, ss and ff (build/run/div2_reset_tt,
div2_reset_ss, div2_reset_ff, the cells of commit 4c3c33e): at each corner and duty the
shortest E, O and Q pulses are the same at all eight phases within 0.005 ps (no release
makes a pulse that another phase does not), and no output moves more than 3.1 mV before its
first clock edge (e_runt_mv, o_runt_mv, q_runt_mv):

| Shortest pulse after the release, ps (all 8 phases) | tt | ss | ff |
|---|---|---|---|
| E, 20% / 80% duty | 207.69 / 206.35 | 207.16 / 204.85 | 207.58 / 206.95 |
| O, 20% / 80% duty | 207.36 / 206.08 | 206.20 / 202.70 | 207.91 / 207.34 |
| Q (CLK8), 20% / 80% duty | 821.67 / 821.66 | 818.86 / 818.86 | 823.84 / 823.84 |

**What is left (open).** The shortest E and O pulse is the first one after the release, and
it is short of T because the first edge is late: after the long reset, with PH low, the
slave writers' shared header and footer nodes (HW, FW) have drifted through the writers that
the open master has turned on, to the levels of the nodes those writers must flip, and the
first edge after the release starts from there, as every edge at a wide low phase partly
does (CK to E 27.73 ps at 20% input duty against 26.42 ps at 80% in the cell bench). In
div2_reset_rf_tb at ss (80% duty, build/run/div2_reset_rf_ss) HW stands at 50 mV and FW at
598 mV at the first rising edge after the release, against 266 and 289 mV at the next one,
and CK to E's rise takes 37.4 ps at the first edge against 33.0 ps two edges later, CK to O's
fall 38.7 against 33.9 ps. The
earlier cell showed the same where its release was clean (80% duty, k = 7: 206.5 / 206.2 ps
at tt, 205.0 / 202.8 ps at ss). The deck's limit, T - 2 ps, counts it: release_fails is 8 at tt (O at 80% duty),
24 at ss (O at 20%, E and O at 80%) and 0 at ff. It is an edge a few ps late, once, not a
glitch; the change that would remove it is a reset that leaves the slave writing (PH high,
the master held at the reset state, RF taken at a rising edge of CK so that the first low
phase after the release is an ordinary one), not made here.

Since fixed: the reset now leaves the slave writing a master held at the reset state, and RF
is taken at a rising edge of CK (failure note "div2: the first edge after the reset's release
came up to 5.6 ps late"); the release still cannot open PH in mid-cycle: PHB first rises at a
falling edge of CK and first falls at the rising edge after it.
