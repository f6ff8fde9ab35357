# The calibration's staircase in pieces

Bench loop and bench model calibrate at each corner before anything else (benches/lib/calib.tcl;
the page on the phase-domain model, sections The staircase and The lock staircase): the
detectors' nominal runs, the staircase of the whole analog top at STAIR_STEPS time steps an
input cycle, the lock solve, then (bench loop only) the lock staircase around the lock
positions, and the solve again. This chain stands before bench loop's closed run and bench
model's model, on both benches' critical path. Each staircase was one ngspice run; each now
runs as three pieces side by side, each its own ngspice run on its own core, and tadlo.loopcal
merges their figures into one set. STAIR_STEPS is the closed run's STEPS, 50, since the
stepper's codes land at one phase of the input period (section The staircase at 50 steps);
until then the staircase ran at 100, because at 50 a clean edge that entered its line just
after a code change came out up to 1.4 ps off (at ff, on the line of 24 taps of that time,
its clean edges at P = 368, its top, spread 1.52 ps against the 1.5 ps bound: failure note "The calibration at 80% input duty stops on the
staircase's spread check"; attempt 3 at model_acquire). The sections The staircase in pieces
against the one run, at tt, and Cost below were run at 100 steps, on the line of 24 taps
(positions 0 .. 368) and its 15 pairs, with the pieces of that line.

## The split

The staircase steps both lines together, one list entry an edge pair: after the first entry
(even 0, odd 48: the first edge out of the reset, kept apart) the k-th even position is held
for two edges beside the k-th odd one (STAIR_POS_E, STAIR_POS_O in benches/lib/calib.tcl; the
odd list, one shorter, holds 432, the line's top, twice). These are its 17 pairs on the line of
28 taps (positions 0 .. 432): (0, 48), (16, 64), (20, 80), (24, 96), (28, 128), (32, 160),
(48, 192), (80, 224), (112, 256), (144, 288), (176, 320), (208, 352), (240, 384), (272, 400),
(304, 416), (336, 432), (368, 432). A piece is a set of pairs in that order (STAIR_PIECES,
named by their even positions; piece_lists builds its lists). Each piece pays:

- the reset and the release, RESET_CYCLES + 1.5 input cycles, and the first edge out of it at
  (0, 48), kept apart: a short line there, since at ss a line at 144 is longer than the time
  from the supplies' ramp to the release (`lock_list`);
- a ramp up to each pair that lies more than 32 positions from the entry before it, on either
  line: as many entries as the line further away needs at 32 positions an edge (at ff a jump
  from 0 to 136 switched the output to a tap that the edge just out had not reached, a pulse
  under T/2 on DE; `lock_list`). Both lines ramp over the same entries, each spreading its
  steps evenly and rising at every entry, so that no ramp entry is a held edge: a line held in
  a ramp would measure a position beside another partner;
- its pairs, two entries each;
- the tail, STAIR_TAIL_CYCLES = 7 input cycles (the longest path at ss, O to DO at 432, about
  6.2 periods at 4.8 GHz, with margin). A list of n entries runs RESET_CYCLES + 1.5 + 2 n + 7
  = 10.5 + 2 n input cycles.

Rules: every pair stays beside its partner of the one run (the odd line 48 to 144 positions
above the even, as the lists were chosen so that DE's and DO's edges stand apart at some steps
for t_out), so each position is measured in the surroundings it had; and both lines' 48 and 80
go in one piece, so that the lines' difference there (dm_line, from which the odd line's rows
enter the even table and the even rows the odd table below 48) comes from one run. Three pieces
and the detectors' nominal runs beside them make four runs at once, the most bench loop may
take under signoff during its calibration. The pieces (piece_lists on STAIR_PIECES, as
tests/test_stair_split.py holds them):

| Piece | Pairs (even positions) | Even list | Odd list | Entries | Input cycles |
|---|---|---|---|---|---|
| 1 (stair_1) | 0, 20, 24, 28, 32, 48, 80 | 0, 0 0, 20 20, 24 24, 28 28, 32 32, 48 48, 80 80 | 48, 48 48, 80 80, 96 96, 128 128, 160 160, 192 192, 224 224 | 15 | 40.5 |
| 2 (stair_2) | 16, 112, 144, 176, 208, 240 | 0, 16 16, ramp 32 48 64 80 96, 112 112, 144 144, 176 176, 208 208, 240 240 | 48, 64 64, ramp 96 128 160 192 224, 256 256, 288 288, 320 320, 352 352, 384 384 | 18 | 46.5 |
| 3 (stair_3) | 272, 304, 336, 368 | 0, ramp 25 49 ... 247 (10 entries), 272 272, 304 304, 336 336, 368 368 | 48, ramp 80 112 ... 368 (10 entries), 400 400, 416 416, 432 432, 432 432 | 19 | 48.5 |
| one run (bench model; bench loop with -stair-whole 1) | all 17 | 35 entries | 35 entries | 35 | 80.5 |

No assignment of the 17 pairs to three pieces has a longest piece under 19 entries
(tests/test_stair_split.py searches them all, with the entry count piece_lists gives), and the
bench's pieces reach 19 with the dm rule. On the line of 24 taps (15 pairs, the odd list
holding 368 twice; pieces {0 20 24 28 32 48 80}, {16 112 144 176 208} and {240 272 304} of 15,
16 and 16 entries) the same search gave 16, and there dropping the partner rule, each line
split apart in three, could reach 15 entries (5% less), but only by measuring positions beside
other partners, the lines' edges at or near the same instant in the piece that holds dm; four
pieces would have shortened the longest by one entry only (the piece that holds dm has 15
entries on its own) and need a fifth core beside the detectors.

