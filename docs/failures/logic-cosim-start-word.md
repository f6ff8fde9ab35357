# d_cosim's start word

**Seen.** In `benches/cells/cosim_tb.sp` (tt, ss and ff), at the DC point and at the first
time step (10 fs) 81 of the 86 kit-inverter outputs differ from the controller's reset word:
every one of them is high, including `lock`, `lock_e`, `lock_o`, every coarse tap and every
mixer unit, and PRE, INT and CMP together. The reset word is on every output from 14.3 ps
(tt; 15.3 ps at ss) and clean (no bit between 10% and 90% of vdd) from 17.3 ps (20.3 ps at
ss); from 50 ps to the end of reset no bit differs and none is at a mid level. Two more
runs (decks kept out of the project) showed the other half of the trap: with the
controller connected straight to the wrapper's inputs and rst_n high from time 0, the
Verilog outputs stayed unknown, yet ngspice showed the same clean all-high word for the
whole run, because d_cosim never reported an output that stays at its initial unknown.
d_cosim also warns once, at about 2 ps, "output scheduled with impossible delay (0)"; it
then uses 1 ps.

**Cause.** d_cosim sets every output ZERO at its first call, before the Verilog has run;
Icarus runs its first events only when SPICE asks it to go past time 0, and its outputs reach
the nodes after the model's `delay` (1 ps at least). Every output goes through one kit
inverter, so ZERO on every bit means every code bit high. A value that a Verilog output holds
from the start (its initial unknown) is never sent.

**Fix.** What the logic side can do is done: the wrapper forces its controller's reset low
from 1 ps to 3 ps (a real falling edge, whatever rst_n does at time 0), so the reset word is
sent at about 2 ps and the unknown state can never hide behind d_cosim's start word; the
Icarus bench checks for unknown outputs, which ngspice cannot show. The 14 to 20 ps of
start word cannot be removed from the logic side: d_cosim has no per-bit start value, and
the inversion of every bit is fixed by the analog interface. While reset is low the analog
blocks are held, so the word does no harm there, but a bench that reads `lock` or any code
must ignore the first 50 ps (reading it only after reset is released is enough). This is
a miss of the requirement "reset codes from the first time step", left in the deck as the
figures rst_bad_dc and rst_bad_step1.
