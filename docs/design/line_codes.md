# A line's codes changed while its edges are in flight

A line's position P is turned into its coarse taps C and its mixer thermometer F by the
decoder (rtl/tadlo_dec.sv), and the codes are registered at CLK8's rising edge. CLK8 is E/4,
so a new code reaches the line's pins at a fixed phase of E's edges (at tt, E's rise +
t_div4 57.7 ps + t_cq 51.9 ps, about 110 ps: the model's tt parameters,
tests/cases/model_tt.txt), and whether an edge in flight is at the taps being swapped when
they swap depends on the position.

At a segment boundary (16 s - 1 <-> 16 s) the zig-zag of "Line codes" (Architecture and the
contracts between blocks) swaps one tap and changes F15 (even s - 1 to odd s) or F0 (odd
s - 1 to even s). Take 79 <-> 80: at 79, TA = tap 4 with 1 unit of 16, TB = tap 5 with 15;
at 80, TA = tap 6 with none, TB = tap 5 with 16. Loaded on one edge:
- going up (79 -> 80) the tap that leaves, tap 4, has 1/16 of the weight before the edge and
  none after it;
- going down (80 -> 79) the tap that arrives, tap 4, gets 1/16 of the weight on the same edge
  that connects it.

The second is the direction that moved edges (the record below): an edge in flight that has
passed tap 4 and not yet tap 6 reaches TA only when the new code has passed the selection
gates, and the mixer passes 1/16 of that late edge. At 95 <-> 96 the same holds on TB (tap 5
leaves for tap 7; going down tap 5 comes back and gets its unit as F0 sets).

## The two-edge order (rtl/tadlo_codes.sv)
The code registers of a line are the module tadlo_codes (committed at 0af7d93; one instance
a line, the controller's next position p in, the registered C and F out, with a flag `half`
that a second half is due). A +-1 step that crosses a segment boundary is loaded in two
halves, on two CLK8 edges one CLK8 period apart:
- **up** (16 s - 1 -> 16 s): first edge, F of the new position with the old taps (F at the
  boundary's value puts all the weight on the tap both positions share: the new position's
  delay); next edge, C of the new position (the tap swapped has no weight on either side);
- **down** (16 s -> 16 s - 1): first edge, C of the new position with F held (the tap swapped
  has no weight, the delay is still the old position's); next edge, F of the new position.

Every intermediate word is a valid code that gives one of the two positions' delays. The top
end (P = 16 (NC-1)) shares its taps with P - 1 and is no boundary. Any other move (a step
inside a segment, any move of more than one position) loads C and F on one edge.

With the order put in the decoder's inputs instead (C and F decoded from positions one CLK8
apart), the same order reads: going down, C from the new position and F from the old one at
the first edge; going up, F from the new position and C from the old one. The earlier form of
this page had that variant the other way round (going down, C from the old position and F from
the new one, and going up the reverse): that order gives the swapped tap 1/16 of the weight at
its swap in both directions (going down, tap 6 takes F15's unit and is then swapped for tap 4;
going up, tap 6 is connected and gets the unit on the same edge), and its intermediate word
gives a delay outside both positions': the fault again.

## What it costs
- **Latency.** Going up the delay reaches its new value at the first edge, as before; going
  down, one CLK8 later (the first edge leaves the delay unchanged). Only the +-1 steps across
  a boundary take the second edge: one step in 16. The code registers are busy on that second
  edge; the controller keeps p unchanged there (tadlo_codes loads a move asked for then at
  once, both halves together). In the controller as merged here (d88cdad; the controller's
  page "rtl: the controller logic", sections The code registers and Synchronisers and the
  decision cadence) the even loop's decision slot holds at the edge where a second half lands,
  in both directions, so the decision after a boundary step comes one CLK8 later (k + 4, not
  k + 3) and reads a compare taken after the new delay; the odd loop's second PRE is held one
  edge more where the odd line's second half lands. Those steps alone pay the CLK8.