The lock staircase goes the same way (LOCK_PIECES = 3, after the solve, when the detectors
have ended): piece k takes the k-th third of each line's window of 12 (even from 7 below its
lock to 4 above, odd from 10 below to 1 above), each line through `lock_list` from its first
position, the shorter list held at its last entry. At tt (windows 73 to 84 and 131 to 142)
each piece is 11 entries, 31.5 input cycles at 50 steps, against the one run's 27 entries and
63.5 cycles; at ff's lock positions of the clean-clone CI run of 5e10bfa (143, 216) 13 entries
and 35.5 cycles against 29 and 67.5 (each piece climbs 4 ramp entries, from 0 to 136 and more
and from 48 to 206 and more, as the one run did once). Every piece's first edge is the one
run's (the line's first position, or its window's start where that lies below it, at ss the
odd window's 47), so that the pieces' first edges agree.

## The merge (tadlo.loopcal merge_pieces)

`python3 -m tadlo.loopcal stair --waves PIECE1 --waves PIECE2 ...` (and `stair-lock`) reads
each piece with `stair_edges` (every check of the one run's analysis on each piece: glitches,
edges one for one, valid codes, the steadiness of CLK8's lag and periods and of PRE's, INT's
and CMP's lags, a clean FB edge, and the 1.5 ps bound on a position's clean edges), then pools
their lists as one run's and forms every figure with `stair_figures`, the one run's own code:

- rows: each position's clean edges from the piece that held it (pooled, and held to the 1.5 ps
  bound together, where two pieces hold one); dm_line at 48 and 80 from the piece that holds
  both lines there (a position both lines hold in different pieces only fails);
- t_rd, t_rd_odd, t_rep, t_div4, t_cq, t_cmp, t_cq_codes and the first edge's delays: every
  piece gives them, the pooled mean is the figure, and the pieces' own values must agree as
  closely as one run holds that figure's own edges, or the merge fails: the delays through the
  receiver, the divider, the lines and the replica within the 1.5 ps bound of a position's
  clean edges (one delay read on other edges); the lags of the pins the stepper drives through
  the bridges and kit inverters (t_cq, t_cmp, t_cq_codes) within the 10 ps their lags may
  spread in one run, and CLK8's lag behind E (t_div4) within its 5 ps (at tt CMP's three lags
  in a piece spread 2.6 ps, its load the duty detector's compare driver, and the pieces' means
  of t_cmp lay 0.32, 0.32 and 0.95 ps apart at tt, ss and ff); n0 and clk8_cycles must be
  equal;
