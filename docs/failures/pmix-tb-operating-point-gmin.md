# pmix_tb at tt: the operating point needs source stepping

**Seen.** `tclsh scripts/run_deck.tcl -kit -corner tt -dir build/run/pmix_tb_tt
benches/cells/pmix_tb.sp` at 1881009 (the mixer's bit inverters at nfin=3) exits non-zero:
its log holds "Dynamic gmin stepping failed" and "True gmin stepping failed", then "Source
stepping completed", and every measurement of the deck is printed. The same deck with the
nfin=1 inverters (af83cf8) needed gmin stepping too, and dynamic gmin stepping completed. ss
at 1881009 has no such warning. The same warnings come from the deck with `.tran` replaced
by `.op` (a few seconds), so the operating point alone shows it.

**Cause (not found).** During gmin stepping ngspice reports singular matrices at the internal
drain nodes of the coarse section's MOS capacitors (NMCM_9, NMCM_11, NMCM_24: gate on the
stage node, drain = source = bulk = VSS). Nodesets on the mixer's FBi nodes (VDD) or on MIX
did not change it. The state reached is the same: TA's edges and the tap spacing agree with
the nfin=1 run to 0.01 ps, and the mixer's figures move by 0.3 ps or less (the cell's page).

**Fix (not made).** The run's figures are used as they are, with the warning stated on the
cell's page. A fix belongs to the deck's start (or the coarse section's capacitors); the
runner's rule that a "failed" line fails the run is kept.
