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

**Fix (proposed, not made).** Apply a boundary step on two CLK8 edges so that the swapped
tap is weightless before and after its swap: going up, F first and the taps one edge later;
going down, the taps first and F one edge later (one pending flop in the controller, one
controller cycle more on down-steps across a boundary). Listed in signoff/pending as
line-code-boundary until the logic changes.
