# A synchronised reset that starts low in Verilator

**Seen.** With rst_n passed through its two-flop synchroniser (rs, whose output rst_i resets
every other flop), bench logic's Verilator test from random initial states (tb/tb_reset_vl.sv,
8 seeds, `--x-initial unique`) read 209 flop bits whose value in reset depended on the seed:
seeds 1 to 4 showed random state words 50 ps after rst_n fell, seeds 5 to 8 all zeros; 6 edges
after the release every seed agreed (build/run/logic1/vl_runs.log).

**Cause.** The test holds CLK8 stopped through reset. rst_n's fall clears rs, and a flop reset
by rst_i is reset at rst_i's falling edge. Where rs[1] started at a random 0, rst_i never fell:
no edge, and the flops kept their random values until the first CLK8 edge found rst_i low. In
the hardware the reset is a level and every flop is held in reset; the simulator models it by
its edge.

**Fix.** The Verilator build adds `--x-initial-edge`: a flop's move from its start value is an
edge, as in an event-driven simulator (Icarus sees X -> 0 as a falling edge). The 8 seeds then
read 0 seed-dependent bits; a flop without a reset still shows (the planted fault
tests/faults/logic_reset_dropped.patch: tests/faults/README.md).
