# tb: the logic's self-checking bench

    iverilog -g2012 -o build/logic/tb.vvp rtl/*.sv tb/tb_tadlo_ctrl.sv && vvp build/logic/tb.vvp

`tb_tadlo_ctrl.sv` (Icarus 13, -g2012) closes both loops of `tadlo_ctrl` around a
behavioural model of the analog blocks, checks the decoder exhaustively, the odd search's
bisection, the saturation flags and loss-of-lock detection, and checks the d_cosim wrapper. It prints one line per check (PASS or FAIL, with its figures), then
`reset_unknown_outputs = K`, `failures = M` and, alone on the last line, `N passed, M failed`.
It takes about 15 seconds; nothing is random except a fixed-seed stimulus of the wrapper check.

## The model

- Line delay d(P) = t0 + P x 1.6 ps (0.94 ps in one case), read from the registered codes (TA = the even tap set,
  TB = the odd tap set, n = F bits set), so the decoder is in the loop.
- Even loop: FB's phase against the input's rising edge, e = (tfix + d(P_E)) mod T, tfix
  holding t0 and the receiver, divider and replica delays (the lock equation of the
  architecture page). The bang-bang detector gives LATE = 1 while the input is high at FB's
  rising edge, e in [0, D T), and answers 3 input periods after a code change.
- Odd loop: Delta = d(P_O) - d(P_E) + dm (a line mismatch). CKOUT is the xor of E delayed by
  d_E and by d_O, so its duty is the triangle |Delta| / T (repeating every 2T): 0% at equal
  codes, 50% at +-T/2, the stable point being +T/2. The duty detector samples Delta in the
  middle of INT and sets HIGH just after CMP rises; the controller reads it at the edge that
  ends CMP (one-CMP latency).
- CLK8 = 8 T, held low while the bench resets; the detector outputs are unknown during reset.

## The checks

| Check | Held to |
|---|---|
| reset word 1 ps after rst_n falls (from unknown at time 0) | exact word, status flags 0 |
| decoder, P = 0..368: one even and one odd C bit, adjacent, F a thermometer, delay model = P steps, strictly monotonic; top end; P above 368 | every position |
| lock from reset, 4.8 and 3.2 GHz x 20, 50, 80% input duty, dm = +-3 ps, tfix 100 or 150 ps (half the cases start inside the input's high phase) | locks; over 64 CLK8 after lock, \|e\| and \|Delta - T/2\| within 2 steps (3.2 ps) and lock held |
| odd search with one wrong HIGH at its first decision | locks at +T/2, not at Delta = 0 |
| first duty decision after the transfer | from an INT that began after it (>= 3 CLK8) |
| specification's rows: even line within 600 input cycles from reset; odd line within 400 after the transfer (worst of the six cases, per frequency) | 600 / 400 |
| odd search in the six cases: +32 a decision until the flip, then -16, +-8, +-4, +-2, +-1 and the lock decision with no step | exact sequence |
| status in the six cases, from reset to 64 CLK8 after lock | no saturation, no loss of lock |
| odd search's worst start: 3.2 GHz with dm = +2 ps and 4.8 GHz with dm = +1 ps (the 50% point one step above a multiple of 32), tfix 80 to 120 ps so that the transfer meets PRE, INT and CMP | the sequence above, every phase met, locked within 2 steps, within 400 |
| odd search with a 0.94 ps line step (the span row's least), 3.2 and 4.8 GHz | within 400, locked within 2 steps |
| force path: presets 3 steps long / 4 steps short at 4.8 GHz | reset word in reset, presets at the first edge, lock within 60 CLK8, no step above 2, no transfer, lock_e at the 2nd flip of pd_late and lock_o at the 1st flip of dd_high, close over 64 CLK8 |
| +20 ps and -20 ps input phase steps after the force-path lock | back within 2 steps within 50 CLK8 and stays 32 CLK8, lock held, duty undisturbed; the vote filter moves 9 or 10 steps in the first 20 decisions |
| loss of lock through the +-20 ps steps, over 1024 CLK8 of locked dither, and while tracking a 0.4 ps/CLK8 drift (half the tracking's top rate) | lol stays 0 (longest runs of equal votes printed) |
| loss of lock set: a 2 ps/CLK8 phase ramp; a frequency step to an 800 ps period after lock; the duty detector stuck high after lock | lol_e after 62 to 80 CLK8; lol_e after 64 to 72 CLK8 and then sat_e with P_E at 0; lol_o after 64 duty decisions, lol_e clear |
| saturation set and cleared: force path with P_E at the top end and the lock point beyond it, then the loop's delay shortened | sat_e held 20 CLK8 at 368, cleared within 3 CLK8 of the change, lock_e |
| calibration can't succeed: an 800 ps period (no rising edge within the line's span); the duty detector stuck high | no lock; the search rests at the top end; sat_e (sat_o) set |
| codes valid at every CLK8 edge of every closed-loop run | no invalid code |
| wrapper: reset word at 10 ps with rst_n high from time 0; inverted word in reset; FORCE / PRESET load at the first edge; 120 edges against a reference controller with the wrapper's clock passing through x at every rise | exact |
| no unknown output (status flags included) from the first reset on, sampled 0.5 ps after every change and every 50 ps | 0 samples |

## Results (this version)

52 passed, 0 failed; reset_unknown_outputs = 0.

- Lock from reset: even line 134 to 182 input cycles; odd line 208 to 256 input cycles after
  the transfer (4.8 GHz worst 232, 3.2 GHz worst 256, against the specification's 400);
  locked within 1.3 ps of phase and 1.6 ps of Delta.
- Odd search's worst start: 256 input cycles at 3.2 GHz (64% of the 400), 232 at 4.8 GHz;
  with a 0.94 ps step 288 at 3.2 GHz and 256 at 4.8 GHz.
- Force path: lock at CLK8 edge 19. Phase steps: back within 2 steps after 21 to 22 CLK8
  (35 to 37 ns), lock held.
- Loss of lock: longest run of equal pd_late votes 26 through the 20 ps steps, 2 (even and
  odd) over 1024 CLK8 of lock, 3 while tracking the 0.4 ps/CLK8 drift, against LR = 64.
  Set 63 CLK8 into the 2 ps/CLK8 ramp, 64 CLK8 after the frequency step (sat_e after 138,
  P_E at 0), and 192 CLK8 (64 duty decisions) after the duty detector stuck.

The earlier version (odd search +16 with a linear fine search) gave 35 passed and 2 failed:
the odd line's lock time, 496 input cycles at 4.8 GHz and 520 at 3.2 GHz (failure note "Odd
line lock time above the specification's row").

The bench was also run, in its earlier version, against deliberately broken copies of the
logic (kept out of the project): a coarse search without arming, the pd_late sign swapped, the odd segment's n = f
in the decoder, no common moves on P_O, no arming of the odd search, duty decisions taken
without the transfer's wait, a vote counter not cleared, the start edge removed, a missing
clamp on P_O, a reset word with PRE low, an unknown F in reset, an unfiltered or
un-reset wrapper. Each made at least one more check fail.

This version was run against twelve broken copies of what it added (kept out of the
project): the bisection's sign swapped; its last decision not setting lock_o; a flip step of
-8 in place of -16; loss of lock at 16 equal votes; loss of lock never set (even, and odd);
the run counter never restarted; sat_e never cleared; sat_e never set; sat_o moved by the
common moves. Each made 1 to 14 checks fail.

## The cosim deck

`benches/cells/cosim_tb.sp` proves the wrapper under ngspice d_cosim (see rtl/README.md for
the build and run commands). Results, plain trapezoidal integration, tt / ss / ff:

- The deck as it stands (35 CLK8 edges; the odd search's +32 steps and its bisection):
  cosim_errors = 0 with cosim_checks = 36 at tt (about 640 s of one core on a loaded
  machine): every P_E / P_O after each edge as expected (coarse search, arming, fine
  search, lock_e and the transfer at the end of CMP, odd coarse search, the flip and the
  bisection -16, +8, -4, +2, -1, lock_o and lock, tracking votes on both lines, odd
  tracking votes), the flags and phases right, no invalid code and no bit at a mid level
  at any of those instants. The expected table comes from an Icarus run of the wrapper with
  the same input patterns. Not yet run at ss and ff.
- The previous deck (29 edges, the odd search of +16 steps with a linear fine search, on
  the controller of that time): cosim_errors = 0 with cosim_checks = 30 at all three
  corners (180 s, 207 s, 213 s of one core).
- The first CLK8 edge counts once although every clock edge crosses the adc_bridge's
  unknown band: INT rises 25.6 / 27.3 / 24.5 ps after the second edge.
- Miss: at the DC point and the first time step 81 of the 86 inverter outputs differ from
  the reset word (d_cosim's start word, failure note "d_cosim's start word"). The reset word
  is in place at 14.3 / 15.3 / 13.3 ps and clean at 17.3 / 20.3 / 16.3 ps; from 50 ps to the
  end of reset nothing differs.
