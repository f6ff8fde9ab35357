# The lines' rise/fall skew and the alternation of CKOUT's edges

CKOUT = not (DE xor DO): both edges of DE make CKOUT's rising edges, both edges of DO its
falling ones ("Signal path and polarities" of "Architecture and the contracts between
blocks"). Whatever makes a rising edge of DE arrive at CKOUT at another time than a falling
edge of DE alternates CKOUT's rising edges cycle by cycle: it is peak-to-peak jitter, and
since the even loop's replica follows only DE's rising edges (the XOR copy with B tied high:
the a_rise arc), the edges made by DE's falling edges carry all of it and the static phase
error takes half of it. The odd line's does the same to the falling edges. This page
measures that alternation stage by stage, with and without mismatch, and lists what would
remove each part.

Every figure here is from transistor schematics (pre-layout, junction areas and estimated
wire loads), run by hand on this machine with this branch's benches between commits 3d1892b
and ede0132 (the skew part's decks and measurement are the same in both; the tt run's
analysis, redone by the later script on the same runs with `-reuse 1`, printed the same
figures); none comes from a layout or from the model.

## How it was run
`tclsh benches/line.tcl -corner C -dir build/run/line_skew_C -jobs 2 -lock PE,PO -alt-edges N`
(N = 8 at tt, 6 at ss and ff; at ss with `-slope-ps 2.03 -reuse 1`, see below), with the
recorded lock positions of the clean-clone CI run of commit 10677b6 (bench loop's
calibration, schematic; the line of 24 taps, positions 0 .. 368, and ESTART = 48 of that
commit): tt 78 / 138, ss 11 / 57, ff 141 / 213 (even / odd). Each run folder holds p0 and p368
(the span runs at that line's ends), skew_first (the nominal top at the lock positions, N
edges of E and of O) and skew_seed1 .. skew_seed16; the bench's log is build/run/line_skew_C.log
beside it. The deck (benches/lib/pathdeck.tcl, docs/design/benches.md, line) is the whole
analog top open loop at fixed codes: the input pins at 4.8 GHz, 20% duty, 12 ps edges
through 100 ohm into the pin load, div2 driving both lines, the XOR, the replica, obuf and the
duty detector's input as their loads, 20 fF on CKOUT, a 1 ps maximum step. Under mismatch
each line's coarse and pmix carry a 15 mV sigma threshold draw on every transistor instance
(the project's convention, tadlo.mismatch; the even and the odd line draw apart), every other
block nominal. The folders are in build/ and are not committed.

At ss the span run at position 368 cannot be measured by hand: its delay is beyond the
1.03 ns that the span run's length leaves, and the bench stopped there (signoff runs bench
line at ff only). The ss run was made again with `-slope-ps 2.03` (the coarse stage's
32.44 ps at ss over 16, cells/coarse.md: it runs only position 0 for the span part and takes
that slope for the delay estimates, which set each run's length and which output edges are
the start's settling) and `-reuse 1` (which kept its finished nominal run).

## The alternation by source, nominal cells
Each stage's delay at the CKOUT edges made by E (or O) rising, less that at the edges made by
it falling (tadlo.lineskew alternation, over the edges after the first two of the skew_first
run: six at tt, four at ss and ff, where the run had six edges of E and of O): input pins to CK's rise (rcv), CK to E or O (div2), E to DE or O to DO (the
line), DE to CKOUT's rise or DO to CKOUT's fall (the XOR's arcs with obuf). The stages add up
to the total, input crossing to CKOUT, exactly (each edge's delays telescope). ps.

CKOUT's rising edges (E, the even line, the A arcs: a_rise with B high, a_fall with B low):

| corner (positions) | rcv | div2 E rise - fall | even line rise - fall | XOR a_rise - a_fall | total | run |
|---|---|---|---|---|---|---|
| tt (78 / 138) | +0.00 | -0.03 | +1.84 | +1.41 | +3.22 | build/run/line_skew_tt/skew_first |
| ss (11 / 57) | +0.00 | -1.13 | -0.08 | +1.54 | +0.33 | build/run/line_skew_ss/skew_first |
| ff (141 / 213) | +0.01 | +0.26 | +1.73 | +1.32 | +3.31 | build/run/line_skew_ff/skew_first |

CKOUT's falling edges (O, the odd line, the B arcs: b_rise with A low, b_fall with A high;
the sign is O rising less O falling):

| corner | rcv | div2 O rise - fall | odd line rise - fall | XOR b_rise - b_fall | total |
|---|---|---|---|---|---|
| tt | -0.00 | -0.03 | +1.36 | +0.12 | +1.45 |
| ss | -0.00 | -1.13 | -0.48 | -0.34 | -1.94 |
| ff | -0.01 | +0.26 | +1.25 | +0.37 | +1.88 |

At tt the rising edges made by DE's rising edges come 3.22 ps later than those made by its
falling edges, in the open path with nominal cells: 1.84 ps from the even line and 1.41 ps
from the XOR's two A arcs; the receiver and the divider add nothing measurable (E's rise and
fall agree within 0.03 ps here, at their real loads). In the closed loop that CI ran at tt
(the clean-clone run of commit 10677b6) the rising-edge offsets alternate between about -1.9
and -5.4 ps, 3.5 ps apart: the open path's 3.22 ps is most of it; the rest (0.3 ps) was not
broken down (the loop runs at 50 steps a cycle, 4.17 ps, against 1 ps here, and its codes
dither). The edges made by DE's rising edges are the ones the replica matches, so they sit
near the detector's offset (-0.8 ps at tt) and the others 3.2 ps earlier. At ff the parts
are those of tt (line +1.73, XOR +1.32) with div2's +0.26; at ss div2's E falls 1.13 ps later
than it rises, which cancels most of the XOR's +1.54 ps, and the line adds -0.08 ps: +0.33
ps in all. On the falling edges the odd line gives +1.36 / -0.48 / +1.25 ps (tt / ss / ff)
and the B arcs at most 0.37 ps.

Neither part was visible in the cells' own benches: the coarse section's rising less falling
from IN to TA was -0.19 to -0.34 ps at tt and the mixer's -0.29 to +0.13 ps (cells/coarse.md,
cells/pmix.md), and the XOR's skew_a -0.0005 ps (cells/xor.md), each with bench drivers and
loads. In the path, the line is driven by div2's output stage (nfin 4 / 3, edges of 3.6 / 4.3
ps) rather than an nfin=3 inverter, and the XOR's input by the mixer's output stage (nfin 5 /
6) with the replica beside it rather than an nfin=2 inverter; the XOR's a_fall arc, which
passes its inner inverter, is the faster one there. Which device settles each part was not
isolated.

