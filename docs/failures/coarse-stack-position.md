# coarse: uneven tap steps from stack positions in the selection tree

Seen: with the first selection tree (plain NAND3, NOR2 and NAND2 gates, one series stack
each), the cell bench at tt gave tap-to-tap steps through TA and TB of 25.3 ps inside each
pair of taps that share stack positions, but 16.6 to 28.8 ps across the group boundaries:
the selection delay moved by about 9 ps from tap to tap, against a stage of 25 ps.

Cause: a series input's delay depends on where it sits in its stack. With the other inputs
static and on, the inner stack nodes (each with its {cwire} and junctions) that charge and
discharge with the output differ with the position of the switching device. Each tap's
path crossed a different mix of top, middle and bottom positions at the three collecting
levels.

Fix: symmetric collecting gates. Each NAND3, NOR2 and NAND2 repeats its series network
once per input, rotated, so every input sits once at every position and every tap sees the
same selection delay. Steps now stay within 25.1 to 25.4 ps at tt (1.0% spread). It costs
60 transistors (402 instead of 342).
