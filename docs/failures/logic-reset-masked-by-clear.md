# A random-state reset test that looked only at the outputs

**Seen.** The first version of tb/tb_reset_vl.sv (Verilator, `--x-initial unique --x-assign
unique`, `+verilator+rand+reset+2`, seeds 1 to 3) printed a hash of every output at each of
600 CLK8 edges. On a copy with the resets of e_rev, re and e_lv removed (the planted fault
tests/faults/logic_reset_dropped.patch) the three hashes were equal to each other and to the
clean controller's (1a037b50250b6850): the test could not see the missing resets. Printing the
flops by name in reset showed the difference at once (state words ...7e04..., ...0006...,
...4000 0023... against all zeros).

**Cause.** The controller clears its whole state at every CLK8 edge spent in RESET (en low
through its two-flop synchroniser, two edges after the reset's release), and the lock decision
clears the run counter re. A flop that misses its asynchronous reset is therefore put right by
the logic before any output depends on it, in this bench; it is still a flop whose value is
unknown during reset and in the first CLK8 periods (an input's first edge, or a design change
that drops the clear, would expose it).

**Fix.** The test prints every flop of the controller by name (its state struct, its
synchronisers and dd_s1, and the output registers) 50 ps after rst_n falls and 6 edges after
the release, as well as the output trace; bench logic counts the bits that differ between 8
seeds (they go into reset_unknown_outputs) and fails a check on any difference. The Icarus
bench checks the same flops for unknown bits in reset, and yosys's synthesis is checked for
flops without an asynchronous reset to a constant.
