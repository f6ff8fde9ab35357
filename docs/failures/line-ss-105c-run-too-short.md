# Bench line at ss and 105 C: the top position outlasts the run

The runs on this page are of the line of 24 taps (positions 0 .. 368, ESTART 48) that the
design had at the commits they name; the line now has 28 taps (0 .. 432, ESTART 64).

**Seen.** `signoff sim signoff/tadlo.toml line --corner ss` on the cells as they are gives no
figure at 105 C: the line at position 368 delays its edge longer than the bench's run of
four periods of E's clock (1.079 ns after the first measured edge), so the second edges
never reach the output within the run. At 0 C it reads its span. Seen in a copy of this
tree while the clock path at three times its fins was tried (docs/attempts/random_jitter.md,
attempt 9); there, with the faster scaled line, the same bench read 659.6 / 716.8 ps at 0 /
105 C.

**Cause.** The run's length is a fixed count of E's periods at 2.4 GHz, chosen for the fast
corner, where the row line_span is judged; at ss and 105 C the longest code's delay
(more than 1.079 ns) passes it.

**Fix.** None made: row line_span is judged at ff alone, where the run is long enough, and
signoff runs bench line at ff only. A run of bench line at ss or tt by hand must lengthen
the run (more periods), not read a figure from a run that ended first; the bench already
gives no figure then, never a short one.
