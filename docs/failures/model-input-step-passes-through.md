# A 20 ps input phase step does not exercise the loop's tracking (model)

**Seen.** In the logic bench around the phase-domain model (model, the tt figures of
tests/cases/model_tt.txt, run folder build/run/logic), the +20 ps and -20 ps input phase
steps after the force path's lock settled in 2.00 ns and 1.96 ns (tadlo.measure.settle_ns,
band 2 ps, average 8) while P_E kept its one-step dither (123, 124): the check would pass
whatever the tracking filter did.

**Cause.** Tadlo is a delay-locked loop: the output is the input delayed by the lines. An
input edge that comes 20 ps late leaves the output 20 ps late as well, N periods later. The
output's error against the input therefore jumps only for the N input cycles (two at 4.8 GHz
at tt) whose output edges left before the step and are paired with input edges after it;
the phase detector sees one early compare, which the vote filter (KE = 2) never acts on.
The 8-cycle average spreads those cycles over about 10, hence 2 ns. A step of the input's
phase alone cannot show the tracking loop.

**Fix.** The logic bench keeps the input phase steps (they are the specification's case and
the loop bench's) and adds steps of 20 ps in the receiver and divider's delay (a drift of
the path, `delay_steps` in tadlo.model's stimulus): those move the loop's error itself, and
the bench checks that the loop settles within 50 CLK8, holds lock, leaves the duty alone and
moves P_E once per two votes (9 or 10 moves in the first 20 CLK8 after the step); in that
run the loop took 38.0 ns (+20 ps) and 41.4 ns (-20 ps) to settle again. By the same
reasoning, bench loop's 20 ps input step on transistors should time the pass-through and the
averaging rather than the tracking filter; that was not run here.
