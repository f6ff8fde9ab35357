# tb: the logic's benches

Eight benches of the logic live here. Bench logic (benches/logic.tcl, tadlo.logicbench) runs
five of them after its closed-loop cases around the phase-domain model: tb_tadlo_ctrl.sv
(Icarus), tb_reset_vl.sv and tb_sweep.sv and tb_force_sweep.sv (Verilator) for the controller, and tb_logic_vl.sv
(Verilator) for the controller with its register block (below, "The register block and the
top"). The other three are not run by bench logic: tb_activity.sv and tb_activity_logic.sv
(bench flow's replay of the routed netlist) and tb_equiv_vl.sv (a cycle compare against an
earlier commit), last section.

## tb_tadlo_ctrl.sv (Icarus)

    iverilog -g2012 -o build/logic/tb.vvp rtl/*.sv tb/tb_tadlo_ctrl.sv && vvp -n build/logic/tb.vvp

Self-checking, no loop model (the closed-loop checks run in bench logic around the
phase-domain model). It prints one line per check (PASS or FAIL, with its figures), then
`reset_unknown_outputs = K`, `failures = M` and `N passed, M failed`. About 1 second.

| Check | Held to |
|---|---|
| reset word 1 ps after rst_n falls, from unknown inputs at time 0 | exact word, status 0 |
| every flip-flop known and at its reset value in reset (the state struct `s`, the synchronisers `y` and `dd_s1`, read by name) | 0 unknown bits, all zero |
| decoder, P = 0..432 and above: one even and one odd C bit, adjacent, F a thermometer, delay model = P steps, strictly monotonic; top end (taps 26 / 27, all F set); P above 432 | every position |
| enable low: RESET held, P = 0, PRE high; en rising: DIV at the third CLK8 edge (two synchroniser flops) with the force positions loaded; en falling: RESET at the third edge | exact |
| time-out (an instance with NTO = 16 and NTF = 16, the phase detector never answering 1): ERROR, cause 3, 16 CLK8 after DIV, on the safe code P = 0 with PRE high, held 20 CLK8 whatever the detectors do, cleared when en falls; the same from the force path (its own NTF) from (100, 170) | exact |
| wrapper: the reset word at 10 ps with rst_n high from time 0; dout = ~reset word in reset (97 bits, ce[27] first, err last); FORCE / PRESET_E / PRESET_O at the third CLK8 edge; 120 edges of seeded random detector outputs against a reference controller, the wrapper's clock passing through x at every rise | exact |
| code registers (tadlo_codes alone): every +-1 step up and down from every P = 0 .. 431 and six large moves; every word valid; a boundary step up loads F first (the new position's delay, C held, half set) then C; down loads C first (F held, the old delay) then F; steps inside a segment and large moves at once | exact |
| rst_n: reset asserted at once; rst_i rises at the 2nd CLK8 edge after the release, DIV at the 5th | exact |
| status, on a second controller around a simple model (pd_late = P_E >= 150 from its pins, dd_high = P_O - P_E >= 66, either detector holdable): lock; phase detector held low: lock_e falls, lol_e sets; duty detector held high: lock_o falls, lol_o sets; en low keeps lol_e and lol_o; lol_e_clr and lol_o_clr each clear their bit alone at the 3rd edge; lol_o_clr still high (it acted) through a later loss of lock: lol_o set and kept at every edge after it (a clear acts once); the force path at 430 with the phase detector low (the even search climbs to the top end, escapes from it and asks beyond the bottom end, about 1330 CLK8 later): error 1 with err_sticky (cause 1), sat_e_sticky set only at that last request (the escape clips nothing); en low clears err and sat_e and keeps both sticky bits; sat_e_clr and err_clr clear them; the odd force path at 432 asking up with err_clr and sat_o_clr raised before and held high: the force path's odd search fails (no 50% point), falls back to the normal calibration (DIV after FORCE), whose odd search fails twice: error 2, err_sticky and sat_o_sticky set and kept to the end; the same run three times more with err_clr rising so that it acts one edge before the error's edge, at it and one edge after it: err_sticky kept, kept (the set wins on its edge), cleared | exact |
| no unknown output (status included) from the first reset on, sampled 0.5 ps after every change and every 50 ps | 0 samples |

## tb_reset_vl.sv (Verilator, random initial states)

Built by bench logic with `verilator --binary --timing --x-initial unique --x-assign unique
--x-initial-edge -O0` and run with `+verilator+seed+N +verilator+rand+reset+2` for N = 1 .. 8: every flip-flop
starts from a seeded random value, rst_n is high at time 0 with CLK8 stopped, then falls,
rises, and CLK8 starts; a simple model closes the loops (pd_late = P_E >= 150, dd_high = P_O
- P_E >= 66), forces a loss of lock at edge 300 and pulses the clears at edge 560. Each run prints
every flop of the controller in reset (`reset_state`) and 6 edges after the release
(`release_state`), and a hash of every output at every one of 600 CLK8 edges (`trace`).
Bench logic counts the flop bits whose value depends on the seed (added to
reset_unknown_outputs) and fails a check when any state or the trace differs between seeds.
It sees internal flops, which Icarus's X-optimism and the controller's own synchronous clear
in RESET hide from the outputs: with the resets of e_rev, re and e_lv removed (the planted
fault tests/faults/logic_reset_dropped.patch) the 8 seeds' reset states differ while their
output traces stay identical.

`--x-initial-edge` makes a flop's move from its random start value an edge, as in an
event-driven simulator: every flop but the reset synchroniser's is reset by rs[1], a level
that may start low, and without the option a flop whose reset starts (and stays) asserted
never sees the edge that the hardware's level-sensitive reset does not need (failure note
"A synchronised reset that starts low in Verilator"). The flop list includes the reset
synchroniser rs and the code registers' last positions and flags.

## tb_sweep.sv (Verilator, the searches' sweep)

Built by bench logic with `verilator --binary --timing -O0` and run once (about 8 s of build
and 3 s of run). One simulation, a reset (rst_n) before each run, ideal detectors answering
from the code pins: pd_late = the even line's pin position >= TE, dd_high = (odd pins - even
pins over the INT just ended) >= DT. The even search starts at the controller's ESTART (es,
read from the instance and printed; bench logic checks it against the parameter list; 64 on
the line of 28 taps, PMAX = 432). Inside the span: TE in {es + 1, es + 16, es + 17, es + 18,
95, 96, 111, 112, 150, 300, 424} and every DT from 1 to 432 - TE (3156 runs at es = 64): both
loops must lock (TRACK, lock) with no error, P_E at TE - 1 or TE and P_O - P_E at DT - 1 or
DT. Below the start, a periodic input (pd_late = 1 over the first 50 of every 100 positions
from TE, a real input's high phase repeating each period; 4 runs): TE = 1, 16, es - 1 and es
with DT = 40 must lock at the next edge above es (TE + 100, at it or one below) with no error:
the lock one period later. The only edge below the start (2004 runs at es = 64): the single
edge at TE = 1, 16, 17, es - 1 and es with every DT of the span, and a periodic input whose
next edge lies beyond the top end (404 positions) at TE = 29, 30, 40, es - 1 and es with DT =
40: the search from es passes the top end and restarts once from P = 0; both loops must lock
at the target with no error and low_room set (and low_room clear in every run above); after
the first of them low_room_clr is raised and low_room must clear at its third edge. The odd
search's failure (2430 runs at es = 64): a periodic input with edges at TE and TE + PER3 (PER3
= 432 - es for TE = 1, 16, 17, es - 1 and es; PER3 = 431 for TE = 1, the upper edge at the top
end and the longest odd search after it), every DT from 1 to 432 - TE: the search from es
locks at the upper edge; where the 50% point lies beyond the top end from there (TE + PER3 +
DT >= 434) the odd search fails, the even search restarts once from P = 0, and both loops must
lock at TE - 1 or TE with low_room set; where it lies inside (TE + PER3 + DT <= 431) at the
upper edge with low_room clear (432 and 433: either); no error. Outside it (47 runs): TE = 0,
433 and 484 (no edge from es nor from 0) end in ERROR cause 1; DT = 0, -5, 434 - TE and 484 -
TE for each TE end in ERROR cause 2, on the safe code (the runs of cause 2 after the restart
from P = 0 and a second odd search from the same edge). The sweep prints the most CLK8 edges
from DIV to TRACK and to ERROR over all runs, which bench logic holds under the time-out
(TRACK by edge NTO - 1, ERROR by NTO). Monitors over every edge: P_E moves only at the even
slots of the cadence (every 3rd edge from the edge that leaves DIV or the restart's edge,
EVEN entered from ODD, one later for each second half of the even line that lands), each
slot's sample (the pins after the edge three before it) gives P_E's position at the
decision; no INT begins where the odd line's second half lands; no
line moves where its second half lands (but at RESET, the error's safe code and the restart's
load of P = 0, large moves loaded whole); every code valid. A coverage line counts the edges
at which a second half landed on each line and the deferred moves of P_O (26175, 11500 and
3862 in the run of build/signoff/logic2 on the 28-tap controller; 8476, 3666 and 1203 at commit
d88cdad, on the 24-tap one, with the count added). On a copy of rtl/ with the even slot's hold and the
PRE2 hold both taken out (by hand, build/mq; not a patch of tests/faults) every run still
locked at its target, and the monitors read 4260 moves off the slots, 3096 stale reads and
311 INT starts at an odd landing. Under Icarus the same bench took 8
minutes (276,589 edges), so bench logic runs it under Verilator.

On the controller before this version (rtl/tadlo_ctrl.sv of commit 837b839 with its own
ports; the bench copied with them, build/swold), the sweep read 2719 of 2836 runs inside the
span locked: the other 117 ended in error 2 after a clipped odd coarse step (e.g. TE 1, DT
353 to 362).

## tb_force_sweep.sv (Verilator, the force path's start positions)

Built by bench logic with `verilator --binary --timing` (its fast objects at -O1: about 35 s of
build, 3 s of run) and run once with `+cfg=` a configuration file that bench logic writes
(tadlo.logicbench.force_sweep_configs): 21 configurations, each an input period and duty, t_rd
+ t_rep, dm and both lines' delays at every position (the model's tables, fs). The detectors are
ideal, answering from the code pins: pd_late = 1 while the input is high at FB's edge, (t_rd +
t_rep + D_E(P_E)) mod T < d T, at once; dd_high = 1 where CKOUT's duty over the INT just ended
exceeds 50% (with x = (D_O(P_O) + dm - D_E(P_E)) mod 2T, T/2 < x < 3T/2), held to the next.
The configurations: the bench's tables (tests/cases/model_tt.txt) and those of model_ss.txt and
model_ff.txt at 4.8 and 3.2 GHz with 20, 50 and 80% duty; the bench's tables with the span
row's least step at both rates (50%); a period beyond the span (no rising edge in it). Each
runs the force path from every pair of start positions of 0, 1, 2, 15, 16, 17, 60, 120, 184,
250, 300, 360, 415, 416, 430, 431 and 432 (tadlo.logicbench FORCE_SWEEP_STARTS: 289 runs; 9
from 0, 184 and 432 for the period beyond the span): 5789 runs. Each run is judged against the lines' geometry: where the even line has
no rising edge in the span, ERROR with cause 1 and no lock; else the first lock_e must be at
the rising edge that the force path's linear search meets (the nearest one in the direction of
its first answer, else, escaping from the end, the nearest on the other side of the start; at
it or one above); a fallback to the normal calibration (DIV entered a second time) only where
that lock has no odd point in the span; an error only with cause 2 and only where no even lock
of the run has an odd point; otherwise lock (TRACK) within NTF - 1 CLK8 of the DIV that began
the force path (NTO - 1 of the fallback's), held 24 edges with no loss of lock, saturation or
error, the even line's phase within two of its fine steps of a rising input edge and CKOUT's
high time within two fine steps of each line of T/2. The monitors of tb_sweep (the even
decision slots and their samples, INT and moves at a landing, valid codes) run over every
edge. It prints one line a configuration (runs, right, locked, errors 1 and 2, fallbacks,
runs with an even and an odd escape), the monitors, the longest force path to TRACK and to
ERROR and the longest fallback to TRACK, with the runs that gave them. On the RTL of commit
8735c95 (before the escapes, the fallback and NTF; by hand, build/h/fsw_old, the bench's
escape counters taken out; 24 taps, 16 starts) 9 to 63 of each configuration's 256 runs were
right.

## The register block and the top (bench logic, "Register block and top")

Three more parts of bench logic cover tadlo_regs and tadlo_logic (rtl/README.md, "tadlo_logic
and tadlo_regs"); their checks are printed after the controller's.

**The register bench** (tadlo.regbench, the cocotb module tadlo.regs_cocotb under Icarus, top
tadlo_logic; about 4 s). The map is read from the register page's table by tadlo.regmap: a
table that does not parse (a cell missing, an unknown access, overlapping fields, a reset that
does not fit, two registers at one address) stops the bench with no figure. The expected
values of every check come from the parsed map (addresses, fields, access, reset values); the
page's prose gives the rules the bench encodes besides (PSLVERR's cases, FORCE and FORCE_POS
held while ENABLE is 1). Run at two clock pairs, each from PRESETn and rst_n low with CLK8
stopped: PCLK 100 MHz with CLK8 600 MHz (1.666 ns, the 4.8 GHz input's), and with CLK8 80 MHz
(12.5 ns, slower than PCLK). A simple model closes the loops (pd_late = P_E >= 150, dd_high =
P_O - P_E >= 66, either holdable), and a monitor records the states the controller enters.

| Check (at each clock pair) | Held to |
|---|---|
| reset values of every register, CLK8 never run | the map's reset values, exact |
| unmapped addresses (0x1C, 0x20, 0x40, 0x80, 0xFC and unaligned 0x01, 0x02, 0x03, 0x05, 0x13, 0x1A), read and write | PSLVERR 1, PRDATA 0, every register unchanged |
| each read-only register (every field RO in the map) written with three patterns | PSLVERR 1, the value unchanged |
| each RW register written with ten patterns (all ones, zeros, 0xA5A5A5A5, 0x5A5A5A5A, six seeded) | reads back the pattern's RW bits, reserved bits 0; a force change while ENABLE is 1 refused (PSLVERR, unchanged), at least once |
| W1C written with CLK8 never run | STICKY and ERROR read 0, CLR_BUSY 1 and still 1 100 PCLK later, CLK8_RUN 0 |
| CLK8 started | CLK8_RUN high, the pending clear done (CLR_BUSY low) within their limits |
| the snapshot round (time between two copies into PCLK, 100 PCLK observed) | at most 6 PCLK + 6 CLK8 |
| ENABLE: the normal calibration | lock read in STATUS, the states read a subsequence of those entered, entered RESET, DIV, EVEN, XFER, ODD, TRACK; POS at the model's targets (P_E within 1.5 of 149.5, P_O - P_E of 65.5); STICKY and ERROR 0 |
| FORCE with FORCE_POS (153, 213) | the controller's force inputs equal the written values after DIV; entered RESET, DIV, FORCE, TRACK; lock at the targets; while enabled a FORCE_POS write and a change of FORCE refused, both unchanged |
| loss of lock (phase detector held low, then the duty detector held high) | LOL_E and LOL_O set; a 1 written to LOL_E clears it alone, a 0 clears nothing, then LOL_O |
| error: the force path at 430 with the phase detector low (ERR about 1330 CLK8 after DIV: the even search escapes the top end and walks down the span) | ERR, ERR_CAUSE 1, ERR_STICKY, ERR_STICKY_CAUSE 1, STATE 6, SAT_E_STICKY; ERROR written with all ones clears ERR_STICKY and its cause and leaves ERR and ERR_CAUSE; SAT_E_STICKY's W1C clears it; ENABLE 0 clears ERR |
| LOW_ROOM (the only edge at P_E 16, below the search's start) | set at lock, cleared by its W1C bit |
| SOFT_RESET with LOW_ROOM set | STATE 0, LOCK 0, STICKY 0, CONTROL and FORCE_POS kept; released, a new calibration locks |
| CLK8 stopped (held low after a falling edge) | CLK8_RUN 0; POS and STATUS read the controller's positions, lock and state at one of its last edges before the stop; nothing changes over 100 PCLK; CONTROL and FORCE_POS writes take; a clear stays pending (CLR_BUSY 1) |
| CLK8 restarted | CLK8_RUN high, the pending clear done, RESET (ENABLE 0 written while stopped), then a new calibration locks |
| ENABLE 0 and then ENABLE 1, 0 to 5 PCLK apart, after lock; then a lone ENABLE 0 | the controller passes RESET each time; no STATUS read with CTL_BUSY 0 shows LOCK before the controller's relock; after ENABLE 0 the first read with CTL_BUSY 0 shows RESET without lock; CTL_BUSY read high at least once |
| ENABLE 0, FORCE_POS and ENABLE with FORCE in three back-to-back writes after lock on the normal calibration | the controller enters RESET, DIV, FORCE, TRACK (never EVEN), with its force_en 1 and P_E, P_O at the positions just written at DIV; lock read |
| a clear's one edge against an error's: the phase detector held low (error 1 at a fixed delay after ENABLE), ERR_STICKY's W1C written after ENABLE with 0 to n idle PCLK cycles between, so that the controller's clear acts (the clear round's cack rises) from about 40 ns (7 CLK8 at 80 MHz) before the error's edge to 4 CLK8 after it | ERR_STICKY reads 1 after both where the error entered at or after the clear's edge, 0 where before; ERR 1; at least three trials with the error after the clear and one before |
| ENABLE written 1 then 0 while CLK8 is stopped, then CLK8 restarted for 200 CLK8 | CONTROL reads 0; at every edge the controller's en is 0, its state RESET and both lines at P = 0; the first read with CTL_BUSY 0 shows RESET |
| ENABLE 1 (normal), 0, FORCE_POS and ENABLE with FORCE written while CLK8 is stopped, then CLK8 restarted | the controller enters RESET, DIV, FORCE, TRACK, with force_en 1 and the last positions written at DIV (never the normal search of the first write) |
| every transfer | PREADY 1 in its first access cycle (no wait state) and PRDATA, PREADY, PSLVERR known |

**tb_logic_vl.sv** (Verilator, random initial states, top tadlo_logic), built and run as
tb_reset_vl (same options, seeds 1 .. 8): PRESETn and rst_n high at time 0 with both clocks
stopped, then both fall, rise, and PCLK (10 ns) and CLK8 (1.666 ns) start; ENABLE, reads of
STATUS, POS, STICKY and ERROR, a loss of lock, a W1C of every sticky bit, CLK8 stopped for 20
transfers and restarted, a soft reset. It prints every flop of the register block (a PCLK
word, whose reset value is rcnt = NRUN = 64 alone, and a CLK8 word, all 0) and of the
controller in reset and 2 us after the release, and a hash of PRDATA, PSLVERR, PREADY and the
controller's outputs at every PCLK edge. Bench logic fails a check when a bit depends on the
seed or the register block's words are off their reset values, and adds the seed-dependent
bits to reset_unknown_outputs. With rcnt's reset taken out of a copy of rtl/tadlo_regs.sv (by
hand, build/dbg2, not a patch of tests/faults) the reset states of seeds 1 .. 3 differed.

**yosys on tadlo_logic** (read_slang, proc, check -assert, synth -flatten, write_json; checks in
tadlo.cdc): every flip-flop with an asynchronous reset to a constant; every flop whose D or
enable depends on the other clock or on pd_late / dd_high is a synchroniser's first flop
(straight from the other domain, its output loading one second flop alone) or a capture
(straight from the other domain, enabled from its own), and the ten synchronisers (the
controller's pd_late and dd_high; ok_s, ureq_s, uack_s, sreq_s, sack_s, creq_s, cack_s, act_s) are all
found; every flop is reset by a reset synchroniser on its own clock, and the raw resets
(rst_n with SOFT_RESET, PRESETn) reach only the synchronisers (rs, rp, r8). The planted mutant
tests/faults/mutant_regs_ack_one_flop.patch (the snapshot's ack read from its synchroniser's
first flop) is caught by this check (tests/faults/README.md).

## Results (28 taps: ESTART 64, NTO 216, NTF 7956, the force path's same-way count)

`signoff sim signoff/tadlo.toml logic --out build/signoff/logic2` (run folder
build/signoff/logic2/spec/logic/tt; the RTL of commit 99c66fb, the bench of commit 36d459a;
model, tests/cases/model_tt.txt as regenerated at commit fa026b3 from bench model's
calibration of the line of 28 taps): failures = 0, reset_unknown_outputs = 0; 242 passed, 0
failed, one listed miss (the span row's least-step line at 3.2 GHz: even 963, odd 392 input
cycles; the controller's page, "The lock times"); 3.23 CPU-minutes.

- Lock from reset: even line 155 input cycles at 4.8 GHz and 347 at 3.2 GHz (P_E 77 and 197 at
  the transfer), odd line 232 and 264 after the transfer, the same at 20, 50 and 80% duty;
  over 64 CLK8 after lock |phase error - its arc's reference| 1.59 / 0.91 ps, |high time - T/2
  - its reference| 0.94 / 0.93 ps.
- Force path around the model (tt, 4.8 GHz): lock at the 25th CLK8 edge after the release from
  the loop bench's presets, 25 from 4 steps short, 29 from 4 steps long, 25 from even +3 / odd
  +3 and 29 from even -3 / odd +3 (FORCE_LOCK_MAX 29); the seven far starts lock (252, 248,
  590, 751 at 4.8 GHz, 318, 600, 1914 at 3.2 GHz, the lock's CLK8 edge).
- The drift case: P_E from 76 down to 29 (51.2 ps left below) and up to 123, P_O up to 183;
  the loss-of-lock cases: lol_e at CLK8 edge 373 (64 equal even votes), lol_o at edge 184 (16
  equal duty votes); the no-calibration cases: error 1 at edge 161 (period beyond the span, phase detector stuck high),
  error 2 at edge 154 (duty detector stuck high).
- Sweep: 3156, 4, 2004, 2430 and 47 runs, all right (162 of the odd failures locked at the upper
  edge, 2268 at the lower one after the restart; 2312 restarts after an odd failure); 0 on every
  monitor over 1,087,631 CLK8 edges; 26175 even and 11500 odd landings, 3862 deferred moves;
  longest 188 CLK8 edges from DIV to TRACK and 194 to ERROR, against NTO = 216.
- The force sweep: 5789 of 5789 runs right; 136 fell back to the normal calibration (the
  least-step line at 3.2 GHz), 9 ended in error 1 (the period beyond the span), none in error
  2; 1726 runs with an even escape and 2548 with an odd one; 0 on every monitor over 4,518,399
  CLK8 edges; longest 2896 CLK8 from DIV to TRACK, 1889 to ERROR, 161 from a fallback's DIV to
  TRACK, against NTF = 7956 and NTO = 216.
- The move of the operating point: the range analysis keeps room at every rate and corner
  (least 44.7 ps, ss fast to slow, the even line below); the 50 move cases around the model
  held (the controller's page, "Design choices").
- yosys: tadlo_ctrl 234 flip-flops, tadlo_logic 438, each with an asynchronous reset; 0
  crossing problems (10 synchronisers, 62 captured bits) and 0 reset problems. The register
  bench's checks and the Verilator seeds as in the tables above.

The results below are those of the controller of 24 taps (positions 0 .. 368, ESTART = 48) at
the commits they name.

## Results (this version: the configuration's rounds, the clears' one edge, the loss of lock's edge)

`signoff sim signoff/tadlo.toml logic --corner tt` at commit 0a1b7f8 (run folder
build/signoff/tadlo.sim.logic/spec/logic/tt; model, tests/cases/model_tt.txt): failures = 0,
reset_unknown_outputs = 0 (rows logic_bench and logic_reset met); 146 passed, 0 failed, the
same listed miss as below; 2 min 20 s of wall time (2 min 10 s of CPU) on one core. The
closed-loop figures are unchanged (even 179 / 371, odd 232 / 264 input cycles; force path 29,
23, 27 CLK8; the sweep's figures as below). New:

- The loss of lock's edge against the controller's page's counts: lol_e at CLK8 edge 392 of
  the ramp case, the decision that ends 64 equal even votes in a row (124 decisions counted
  from the lock at edge 22); lol_o at edge 179 of the stuck duty detector's case, the end of 16
  equal duty votes (33 decisions from the lock at 51).
- The Icarus bench: 38 checks (the status cases as in the table above: a clear acts once; the
  clear's edge one before, at and one after the error's edge 12 of the odd force run, err_sticky
  kept, kept, cleared).
- The register bench: 54 checks (27 at each clock pair), 683 and 1803 transfers with no wait
  state. After ENABLE 0 and 1 at 0 to 5 PCLK apart, every read with CTL_BUSY low showing lock
  came after the relock (25 and 63 reads with CTL_BUSY high); the back-to-back ENABLE 0,
  FORCE_POS and ENABLE with FORCE entered RESET, DIV, FORCE, TRACK with (152, 214) at DIV; the
  clear's edge against the error's over 10 trials at 600 MHz (from 40 edges after to 14 edges
  before) and 19 at 80 MHz (from 9 after to 5 before), ERR_STICKY 1 at and after, 0 before;
  ENABLE 1 then 0 with CLK8 stopped: en low and RESET at all 216 (202) edges after the restart;
  a force configuration written after an undone ENABLE while stopped: only its force path, with
  (154, 212) at DIV.
- yosys: tadlo_ctrl 214 flip-flops (6 more, clr_s3) and 2535 generic cells; tadlo_logic 418
  flip-flops and 3040 cells, each with an asynchronous reset; 0 crossing problems (10
  synchronisers: ok_s, ureq_s and uack_s in place of en_s and eack_s; 62 captured bits) and 0
  reset problems.
- Every planted mutant of tests/faults that bench logic should catch was run on a copy of this
  commit and caught (tests/faults/README.md, "Every mutant of bench logic on this version").

The same register bench on a copy of rtl/ of commit 8735c95 (the block's earlier four-phase
enable and the clears as levels; by hand, build/t/oldtree) failed 9 of its 54 checks: the
fresh-status case at both clock pairs, the clear's edge at both (errors 4 to 16 CLK8 after the
clear's edge lost), ENABLE 1 then 0 while stopped at both (en high at 18 and 7 edges after the
restart), the force configuration after an undone ENABLE at both (the normal search ran), and
the back-to-back case at 80 MHz (failure notes "A write undone while CLK8 was stopped reached
the controller", "A clear held as a level wiped a later set").

## Results (this version: the force path from any start)

`signoff sim signoff/tadlo.toml logic --corner tt` at commit d16f898 (run folder
build/signoff/tadlo.sim.logic/spec/logic/tt; model, tests/cases/model_tt.txt): failures = 0,
reset_unknown_outputs = 0 (rows logic_bench and logic_reset met); 174 passed, 0 failed, the
same listed miss as below; 2 min 51 s of wall time (2 min 38 s of CPU), of which the force
sweep's build and run about 40 s. Every figure of the normal calibration is as below (even
179 / 371, odd 232 / 264 input cycles; the sweep's 2644, 4, 1716, 2078 and 47 runs right,
20999 even and 8714 odd landings, 2967 deferred moves, longest 172 and 173 CLK8). New or
changed:

- Force path around the model (tt, 4.8 GHz): lock at the 25th CLK8 edge after the release
  from the loop bench's presets (29 before), 25 from 4 steps short (23), 29 from 4 steps long
  (27), and in the new cases 25 from even +3 / odd +3 and 29 from even -3 / odd +3;
  FORCE_LOCK_MAX is 29 (36 before). The seven far starts lock (the controller's page, "The
  force path's lock times").
- The force sweep (tb_force_sweep.sv): 5385 of 5385 runs right; 496 fell back to the normal
  calibration (ff at 3.2 GHz and the least-step line at 3.2 GHz), 9 ended in error 1 (the
  period beyond the span), none in error 2; 1913 runs with an even escape and 2594 with an odd
  one; 0 on every monitor over 4,123,049 CLK8 edges; longest 2321 CLK8 from DIV to TRACK, 1693
  to ERROR, 152 from a fallback's DIV to TRACK, against NTF = 6784 and NTO = 192.
- The Icarus bench: the force path's error 1 (at 366 with the phase detector low) at edge
  1139 and the odd force path's error 2 at edge 1687, after the fallback at 1544 (13 and 12
  before); the force path's time-out at NTF = 16; 38 passed.
- yosys, tadlo_ctrl: 218 flip-flops (208 before), 2621 generic cells (2505); tadlo_logic 410
  flip-flops, each with an asynchronous reset, 0 crossing and 0 reset problems.

## Results (the restart after the odd search's failure)

`signoff sim signoff/tadlo.toml logic --corner tt` at commit 7ecbd50 (run folder
build/signoff/tadlo.sim.logic/spec/logic/tt; model, tests/cases/model_tt.txt): failures = 0,
reset_unknown_outputs = 0 (rows logic_bench and logic_reset met); 134 passed, 0 failed; about
90 s of wall time. The figures of every case that locked before are unchanged (even 179 / 371,
odd 232 / 264 input cycles; force path 29, 23, 27 CLK8; the drift case as in the controller's
page). New or changed:

- The span row's least-step line at 3.2 GHz: the odd search fails from the lock at 2T (CLK8
  edge 76), the even search restarts from P = 0 at edge 86 and both loops lock at edge 152
  (P_E 33 below ESTART, P_O 198, low_room set, no error; |phase error - static| 0.69 ps,
  |high time - T/2| 0.64 ps over 64 CLK8): a new check, passed. Its lock-time case stays the
  listed miss "lock from reset 3.2 GHz 20%, line step 0.94 ps (the span row's least): within
  600 / 400": even 859, odd 360 input cycles (the even lock over the 600 of even_lock).
- Sweep: 2078 of 2078 runs of the odd search's failure where they should be (1964 locked at
  the lower edge after the restart, 114 at the upper one), 2008 restarts after an odd failure
  in the whole sweep; the other parts as before (2644, 4, 1716 and 47 runs, all right); 0 on
  every monitor; 867,874 CLK8 edges; 20999 even and 8714 odd landings, 2967 deferred moves;
  longest 172 CLK8 edges from DIV to TRACK and 173 to ERROR, against the time-out's 192.
- No calibration with the duty detector stuck high: error 2 at CLK8 edge 141 (68 before: the
  restart and a second odd search come first).
- yosys, tadlo_ctrl: 210 flip-flops as before, 2512 generic cells (2509 before); tadlo_logic
  402 flip-flops, each with an asynchronous reset, 0 crossing and 0 reset problems.

## Results (the version with the register block)

`signoff sim signoff/tadlo.toml logic --corner tt` at commit b2afb7b (run folder
build/signoff/tadlo.sim.logic/spec/logic/tt; model, tests/cases/model_tt.txt): failures = 0,
reset_unknown_outputs = 0 (rows logic_bench and logic_reset met); 131 passed, 0 failed, the
same listed miss as below; 73 s of wall time when run alone (the same bench at bab6a9d, whose
RTL differs in the register decode's form only). The controller's checks read as
below (even 371 input cycles at worst, odd 232 / 264; force path 29, 23, 27 CLK8). The
register block's: the register bench's 44 checks (22 at each clock pair) passed: 319 and 727
transfers with no wait state and no unknown sample; the snapshot round at most 60 ns (PCLK 100
/ CLK8 600 MHz, bound 70) and 100 ns (100 / 80 MHz, bound 135); CLK8_RUN high 54 and 22 CLK8
periods after CLK8's first start. Verilator, tadlo_logic, 8 seeds: 0 seed-dependent bits,
traces identical. yosys, tadlo_logic: 402 flip-flops (3013 generic cells), each with an asynchronous reset; 0
crossing problems (9 synchronisers, 62 captured bits); 0 reset problems (reset synchronisers
u_ctrl.rs[1], u_regs.prst_i (rp[1]), u_regs.r8[1]).

## Results (the controller before the register block)

`tclsh benches/logic.tcl -dir build/run/logic` at commit 6432abe (model,
tests/cases/model_tt.txt; the even search from ESTART = 48): 80 passed, 0 failed; failures = 0,
reset_unknown_outputs = 0; 40 s of wall time on this machine. One listed miss: "lock from reset
3.2 GHz 20%, line step 0.94 ps (the span row's least): within 600 / 400" (even 611 input
cycles, no odd lock: a line of the span row's least span holds one 3.2 GHz period and 33 ps
more, less than D(48) - D(0) + one coarse step; the controller's page, "The lock times").

- Lock from reset: even line 179 input cycles at 4.8 GHz and 371 at 3.2 GHz (P_E 77 and 197);
  odd line 232 and 264 after the transfer; the sequencer's order and the transfer as before.
- Force path: lock at the 33rd, 20th and 30th CLK8 edge after the release.
- Drift after lock (+80 ps, then -160 ps, 0.125 ps a CLK8, 4.8 GHz): no saturation, lock held,
  P_E from 77 down to 31 and up to 125.
- Sweep: 2644 of 2644 runs above the search's start locked at their targets, 4 of 4 below it
  (periodic input) one period later, 50 of 50 outside ended in their cause; 0 on every
  monitor; 7864 even and 3397 odd landings, 1146 deferred moves.
- Icarus bench: every check passed. Verilator: 0 seed-dependent bits. yosys: 206 flip-flops,
  each with an asynchronous reset; the synchronisers' structure holds.
- The mutants of tests/faults were not run on this version.

## Results of the earlier version (the search from P = 0)

`tclsh benches/logic.tcl -dir build/run/logic4` at commit 371daa9: 77 passed, 0 failed; even
251 / 179 input cycles (4.8 / 3.2 GHz), sweep 2836 and 47 runs.

## Results of an older version



`signoff sim signoff/tadlo.toml logic` (run folder build/signoff/tadlo.sim.logic/spec/logic/tt;
model, tests/cases/model_tt.txt): 68 passed, 0 failed; failures = 0, reset_unknown_outputs = 0.
The Icarus bench: 20 passed, 0 failed.

- Lock from reset: even line 307 input cycles at 4.8 GHz and 211 at 3.2 GHz; odd line 264 and
  296 input cycles after the transfer; every case RESET, DIV, EVEN, XFER, ODD, TRACK in order,
  P_O = P_E at the edge that leaves XFER, locked within 1.4 ps of phase and 1.5 ps of high time
  over 64 CLK8. With the line's delay above P = 0 scaled to the span row's least mean step
  (0.94 ps): even 427 (4.8 GHz) and 283 (3.2 GHz), odd 296 and 360 input cycles.
- Input duty: at each frequency 20, 50 and 80% give different phase detector reads (e.g. at
  4.8 GHz, edges 4 to 12: 111111000, 111111111, 111111111) and the same even search: the search
  stops only at a 0 -> 1 flip after a 0, the input's rising edge, whatever the duty. Duty adds
  coverage of the arming, not of the positions.
- Force path: lock at the 31st CLK8 edge after the reset's release from the loop bench's
  presets (even +3, odd -3; 243 input cycles), 21st and 24th from presets 4 short and 4 long;
  one fine step a decision, no transfer.
- Steps: +-20 ps input phase steps settle in 2.0 ns, lock held; +-20 ps path delay steps in
  114.7 and 124.7 ns (12.5 moves of 2 votes, a vote every 3 CLK8), 10 and 9 moves in the
  first 60 CLK8.
- Loss of lock (3.2 GHz, a 0.2 ps/CLK8 path delay ramp to 140 ps): lock_e cleared and lol_e
  set 638 CLK8 after the ramp began (P_E at 0, sat_e set); lock back 357 CLK8 after the ramp
  was removed, lol_e still set; lol_clr cleared it within 2 CLK8; lol_o never set.
- Enable low for 6 CLK8 after lock: RESET 2 CLK8 after en fell, then the whole order again.
- Calibration that can't succeed: ERROR with cause 1 (period beyond the span, edge 75; phase
  detector stuck high, edge 75) and cause 2 (duty detector stuck high, edge 72), held on P = 0.
- Reset tests: Verilator, 8 seeds, 0 seed-dependent flop bits, identical traces; yosys, 177
  flip-flops, each with an asynchronous reset to a constant. With the planted fault
  tests/faults/logic_reset_dropped.patch applied to a copy: failures = 3 (the Icarus bench's
  flops in reset, 9 unknown bits; Verilator, 9 seed-dependent bits; yosys, 9 of 177 flops
  without a reset) and reset_unknown_outputs = 9.

The checks that the previous Icarus bench made around its own behavioural loop (the odd
search's worst start with dm = +1 and +2 ps, a 0.4 ps/CLK8 drift) are not carried over: bench
logic's cases run around the phase-domain model with the tt table instead (the 0.94 ps step
case is).

## Benches of the flow and of a change (not run by bench logic)

- **tb_activity.sv, tb_activity_logic.sv (Icarus):** the flow's final netlist replaying a locked,
  tracking run of the RTL for its switching activity; bench flow builds and runs them
  (tadlo.flowpower, the benches page, "flow"): tb_activity for the controller alone (top
  tadlo_ctrl), tb_activity_logic for the completed logic (top tadlo_logic: it enables the
  controller over the APB bus and aligns the run on the edge that leaves RESET). Each writes
  the netlist's outputs at every edge, which tadlo.flowpower compares with the run's, and a VCD
  of the tracking window.
- **tb_equiv_vl.sv (Verilator):** a cycle compare of the controller against an earlier commit's
  RTL on random stimulus (detectors random, ideal with flips or stuck; the enable dropped and
  the clears pulsed at random; force configurations at random; every output compared after
  each edge, rising and falling). Run by `tclsh scripts/equiv_compare.tcl -ref COMMIT ?-seeds
  1,2,3,4? ?-segs 40?`, which makes the reference's modules (*_ref) from the commit; exits 1 on
  a mismatch. Its run for the registers' trim is in the logic's README ("Flip-flops").
