# Odd line lock time above the specification's row

**Seen.** In the Icarus bench the odd line locked 160 to 520 input cycles after the code
transfer (worst 496 at 4.8 GHz, 520 at 3.2 GHz, over 20, 50 and 80% input duty and a line
mismatch of +-3 ps). The specification's row asks for 400 (model). The even line is well
inside its row: 134 to 182 input cycles against 600.

**Cause.** The duty detector gives one decision per PRE, INT, CMP sequence, 3 CLK8 = 24 input
cycles. The odd search needs T/2 of delay from Delta near 0: 65 fine steps at 4.8 GHz and 98
at 3.2 GHz in the bench's model (1.6 ps a step), i.e. 5 to 7 coarse decisions of 16, one to
see the flip, and then up to 15 linear fine decisions back from the coarse overshoot, plus 3
to 5 CLK8 before the first valid decision. 20 to 23 decisions made 480 to 550 input cycles.

**Fix.** The odd search (normal flow only) now steps by 32 positions (two coarse taps) a
decision and, at its flip, bisects that step: -16, then +-8, +-4, +-2, +-1 by the detector's
sign, and the next decision sets lock_o with no step (the controller's header, "Odd loop";
"rtl: the controller logic", "Choices made here"). The even search and the force path are
unchanged. In the logic bench (Icarus 13, its behavioural model) the odd line now locks 208
to 256 input cycles after the transfer over the six lock cases, 256 at most at the search's
worst start (3.2 GHz, the 50% point one step above a multiple of 32, every phase of the
transfer against PRE, INT, CMP), and 288 at 3.2 GHz with a 0.94 ps line step; the two rows
pass. The step of 32 needs 32 line steps under T/2 at 4.8 GHz (104 ps), i.e. a step below
3.2 ps. The phase-domain model (bench `model`) runs the controller's own RTL, so its
odd_lock_cycles follow this search; it was not run here.