## Under mismatch
A line's skew, the delay of its rising input edge less that of its falling one (E to DE, O
to DO; tadlo.lineskew, the second edge of each sense), ps:

| corner | nominal even / odd | worst (seed, line) | sigma even / odd | mean even / odd | run |
|---|---|---|---|---|---|
| tt (78 / 138) | +1.84 / +1.36 | +10.48 (seed 7, odd) | 4.42 / 5.45 | +1.23 / +2.48 | build/run/line_skew_tt |
| ss (11 / 57) | -0.09 / -0.47 | +19.52 (seed 12, even) | 7.85 / 7.62 | -3.53 / -0.25 | build/run/line_skew_ss |
| ff (141 / 213) | +1.72 / +1.25 | +9.05 (seed 1, even) | 4.36 / 3.64 | +2.11 / +2.09 | build/run/line_skew_ff |

Per seed at tt (even / odd):

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| even | +7.08 | -3.79 | +4.73 | -1.82 | +4.60 | -0.64 | +1.98 | -0.06 |
| odd | -1.13 | -1.98 | -6.86 | +4.62 | -0.31 | +4.87 | +10.48 | +9.25 |

| seed | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|
| even | -0.19 | +7.76 | -8.14 | +7.08 | +3.78 | +1.40 | -2.11 | -1.96 |
| odd | +9.02 | +5.12 | +1.04 | +2.69 | +6.07 | +4.50 | -8.74 | +0.97 |

Per seed at ff (even / odd):

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| even | +9.05 | -5.48 | +4.20 | +4.46 | +3.08 | -1.54 | +3.50 | -0.46 |
| odd | +0.68 | +0.29 | -1.80 | +0.82 | -0.57 | +1.59 | +2.89 | +5.85 |

| seed | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|
| even | -0.96 | +7.06 | -4.60 | +6.99 | +2.61 | +6.91 | -2.36 | +1.36 |
| odd | +3.38 | +6.09 | +1.85 | +2.70 | +5.74 | +8.34 | -7.07 | +2.70 |

Per seed at ss (even / odd):

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| even | -0.59 | -11.49 | -1.82 | -5.44 | +2.81 | -3.57 | -11.39 | -9.97 |
| odd | -5.20 | -9.79 | -13.69 | +9.59 | -1.71 | -2.45 | +8.01 | +6.83 |

| seed | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|
| even | -6.68 | +3.66 | -12.67 | +19.52 | -2.34 | -2.73 | -7.57 | -6.19 |
| odd | +3.93 | +5.93 | -2.72 | -5.44 | +6.25 | +6.73 | -13.06 | +2.74 |

