# Odd line lock time above the specification's row

**Seen.** In the Icarus bench the odd line locks 160 to 520 input cycles after the code
transfer (worst 496 at 4.8 GHz, 520 at 3.2 GHz, over 20, 50 and 80% input duty and a line
mismatch of +-3 ps). The specification's row asks for 400 (model). The even line is well
inside its row: 134 to 182 input cycles against 600.

**Cause.** The duty detector gives one decision per PRE, INT, CMP sequence, 3 CLK8 = 24 input
cycles. The odd search needs T/2 of delay from Delta near 0: 65 fine steps at 4.8 GHz and 98
at 3.2 GHz in the bench's model (1.6 ps a step), i.e. 5 to 7 coarse decisions, one to see the
flip, and then up to 15 fine decisions back from the coarse overshoot, plus 3 to 5 CLK8
before the first valid decision. 20 to 23 decisions make 480 to 550 input cycles; the time
depends on where the coarse overshoot lands (160 cycles when it lands within a step).

**Fix.** Not done: the search is written as the controller's behaviour is specified (16 up
per coarse decision, 1 down per fine decision), and the model follows the same rules. The
bench keeps the two rows as failing checks. A fine search that halves its step after the
coarse flip (8, 4, 2, 1 by the detector's sign) would need 5 to 7 + 1 + 4 + 1 decisions,
about 264 input cycles at 4.8 GHz and 312 at 3.2 GHz; so would a start nearer Delta = T/2.
Either needs the behaviour (and the model) changed together.
