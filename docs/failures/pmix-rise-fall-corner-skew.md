# pmix: rise/fall skew that moved with corner

**Seen.** In exploratory variants of `benches/cells/pmix_tb.sp` (taps from NAND2 gates of
nfin=3, CMIX 24 fF), schematic:
- With MIX read by a single inverter and the enable pmos at nfin=1, OUT's falling edge came
  9.6 to 9.9 ps after its rising edge at tt.
- With the enable pmos at nfin=2, tt was balanced (-0.1 to -0.5 ps, rise minus fall), but ss
  gave -3.8 to -4.5 ps and ff +0.1 to +0.6 ps. The line uses both edges of its output, so
  this skew would show up as jitter on CKOUT.
- A first copy of the slow node (S2), driven straight from MIX's inverter, fell whenever MIX
  fell. The skew doubled instead of cancelling (codes 0, 8, 16): +1.5 to +1.9 ps at tt, -5.8
  to -6.2 ps at ss, +2.7 to +3.2 ps at ff.
- With S2 the right way round (two inversions after MIX) but driven by a plain inverter, the
  skew sat at -2.3 to -2.7 ps at tt, -2.8 to -3.2 ps at ss and -2.1 to -2.5 ps at ff.
- With S2's pmos stack also weaker than the unit's (1+1 fins instead of 1+2), the skew was +7.7
  to +8.0 ps at tt, +15.4 to +15.8 ps at ss and +4.2 to +4.6 ps at ff. The copy must have the
  unit's exact stacks to track it.

**Cause.** MIX is slow on purpose (see pmix-interpolation-bow.md). On OUT's rising edge it
falls through nmos stacks, on the falling edge it rises through pmos stacks, and the
pmos/nmos strength ratio changes from corner to corner (the pmos is relatively weaker at ss,
105 C). Fin counts can balance the ratio at one corner only.

**Fix.** A second slow node, S2, that moves the other way: two inversions after MIX, a copy of
two unit branches with the unit's exact stacks and 1/8 of MIX's capacitance, read by an
inverter equal to MIX's. Each OUT edge then passes one nmos-driven and one pmos-driven slow
node, so the ratio cancels. S2 is driven by a NAND2-like stage whose tied-high nmos sits next
to the output, and the output inverter's nmos has one more fin than its pmos. Result
(pmix.md): -0.29 to +0.13 ps at tt, -0.29 to +0.05 ps at ss, -0.42 to +0.08 ps at ff.