- t_out and its three sister arcs: from the pieces with three clear edges of their own (DE's
  and DO's edges 60 ps apart), held to the 1.5 ps bound; none fails;
- skew_e, skew_o: from the pooled rows of both arcs and the merged t_out arcs;
- pd_latency, dd_latency: the median over every piece's detector changes whose compares came
  from held entries (for PD_LATE the FB edge, for DD_HIGH every line rise in the CLK8 period
  before CMP's rise and a period more): a ramp's compares are left out, as its delays are, and
  every compare of the one run counts as before. The pieces' medians are printed, not held to
  each other: each change is a compare of its own, its latency set by how far from the
  threshold it falls and by its direction (at tt the phase detector's four changes in the one
  run read 22.5 to 34.5 ps, its pieces' medians 26.95 to 34.33 ps). No change in any piece
  fails.

The merged figures go to stair/figures.txt (stair_lock/figures.txt), the one file its readers
open; each row notes its piece, each fixed figure the pieces that gave it and their spread, and
each piece's own values follow as `piece N: name = value`. tests/test_stair_pieces.py holds
the merge's tests (known answers on a synthetic staircase split in two, both orders of the
pieces, pieces that disagree by 2 ps or in CLK8's period, the pins' lags held to their own
bounds, a figure no piece gives, dm across pieces, a garbled or missing piece, the latencies of
held entries only), tests/test_stair_split.py the lists' (the bench's pieces, the lock
staircase's, the search above). By hand, `-stair-whole 1` runs each staircase as one run
again (the piece of every pair: the same lists, deck and figures as before).

## The staircase in pieces against the one run, at tt

Two calibrations of bench loop by hand (its staircase, the detectors, the lock solve, its lock
staircase, the solve again; schematic), in run folders of build/run/ (not committed):

- one run each, at commit 8735c95: `tclsh benches/loop.tcl loop -corner tt -cal-only 1 -jobs 2
  -dir build/run/old_cal_tt` (the staircase beside the detectors, as signoff ran it);
- in pieces, at commit 5737504: `tclsh benches/loop.tcl loop -corner tt -cal-only 1 -jobs 3
  -dir build/run/cal_pieces_tt` (three pieces at once; with three jobs the detectors ran after
  them, where four jobs, as under signoff, start them beside the pieces).

Table: `python3 scripts/stair_compare.py build/run/old_cal_tt build/run/old_cal_tt.log
build/run/cal_pieces_tt build/run/cal_pieces_tt.log` (the logs: each command's output), the
pieces' waves read again with tadlo.loopcal of the commit that adds this page (the same figures
to the last digit as the run printed).

| staircase row, ps | old | new | new - old |
|---|---|---|---|
| fb_delay_ps(0) | 278.6281 | 278.6281 | +0.0000 |
| fb_delay_ps(16) | 306.2832 | 306.2553 | -0.0279 |
| fb_delay_ps(20) | 314.4392 | 314.4431 | +0.0039 |
| fb_delay_ps(24) | 321.8169 | 321.8166 | -0.0003 |
| fb_delay_ps(28) | 328.3101 | 328.2650 | -0.0451 |
| fb_delay_ps(32) | 333.9154 | 333.8976 | -0.0178 |
| fb_delay_ps(48) | 361.5162 | 361.5253 | +0.0091 |
| fb_delay_ps(64) | 389.1573 | 389.1841 | +0.0268 |
| fb_delay_ps(80) | 416.8234 | 416.8148 | -0.0086 |
| fb_delay_ps(96) | 444.3901 | 444.4129 | +0.0228 |
| fb_delay_ps(112) | 471.9441 | 471.9161 | -0.0280 |
| fb_delay_ps(128) | 499.6858 | 499.6661 | -0.0197 |
| fb_delay_ps(144) | 527.2988 | 527.3713 | +0.0725 |
| fb_delay_ps(160) | 554.8146 | 554.8433 | +0.0287 |
| fb_delay_ps(176) | 582.5803 | 582.5312 | -0.0491 |
| fb_delay_ps(192) | 610.0267 | 610.1087 | +0.0820 |
| fb_delay_ps(208) | 637.7032 | 637.7437 | +0.0405 |
| fb_delay_ps(224) | 665.3407 | 665.5446 | +0.2039 |
| fb_delay_ps(240) | 693.0449 | 692.9205 | -0.1244 |
| fb_delay_ps(256) | 720.6446 | 720.6988 | +0.0542 |
| fb_delay_ps(272) | 748.2739 | 748.3532 | +0.0793 |
| fb_delay_ps(288) | 775.8771 | 775.8793 | +0.0022 |
| fb_delay_ps(304) | 803.5263 | 803.5278 | +0.0015 |
| fb_delay_ps(320) | 831.1384 | 831.1857 | +0.0473 |
| fb_delay_ps(336) | 858.6620 | 858.8160 | +0.1540 |
| fb_delay_ps(352) | 886.4507 | 886.4583 | +0.0076 |
| fb_delay_ps(368) | 914.0878 | 914.1413 | +0.0535 |
| odd_delay_ps(0) | 233.1107 | 233.1185 | +0.0078 |
| odd_delay_ps(16) | 260.7824 | 260.7592 | -0.0232 |
| odd_delay_ps(20) | 268.9233 | 268.9352 | +0.0119 |
| odd_delay_ps(24) | 276.2907 | 276.2964 | +0.0057 |
| odd_delay_ps(28) | 282.7858 | 282.7644 | -0.0214 |
| odd_delay_ps(32) | 288.4285 | 288.4100 | -0.0185 |
| odd_delay_ps(48) | 316.0554 | 316.0567 | +0.0013 |
| odd_delay_ps(64) | 343.6650 | 343.6820 | +0.0170 |
| odd_delay_ps(80) | 371.3706 | 371.3329 | -0.0377 |
| odd_delay_ps(96) | 398.9030 | 398.8961 | -0.0069 |
| odd_delay_ps(128) | 454.1987 | 454.1493 | -0.0494 |
| odd_delay_ps(160) | 509.3275 | 509.3265 | -0.0010 |
| odd_delay_ps(192) | 564.5396 | 564.5919 | +0.0523 |
| odd_delay_ps(224) | 619.8536 | 620.0278 | +0.1742 |
| odd_delay_ps(256) | 675.1575 | 675.1820 | +0.0245 |
| odd_delay_ps(288) | 730.3900 | 730.3625 | -0.0275 |
| odd_delay_ps(320) | 785.6513 | 785.6689 | +0.0176 |
| odd_delay_ps(336) | 813.1749 | 813.2992 | +0.1243 |
| odd_delay_ps(352) | 840.9636 | 840.9415 | -0.0221 |
| odd_delay_ps(368) | 868.6007 | 868.6245 | +0.0238 |

| staircase figure | old | new | new - old |
|---|---|---|---|
| t_rd_ps | 50.7298 | 50.7325 | +0.0027 |
| t_rd_odd_ps | 50.7361 | 50.7287 | -0.0074 |
| t_rep_ps | 44.7574 | 44.7552 | -0.0022 |
| t_div4_ps | 56.6367 | 56.6386 | +0.0019 |
| t_cq_stair_ps | 21.8084 | 21.7247 | -0.0837 |
| t_cq_spread_ps | 1.6710 | 2.1379 | +0.4669 |
| t_cmp_ps | 30.3363 | 30.5792 | +0.2429 |
| t_cq_codes_ps | 21.4830 | 21.4241 | -0.0589 |
| t_out_ps | 44.7353 | 44.7421 | +0.0068 |
| t_out_fall_ps | 43.5101 | 43.5059 | -0.0042 |
| t_out_odd_ps | 45.6271 | 45.6304 | +0.0033 |
| t_out_odd_fall_ps | 45.5047 | 45.5250 | +0.0203 |
| first_fb_ps | 280.0146 | 280.0202 | +0.0056 |
| dmin_ps | 183.0770 | 183.0770 | +0.0000 |
| dm_line_ps | -0.7348 | -0.7469 | -0.0121 |
| dm_equal_codes_ps | 0.1569 | 0.1414 | -0.0155 |
| dm_ps | 0.8918 | 0.8883 | -0.0035 |
| skew_e_ps | -3.0682 | -3.0851 | -0.0169 |
| skew_o_ps | -1.5154 | -1.4987 | +0.0167 |
| n0 | 2 | 2 | +0.0000 |
| clk8_cycles | 8 | 8 | +0.0000 |
| pd_latency_ps | 30.4181 | 30.6402 | +0.2221 |
| dd_latency_ps | 74.9166 | 75.1103 | +0.1937 |

| lock staircase row, ps | old | new | new - old |
|---|---|---|---|
| fb_delay_ps(73) | 409.1647 | 409.1647 | +0.0000 |
| fb_delay_ps(74) | 411.2313 | 411.2314 | +0.0001 |
| fb_delay_ps(75) | 412.6113 | 412.6150 | +0.0037 |
| fb_delay_ps(76) | 414.1501 | 414.1946 | +0.0445 |
| fb_delay_ps(77) | 415.6103 | 415.4738 | -0.1365 |
| fb_delay_ps(78) | 417.0841 | 417.0167 | -0.0674 |
| fb_delay_ps(79) | 418.3931 | 418.4349 | +0.0418 |
| fb_delay_ps(80) | 419.5708 | 419.6950 | +0.1242 |
| fb_delay_ps(81) | 421.8938 | 421.9230 | +0.0292 |
| fb_delay_ps(82) | 423.8383 | 423.6691 | -0.1692 |
| fb_delay_ps(83) | 426.1462 | 425.8838 | -0.2624 |
| fb_delay_ps(84) | 428.0529 | 428.1055 | +0.0526 |
| odd_delay_ps(131) | 463.1944 | 463.1944 | +0.0000 |
| odd_delay_ps(132) | 465.3489 | 465.3490 | +0.0001 |
| odd_delay_ps(133) | 467.0654 | 467.0651 | -0.0003 |
| odd_delay_ps(134) | 469.4290 | 469.3738 | -0.0552 |
| odd_delay_ps(135) | 471.2568 | 471.3620 | +0.1052 |
| odd_delay_ps(136) | 473.0242 | 473.2020 | +0.1778 |
| odd_delay_ps(137) | 474.5347 | 474.3999 | -0.1348 |
| odd_delay_ps(138) | 476.3580 | 476.6312 | +0.2732 |
| odd_delay_ps(139) | 478.4657 | 477.9300 | -0.5357 |
| odd_delay_ps(140) | 480.0676 | 480.0626 | -0.0050 |
| odd_delay_ps(141) | 481.4689 | 481.4843 | +0.0154 |
| odd_delay_ps(142) | 483.0261 | 483.0524 | +0.0263 |

| lock positions (even, odd) | old | new |
|---|---|---|
| solved on the staircase's tables | 80, 141 | 80, 141 |
| solved on the lock staircase's tables | 78, 138 | 78, 138 |

In one run only: 0 (none)

Every position of both staircases and both tables is there in both. Both solves give the same
lock positions: 80 and 141 on the staircase's tables, 78 and 138 on the lock staircase's.
The rows differ by at most 0.20 ps at 100 steps (fb_delay_ps(224), the odd line's own 224,
+0.17 ps, less dm_line held beyond 80, which moved by 0.03 ps: the last pair of piece 1, read
there on two clean edges, the pair and the tail, against the one run's one) and by at most
0.54 ps at 50 (the odd line at 139); the first of each (the even line at 0, the lock
staircase's 73 and 131) reads the same to 0.0001 ps, since a first piece runs as the one run
until their lists part. Each piece holds each position beside the same partner after the same
reset, but with other positions before it, so the simulator's steps around its edges fall
elsewhere: the staircase's own integration noise, which held one position's edges within
0.16 ps at 100 steps at ff and let them spread 1.1 to 1.4 ps at 50 (the failure note above).
The fixed figures move by 0.02 ps or less, but for t_cq (-0.08 ps), t_cmp (+0.24 ps) and
t_cq_codes (-0.06 ps), the stepper's and CMP's lags averaged over other crossings, t_cq's
spread over more crossings (+0.47 ps), and the latencies' medians over other sets of changes
(+0.22 and +0.19 ps: the phase detector's four changes are the one run's four compares, at
the same positions, and the duty detector's one change became three, one a piece).

Bench model at tt in pieces (`tclsh benches/loop.tcl model -corner tt -jobs 3 -dir
build/run/model_tt`, commit 99da22f; its calibration the same as above) gave even_lock_cycles
371 (3.2 GHz; 179 at 4.8 GHz), odd_lock_cycles 264 and model_settle_ns 1.9992 (model on
schematic parameters). Its model step (model::run as calib.tcl's run_model calls it) on the
one run's figures of build/run/old_cal_tt (a scratch driver, not kept) gave the same three
figures, and the loop case's phase error at each of its 44 controller edges within 0.031 ps.

## Cost

On the line of 24 taps (the runs of "The staircase in pieces against the one run, at tt",
its pieces of 15, 16 and 16 entries; on the present line they are 15, 18 and 19 entries, 40.5,
46.5 and 48.5 input cycles, against the one run's 35 and 80.5: not timed yet), ngspice's own
counts (rusage, in each run's log) give each run's work, the same deck at the
same step whichever arrangement: the longest piece holds 58% of the one run's Newton
iterations (the lock staircase's 50%), the pieces together 1.71 times them (1.46 times).

| Run (tt) | Entries | Input cycles | Time points | Newton iterations |
|---|---|---|---|---|
| staircase, one run (build/run/cal_whole_tt/stair_1) | 31 | 71.5 at 100 steps | 7,614 | 29,797 |
| staircase, pieces 1, 2, 3 (build/run/cal_pieces_tt/stair_1 to 3) | 15, 16, 16 | 39.5, 41.5, 41.5 | 4,209, 4,439, 4,440 | 16,338, 17,245, 17,236 |
| lock staircase, one run (build/run/cal_whole_tt/stair_lock_1) | 27 | 63.5 at 50 steps | 5,725 | 22,881 |
| lock staircase, pieces 1, 2, 3 (build/run/cal_pieces_tt/stair_lock_1 to 3) | 11 each | 31.5 | 2,858, 2,800, 2,742 | 11,360, 11,081, 10,919 |

Wall and CPU times, by hand on this machine shared with other runs (load 6 to 12 on 8
cores throughout; CPU the user and system time of the command and its runs, /usr/bin/time):

| Calibration of bench loop at tt | Commit, run folder | Wall | CPU |
|---|---|---|---|
| one run each, `... -cal-only 1 -jobs 2` (the staircase beside the detectors) | 8735c95, build/run/old_cal_tt | 27 min 41 s (staircase 13:04, lock staircase 14:29, two more ngspice runs from this worktree beside it for most of the latter) | 1,407 s |
| one run each, the same with `-stair-whole 1` | 6ffd77c, build/run/cal_whole_tt | 19 min 47 s (staircase 10:24 beside the detectors, lock staircase 9:13) | 1,133 s |
| in pieces, `... -cal-only 1 -jobs 3` | 5737504, build/run/cal_pieces_tt | 14 min 35 s (pieces 8:40, then the detectors 1:38, then the lock pieces 4:10) | 1,856 s |
| in pieces at four jobs, as under signoff (the detectors beside the pieces): the same run less the detectors' 1:38 | the same | about 12 min 57 s | 1,856 s |

The one run with `-stair-whole 1` gave every figure of the first, its staircase's and its
lock staircase's figures.txt the same to the last digit (the deck is the same but for its
title and the rusage line). Against it the chain's wall time falls from 19.8 to about 13.0
minutes (65%) and its CPU time rises by 64%, as the iterations do (1.60 times in all). The staircase's longest
piece and the one run side by side at the same time (their decks copied into
build/run/timing_tt and run by hand with ngspice under /usr/bin/time; commit 6ffd77c) took
7 min 14 s (307 s of CPU) and 10 min 32 s (497 s), 69% of the wall time (the one run went on
alone for its last 3 minutes): on a loaded machine each run's share of a core falls as more
run at once, so the wall time falls less than the longest piece's work. The detectors' nominal
runs (1.6 to 2.8 minutes at tt) end well inside the pieces' 8 to 9. At ss and ff the pieces ran
in bench model by hand (`tclsh benches/loop.tcl model -corner ss -jobs 1 -dir build/run/model_ss`,
and ff, commit 6ffd77c: the pieces one after another), the merge went through (the pieces' fixed
figures within 0.72 ps of each other at ss, t_cq, and 0.95 ps at ff, t_cmp; every other
delay within 0.20 ps) and so did the model (ss: even_lock_cycles 227, odd 264; ff: 275 and 296;
lock positions 106 / 152 and 144 / 217).

## The staircase at 50 steps

### The stepper's slots

The stepper (benches/lib/calib.tcl, stair_sv and stair_deck) counts each line's entries at
that line's output rises, as before, but its codes reach the pins only at its slots: the rises
of E and of O, one an input period, which a bridge of their own gives it STAIR_SLOT_DELAY =
40 ps later. A line's new code lands at the first slot after its output's rise, both lines at
one phase of the input period: 60 to 63 ps after E's or O's rise (t_cq_codes_ps, the slot's
40 ps, d_cosim's 10 ps, the dac bridge's ramp and the kit inverter). A line's output rises
every two input periods, so its code still changes once between two of its rises (a slot in
the rise's own Icarus time takes the entry before it, and the code lands one period later:
still before the next rise), and every rule above holds: each position held for two edges,
the clean ones measured, the pairs, pieces and ramps, the 1.5 ps bound. tadlo.loopcal reads
t_cq_codes from the slots and fails a run whose code crossings spread more than 10 ps behind
them (a code that landed elsewhere); tests/test_stair_stepper.py runs the stepper under Icarus
(codes at the slots only, the slot in the rise's time), tests/test_loopcal.py the analysis.

Where the codes land, read from the runs below (code pins' crossings after the input's rising
crossing, every crossing of every piece): tt 109 to 115 ps at 20% duty and 107 to 113 ps at
80%, ss 126 to 133 ps, ff 99 to 103 ps, each 142 to 151 ps before the next rise of E or O, which
comes 41 (ff) to 67 (ss) ps after the input's crossing; the input falls 42 ps after its rise at
20% duty and 167 ps at 80%. With the lines' own output rises as the clock (the codes 22 ps after
them) the codes landed at any phase. The closed run's controller does not land them clear of
those edges either: in the closed runs of the clean-clone CI run of 44e6e9a (their codes.txt)
the code pins cross 19 to 31 ps after the input's crossing at tt (20 to 31 ps before E's or O's
rise), 55 to 69 ps at ss (11 ps before to 3 ps after it) and from 4 ps before to 8 ps after the
input's crossing at ff: COSIM_DELAY is one 108 ps at every corner, and CLK8 rises t_rd + t_div4
after the input's crossing. The failure note's "about 80 ps after a rise of E" is not what those
waves show. The slots put the staircase's codes where neither the receiver, the divider nor the
input moves, at every corner and duty run here.

### What the code changes did at 50 steps

The receiver and divider's delay (the input's rising crossing to E's or O's rise) at every rise
after the release, with the old stepper and with the slots, on the same decks at 50 steps
(scratch scripts over the waves, not kept). The old stepper's decks are those of commit 37ea036
with STAIR_STEPS set to 50 (`tclsh benches/loop.tcl loop|model -corner C -dry-run 1` on a copy of
that tree under build/, ngspice by hand on each deck; run folders build/run/old50_tt80,
build/run/old50_ff and build/run/old50_model_ff, the pieces of bench loop and bench model's one
run, not committed); the slots' are those of the runs below.

| Staircase (50 steps, schematic) | rises with a code crossing 0 to 16 ps before them | their delay, mean (min) | every other rise, mean (min to max) |
|---|---|---|---|
| old stepper, tt 80%, pieces | 3 | 49.00 ps (48.82) | 49.12 ps (48.64 to 49.67) |
| old stepper, ff 20%, pieces | 9 | 40.78 ps (40.06) | 41.06 ps (40.45 to 41.66) |
| old stepper, ff 20%, one run | 5 | 40.67 ps (39.92) | 41.01 ps (40.43 to 41.66) |
| slots, tt 20% / tt 80% / ss / ff, pieces | 0 (none within 40 ps) | - | 51.06 / 49.09 / 66.54 / 41.04 ps (spread 0.77 / 0.93 / 0.24 / 1.28 ps) |

A code change up to 16 ps before the divider's rise shortened that rise's delay by 0.1 to 0.35
ps on average and by up to 1.1 ps, the cause that the failure note read from its waves; with the slots
none lands there. The rises' own spread that remains at 50 steps (0.24 ps at ss to 1.28 ps at
ff over a run) is not a code change's: the steps before the input's crossing follow the lines'
own edges (DE, DO, FB and CKOUT within 40 ps before the crossing at some positions), a position's
clean edges beside different partners or after different histories meet different steps, and
at ff a position's clean edges differ by up to 1.0 ps so (1.25 ps in the lock staircase). On this design the old stepper's
staircase at 50 steps would not have crossed the bound either (worst spreads 0.61 ps at tt 80%,
0.73 ps in ff's pieces, 0.61 ps in ff's one run); the 1.52 and 1.56 ps of the failure note came
from the staircases of earlier commits (5dff3b9, 3a3c4b0).

### The calibration at 50 steps

By hand, schematic, on the decks of commit d4a24d5 (the line of 24 taps, positions 0 .. 368,
and its 15 pairs; run folders under build/run/, not committed; each command's output in
build/run/NAME.log):

- bench loop's calibration: `tclsh benches/loop.tcl loop -corner C -cal-only 1 -jobs 3 -dir
  build/run/s50_C` for C = tt, ss, ff (20% duty) and `... -corner tt -duty 0.8 ... -dir
  build/run/s50_tt80`;
- bench model: `tclsh benches/loop.tcl model -corner C -jobs 2 -dir build/run/m50_C` (its
  staircase one run, the detectors beside it).

Against the staircase at 100 steps: the clean-clone CI run of 44e6e9a (the same circuit), its
run folders build/signoff/tadlo/spec/loop/C and .../model/C (stair/figures.txt, stair_lock/,
command.log), read in place. Full tables: `python3 scripts/stair_compare.py CI_RUN
CI_RUN/command.log build/run/s50_C build/run/s50_C.log`.

**The spread of a position's clean edges** (the largest, with its position; bound 1.5 ps):

| Run | tt 20% | tt 80% | ss 20% | ff 20% |
|---|---|---|---|---|
| bench loop's staircase, pieces | 0.52 (even 304) | 0.61 (even 0) | 0.28 (even 0) | 1.01 (even 304) |
| bench loop's lock staircase, pieces | 0.65 (odd 142) | 0.66 (even 81) | 0.22 (odd 145) | 1.25 (even 146) |
| bench model's staircase, one run | 0.52 (odd 368) | - | 0.28 (even 0) | 0.67 (even 304) |
| CI run, bench loop's staircase at 100 steps | 0.11 (odd 48) | - | 0.02 (odd 368) | 0.18 (odd 368) |
| CI run, bench loop's lock staircase (50 steps, old stepper) | 0.60 (even 85) | - | 0.13 (even 111) | 0.73 (even 141) |
| CI run, bench model's staircase at 100 steps | 0.11 (odd 48) | - | 0.02 (odd 368) | 0.08 (odd 48) |

Every run passed every check of the analysis (no glitch, the pieces' fixed figures in
agreement, t_cq_codes within 2.6 to 6.3 ps in a run). The odd line at P = 368, the
position of the failure note, held within 0.18 (tt 80%), 0.39 (tt), 0.15 (ss) and 0.30 ps (ff).
The largest spreads are at ff, where the receiver and divider's delay itself spreads 1.28 ps
over the run (above).

**The rows and figures against the staircase at 100 steps** (bench loop; old = the CI run at
100 steps, new = 50 steps here, ps):

| staircase | tt: 100 / 50 (new - old) | ss | ff |
|---|---|---|---|
| fb_delay_ps(0) | 277.48 / 279.14 (+1.66) | 388.92 / 390.31 (+1.38) | 209.79 / 211.84 (+2.05) |
| fb_delay_ps(48) | 360.02 / 362.10 (+2.09) | 495.75 / 497.47 (+1.71) | 278.46 / 281.03 (+2.58) |
| fb_delay_ps(80) | 415.04 / 417.42 (+2.37) | 567.04 / 568.98 (+1.94) | 324.16 / 326.62 (+2.46) |
| fb_delay_ps(144) | 525.10 / 528.11 (+3.01) | 709.46 / 711.80 (+2.34) | 415.50 / 419.98 (+4.48) |
| fb_delay_ps(224) | 662.76 / 665.90 (+3.14) | 887.72 / 890.25 (+2.53) | 529.79 / 533.63 (+3.84) |
| fb_delay_ps(304) | 800.27 / 804.17 (+3.90) | 1065.67 / 1068.90 (+3.22) | 644.15 / 648.57 (+4.42) |
| fb_delay_ps(368) | 910.42 / 914.59 (+4.17) | 1208.32 / 1211.81 (+3.49) | 735.68 / 740.67 (+4.98) |
| odd_delay_ps(48) | 314.88 / 316.61 (+1.73) | 433.74 / 435.23 (+1.48) | 243.01 / 245.59 (+2.58) |
| odd_delay_ps(128) | 452.47 / 454.83 (+2.36) | 611.85 / 613.81 (+1.96) | 357.33 / 360.53 (+3.19) |
| odd_delay_ps(224) | 617.62 / 620.81 (+3.19) | 825.69 / 828.05 (+2.37) | 494.52 / 497.99 (+3.47) |
| odd_delay_ps(368) | 865.29 / 869.51 (+4.22) | 1146.29 / 1149.62 (+3.32) | 700.42 / 705.03 (+4.61) |
| every row (47) | +1.48 to +4.42 | +1.14 to +3.49 | +1.74 to +5.40 |
| t_rd_ps | 50.42 / 51.03 (+0.60) | 65.96 / 66.55 (+0.59) | 40.24 / 41.04 (+0.80) |
| t_rep_ps | 44.42 / 44.64 (+0.22) | 61.14 / 61.39 (+0.25) | 34.72 / 34.99 (+0.27) |
| t_div4_ps | 56.19 / 56.72 (+0.53) | 75.40 / 75.80 (+0.41) | 44.22 / 44.59 (+0.37) |
| t_cq_stair_ps | 21.91 / 22.67 (+0.75) | 22.57 / 23.80 (+1.23) | 21.11 / 22.15 (+1.05) |
| t_out_ps | 44.40 / 44.65 (+0.25) | 59.38 / 59.64 (+0.27) | 35.49 / 35.74 (+0.24) |
| dm_ps | 0.90 / 1.06 (+0.16) | 2.40 / 2.53 (+0.13) | 0.26 / 0.65 (+0.39) |
| skew_e_ps | -3.18 / -3.22 (-0.04) | -0.64 / -0.72 (-0.09) | -3.34 / -3.48 (-0.14) |
| skew_o_ps | -1.45 / -1.92 (-0.47) | 1.68 / 1.16 (-0.52) | -1.94 / -2.52 (-0.57) |
| pd_latency_ps | 34.35 / 29.92 (-4.43) | 31.82 / 31.93 (+0.12) | 18.27 / 18.32 (+0.05) |
| dd_latency_ps | 74.98 / 75.23 (+0.25) | 112.24 / 109.31 (-2.93) | 54.09 / 54.61 (+0.52) |

At 50 steps every row reads 1.1 to 5.4 ps longer, more with the stages passed, as the deck at
50 against 100 steps did before (attempt 3 at model_acquire: 1.7 ps at 0, 3.0 at 80 and 6.0 at
368 at tt on an earlier design); the fixed delays through the receiver and divider move by 0.4
to 0.8 ps, those through the replica and XOR by 0.1 to 0.4; t_cq_stair by 0.8 to 1.2 ps; the latencies are medians over other compares (at tt
the phase detector's four changes). t_cq_codes_ps, now from the slots, reads 60.56 / 63.22 /
60.48 ps (21.44 / 22.38 / 20.71 from the lines' rises before).

**Against the lock staircase** (both at 50 steps now): the staircase's tables through
tadlo.loopcal position_values (the model's interpolation) at each position of the lock
staircase's windows, less its rows: on average -1.10 / -1.21 ps (even / odd line) at tt, -0.86
/ -1.15 at tt 80%, -1.37 / -0.93 at ss, -0.30 / -1.78 at ff; at the positions both measure,
-0.17 ps (even 80) at tt, +0.30 at tt 80% and +0.88 (even 144) at ff. At 100 steps the same
differences were -3.32 / -3.68 (tt), -3.32 / -3.07 (ss) and -4.45 / -5.04 ps (ff). What remains
is the interpolation between coarse taps (the mixer's bow) and the 50-step noise of one edge.
The lock staircase itself, now with the slots too, reads within -0.44 to +0.83 ps of the CI
run's (the old stepper at the same 50 steps; mean +0.09, -0.05, +0.10 ps at tt, ss, ff over the
positions both hold).

| lock positions (even, odd) | tt | tt 80% | ss | ff |
|---|---|---|---|---|
| solved on the staircase's tables, 100 steps (CI run) | 81, 142 | - | 107, 154 | 145, 219 |
| solved on the staircase's tables, 50 steps | 80, 141 | 81, 142 | 106, 152 | 142, 216 |
| solved on the lock staircase's tables, CI run (old stepper) | 80, 140 | - | 105, 152 | 142, 215 |
| solved on the lock staircase's tables, 50 steps here | 80, 140 | 81, 141 | 105, 151 | 142, 214 |
| bench model's staircase (one run), 100 / 50 steps | 81, 142 / 80, 141 | - | 107, 154 / 106, 152 | 145, 219 / 143, 217 |

At 80% duty the calibration at 100 steps of commit 1fc67d4 had found 81 and 141 (the page "The
closed loop at 80% input duty"). The staircase's own solve now lies within 0 to 2 positions of the lock staircase's (1 to 4 at
100 steps). The lock staircase's solve, which sets the closed run's preset, is the CI run's at tt
and one odd position lower at ss and ff (151 and 214 against 152 and 215).

**Bench model's figures** (the model on the staircase's parameters; CI run at 100 steps / here
at 50):

| Figure | tt | ss | ff |
|---|---|---|---|
| even_lock_cycles (<= 600) | 371 / 371 | 227 / 227 | 299 / 275 |
| odd_lock_cycles (<= 400) | 264 / 272 | 264 / 264 | 296 / 296 |
| model_settle_ns | 1.9992 / 1.7908 | 1.9992 / 1.9992 | 1.9992 / 1.7908 |
| headroom_min_ps | 134.3 / 138.0 | 233.7 / 232.1 | 101.6 / 99.04 |
| loop case: lock positions, preset | 81, 142; 84, 139 / 80, 141; 83, 138 | 107, 154; 110, 151 / 106, 152; 109, 149 | 145, 219; 148, 216 / 143, 217; 146, 214 |
| t_rd_ps | 50.42 / 51.06 | 65.97 / 66.55 | 40.23 / 41.00 |
| t_cq_ps (with COSIM_DELAY) | 120.07 / 120.51 | 120.31 / 121.86 | 118.97 / 119.88 |
| dm_ps | 0.90 / 1.11 | 2.48 / 2.61 | 0.28 / 0.66 |
| skew_e_ps, skew_o_ps | -3.19, -1.48 / -3.20, -1.80 | -0.59, 1.67 / -0.73, 1.26 | -3.30, -1.98 / -3.39, -2.47 |

Both lock rows stay met at every corner.

### Cost at 50 steps

ngspice's own counts (rusage in each run's log): the staircase's Newton iterations fall to 67 to
77 % of the 100-step runs' (the lock staircase's are the same), and the CPU with them: the same
piece (stair_2 at tt) of both, run by hand side by side on this machine (copies of
build/run/b100_tt/stair_2 and build/run/s50_tt/stair_2 in build/run/pair_tt), took 394 s of CPU
at 100 steps and 271 s at 50 (69 %; 408 and 284 s of wall time).

| Staircase runs | tt | ss | ff |
|---|---|---|---|
| bench loop's three pieces, Newton iterations, 100 steps (CI run) / 50 steps | 48,964 / 33,719 (69 %) | 45,537 / 30,578 (67 %) | 49,542 / 37,898 (76 %) |
| bench model's one run, the same | 28,687 / 19,827 (69 %) | 26,646 / 17,829 (67 %) | 28,977 / 22,247 (77 %) |
| CI run's CPU of bench loop's pieces, and at 50 steps at its rate per iteration | 2,608 s / about 1,796 s | 2,501 / about 1,679 s | 2,638 / about 2,018 s |
| CI run's CPU of bench model's staircase, the same | 713 / about 493 s | 563 / about 376 s | 604 / about 464 s |

At the CI run's own rates (its runs' CPU per iteration, on its loaded machine) that is about 13.5,
13.7 and 10.3 core-minutes a corner less in bench loop and 3.7, 3.1 and 2.3 in bench model, 47
core-minutes in all, and the longest piece of bench loop's staircase, on CI's critical path,
about 4.6, 4.7 and 3.5 minutes shorter (bench model's one run 3.7, 3.1 and 2.3).

By hand, the whole calibration (wall; CPU of the command and its runs, /usr/bin/time, which
bench_cpu_min prints in minutes), on this machine shared with other runs:

| Command (tt, 20% duty) | Commit, run folder | Wall | CPU |
|---|---|---|---|
| `tclsh benches/loop.tcl loop -corner tt -cal-only 1 -jobs 3 -dir ...` at 100 steps | 37ea036 (a copy of its tree under build/), build/run/b100_tt | 17 min 22 s | 1,924 s (bench_cpu_min 32.07) |
| the same at 50 steps with the slots | d4a24d5, build/run/s50_tt | 11 min 13 s | 1,579 s (26.32) |
| `tclsh benches/loop.tcl model -corner tt -jobs 2 -dir ...` at 100 steps | 37ea036, build/run/b100_model_tt | 12 min 3 s | 799 s (13.32) |
| the same at 50 steps with the slots | d4a24d5, build/run/m50_tt | 8 min 8 s | 605 s (10.08) |

The machine's load moved between those runs: the lock staircase, the same work in both bench
loop runs (8,418 to 8,697 iterations a piece), took 300 to 322 s a piece in the first and 202 to
212 s in the second, so the first's wall and CPU overstate the difference; the paired piece
above is the measure. At the other corners at 50 steps: bench loop's calibration 11 min 11 s and
24.84 CPU-minutes at ss, 13 min 31 s and 31.12 at ff, 13 min 37 s and 26.05 at tt 80%; bench
model 7 min 12 s and 9.25 at ss, 9 min 25 s and 11.70 at ff.
