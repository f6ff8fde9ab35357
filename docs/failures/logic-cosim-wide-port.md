# d_cosim hangs on an Icarus port wider than 32 bits

**Seen.** The first cosim deck, with the wrapper's outputs as one port `output [85:0] dout`,
never left time 0: ngspice printed "Reference value : 0.00000e+00" and ran on at 100% of a
core (stopped after 10 minutes; the same deck without the kit inverters hung too). Two
one-port test modules, one with a 32-bit output and one with a 33-bit output, both under
d_cosim with `simulation="ivlng"`: the 32-bit one ran in well under a second and its
levels were right; the 33-bit one hung at its first output event.

**Cause.** The Icarus shim of d_cosim (ivlng, installed with ngspice 45) keeps one 32-bit
value word per Verilog port and walks a port's changed bits from the mask `1 << (bits - 1)`.
For a port of more than 32 bits that mask is wrong, the upper bits are never cleared from
the change word, and the loop never ends.

**Fix.** The wrapper drives `dout` through three ports of at most 32 bits, in order:
`dout_hi` = dout[85:64], `dout_mid` = dout[63:32], `dout_lo` = dout[31:0]. d_cosim lays
ports out one after another, each MSB first, so the deck's instance line is unchanged: the
same 86 nodes, dout[85] first. The deck `benches/cells/cosim_tb.sp` runs in about 2 minutes
at each corner with it. The input port (4 bits) is not affected.
