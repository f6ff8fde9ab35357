# pd_offset: a seed at ss left LATE between the rails 120 ps after the compare

**Seen.** `tclsh benches/pd_offset.tcl -corner ss -dir build/run/pd_offset_ss -jobs 1` (the
committed 39-transistor bbpd, 20% duty, round 19, seed 5, an after1 run of the bisection
near its threshold) stopped the bench: "channel 0: LATE is 0.077 V at the end of the run
(0.6067 ns), not within 10% of a rail" (the rail band is 0.0665 V at ss). The run ended
120 ps after the tested FB rise (run folder build/run/pd_offset_ss_120ps).

**Cause.** A compare within a few hundredths of a picosecond of the threshold starts the
latch from a near balance, and its regeneration time grows without bound as the skew
approaches the threshold; LATE's falling decision also goes through LATEB, and at ss the
nominal cell's slowest decision in that search was 83 ps. The bench read LATE's level at a
fixed 120 ps, shorter than the time the cell is allowed: the controller reads PD_LATE much
later, and the decision only has to settle within the FB high phase (one input period,
208 ps).

**Fix.** The run now ends 190 ps after the tested FB rise, before FB falls. The time steps
up to 120 ps are the same, so every reading that had resolved by then is unchanged (the tt
and ff runs made with 120 ps stand); the cell is unchanged.