The sigma follows the estimate of a random walk of about 1.36 ps a coarse stage with about
3.1 ps from the mixer (cells/pmix.md, its sensitivity table): at tt the even line sits
between taps 4 and 5 (4.3 ps expected, 4.42 measured) and the odd line between taps 8 and 9
(5.1 expected, 5.45 measured). At ff the even line sits between taps 8 and 9 and the odd
between 13 and 14, where the same estimate (its sensitivities were measured at tt) gives
5.1 and 5.8 ps; measured 4.36 and 3.64. With 16 seeds a sigma is known to about 18% (one
standard error), and the devices' sensitivities at ff were not measured. At ss the lines sit
low (the even between taps 0 and 1, the odd between 3 and 4), where that estimate gives 3.4
and 4.1 ps; measured 7.85 and 7.62 ps, about twice: at ss (0.665 V, 105 C) the mixer's slow
nodes move 1.6 to 1.8 times slower than at tt (MIX 93 to 108 ps from 10 to 90%, against 57
to 61 ps; cells/pmix.md), so a threshold offset of the devices that read them moves an edge
that much more. The mixer's part, not the chain's, sets the skew at ss.

What a seed does to the loop, by this page's sums (an estimate from open-loop runs, not a
closed-loop run): the rising edges' alternation is the nominal total plus the even line's
skew less its nominal skew, the falling edges' likewise with the odd line. At tt seed 10
gives +3.22 + (7.76 - 1.84) = +9.1 ps on the rising edges, and seed 7 +1.45 + (10.48 - 1.36) =
+10.6 ps on the falling edges; seed 15 -8.7 ps on the falling edges. At ff seed 1 gives
+3.31 + (9.05 - 1.72) = +10.6 ps on the rising edges and seed 14 +1.88 + (8.34 - 1.25) =
+9.0 ps on the falling edges. At ss seed 12 gives +0.33 + (19.52 + 0.09) = +19.9 ps on the
rising edges, and seed 3 -1.94 + (-13.69 + 0.47) = -15.2 ps on the falling edges. The closed
loop's jitter_pp_ps at tt (8.19 ps in CI, of which
3.5 ps is the rising edges' alternation) would then grow by about 6 ps on the rising edges
with seed 10, and the falling edges' alternation by about 9 ps with seed 7, past the
specification's 12 ps either way; the static phase error would move by half the rising
edges' change (seed 10: about 3 ps, from 2.54 ps in CI, within the 8 ps row). At ss, seed 12's
rising-edge alternation of about 20 ps would put the static phase error near 10 ps (2.93 ps in
CI plus half of the change), over the 8 ps row, and the jitter far over 12 ps. Bench loop with
`-line-seed N` (by hand, below) runs that case; it was not run here.

