# pd_offset: a .nodeset did not set the hold latch's starting level

**Seen.** To time a decision far from the threshold in every run, the presetting compare
should change LATE, so each run must start from the level opposite to the one that compare
leaves. With `.nodeset v(late0)=0.7`, the operating point of the nominal cell at tt still
had LATE at 4 uV (channel 0 of a run at tt, `benches/pd_offset.tcl -seeds 1-2`), and the
presetting compare changed nothing.

**Cause.** While FB is low both sense nodes are precharged high, so the SR latch that holds
LATE is bistable; a nodeset is only the first guess of the operating-point iteration, which
then settled in the other state.

**Fix.** `.ic v(late0)=...` (without uic) holds the node at that level while the operating
point is solved and then releases it; the latch keeps the level, and the presetting
compares now change LATE in every run (tadlo.pdoffset reads the delay of that change and
fails a run where LATE crosses more than once).
