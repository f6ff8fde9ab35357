# rj: at ss with the lines at the cover, the kick run had not settled

**Seen.** Bench rj by hand at ss with the lines where signoff puts them (`tclsh
benches/rj.tcl -corner ss -dir build/run/rj_ss_cover -positions 141,213 -jobs 1`) stopped in
its estimate: "chain E: the unkicked waves before and after the kicks differ by 0.195 ps (the
run has not settled)". At the recorded ss positions (11 / 57), at tt (78 / 138 and, through
`signoff sim`, 141 / 213) and at ff (141 / 213) the same check had passed (under 0.05 ps).

**Not the start.** With 10 input cycles before the first measured wave instead of 6 (a trial
of the bench, not committed) the same run read 0.187 ps: the drift is not the start-up from
all nodes at 0. Its cause was not found; at ss with these codes the path is about four input
periods long and DO's edges come about 48 ps before DE's next ones.

**Open.** The check stays: a figure read against waves that differ by 0.2 ps would count
that difference as the kicks' effect. Signoff's run of bench rj at ss gives no figure until
the cause is found; the row is in signoff/pending.
