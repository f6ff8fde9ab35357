# Power by block: the first record's measurement read the block nodes by the wrong names

**Seen.** The first run of `make powerblocks CORNER=tt` (positions 74 / 139, started from the
tree just before commit b1598e3, whose deck is byte for byte the one that commit writes) and
the run beside it at 77 / 143 (commit b1598e3) simulated to their ends (905 and 885 s of analysis), and
then both failed in tadlo.blockpower: "no vector 'vdd_rcv'; the file holds time, i(vdda),
v(vdda), v(vdd_rcv), ...". No figure was printed.

**Cause.** benches/powerblocks.tcl passed each block as `--block rcv=vdd_rcv`, the node's
name, while the deck's `wrdata` writes the node's voltage as the vector `v(vdd_rcv)`; the
measurement reads vectors by their names in the file's header and found none of them.

**Fix.** The script passes `--block BLOCK=v(NODE)` (commit bd620f8), and `-measure-only 1`
measures a finished run again without simulating it (its deck must be the one the script
writes, byte for byte). The two runs were measured so (their figures: the datasheet, Power by
block).
