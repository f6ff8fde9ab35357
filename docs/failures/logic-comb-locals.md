# A combinational block that kept a local variable's value

**Seen.** Icarus simulated the controller correctly, but a yosys run (`read_slang`,
`proc`, `check -assert`) failed with 22 "found logic loop" warnings on 9-bit and 12-bit
locals of the next-state block.

**Cause.** Four locals of the `always_comb` block (the clamped new P_E, the actual move of
P_E and the odd decision flag among them) were assigned only on the path after the start
edge, not on the start edge's path. Synthesis must then hold their old value: a
combinational loop (or a latch), invisible in simulation because nothing read them there.

**Fix.** Every local gets a value at the top of the block, before any branch. After the fix
`check -assert` passes, no latch is inferred, and the generic synthesis has 124 flip-flops,
every one with the asynchronous active-low reset to a constant.
