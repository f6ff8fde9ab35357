# A coarse search that takes the first LATE as its flip

**Seen.** With the coarse search written literally (stop at the first decision that reads
pd_late = 1), the Icarus bench failed 4 of its 6 lock-from-reset cases (4.8 GHz at 50% and 80%
input duty, 3.2 GHz at 50% and 80%): the even loop never locked and sat at P_E = 0 with a
phase error of 58 to 150 ps, and nothing else ran. The same literal rule in the odd loop,
given one wrong HIGH at its first decision, locked the odd line at Delta = 0 (|Delta - T/2| =
103 ps, CKOUT's duty at a rail) and raised `lock`.

**Cause.** At P = 0 the feedback edge can already lie inside the input's high phase (there
tfix = 100 to 150 ps, the input high for 104 to 250 ps): the first reading is LATE, the
"fine search" then goes down from P = 0 into the clamp and never sees the flip back. For the
odd loop the search starts at Delta = 0, where CKOUT's duty is near 0%; a HIGH there (a
compare that still saw the old odd code, or an unsettled detector) taken as the flip sends
the fine search down, it reads LOW at once, and that counts as the second flip.

**Fix.** Each coarse search stops only at a 0 -> 1 flip: it is armed by the first 0 read, and
a 1 read before any 0 keeps adding 16. The even loop then always finds the input's rising
edge coming from the early side (the stable point; the falling edge is the unstable one),
and the odd loop finds Delta = +T/2 from below. The bench keeps both cases: the start-late
lock cases and "odd search: a HIGH before any LOW is not the flip".
