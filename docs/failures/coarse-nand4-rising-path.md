# coarse: the selection of 28 taps slower on its rising path

**Seen.** With the coarse section grown to 28 taps (four symmetric NAND4s a side in place of
the NAND3s, every other size kept, the output NAND2's PMOS at nfin 5), bench line at tt by hand
(`tclsh benches/line.tcl -corner tt -jobs 1 -skew 0`, 25 C, schematic) read the whole line's
rise - fall at position 0 as +4.39 ps (187.74 against 183.35 ps), against +2.00 ps with the
cell of 24 taps on the same bench (181.31 against 179.31 ps, a copy of commit bbced81), and
the cell bench at tt (benches/cells/coarse_tb.sp) read IN to TA/TB rising slower by 1.9 to
2.4 ps at every tap, where the cell of 24 taps had been within 0.55 ps.

**Cause.** Each tap's A drives one input of a symmetric NAND4: one PMOS and four NMOS gates
(one in each stack), one NMOS more than the NAND3's. A falls on the path of IN's rising edge,
through the tap NAND2's two NMOS in series (code nfin 2 over tap nfin 1), so the added gate
slows that path more than A's rise through one nfin=1 PMOS; the NAND4's output, with four
PMOS drains and four stack tops, also rises through one PMOS. The chain is balanced by
construction and did not move (0.04 ps a stage).

**Fix.** The output NAND2's PMOS at nfin 6 (was 5), which speeds TA's and TB's rise, on the
same path, and loads only the NOR2s' outputs. The same line bench then read +2.44 ps; the
cell bench at tt reads rise - fall of +0.40 to +0.93 ps from IN to TA/TB (rf_max 1.06 ps).
The other sizes tried and their figures are in the cell's page ("Sizes and why").
