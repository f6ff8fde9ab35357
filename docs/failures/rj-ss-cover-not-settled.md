# rj: at ss with the lines at the cover, the kick run had not settled

**Seen.** Bench rj by hand at ss with the lines where signoff puts them (`tclsh
benches/rj.tcl -corner ss -dir build/run/rj_ss_cover -positions 141,213 -jobs 1`) stopped in
its estimate: "chain E: the unkicked waves before and after the kicks differ by 0.195 ps (the
run has not settled)" (0.255 ps in a second run of the same bench). At the recorded ss
positions (11 / 57), at tt (78 / 138 and, through `signoff sim`, 141 / 213) and at ff
(141 / 213) the same check had passed (under 0.05 ps). With 10 input cycles before the first
measured wave instead of 6 the same run read 0.187 ps, so the drift was not the start-up
alone. A trial of a mixer with a four-times S2 stage at the ss positions (11 / 57) then
stopped on the same check on chain O (0.073 ps).

**Cause.** Read from the kick run's waves (the crossing of every chain node in every wave,
against the wave's input edge): two waves next to the read ones were not clean.
- After the kicks: chain E's first unkicked wave (20) crossed the XOR's output X 0.21 ps later
  than the wave before the kicks, while every node up to the XOR's input inverter agreed within
  0.01 ps. X carries both chains' edges: at ss with these codes chain O's edge of wave k
  crosses X 50 ps before chain E's edge of wave k + 1, and X's rising edge (chain O) has a
  20-80% time of 22 ps there. Chain O's wave 19 was the last kicked one; its kicks on X and
  the buffer, placed up to 2 W after its own crossing (44 ps), and the node still moving when
  E's edge arrives, moved E's wave 20. In the four-times S2 trial chain O's first unkicked wave
  (20) moved from its own mixer's MIX on (0.04 ps there, 0.07 ps at CKOUT; its tap within
  0.01 ps), where the wave before it, 19, was kicked; which of that wave's kicks did it was not
  isolated.
- Before the kicks: chain E's wave 6, the first read one, crossed X 0.09 ps away from the later
  unkicked waves, the nodes before the XOR again within 0.01 ps: its neighbour at X, chain O's
  wave 5, was still 0.39 ps early (the first waves after the reset's release have not
  settled).
The check was right: the references differed. The bench's premise that a kick moves only
the wave it is aimed at holds for a chain's own nodes one wave apart in most runs, but not
for a node whose next edge follows while it is still moving, nor for a node of both chains,
where the other chain's edge may come next.

**Fix.** The kick run's waves are laid out by count of waves from the reference run's
crossings (tadlo.rj wave_layout): at every node of a read unkicked wave's chain, the edges
immediately before and after its own (its chain's previous and next waves, and at a node of
both chains the other chain's nearest edges) must belong to waves that are neither kicked nor
before the settling count (FIRST_WAVE, 6). The layout puts the two unkicked waves first, the
12 kicked waves after a gap of such waves, then the two unkicked ones after another; the plan
prints the count of input edges and the bench runs LAT (5) cycles more. At every run so far
this gives the pre waves 7 and 8, kicks 10 to 21 and post waves 23 and 24: a kick run of 30
input cycles instead of 27. The check itself is unchanged (0.05 ps). With it bench rj at ss
with the lines at 141 / 213 settles and reads 1.611 ps (run folder build/run/rj_ss_cover2,
the bench of the commit that brings this note); tests/test_rj.py holds the layout's known
answers (an odd path 2.75 periods longer moves the read waves to 9 and 10 and 29 and 30) and
its garbled inputs.
