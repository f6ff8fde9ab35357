# Icarus rejects a struct's assignment pattern

**Seen.** While the controller's state was put in one packed struct, a test module with
`localparam st_t S0 = '{x: 3'd1, h: '0};` (and the positional `st_t'{3'd1, ...}`) gave
"syntax error / Invalid module item" in Icarus 13 (-g2012); Verilator and yosys's read_slang
took both. A named pattern in a procedural assignment (`y <= '{pd_s1: pd_late, ...}`) is the
same construct. A function writing a struct member with a loop index (`r.mv[i] = ...`)
aborted Icarus's elaboration ("A reference to a net or variable (`i') is not allowed in a
constant expression", then a failed assertion in elab_lval.cc).

**Cause.** Icarus's SystemVerilog support stops short of assignment patterns for structs and
of variable selects inside a struct member on the left-hand side.

**Fix.** Every encoding of tadlo_ctrl's state was chosen so that its reset value is all zeros
(`s <= '0`, `n = '0`); the synchronisers' struct is assigned with a concatenation in field
order; the move table is built in local packed arrays and returned as one concatenation.
The same source passes `verilator --lint-only -Wall`, yosys (read_slang, proc, check -assert)
and Icarus.
