# xor: the edge combiner

Ports: `A B Y VDD VSS`; Y = A xor B. 12 transistors (`nmos_lvt` / `pmos_lvt`, l = 20 nm).

In Tadlo, A = DE and B = DO, the outputs of the even and odd lines: half-rate clocks of
50% duty whose edges are half an input period apart (DO is the complement of DE delayed by
T/2). The output buffer inverts, so CKOUT = not (A xor B) rises at every edge of A and falls
at every edge of B ("Signal path and polarities" of "Architecture and the contracts between
blocks"). It is the XOR that ends the edge combiner of Section 3.2 of "A Design of a Dual
Delay Line DLL with Wide Input Duty Cycle Range". Here the divide-by-2 stands before the
lines, so every edge of DE and DO already comes from an input rising edge, and the combiner
needs no dividers of its own. The replica is a copy of this cell with B tied to VDD.

## What matters: four arcs
| Arc | Input edge | Y | CKOUT | Made by |
|---|---|---|---|---|
| a_rise | A rises, B = 1 | falls | rises | MNA (gate A) over MNB |
| a_fall | A falls, B = 0 | falls | rises | MNAC (gate AC) over MNBC |
| b_rise | B rises, A = 0 | rises | falls | MPBC (gate BC) over MPA |
| b_fall | B falls, A = 1 | rises | falls | MPB (gate B) over MPAC |

The two A arcs make CKOUT's rising edges: any difference between them is deterministic
jitter on the edge that the even loop aligns. The two B arcs make the falling edges. A
difference between the mean A arc and the mean B arc shifts the duty, which the duty loop
trims. a_rise is also the replica's arc, so it must be the same in the real path and in the
replica (it is: B is static high in both).

## Topology and why
A complementary static CMOS XOR of 8 devices, with the complements AC and BC made inside by
one inverter per input:

- pull-down (all falling edges of Y, i.e. all A arcs): branch T = MNA (A, next to Y) over MNB
  (B); branch C = MNAC (AC, next to Y) over MNBC (BC);
- pull-up (all rising edges of Y, i.e. all B arcs): branch R = MPBC (BC, next to Y) over MPA
  (A); branch F = MPB (B, next to Y) over MPAC (AC).

Each arc is made by one switching device at the output end of a two-high stack whose lower
device is already on (its internal node already at the rail), and the other polarity's
branch is cut off by a device that does not move. So the four arcs share one structure, the
pull-down serves only A and the pull-up only B, and the A match and the B match can be set
separately. Against the other symmetric choices:

- A transmission-gate multiplexer XOR (Y = B ? not A : A) passes A's two polarities well,
  but B is its select: at B's rising edge the nMOS of the next gate turns on at once and its
  pMOS one inverter later, at B's falling edge the other way round, so the two B arcs differ
  by about an inverter delay with opposite contention. It also passes the line's own driver
  through to the buffer's input.
- A matched phase splitter (an always-on transmission gate beside each inverter) costs 16
  transistors, over the budget of 14, and matches a pass gate fed by the line's driver to an
  inverter, which tracks that driver rather than this cell.

Parity makes some matching unavoidable: a_rise reaches Y through an even number of
inversions of A and a_fall through an odd number, so one of the two must pass an extra
inverter. Here that extra inverter is absorbed by sizing. The branch it feeds is made
stronger and the direct branch's switching device is one fin. Inverter and gate delays are
both delays of the same devices, so the match holds across corners (table below).

## Sizes (fins)
| Device | Fins | Reason |
|---|---|---|
| MNA | 1 | direct switching device of the a_rise arc: the weakest, to slow that arc by one inverter delay |
| MNB | 2 | its static partner; sets the branch's series resistance |
| MNAC | 2 | switching device of a_fall, reached through the A inverter: stronger |
| MNBC | 3 | its static partner, stronger still so that branch C wins back the inverter delay |
| MPB | 1 | direct switching device of b_fall: the weakest |
| MPAC | 2 | its static partner |
| MPBC | 2 | switching device of b_rise, reached through the B inverter |
| MPA | 2 | its static partner |
| MNIA, MPIA | 1, 1 | the A inverter; its pMOS drives AC up in the a_fall arc (AC falling moves no output) |
| MNIB, MPIB | 2, 1 | the B inverter; its nMOS pulls BC down in the b_rise arc, and the pMOS side of the cell is a little weaker, so this nMOS is 2 |

These sizes came from a sweep of each device's fins (1 to 4) with the bench's drivers and
load at tt: this set
brought both skews under 0.5 ps with the smallest devices and the smallest input load. A is a
gate load of 5 fins (MPIA, MNIA, MNA, MPA), B of 6 fins (MPIB, MNIB, MNB, MPB), about 0.3
fF each at some 0.06 fF a fin, plus their wires. Every net the cell drives (Y, AC, BC and
the four stack nodes PR, PF, NT, NC) carries `{cwire_out}` to VSS. The next stage is obuf,
whose input is 6 fins.

## Measured figures (schematic, pre-layout)
Deck `benches/cells/xor_tb.sp`, run by `tclsh scripts/run_deck.tcl -corner C -dir
build/run/xor_tb_C benches/cells/xor_tb.sp`. A and B come from nfin=2 inverters (copies of
the phase mixer's output stage) driven by 12 ps edges through 100 ohm, at 2.4 GHz with a lag
of 104.17 ps. The xor drives obuf into 20 fF, and A also drives the replica
(`spice/replica.spice`), as DE does in the IP. Arcs run from the input's VDD/2 crossing to
CKOUT's. The lanes for the lag sweep, the driver strengths and the `norep` figures carry
no replica on A.

| Figure | tt | ss | ff |
|---|---|---|---|
| arc_a_rise_ps (replica's arc) | 35.95 | 47.64 | 29.28 |
| arc_a_fall_ps | 35.95 | 47.74 | 29.16 |
| arc_b_rise_ps | 36.36 | 48.54 | 29.42 |
| arc_b_fall_ps | 35.90 | 48.33 | 28.84 |
| skew_a_ps (a_fall - a_rise) | -0.0005 | 0.10 | -0.12 |
| skew_b_ps (b_rise - b_fall) | 0.46 | 0.21 | 0.58 |
| skew_ba_ps (mean B - mean A) | 0.18 | 0.75 | -0.09 |
| skew_a / b / ba_norep_ps (no replica on A) | 0.27 / 0.46 / 0.92 | 0.60 / 0.21 / 1.83 | -0.0006 / 0.58 / 0.46 |
| duty_norep_pct (no replica on A) | 50.56 | 50.99 | 50.34 |
| skew_a_drv1_ps / skew_b_drv1_ps (nfin=1 drivers) | -0.15 / 0.25 | -0.12 / 0.15 | -0.22 / 0.28 |
| skew_a_drv3_ps / skew_b_drv3_ps (nfin=3 drivers) | 0.32 / 0.47 | 0.82 / 0.15 | 0.00 / 0.59 |
| replica_ps | 35.97 | 49.23 | 28.49 |
| replica_err_ps (replica - arc_a_rise) | 0.02 | 1.59 | -0.79 |
| duty_pct at lag 104.17 ps | 49.61 | 49.80 | 49.50 |
| duty_in_pct (the input lags alone) | 49.52 | 49.44 | 49.54 |
| duty_added_pct (this cell and obuf) | 0.09 | 0.36 | -0.04 |
| duty_m10 / m5 / p5 / p10_pct (lag -10, -5, +5, +10 ps) | 45.75 / 48.16 / 52.96 / 55.36 | 46.19 / 48.59 / 53.39 / 55.80 | 45.54 / 47.94 / 52.74 / 55.14 |
| duty_slope_pct_per_ps | 0.480 | 0.480 | 0.480 |
| ck_rise_ps / ck_fall_ps (CKOUT 20-80%) | 9.02 / 8.87 | 13.19 / 12.29 | 6.74 / 6.83 |
| a_rise_ps / a_fall_ps (A 20-80%) | 5.54 / 4.75 | 7.35 / 5.57 | 4.79 / 4.46 |
| p_xor_uw | 3.22 | 2.76 | 3.90 |

The duty slope is 100% / 208.33 ps = 0.480% a ps, the ideal: the arcs do not move with the
lag over +-10 ps. The lag lanes carry no replica, so they centre on duty_norep (duty_m5 =
duty_norep - 5 ps x slope). In the measured lane the duty is duty_in + duty_added. duty_in is below
50% because the replica loads A (DE) and not B (DO), so A's edges come about 1 ps late;
an identical lane without the replica gives 50.56% (duty_norep). The duty loop trims this
offset, as it trims skew_ba. The replica's load also slows A's edges, and that moves
skew_a by up to 0.5 ps (skew_a against skew_a_norep). The sizes were set with the replica
in place, as in the IP.

## What is marginal or not done
- skew_b (the falling edges' deterministic jitter) is 0.2 to 0.6 ps, not zero. The fins are
  integers, and in the sizing sweep the next step of MPB, MPBC, MPAC or MNIB moved it by more
  than 1 ps.
- replica_err at ss and ff comes from the replica's load, `20f*cfac` in `spice/replica.spice`,
  against the user's unscaled 20 fF: 24 fF at ss, 16 fF at ff. At tt, where cfac = 1, the
  error is 0.02 ps: the replica's xor arc matches the real path's a_rise arc. The ss and ff
  errors are a static phase error of +1.6 / -0.8 ps, within the specification's 8 ps.
- Mismatch (the specification's fixed-seed 15 mV threshold offset) is not run by this bench.
- The input loads differ by one fin (A 5, B 6). With the replica also on DE, the even and odd
  lines see different loads; the duty loop absorbs the difference.