- **Gates.** A generic yosys synthesis (`read_slang rtl/tadlo_dec.sv rtl/tadlo_codes.sv --top
  tadlo_codes; proc; check -assert; synth -flatten -top tadlo_codes; stat`, at 0af7d93) gives
  228 cells a line: 50 flip-flops (C 24, F 16, the last position asked for 9, the flag 1) and
  178 gates, of which the decoder alone (the same synthesis with top tadlo_dec) is 104. Against
  the codes registered straight from the decoder (40 flip-flops), tadlo_codes adds 10
  flip-flops and about 74 gates a line (the compare of p with the last position plus one, the
  boundary test and the load enables), 20 flip-flops and about 150 gates for the two lines.
  The 9-bit last position repeats what the controller holds as P; sharing it would save 9 of
  the 10 flip-flops.

## The bench
`tclsh benches/line_codes.tcl -corner C -dir build/run/line_codes_C -cases CASE -jobs 1`
(the benches page, section line_codes), schematic, the tree at commit 1cf51f5 (the bench and
its testbench) with rtl/tadlo_codes.sv of 0af7d93. The line as bench line drives it (kit
inverter, 2.4 GHz, 15 ps edges through 100 ohm, a copy of the XOR's input as load), every
code pin from a PWL source with 10 ps edges through a kit inverter.

The pins follow the product's own order: benches/line_codes_tb.sv runs rtl/tadlo_codes.sv and
rtl/tadlo_dec.sv under Icarus on a CLK8-like clock whose rising edges come at the bench's
times, with the positions P -> P+1 -> P ...; the words registered at each edge set which pins
switch and when. Each step has two CLK8 edges, one CLK8 period apart (8 input cycles at
4.8 GHz, 4 periods of the line's clock, 1666.7 ps), so both halves land at the same phase of
the line's clock. Two line periods pass between a step's second edge and the next step's
first. The steps come at 8 phases of the line's clock (-12, 40, 92, 144, 196, 248, 300 and
352 ps after the rising edge at the line's input), each phase up and down: 16 steps, 32 CLK8
edges, 196 judged edges a case, a 42.8 ns run, 1 ps maximum step. The bench fails if a word
is missing or garbled, or if a step's last edge leaves a code other than its position's.
The edges where pins switch, as Icarus gave them (the bench's log): boundary, each step up F15
at its first edge and C4 C6 at its second, each step down C4 C6 at the first and F15 at the
second; boundary_odd the same with F0 and C5 C7; inside F13 at the first edge of every step
and nothing at the second.

The check is unchanged: `tadlo.lineskew codes` judges every output edge, none swallowed or
doubled, none more than one fine step (1.7 ps) from the mean of its neighbours of the same
sense. A clean step leaves the edges on either side about half a step from that mean.

## Results with the two-edge order and the mixer's faster bit inverter
Commands as below: `tclsh benches/line_codes.tcl -corner C -dir build/run/line_codes_C -cases
CASE -jobs 1` for C = tt and ss and each case, one ngspice thread a run, three runs side by
side on three cores (logs build/run/line_codes_C_CASE.log). Schematic. The tree at 1881009:
the bench and rtl/tadlo_codes.sv as below, the phase mixer with its bit inverters at nfin=3
(nfin=1 in the runs below; the cell's page, "Unit i" and "A bit that changes while MIX
moves"). Run time: ngspice's analysis time of one core.

| corner, case | positions; pins at a step's first / second CLK8 edge | edges judged | swallowed or doubled | worst displacement (edge, step) | displaced over 1.7 ps | run folder | run time |
|---|---|---|---|---|---|---|---|
| tt, boundary | 79 <-> 80; up F15 / C4 C6, down C4 C6 / F15 | 196 | none | +0.94 ps (142, 80 -> 79, second edge) | 0 | build/run/line_codes_tt/boundary | 783 s |
| tt, boundary_odd | 95 <-> 96; up F0 / C5 C7, down C5 C7 / F0 | 196 | none | +1.00 ps (45, 96 -> 95, second edge) | 0 | build/run/line_codes_tt/boundary_odd | 736 s |
| tt, inside | 77 <-> 78; F13 / none | 196 | none | +0.85 ps (134, 78 -> 77) | 0 | build/run/line_codes_tt/inside | 750 s |
| ss, boundary | 79 <-> 80; as at tt | 196 | none | +1.54 ps (166, 80 -> 79, second edge) | 0 | build/run/line_codes_ss/boundary | 1044 s |
| ss, boundary_odd | 95 <-> 96; as at tt | 196 | none | +1.50 ps (93, 96 -> 95, second edge) | 0 | build/run/line_codes_ss/boundary_odd | 756 s |
| ss, inside | 77 <-> 78; as at tt | 196 | none | +1.62 ps (158, 78 -> 77) | 0 | build/run/line_codes_ss/inside | 1032 s |

No edge was swallowed or doubled and none is displaced more than 1.7 ps at either corner; the
worst of each case is, as before, the edge where the mixer's bit changes (at tt boundary
+0.99 -> +0.94, boundary_odd +1.12 -> +1.00, inside +0.88 -> +0.85 ps). Held delays (rise /
fall, ps; edges displaced less than 0.05 ps): tt, P = 77 314.79 / 312.63, 80 318.95 /
316.80, 96 346.41 / 344.37; ss, P = 77 432.28 / 430.64, 78 434.25 / 432.59, 80 438.05 /
436.33, 96 473.59 / 472.05.

The worst edge of each ss case is still the one where the mixer's bit changes while MIX
moves, 300 ps after a rising edge entered, as below, now inside the limit:
- ss, boundary: step 80 -> 79, second edge (F15 clears), edge 166: that rise left at 438.67
  ps, 0.61 ps later than P = 80's rise (438.05 ps; 0.87 ps with the nfin=1 inverter):
  +1.54 ps from its neighbours' mean (+1.79 ps before);
- ss, inside: step 78 -> 77 (F13 clears), edge 158: that rise left at 434.89 ps, 0.64 ps
  later than P = 78's rise (434.26 ps; 0.89 ps before): +1.62 ps (+1.86 ps before).
- ss, boundary_odd: step 96 -> 95, second edge (F0 sets), edge 93: the fall left 0.58 ps
  later than P = 96's fall (0.72 ps before): +1.50 ps (+1.63 ps before).
The margin left at ss is small (0.08 ps in inside): the faster inverter shortens the unit's
gap, it does not close it (failure note line-code-mixer-bit-in-transition). The runs below
are the record of the nfin=1 inverter; their folders were reused by the runs above.

## Results with the two-edge order (bit inverter nfin=1)
Commands: `tclsh benches/line_codes.tcl -corner C -dir build/run/line_codes_C -cases CASE
-jobs 1` for C = tt and ss and each case, one ngspice thread a run, the two corners side by
side on two cores (logs build/run/line_codes_C_CASE.log). Schematic. The tree at 1cf51f5,
rtl/tadlo_codes.sv as committed at 0af7d93 (unchanged through the merge 31c4106). The two
boundary runs were started a few minutes before that commit, from the same bench text (its
header comments aside) with a stand-in for the module that was not committed; their
words.txt are byte for byte the words 0af7d93's module gives for the same stim.txt (run
under the same testbench and compared). Run time: ngspice's analysis time of one core.

| corner, case | positions; pins at a step's first / second CLK8 edge | edges judged | swallowed or doubled | worst displacement (edge, step) | displaced over 1.7 ps | run folder | run time |
|---|---|---|---|---|---|---|---|
| tt, boundary | 79 <-> 80; up F15 / C4 C6, down C4 C6 / F15 | 196 | none | +0.99 ps (142, 80 -> 79, second edge) | 0 | build/run/line_codes_tt/boundary | 848 s |
| tt, boundary_odd | 95 <-> 96; up F0 / C5 C7, down C5 C7 / F0 | 196 | none | +1.12 ps (45, 96 -> 95, second edge) | 0 | build/run/line_codes_tt/boundary_odd | 880 s |
| tt, inside | 77 <-> 78; F13 / none | 196 | none | +0.88 ps (134, 78 -> 77) | 0 | build/run/line_codes_tt/inside | 797 s |
| ss, boundary | 79 <-> 80; as at tt | 196 | none | +1.79 ps (166, 80 -> 79, second edge) | 1 (edge 166) | build/run/line_codes_ss/boundary | 810 s |
| ss, boundary_odd | 95 <-> 96; as at tt | 196 | none | +1.63 ps (93, 96 -> 95, second edge) | 0 | build/run/line_codes_ss/boundary_odd | 828 s |
| ss, inside | 77 <-> 78; as at tt | 196 | none | +1.86 ps (158, 78 -> 77) | 1 (edge 158) | build/run/line_codes_ss/inside | 789 s |

Held delays (rise / fall, ps): tt, P = 77 314.82 / 312.74, 78 316.25 / 314.19, 79 317.63 /
315.60, 80 318.96 / 316.95, 95 345.26 / 343.02, 96 346.62 / 344.36; ss, 77 432.30 / 430.79,
78 434.26 / 432.75, 79 436.17 / 434.66, 80 438.02 / 436.52, 95 471.98 / 470.20, 96 473.87 /
472.03. A fine step is 1.3 to 1.4 ps at tt and 1.8 to 1.9 ps at ss, so a clean step leaves
the edges beside it 0.65 to 0.7 ps (tt) and 0.9 to 0.95 ps (ss) from their neighbours' mean.

**The tap swaps.** At both corners the CLK8 edges that swap a tap at zero weight (a step up's
second edge, a step down's first) moved no edge by more than 0.24 ps from its neighbours'
mean, at every phase; the boundary fault of the record below is gone: at tt the boundary
case's worst went from +2.96 ps to +0.99 ps, at ss from +3.14 ps to +1.79 ps.

**What still moves: a mixer bit changing while MIX moves.** The worst edge of every case
comes with the mixer's bit, and at ss two cases go over the limit by 0.09 and 0.16 ps:
- ss, boundary: step 80 -> 79, second edge (F15 clears), 300 ps after a rising edge
  entered: that rise left at 438.89 ps, 0.87 ps later than P = 80's rise and 2.7 ps later
  than P = 79's;
- ss, inside: step 78 -> 77 (F13 clears, one edge) at the same phase: that rise left at
  435.15 ps, 0.89 ps later than P = 78's rise;
- ss, boundary_odd: step 96 -> 95, second edge (F0 sets), 143 ps after a rising edge entered:
  the fall then in the line left 0.72 ps later than P = 96's fall (1.63 ps, inside the limit).
The same at tt is smaller (tt boundary's edge 142, 0.33 ps beyond P = 80's rise;
boundary_odd's edge 45, a fall 0.45 ps beyond P = 96's). In each the bit's pin switched while
MIX was in its transition (at ss MIX moves in about 100 ps), and MIX crossed 0.7 to 0.9 ps
late. A bit that clears made a rise late, a bit that sets a fall; the mixer's unit drives one
enable of each branch straight from the bit and the other through its bit inverter, so for
that inverter's delay the unit pulls on one side through neither branch (failure note line-
code-mixer-bit-in-transition; read at first from the topology and the senses, since measured
on the mixer alone: the mixer's page, "A bit that changes while MIX moves"). It is the same inside a segment, where a step has one edge and swaps no tap (ss
inside, a case not run before), so it is no effect of the two-edge order. Its fix is in the
mixer (the enables of a unit switching together or making before they break); the logic cannot
time the codes away from it, since a code lands at a fixed phase of E and the edges' place at
that phase moves with the position and the corner.

## The record of the fault: both halves on one edge
Run before tadlo_codes, at commits d6ed3e6 (tt, boundary and inside) and 91536a7 (tt,
boundary_odd; ss, boundary), schematic: the old form of the bench, every changing pin at one
time, the code P -> P+1 -> P ... every two periods at the same 8 phases, 16 changes and 68
judged edges a case. Commands: `tclsh benches/line_codes.tcl -corner tt -dir
build/run/line_codes_tt -cases boundary,inside -jobs 2` (its analysis by hand after the
pairing fix, with the same command the bench runs), `tclsh benches/line_codes.tcl -corner tt
-dir build/run/line_codes_tt_odd -cases boundary_odd -jobs 1` and `tclsh
benches/line_codes.tcl -corner ss -dir build/run/line_codes_ss -cases boundary -jobs 1`. (The
folder names build/run/line_codes_tt and line_codes_ss are those of the runs above now.)

| corner, case | positions, pins that change | edges | swallowed or doubled | worst displacement | displaced over 1.7 ps | run folder |
|---|---|---|---|---|---|---|
| tt, inside | 77 <-> 78, F13 | 68 | none | +0.92 ps | 0 | build/run/line_codes_tt/inside |
| tt, boundary | 79 <-> 80, C4 C6 F15 | 68 | none | +2.96 ps | 3 (edges 5, 38, 40) | build/run/line_codes_tt/boundary |
| tt, boundary_odd | 95 <-> 96, C5 C7 F0 | 68 | none | +2.02 ps | 1 (edge 13) | build/run/line_codes_tt_odd/boundary_odd |
| ss, boundary | 79 <-> 80, C4 C6 F15 | 68 | none | +3.14 ps | 6 (edges 13, 15, 46, 48, 54, 63) | build/run/line_codes_ss/boundary |

Held delays in the tt boundary run: P = 79 rise 317.63 / fall 315.60 ps, P = 80 rise 318.89
/ fall 316.93 ps (a step of 1.3 ps).

Every displaced edge came with a step down, 80 -> 79 (TA from tap 6 back to tap 4 while F15
clears, tap 4 taking 1/16 of the weight on the edge that connects it), at the phase where the
edge in flight is between taps 4 and 6 when the code arrives: at tt change 9 (196 ps after a
rising edge entered; edge 38, a rise, 321.22 ps, 2.3 ps later than P = 80's rise and 3.6 ps
later than P = 79's) and change 1 (-12 ps, i.e. 196 ps after a falling edge entered; edge 5,
a fall, 318.38 ps, 1.5 ps beyond P = 80's fall). TA, switched to tap 4, rises only when the
new code has passed the selection gates, some 40 ps after tap 4's own edge, and the mixer
takes 1/16 of that late edge, about 2.5 ps. Edge 40's -1.77 ps is the trend of its neighbour
edge 38, not a displacement of its own. Going up (79 -> 80: tap 4 leaves with its weight) no
edge moved more than 0.95 ps at tt and 1.3 ps at ss. At tt, boundary_odd: change 3 (96 ->
95, tap 5 back on TB while F0 sets, 40 ps after a rising edge entered and 249 ps after the
falling edge 13 entered) left that fall 2.0 ps from its neighbours' mean. At ss, boundary:
every displaced edge was on a step down; edge 46 (change 11, a rise, 440.18 ps) 2.3 ps beyond
P = 80's delay.

Where it bit in the loop: at tt the update lands about 110 ps after E's rise, when the line's
edges in flight are near taps 2, 10 and 18 (58 ps to tap 0, 25.3 ps a stage); a step down
across the boundaries whose swapped taps straddle one of them (P = 32, 48, 160, 176, 288,
304) would move one output edge by about 2.5 ps beyond its code. Moving the update's phase (a
delay on CLK8 to the code flops) cannot avoid it: the edges in flight stand at three taps at
every phase, and the lock positions differ by corner.

## Not run
ff, and every case at other positions (42.8 ns a case, 13 to 15 minutes of a core at tt and
ss on this machine). The positions are near tt's even lock position; the phases are 52 ps
apart, so the worst phase was sampled to within about two stages, and a phase between two of
them may put a mixer bit nearer MIX's threshold crossing than any run here did.
