# A mixer bit that changes while MIX moves makes the edge late (ss)

**Seen.** Bench line_codes at ss with the two-edge boundary order (schematic, run folders
build/run/line_codes_ss/boundary and boundary_odd, commit 1cf51f5 with rtl/tadlo_codes.sv of
0af7d93; the page "A line's codes changed while its edges are in flight"; inside as well,
build/run/line_codes_ss/inside). The tap swaps themselves, now at zero weight, moved no edge
by more than 0.24 ps. The edges that moved most are the ones in the mixer when its bit
changes:
- boundary, step 80 -> 79 at 300 ps after a rising edge entered, its second edge (F15 clears):
  that rise left at 438.89 ps, 0.87 ps later than P = 80's rise (438.02 ps) and 2.7 ps later
  than P = 79's (436.17 ps): 1.79 ps from its neighbours' mean, over the 1.7 ps limit (one
  edge of 196);
- inside, step 78 -> 77 (F13 clears, one edge, no tap swapped) at the same phase, 300 ps after
  a rising edge entered: that rise left at 435.15 ps, 0.89 ps later than P = 78's rise (434.26
  ps): 1.86 ps from its neighbours' mean, over the limit (one edge of 196);
- boundary_odd, step 96 -> 95 at 143 ps after a rising edge entered, its second edge (F0
  sets): the fall then in the line left at 472.75 ps, 0.72 ps later than P = 96's fall (472.03
  ps): 1.63 ps from its neighbours' mean, just inside the limit.
In each the bit's pin switched inside MIX's transition, its half-supply crossing 29, 25 and 18
ps before MIX's (boundary: F15's pin at 35.5755 ns, MIX at 35.6048 ns; inside: F13 at 33.9088
ns, MIX at 33.9343 ns; boundary_odd: F0 at 20.4198 ns, MIX at 20.4376 ns), and MIX crossed
0.9, 0.9 and 0.7 ps later after its input edge than at the edge of the same sense one period
before, at the old code. At tt the same changes stayed within 1.12 ps (MIX moves in about 60
ps there, 100 ps at ss).

**Cause (measured).** In a mixer unit the bit drives one enable of each tri-state branch
directly and the other through the unit's bit inverter (FBi), so for the inverter's delay
after the bit changes one side of the unit has neither enable on. A bit that clears (F15
here) turns the TB branch's nmos off at once and the TA branch's nmos on one inverter later:
while MIX falls (the line's output rising), that unit pulls no current for that time, and
the rise is late. A bit that sets (F0 here) does the same to the pmos side: while MIX rises
(the output falling) the fall is late. A run of the mixer alone at ss (the cell page, "A bit
that changes while MIX moves"; several mixers on ideal taps, one bit changing at a chosen
time) gave the same: with code 16 -> 15 at the worst time run, OUT's rise came 0.87 ps after
code 16's (the later code), MIX 0.85 ps late, FB15 crossing half supply 7.7 ps after F15;
with FB15 made an ideal complement of F15 (no delay) the same change left +0.14 ps. What
remains with the ideal complement (up to +0.28 ps) is the crossing itself: with both enables
of a side near half supply, near the threshold at ss, the unit's current dips.

**Fix (made: it shortens the gap; it does not close it).** The bit inverter is nfin=3 (it
was nfin=1): FBi crosses 5.1 ps after Fi at ss rather than 7.7 ps, and the late edge at the
worst time run drops from +0.87 to +0.61 ps (+0.67 to +0.52 ps when a bit sets). No device
is added; each F pin carries 9 fins instead of 5. Wider inverters gain little (nfin=4
+0.59 ps; a skewed inverter a side, 32 more transistors, +0.55 ps), because the inverter
cannot start before Fi reaches its threshold. A hand-over with no gap at all needs a true and
a complement bit that switch at one time (a second flop output a bit, 16 more pins a line)
or each enable from its own shaped edge (more stages a unit); neither is made. The code's
arrival cannot be timed away from MIX's transitions: a code lands at a fixed phase of E, and
where the line's edges are at that phase depends on the position and the corner. Bench
line_codes with this cell: the page "A line's codes changed while its edges are in flight",
results with the two-edge order.
