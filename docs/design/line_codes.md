# A line's codes changed while its edges are in flight

The decoder (rtl/tadlo_dec.sv) turns a position into the coarse taps and the mixer's
thermometer in one combinational step, and the controller registers both on the same CLK8
edge. CLK8 is E/4, so the new code reaches the line's pins at a fixed phase of E's edges
(at tt, E's rise + t_div4 57.7 ps + t_cq 51.9 ps, about 110 ps: the model's tt parameters,
tests/cases/model_tt.txt), and whether an edge is at the taps being swapped when they swap
depends on the position. At a segment boundary the zig-zag of "Line codes" (Architecture and
the contracts between blocks) swaps the tap that has no weight after the step, but F15 (or
F0) changes on the same edge, so in one direction the swapped tap has weight 1/16 before
the step (going up) or gets it with the step (going down).

## The run
`tclsh benches/line_codes.tcl -corner tt -dir build/run/line_codes_tt -cases boundary,inside
-jobs 2` (docs/design/benches.md, line_codes), schematic, tt, this tree. The line as bench
line drives it (kit inverter, 2.4 GHz, 15 ps edges through 100 ohm, a copy of the XOR's
input), every code pin from a PWL source with 10 ps edges through a kit inverter, all the
changing pins at one time; the code goes P -> P+1 -> P ... every two periods, at 8 phases of
the line's clock (-12, 40, 92, 144, 196, 248, 300 and 352 ps after the rising edge at the
line's input), each phase up and down: 16 changes and 68 judged edges a case, 1 ps maximum
step. The bench's own analysis stopped on a pairing error of the first form of `tadlo.lineskew
codes` (it paired from the first judged input edge, and the line's 318 ps delay is longer than
half the period); with the pairing from the run's start (fixed, with a test), the same command
the bench runs was run on the same waves:
`python3 -m tadlo.lineskew codes --waves build/run/line_codes_tt/CASE/waves.txt --vdd 0.7
--input 'v(in_b)' --output 'v(out)' --from-ns 0.675 --to-ns 14.789583 --changes-ns
1.091667,...,13.956250 --step-ps 1.7 --dmax-ps 900 --tag CASE_` (its output in
build/run/line_codes_tt/CASE/edges.txt).

## Results
| corner, case | positions, pins that change | edges | swallowed or doubled | worst displacement | displaced over 1.7 ps | run folder |
|---|---|---|---|---|---|---|
| tt, inside | 77 <-> 78, F13 | 68 | none | +0.92 ps | 0 | build/run/line_codes_tt/inside |
| tt, boundary | 79 <-> 80, C4 C6 F15 | 68 | none | +2.96 ps | 3 (edges 5, 38, 40) | build/run/line_codes_tt/boundary |
| tt, boundary_odd | 95 <-> 96, C5 C7 F0 | 68 | none | +2.02 ps | 1 (edge 13) | build/run/line_codes_tt_odd/boundary_odd |
| ss, boundary | 79 <-> 80, C4 C6 F15 | 68 | none | +3.14 ps | 6 (edges 13, 15, 46, 48, 54, 63) | build/run/line_codes_ss/boundary |

The two later rows were run after the fix of the pairing, by the bench itself:
`tclsh benches/line_codes.tcl -corner tt -dir build/run/line_codes_tt_odd -cases boundary_odd
-jobs 1` and `tclsh benches/line_codes.tcl -corner ss -dir build/run/line_codes_ss -cases
boundary -jobs 1` (logs build/run/line_codes_tt_odd.log and line_codes_ss.log).

Held delays in the boundary run: P = 79 rise 317.63 / fall 315.60 ps, P = 80 rise 318.89 /
fall 316.93 ps (a step of 1.3 ps). A clean change leaves the edge on either side half a step
from its neighbours' mean (0.65 to 0.75 ps in every row of the inside case).

**The fault.** Both displaced edges come with a step down, 80 -> 79 (TA from tap 6 back to
tap 4 while F15 clears, so tap 4 takes 1/16 of the weight on the same edge that connects
it), at the phase where the edge in flight is between taps 4 and 6 when the code arrives:
change 9 (196 ps after a rising edge entered; edge 38, a rise, 321.22 ps, 2.3 ps later than
P = 80's rise and 3.6 ps later than P = 79's) and change 1 (-12 ps, i.e. 196 ps after a
falling edge entered; edge 5, a fall, 318.38 ps, 1.5 ps beyond P = 80's fall). The edge
had already passed tap 4 and not yet tap 6: TA, switched to tap 4, rises only when the new
code has passed the selection gates, some 40 ps after tap 4's own edge, and the mixer takes
1/16 of that late edge, about 2.5 ps. Edge 40's -1.77 ps is the trend of its neighbour
edge 38, not a displacement of its own. Going up (79 -> 80: tap 4 leaves with its weight)
no edge moved more than 0.95 ps. No edge was swallowed or doubled: the weight is 1/16.

The other rows agree. At tt, boundary_odd: change 3 (96 -> 95, tap 5 back on TB while F0
sets, 40 ps after a rising edge entered and 249 ps after the falling edge 13 entered) left
that fall at 345.70 ps, 2.0 ps from its neighbours' mean.
At ss, boundary (a fine step of about 2 ps there; P = 79 rise 436.2 / fall 434.7 ps, P = 80
rise 437.9 / fall 436.9 ps): every displaced edge is on a step down; edge 46 (change 11, a
rise, 440.18 ps) is 2.3 ps beyond P = 80's delay, edges 13 and 54 about 1 ps beyond, and
edges 15, 48 and 63 are their neighbours' trend or lie within 0.9 ps of the range. Steps up
stayed within 1.3 ps at ss and 0.95 ps at tt.

Where it bites in the loop: at tt the update lands about 110 ps after E's rise, when the
line's edges in flight are near taps 2, 10 and 18 (58 ps to tap 0, 25.3 ps a stage); a
step down across the boundaries whose swapped taps straddle one of them (P = 32, 48, 160,
176, 288, 304) moves one output edge by about 2.5 ps beyond its code. The recorded lock
positions at tt (78 and 138) dither across no such boundary (the even line's dither crosses
79 <-> 80, whose taps 4 and 6 hold no edge at that phase), so the closed loop's figures at tt
are not touched; at other corners, temperatures and input rates the phase and the taps
move, and a loop dithering across such a boundary would add that much to its jitter.

## Proposed retiming (not made: rtl/ is unchanged)
A swap must happen on an edge where the swapped tap has no weight before and after it:
- **Two-step boundary moves in the controller.** A step that crosses a segment boundary
  (its coarse taps change) is applied on two CLK8 edges. Going up (16 s + 15 -> 16 s + 16):
  first F at the boundary's full value (n = 16 or 0) with the old taps, which already gives
  the new position's delay; then the new taps, the swapped one weightless. Going down: first
  the new taps with F still at the boundary's value (the delay unchanged), then F. One
  extra flop (the pending half-step) and its mux in front of the code registers; the delay
  reaches its new value on the first edge going up and one CLK8 later going down, so the
  phase-domain model's latency for those steps grows by one controller cycle.
- **Or in the decoder alone**: decode the coarse taps from the position one CLK8 earlier
  when stepping down and the mixer from the present one (and the other way round going up),
  i.e. register C and F with the direction's order. The same extra cycle on down-steps.
Moving the update's phase (a delay on CLK8 to the code flops) cannot avoid it: the edges in
flight stand at three taps at every phase, and the lock positions differ by corner.

## Not run
ff, the inside and boundary_odd cases at ss, and every case at other positions (one run of
14.8 ns a case, 10 to 12 minutes of a core on this loaded machine). The positions are near
tt's even lock position; the phases are 52 ps apart, so the worst phase was sampled to
within about two stages.
