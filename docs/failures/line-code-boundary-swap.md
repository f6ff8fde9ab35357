# A step down across a segment boundary moves an edge in flight

**Seen.** Bench line_codes at tt (schematic, run folder build/run/line_codes_tt, the page
"A line's codes changed while its edges are in flight"): with the code stepping 80 -> 79 at
196 ps after an edge entered the line, that edge left 2.3 ps later than position 80's delay
and 3.6 ps later than 79's, beyond one fine step (1.3 ps there) from its neighbours' trend;
twice in 16 changes (a rising and a falling edge), both on steps down. Steps up and the
steps inside a segment (77 <-> 78) moved no edge beyond 0.95 ps. No edge was swallowed or
doubled. The same at tt across 95 <-> 96 (one edge, 2.0 ps) and at ss across 79 <-> 80
(worst edge 3.1 ps from its neighbours' mean, 2.3 ps beyond its code), every time on a step
down.

**Cause.** The decoder changes the coarse taps and F15 on one CLK8 edge. Going down across
the boundary, tap 4 replaces tap 6 on TA and takes 1/16 of the mixer's weight on that same
edge; an edge that has already passed tap 4 (and not tap 6) reaches TA only when the new code
has passed the selection gates, about 40 ps late, and the mixer passes 1/16 of that.

**Fix.** A boundary step is applied on two CLK8 edges so that the swapped tap is weightless
before and after its swap: going up, F first and the taps one edge later; going down, the taps
first and F one edge later. The code registers of a line are the module tadlo_codes
(rtl/tadlo_codes.sv, commit 0af7d93), and bench line_codes now drives the line's pins from
that module's own words, run under Icarus (benches/line_codes_tb.sv, commit 1cf51f5). With it
(run folders build/run/line_codes_tt and line_codes_ss, cases boundary, boundary_odd and
inside, schematic) the CLK8 edges that swap a tap moved no edge by more than 0.24 ps from its
neighbours' trend at tt and ss; the boundary case's worst edge went from +2.96 ps to +0.99 ps
at tt and from +3.14 ps to +1.79 ps at ss. What is left over the 1.7 ps limit at ss (one edge
in boundary, one in inside) comes with a mixer bit changing while MIX moves, inside a segment
as much as at a boundary: failure note line-code-mixer-bit-in-transition (the page "A line's
codes changed while its edges are in flight", Results with the two-edge order). The cost: one
CLK8 more before the delay moves on a step down across a boundary, and about 10 flip-flops and
74 gates a line, and the controller's next decision after such a step one CLK8 later. The
controller uses tadlo_codes from commit d88cdad on; the item line-code-boundary of
signoff/pending still describes the one-edge fault.
