# The odd line's room above a lock (the controller)

**Seen.** Bench logic's move of the operating point after lock (tadlo.logicbench, the "move"
cases; the path's figures at both ends of the range typed in as tests/cases/drift_ends.txt,
each line a straight line in P between its figures at 0 and 368, from schematic runs of a
24-tap line; around the model, the controller's RTL under Icarus), run on the 24-tap
controller (NC = 24, ESTART = 48; the tree of commit 8db5d88, `signoff sim
signoff/tadlo.toml logic --out build/signoff/logic` in a copy of it, build/h/nc24, with the
move check's reading of the sticky saturation bits of commit 3fd22aa re-applied to that run's
records by hand): at ff, 3.20 GHz, the lock made at 0.665 V, 105 C is at 2T (P_E 222, P_O 315:
D(48) = 244 ps lies above the edge at T); after the path's delays move to those of 0.735 V,
0 C (fixed path 89.4 to 74.8 ps, the line 163 .. 781 to 134.6 .. 659.9 ps) at 0.1 ps a CLK8,
the even line tracks to P_E 291 and the odd line reaches its top end (368) at CLK8 edge 989,
sat_o sets at 1029, lock is lost at 1081 and CKOUT's duty falls to 35.4 %. Of the sweep's 21
rates (3.20 to 4.80 GHz, 80 MHz steps) slow to fast, 3.20, 3.28 and 3.36 GHz fail (duty 35.4,
41.0 and 47.2 % at the worst, each with sat_o and the lock lost); 3.44 GHz and above hold;
fast to slow all 21 hold (the least room of the range analysis there 26.9 ps, at 3.58 GHz,
below the even line); tt and ss at 3.2 and 4.8 GHz, both ways, hold. The range analysis
(tadlo.headroom.move_room, the same figures with the model's dm of tests/cases/model_ff.txt,
81 rates in 20 MHz steps): slow to fast, the odd line 45.9 ps short of its top at 3.20 GHz and
short at 10 rates, 3.20 to 3.38 GHz (11, to 3.40 GHz, with dm = 0). That run's bench logic:
failures = 4 (the range analysis at ff slow to fast and the three cases), 237 checks passed.

**Cause.** The room above a lock for a faster path was bounded for the even line only: the
search from ESTART finds the first edge above D(ESTART), and the drift page's reasoning kept
D_E within the line's top after the path's largest speed-up. The odd line sits T/2 above the
even one, so it needs D_E' + T/2 within its own top; where the lock at the slow point is at 2T
and the period is long, that leaves less than the speed-up. A larger ESTART on 24 taps moves
the lock's N only for rates whose edge at T lies between the two starts, and takes room from
below; no start from the codes alone served every rate.

**Fix.** The line has 28 taps (positions 0 .. 432) and the even search starts at ESTART = 64
(the controller's page, "Design choices"; the cells' part of this fault is the note on the
line's cell). On the same ends continued on their straight lines to 432 (not measured:
pending the 28-tap line's own figures), bench logic at NC = 28 reads every move case held,
and the range analysis keeps 44.8 ps at least at ff (slow to fast, odd line above, 3.20 GHz),
48.8 ps fast to slow; tt 101.4 ps, ss 47.7 ps (bench logic at commit 3fd22aa and after, run
folder build/signoff/logic; these checks print PENDING until the measured figures replace the
continued ones).
