# replica: the feedback path's copy of the XOR and the output buffer

`replica A Y VDD VSS` (spice/replica.spice): a copy of xor with B tied to VDD, so that its
arc is the real XOR's when DE rises while DO is high, then a copy of obuf into `20f*cfac`.
DE drives it beside the real XOR; its output is FB, the phase detector's FB input. The
even loop puts FB's rising edge on the input's rising crossing (less the detector's own
offset), so the output's static phase error is what separates CKOUT's rise from FB's rise
at each DE rising edge:

    phase error = (DE to CKOUT) - (DE to FB)  (+ the detector's offset)

CKOUT carries the user's 20 fF, fixed by the specification, and the duty detector's CK
input; FB carries the replica's own load, an ideal capacitor of the IP that spreads with
cfac (1.2 at ss, 0.8 at ff), and the phase detector's FB input. So the two loads differ by
construction at ss and ff. Every figure on this page is from the schematic (pre-layout).

## The bench
`benches/cells/replica_tb.tcl` (a cell bench, run by hand; no row reads it): one transient
of the analog top, open loop, written out with the replica on a supply of its own so that
it can be swapped: the receiver, div2, both lines with their codes held by DC sources
through kit inverters at the lock positions, the XOR and the output buffer into the user's
20 fF and the duty detector (integrating), the replica into the phase detector, div4, all
as netlisted from the schematics and spice/. The input pins take 4.8 GHz at 20% duty (15 ps
edges, 0 to 100%) through 100 ohm x rfac, with the stated 20 fF x cfac on each pin. The
positions are those that the loop bench's calibration found in the clean-clone CI run of
commit 10677b6 (even / odd: tt 78 / 138, ss 11 / 57, ff 141 / 213). Three DE rising edges
between 1.9 and 3.1 ns are measured (DO is high at each, which the bench checks); the three
differences agree within 0.01 ps in every run. Gear, KLU, at most 1 ps a step.

    tclsh benches/cells/replica_tb.tcl -corner C -variant V [-cwire_out 0.3f]

Run folders build/run/replica_tb_C_V_cwW (W = 0p15f, the locked corners' value, or 0p3f).

Variants:
- **full**: spice/replica.spice as it stands.
- **quarter**: copies of xor and obuf with every device at max(1, round(nfin / 4)) fins
  (the xor's twelve devices are all nfin=1 then; obuf 1/1, 2/3, 8/10), the same
  `{cwire_out}` on each of their nets, into 5 fF x cfac. Written by the bench from the
  netlists; no cell was changed.
- each of them with `cwire_out` = 0.3f instead of 0.15f: every wire load on the XOR, the
  replica and the output buffer doubled (the corner parameter, in the header that the bench
  writes).

## Results
path = DE rising (vdd/2) to CKOUT rising; rep = DE rising to FB rising; diff = path - rep
(positive: CKOUT later than FB, so the locked output lags the input by that much before the
detector's offset); p_rep = the replica's own supply over two DE periods (its load
included); fb_skew = FB's rise less the input's nearest rising crossing in this open-loop
run: at the recorded positions FB lands within 7 ps of the crossing with the locked wire
loads (within a few fine steps of 1.7 ps: the positions were found by the loop's own
calibration, at its own time step and input source), so the detector is in the state it is
in at lock; with the doubled wires FB moves with the replica's delay, up to 9.7 ps.

| corner | replica | cwire_out | path (ps) | rep (ps) | diff (ps) | p_rep (uW) | i_rep (uA) | FB 20-80% rise (ps) | fb_skew (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt | full | 0.15f | 44.37 | 44.40 | -0.03 | 40.56 | 57.94 | not measured | -4.68 |
| tt | quarter | 0.15f | 44.33 | 43.06 | 1.27 | 12.30 | 17.57 | not measured | -6.17 |
| tt | full | 0.3f | 49.69 | 49.77 | -0.08 | 41.64 | 59.49 | 10.66 | 0.69 |
| tt | quarter | 0.3f | 49.65 | 52.14 | -2.49 | 13.32 | 19.03 | 12.34 | 2.91 |
| ss | full | 0.15f | 59.50 | 61.15 | -1.65 | 40.15 | 60.37 | not measured | -1.84 |
| ss | quarter | 0.15f | 59.44 | 60.01 | -0.58 | 11.88 | 17.86 | not measured | -3.18 |
| ss | full | 0.3f | 66.80 | 68.63 | -1.83 | 41.14 | 61.86 | 17.66 | 5.65 |
| ss | quarter | 0.3f | 66.73 | 72.85 | -6.11 | 12.83 | 19.29 | 19.93 | 9.66 |
| ff | full | 0.15f | 35.45 | 34.67 | 0.78 | 41.47 | 56.41 | not measured | -4.89 |
| ff | quarter | 0.15f | 35.42 | 33.12 | 2.30 | 12.97 | 17.65 | not measured | -6.57 |
| ff | full | 0.3f | 39.42 | 38.65 | 0.76 | 42.72 | 58.13 | 7.06 | -0.91 |
| ff | quarter | 0.3f | 39.38 | 39.79 | -0.41 | 14.13 | 19.23 | 8.42 | 0.09 |

FB's edge was added to the bench's figures after the runs at the locked wire loads had been
made ("not measured" there). Every run ended normally; each printed three differences that
agree within 0.01 ps. Run time 2.7 to 5.2 minutes a run on one thread (the machine shared).

## Decision

**Keep the full-size replica (spice/replica.spice as it stands).** Reasons, from the table:

1. **It tracks the path's wiring; the quarter-size one does not.** Doubling every wire load
   on the XOR, the replica and the buffer moves the full replica's difference by 0.05 ps at
   tt, 0.18 ps at ss and 0.02 ps at ff, because the replica carries the same nets as the path.
   The quarter-size replica's own devices are a quarter the size but its wires are not, so
   the same doubling moves its difference by 3.8 ps at tt, 5.5 ps at ss and 2.7 ps at ff.
   The wire loads are estimates (conventions, wire load), so this is the uncertainty that
   would reach the static phase error with a scaled replica.
2. **Over the corners it tracks no better.** With the locked wire loads the full replica's
   difference runs from -1.65 ps (ss) to +0.78 ps (ff), a spread of 2.43 ps, all of it from
   its load's cfac against the user's fixed 20 fF (the xor cell's page gives the same
   +1.6 / -0.8 ps as replica_err); the quarter-size one runs from -0.58 to +2.30 ps (2.88
   ps) and carries an offset of +1.27 ps at tt as well, which a trim of its 5 fF would have
   to take out (not run).
3. **The saving is smaller than expected.** The full replica takes 40.2 to 41.5 uW here
   (its 20 fF x cfac at 2.4 GHz is about 23.5 uW of that at tt), the quarter-size one 11.9 to
   13.0 uW: 28 uW saved at tt, 7% of the 0.42 mW that the closed loop takes at tt, where the
   specification's 2 mW row and its 1.2 mW stretch row are both met with the full replica.
4. **Its FB edge is slower and its devices smaller.** FB's 20-80% rise into the phase
   detector is 12.3 ps against 10.7 ps at tt (19.9 against 17.7 ps at ss, doubled wires);
   the detector's offset depends on that edge at its switches, so bench pd_offset's FB
   source (a copy of obuf into 20 fF) would have to follow. All twelve of the quarter xor's
   devices and the buffer's first stage are single fins, which carry the most threshold
   mismatch (not simulated).

The phase error that the full replica puts on the loop by construction, -1.65 ps at ss and
+0.78 ps at ff before the detector's offset, is within the specification's 8 ps with the
closed loop's measured 2.5 to 2.9 ps (README, Results). It cannot be removed by the
replica's own capacitor: the user's 20 fF does not spread and any capacitor of the IP does.

## Not run
- The closed loop with the quarter-size replica: its lock and static phase error follow
  from the differences above and the detector's offset, but no closed run was made.
- Mismatch of the replica against the output path (15 mV on every device) was not run; a
  quarter-size replica, all of whose xor devices are single fins, would carry more of it.
- Temperatures other than the corners' own (ss at 105 C, ff at 0 C, tt at 25 C).
- A quarter-size replica's load trimmed to cancel its offset at tt was not run.
