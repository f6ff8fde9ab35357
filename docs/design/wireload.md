# The wire-load sweep

The specification's sweep: the closed loop with every wire load on the XOR, the replica and
the output buffer doubled, and how duty and phase error move. It is a record, too long for CI
(six closed runs of about two hours of one core each on a loaded machine), made by `make
wireload` (scripts/wireload.tcl).

## What was run
`tclsh scripts/wireload.tcl -jobs 2` at commit 336c5e6 (whose circuits, benches and logic are
those of the clean-clone CI run of 10677b6), in a worktree of that commit, run folder
build/wireload of it; schematic. For each corner, side by side:
- the loop bench's calibration at the estimated loads (`benches/loop.tcl loop -cal-only 1`),
  which found the same lock positions as that CI run: 78 / 138 (tt), 11 / 57 (ss), 141 / 213
  (ff);
- two closed runs of the loop bench from the same preset (even line 3 fine steps above its
  lock position, odd 3 below), with `-lock` from that calibration: nominal, with the
  corner's cwire_out = 0.15f, and double, with `-cwire-out 0.3f`. cwire_out loads every net
  that xor and obuf drive (seven nets in xor, three in obuf), so it doubles the output path's
  and the replica's wire loads together; the design models no other route load on CKOUT or
  FB. Everything else (lock, 12-cycle window, 20 ps step, the strict lock check) is the loop
  bench's own.

The nominal runs reproduced the CI run's figures to every printed digit at all three corners
(duty 49.5906 / 49.7673 / 49.5589 %, phase error -2.5363 / -2.9332 / -1.7444 ps, jitter
8.1865 / 6.2711 / 4.9967 ps), as a fixed-seed, fixed-step deck should.

## Results
The table is generated: "The wire-load sweep: results" (docs/design/wireload_results.md,
written by scripts/wireload.tcl from the run above). In short, double minus nominal:

| corner | locked | even line's dither centre | odd line's | duty | phase error | jitter p-p |
|---|---|---|---|---|---|---|
| tt | 1 / 1 | -2.55 steps | -1.82 | +0.44 points | +1.31 ps | -3.28 ps |
| ss | 1 / 1 | -3.00 | -3.00 | +0.11 | +0.90 | +1.01 |
| ff | 1 / 1 | -3.09 | -1.82 | +0.50 | +0.25 | -0.01 |

Both loops locked in every run; with doubled wires the lock came 2 to 4 CLK8 edges later
(30 / 32 / 34 against 26 / 30 / 30), because the preset was placed from the nominal lock
position and the even loop had about three steps further to walk.

## Why they move as they do
- **Phase error: less than one fine step (1.7 ps) at every corner.** The doubled load slows
  the replica, so the even loop settles about three fine steps lower (the dither centre
  moved by -2.55 to -3.09 steps), and the output path, slowed by the same loads, lands back
  near the input's crossing. What is left is the difference of the two paths' slowing plus
  the loop's own resolution: the open-loop replica bench ("The replica", spice/replica.md)
  moved the output-minus-replica delay by at most 0.18 ps when the wires were doubled, and a
  bang-bang loop whose dither centre moves by a non-whole number of steps moves its window
  mean by up to about half a step (0.85 ps at tt) on top of that. The largest move, +1.31 ps
  at tt, is within that sum; none needs another cause. The full-size replica is what makes
  this small: a quarter-size replica into 5 fF moved by 2.7 to 5.5 ps in the same open-loop
  bench.
- **Duty: 0.1 to 0.5 points.** The odd loop re-centres on the duty detector, whose resolution
  is one fine step of the odd line against the even one, about 0.8 points of duty at 4.8 GHz;
  each move is inside one such step.
- **Jitter p-p at tt: -3.28 ps.** Not a wire effect: the jitter at tt at 50 time steps an
  input cycle reads high at these codes, and the whole bench at 100 steps by hand read 3.3 ps
  less too ("Convergence of the loop bench", docs/design/convergence.md, the closed loop at
  100 steps). The jitter depends on which codes the dither visits and how their edges fall on
  the time grid; at ss and ff it moved by 1.0 and 0.01 ps.

## What was not run
- The sweep at the input's other rates and duties (the loop bench's case only: 4.8 GHz, 20%).
- A sweep of the other nets' wire loads (cwire, 0.15 fF on every other local net).
- Mismatch: the lines and cells are nominal here.
