# rj: both chains read one edge at the XOR's output

**Seen.** Bench rj by hand at ss with the lines at the cover (`tclsh benches/rj.tcl -corner ss
-dir build/run/rj_ss_cover -positions 141,213 -jobs 1`) on a copy of the tree with three
design changes ("Attempts at the row random_jitter", attempt 7: the mixer's S2 stage four
times as large, the XOR twice as wide, the taps' NAND2 twice as wide) printed
rms_estimate_ps = 8.99, rj_xor_ps 7.92 and rj_obuf_ps 4.06, where the same copy at the ss lock
positions read 1.014 ps and the unchanged design at the cover 1.611 ps. Its closure (0.067 ps)
and settling checks passed. Two kicks read 34 ps and 12 ps of shift from 0.05 and 0.02 fC.

**Cause.** Each chain's crossing of a node in a wave is the first one after its previous
node's less 25 ps (MARGIN: the XOR's output may switch before its input inverter's output
does). At the cover the two lines' positions are fixed, not set by the odd loop, so CKOUT's
low time is not half a period: in that copy chain O's edge crossed X 18 ps before DE's next edge
(29 ps in the unchanged design, where O's crossing of X comes 50 ps before E's), inside the
margin, and chain E took
chain O's crossing of X (and of the buffer's nodes after it) as its own in some waves (the
reference's waves 5 and 6). The kicks' reading then took differences between the two chains'
edges. The closure check could not see it: its sums telescope over the same crossings.

**Fix.** A chain's crossing of a node of both chains (X and the buffer's nodes) must not be
one that the other chain also reads as its own: tadlo.rj check_own_edges, on the reference
(its last two whole waves), on the kick run (every read wave) and on the bias points of the
estimate, fails the bench with "chains E and O read the same crossing of ...". The copy's run
now fails so (its plan step); the signoff runs of the unchanged design at ss, tt and ff
read as before (1.611, 0.957, 0.670 ps, their folders read again). tests/test_rj.py holds a
run whose XOR output carries one edge for both chains, which must fail, and one with both
chains' edges, which must not.

**Open.** The cover keeps both lines at the largest positions any corner locked at, which
bounds the coarse stages in the path but not CKOUT's duty: at ss it leaves a low time of
about 50 ps of 208 (the XOR's output still moving when the next edge comes, 0.73 ps there
against 0.54 ps at the ss lock positions, where the odd line's edge comes 112 ps after the
even one's). A cover that keeps the odd line half a period after the even one at the bench's
own corner is not built.
