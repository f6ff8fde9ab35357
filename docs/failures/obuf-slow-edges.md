# obuf: 20 ps edges into 20 fF

Seen: the first buffer, three inverters of 2/2, 5/5 and 16/16 fins (nMOS/pMOS), gave CKOUT
20-80% edges of 19.8 ps rising and 16.0 ps falling into 20 fF at tt, with the xor driving it
as in `benches/cells/xor_tb.sp`. The aim is under 10 ps, with rise and fall equal.

Cause: a 16-fin last stage is too weak for 20 fF (about ten times its own input), and equal
fins leave the pMOS side slower.

Fix: 3/3, 8/10, 32/40. The last stage was doubled and its pMOS made a quarter wider, and
stage 2 keeps the same ratio. Edges are now 9.0 / 8.9 ps at tt, and the rising and falling
delays agree within 0.2 ps ("obuf: the output buffer").
