# pd_offset: a seed's final bracket read 0.103 ps at the pins

**Seen.** `tclsh benches/pd_offset.tcl -corner ss -dir build/run/pd_offset_ss -jobs 1`
(run folder now build/run/pd_offset_ss_b6), with each seed bisected over +-6 ps of source
skew around the nominal cell's threshold in 7 halvings (0.094 ps of source skew): at 80%
duty the summary refused seed 5's after1 threshold, "the bracket is 0.1026 ps wide, more
than 0.100 ps". The 20% duty of the same run had finished (worst seed 6 at 3.19 ps).

**Cause.** The bracket is checked in the skews measured at the pins, and a step of source
skew moves the measured skew by a little more or less than itself: the compare's kickback
onto the pins differs between a run that leaves LATE = 0 and one that leaves 1. 0.094 ps of
source skew left 6% for that; 9% was needed here.

**Fix.** The seeds' bracket is +-5 ps with the same 7 halvings: 0.078 ps of source skew,
22% below the 0.1 ps that the summary allows, at the same number of runs. A seed's
threshold more than 5 ps from a nominal cell's within 1 ps of 0 misses the 4 ps row anyway,
and the search then fails rather than passes.
