# A clock through the adc_bridge's unknown band counts twice

**Seen.** With the adc_bridge's in_low / in_high at 35% / 65% of vdd and the controller's
clock taken straight from the d_cosim input, the first CLK8 edge after reset acted as two
edges: the controller's start edge and its first decision both fell on it (P_E was 16 and INT
high right after the 2.5 ns edge, one CLK8 early). The same controller behind the filtering
wrapper moved only at the second edge, as specified.

**Cause.** Between in_low and in_high the adc_bridge outputs UNKNOWN, which d_cosim passes to
Icarus as x. Verilog counts both 0 -> x and x -> 1 as rising edges, so every clock edge that
crosses the band is two posedges. The detector inputs pass x into the controller's state in
the same way.

**Fix.** The wrapper uses an input bit only when it is a strong 1 (`=== 1'b1`): x reads as 0,
0 -> x -> 1 is one rising edge, and an unknown reset reads as reset asserted. The cosim deck
now uses in_low / in_high at 45% / 55% of vdd on purpose, so that every clock edge crosses
the band, and checks that INT rises 26 ps (tt) after the second CLK8 edge, not after the
first; the Icarus bench drives its wrapper's clock through x at every rise and compares the
wrapper's word with a controller on a clean clock (0 differences in 120 edges).
