# Loop bench: the output ran without its 20 fF

**Seen.** The static phase error stayed near -10 ps at tt and -14 ps at ss after the
phase detector with a threshold of -0.6 ps went in. An open-loop deck of the whole top at
tt (codes held at the loop's lock positions, junction areas on) put FB 45.7 ps after DE's
rising edge and CKOUT 38.8 ps after it: the replica 6.9 ps slower than the path it copies,
with the same XOR arc on both (15.1 ps to X). Taking the phase detector off FB (a
diagnosis deck with a second replica for it) left FB at 45.8 ps; a 12 fF replica load
instead of 20 fF moved it by 2.3 ps only.

**Cause.** The loop bench's deck never put the user's 20 fF on CKOUT. The replica drives its
own 20 fF x cfac, as the buffer it copies should; the real buffer drove only the duty
detector's input and its wire load. So the output was early by the buffer's delay into
20 fF, and every figure of the loop bench was of an unloaded output, the power too (the
20 fF alone takes C V^2 f = 47 uW at tt).

**Fix.** `CLOAD CKOUT 0 20f` in every deck of benches/loop.tcl (common_deck): the
specification's load, an ideal capacitor that is not the IP's, so it does not spread with
cfac. The figures in the README come from runs with it.