## The closed loop with mismatched lines (seed 7 at tt, by hand)
`tclsh benches/loop.tcl loop -corner tt -line-seed 7 -jobs 3 -dir build/run/loop_tt_seed7`,
at commit 6a56904, in a worktree of it; schematic. It runs bench loop with the even and the
odd line of seed 7 (the worst seed at tt: the odd line's +10.48 ps), drawn as bench line
draws them (1,150 of 1,150 line devices shifted, 15.1 to 15.9 mV rms a copy), every other
block nominal, through the calibration (its staircase on the mismatched top, so its lock
positions, even 77 and odd 136 against 78 and 138 without mismatch, are those of these lines)
and the closed run (4,212 s of analysis). Beside the same bench without mismatch (the
clean-clone CI run of dfb2b86 at tt):

| figure | seed 7 | without mismatch | row |
|---|---|---|---|
| locked (strict) | 1 (34th CLK8 edge) | 1 (26th) | >= 1 |
| duty | 50.18 % | 49.59 % | 47.5 to 52.5 % |
| phase error | 2.55 ps | 2.54 ps | <= 8 ps |
| jitter p-p, rising / falling edges | 4.99 / **14.90** ps | 6.16 / 8.19 ps | <= 12 ps: **missed** |
| power | 0.4245 mW | 0.4247 mW | <= 2 mW |
| settle_model_error_pct | 11.5 % | 0.12 % | <= 20 % |

The odd line's skew under this seed's mismatch goes into CKOUT's falling edges, as the sums
above said: the falling edges' p-p jitter grows by 6.7 ps, and the jitter_pp row is missed at
tt with a seed that is one of sixteen. The rising edges and the phase error, made by the even
line (whose skew under seed 7 is smaller), barely move; the duty loop corrects the average of
the two falling-edge positions, not their alternation. So the lines' rise/fall skew under the
stated mismatch is out of the row today: one of the design answers below must be built
(signoff/pending, line-skew-mismatch). `-line-seed 10`, the worst seed for the rising edges,
was not run. The decks were first checked by building them alone (`-dry-run 1`): the draws in
their lines.spice equal those of bench line's seed 7 line for line.

## What would remove each part, and its cost
Estimates, none of them built or simulated.

1. **A rise/fall trim on DE and DO.** A signed trim of each line's output edge, e.g. in
   the mixer's second slow node S2 (cells/pmix.md), where a switched pMOS-only or nMOS-only
   branch moves one edge and not the other: 5 bits of about 0.5 ps (+-8 ps, two sigma at the
   odd line's taps), about 20 transistors a line and 10 register bits. It trims every part
   at once (line, XOR arcs, divider), nominal and mismatch, at one corner and temperature;
   held over PVT only as well as the parts track. Setting it needs a measurement of the
   alternation: a second replica, the XOR copy with B tied low (its arc is a_fall, so its FB
   rises at DE's falling edges), switched into the phase detector in place of the first
   (about 20 transistors, a mux on FB, and a calibration state of the controller that steps
   the trim until both replicas lock at the same code). The falling edges need the same
   with copies of the B arcs, or a detector of their own: the duty detector integrates and
   cannot see an alternation. About 100 transistors and a few hundred controller cycles of
   calibration in all.
2. **Larger or split devices on the line's edges.** Under the project's mismatch model a
   device draws 15 mV whatever its fins, so a larger device does nothing and only parallel
   instances average (sigma / sqrt(k)); in silicon, area does the same (Pelgrom). The chain
   inverters are nfin=1: two parallel instances each, with the gate-capacitor loads doubled
   to keep 25 ps a stage, halve the chain's variance (-30% sigma) and double the coarse
   section's devices on the chain (+174 transistors a line) and its power (about 61 uW a line
   at tt, cells/coarse.md). The mixer's slow-node readers MP1/MN1/MP2/MN2 (nfin 4) as four
   nfin=1 instances each halve their 3.1 ps to about 1.6 ps for 12 transistors a line and no
   power. Neither touches the nominal 1.84 ps or the XOR's arcs.
3. **A symmetric XOR.** The two A arcs differ because a_fall passes the XOR's inner
   inverter and a_rise does not (cells/xor.md): the sizing that matched them with the cell
   bench's nfin=2 drivers leaves 1.41 ps with the mixer's output stage and the replica. An
   XOR fed true and complement from each line (the mixer's output stage doubled into a
   matched OUT/OUTB pair, about 4 transistors a line) passes every arc through one
   switching device of the same kind, 8 transistors instead of 12; the replica copies it.
   It removes the nominal arc difference (and the B arcs' 0.12 ps) but not a line's skew,
   and OUT/OUTB's own mismatch comes back as skew.
4. **Dividing DCLK_E and DCLK_O first, combining rising edges only** (the edge combiner of
   Section 3.2 of "A Design of a Dual Delay Line DLL with Wide Input Duty Cycle Range": a
   frequency division of each line's output so that only its rising edges make output
   edges, then the XOR). No falling edge of a line reaches CKOUT, so the lines' skew, nominal
   and mismatch, and the line part of the alternation go; what is left is each divider's own
   rise/fall difference (div2 here: 0.03 ps nominal at its real load) and the XOR's arcs. In
   Tadlo's timing the two lines' rising edges alone give one edge a period: CKOUT's rising
   edges only. The falling edges then need two more lines (or a quarter-rate divider with
   four lines), or a doubler whose half-period delay is a third controlled line, as the
   reference's "after edge synthesis, it was doubled" implies. Cost: one or two more lines
   (575 transistors and about 110 uW each at tt), two toggle flops (32 transistors each), a
   third loop for the added line, and the odd loop's duty control moves to it: an
   architecture change, not a cell change.

## Not run, or left open
- Only the lines carry mismatch here; div2's, the XOR's and obuf's own mismatch, which would
  add to both alternations, was not run.
- The positions are the recorded ones at each corner; the lock positions of a mismatched
  line move with its mean delay (a few ps), which moves its tap by a fraction of a stage.
- Bench line under signoff runs with `-skew 0`, without this part, for CI's budget
  (signoff/pending, ci-budget); by hand (`make lineskew CORNER=C`) it finds the lock
  positions at its corner from one nominal run at a guessed pair, as it would under signoff.
  That finder was not run through `signoff sim` here. Its finder was checked on the tt run's nominal waves: from the recorded 78 /
  138 it moves to 81 / 140 (FB 4.4 ps before the input's crossing in the open path at those
  codes, CKOUT high 105.05 ps), three and two fine steps away, a tenth of a stage. Its cost
  is that of 18 runs of the top a temperature (the tt seeds' runs here took 116 s each on
  average on this machine, loaded to 13 to 16 on 8 cores; their 1 ps steps over 1.5 to 1.7 ns
  are about 1,560 time points), roughly 20 to 35 core-minutes a temperature against the
  span's 2: far more than the few core-minutes aimed at. The only ways down found are fewer
  seeds or one temperature, which the convention and the row's temperatures do not allow;
  the run length is already the least that gives a settled edge of each sense.
