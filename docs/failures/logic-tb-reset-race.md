# A bench reset that was no edge

**Seen.** In the first run of the Icarus bench, the wrapper check compared the wrapper with a
reference controller and found 120 differences in 120 CLK8 edges, although the wrapper's
presets were right.

**Cause.** The reference controller's reset came from a bench variable declared with the
initialiser 0. An initialiser takes effect before any always block waits, so there was no
falling edge of reset, the reference's flip-flops never left their unknown start, and every
comparison failed. (The wrapper under test was right because of its own power-on reset.)

**Fix.** That reset variable now starts unknown and is driven low by the bench, a real
falling edge. The main reset of the bench does the same (unknown at time 0, low at 1 ps),
and the first check reads the reset word 1 ps after that edge.
