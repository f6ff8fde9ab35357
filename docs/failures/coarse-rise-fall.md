# coarse: 14 ps rise/fall difference in the selection path

Seen: with the symmetric tree at its first sizes (every device nfin=1 except the output
NAND2's nfin=3), the cell bench at tt (then loaded by a copy of the mixer's input devices)
gave IN to TA 71.7 ps for rising edges and 57.8 ps for falling edges, for every tap. The
chain itself was balanced (per stage within 0.05 ps); the whole difference was in the four
selection levels. A level-by-level run at tt (tap 0 selected) gave, tap to TA, 12.4 + 14.2
+ 12.5 + 12.3 ps on the rising path against 9.4 + 7.3 + 10.0 + 8.9 ps on the falling one.

Cause: every transition on the rising path was a weak one: the tap NAND2's two nfin=1 NMOS
in series, a single nfin=1 PMOS pulling up the NAND3's output together with the inner
nodes of its three stacks, a single nfin=1 NMOS pulling down the NOR2's output and its
PMOS stacks' inner nodes, and the output NAND2's PMOS. The falling path had three parallel
stacks in the NAND3 and two in the NOR2. A rise/fall difference in a line is deterministic
jitter at the output clock, whose edges come from both edges of DE.

Fix: code NMOS nfin=2, NAND3 PMOS nfin=2, NOR2 NMOS nfin=2 and PMOS stacks nfin=2, output
NAND2 PMOS nfin=5. The remaining selection difference (about +1.7 ps, rising slower) is
left on purpose: it cancels the input stage's -1.9 ps, which comes from the sharp IN edge,
so that IN to TA is balanced. IN to TA/TB now differs by at most 0.34 ps between rising
and falling edges at tt (every tap), about 1 ps at ss.
