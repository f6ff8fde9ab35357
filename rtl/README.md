# rtl: the controller logic

| File | What it is | Synthesised |
|---|---|---|
| tadlo_ctrl.sv | `tadlo_ctrl`: the reset's and the asynchronous inputs' synchronisers, the start-up sequencer with its enable, the even and odd searches, the code transfer, the tracking filters (one function for both loops), the duty detector's PRE / INT / CMP phases, lock, loss of lock, saturation and the error with its cause, the sticky status with its clears, all on CLK8 | yes |
| tadlo_codes.sv | `tadlo_codes`: one line's code registers (C and F from its next position through tadlo_dec), a +-1 step across a segment boundary loaded in two halves, and the flag of the second half | yes (two instances inside tadlo_ctrl) |
| tadlo_dec.sv | `tadlo_dec`: a line's position P to its coarse bits C0..C(NC-1) and mixer thermometer F0..F15 | yes (inside tadlo_codes) |
| tadlo_regs.sv | `tadlo_regs`: the register block, an APB3 slave on PCLK (the register page's map) with its half on CLK8 and every crossing between the two | yes (inside tadlo_logic) |
| tadlo_logic.sv | `tadlo_logic`: the logic as one block, tadlo_ctrl and tadlo_regs, the controller's reset combined from rst_n and SOFT_RESET | yes (the flow's top; bench logic's yosys run) |
| tadlo_cosim.sv | `tadlo_cosim`: tadlo_ctrl (NC = 28) as one ngspice d_cosim instance under Icarus | no: simulation only (delays, `===`) |

The flow reads tadlo_logic.sv, tadlo_regs.sv, tadlo_ctrl.sv, tadlo_codes.sv and tadlo_dec.sv
with top `tadlo_logic` (up to commit 8e86792, the merge of the register block, the last three with top
`tadlo_ctrl`); it must
not read the wrapper. Every flip-flop has an asynchronous active-low reset to a constant (bench
logic checks it in yosys's synthesis and from random initial states in Verilator): the two
flops of the reset synchroniser are reset by rst_n, every other flop by their output. There is
no latch, no initial block and no delay outside the wrapper. `verilator --lint-only -Wall
rtl/tadlo_ctrl.sv rtl/tadlo_dec.sv rtl/tadlo_codes.sv --top-module tadlo_ctrl` gives no
warning. A generic yosys synthesis (`read_slang`, `proc`, `check -assert`, `synth -flatten`,
as bench logic runs it) gives 218 flip-flops (212 at CLK8's rising edge with reset to 0, 159
of them with an enable; 5 with reset to 1; dd_s1 at the falling edge) and 2621 generic cells
(`signoff sim signoff/tadlo.toml logic --corner tt` on commit ce5447e, run folder
build/signoff/tadlo.sim.logic/spec/logic/tt; 208 flip-flops and 2505 cells on commit d79f3ce,
before the force path's escapes, its fallback and its time-out NTF: the five flags e_x, e_xu,
o_x, o_xu and o_rev and five more bits of the time-out counter; 210 and 2509 before the
registers were trimmed to their values' widths, below).

The ASAP7 flow (`signoff sim signoff/tadlo.toml flow --corner tt`, run folder
build/signoff/tadlo.sim.flow/spec/flow/tt; layout, the routed design with its extracted
parasitics; the bench and its figures: the benches page, "flow"), on the controller alone
(top tadlo_ctrl) at 470d6e8 and d79f3ce, on the completed logic (top tadlo_logic, the register
block merged; CLK8 and PCLK asynchronous; flow/constraint.sdc) at b3ad7ad and at 73bb5cd (the
force path from any start, RTL of commit 291aeb6; 24 min 44 s of wall time, 38 min 56 s of
CPU, on 2 cores):

| | commit 470d6e8 | commit d79f3ce (registers trimmed) | commit b3ad7ad (tadlo_logic) | commit 73bb5cd (force path) |
|---|---|---|---|---|
| clocks | CLK8 600.24 MHz | CLK8 600.24 MHz | CLK8 600.24 MHz, PCLK 100 MHz | CLK8 600.24 MHz, PCLK 100 MHz |
| setup slack, slow / fast | +75.4 / +128.8 ps | +71.1 / +125.7 ps | +73.8 / +125.9 ps | +74.7 / +128.6 ps |
| hold slack, fast / slow | +17.5 / +55.8 ps | +17.0 / +55.1 ps | +15.3 / +51.8 ps | +13.3 / +53.3 ps |
| violations: router / final checker (its markers, none confirmed) / antenna | 0 / 0 (18) / 0 | 0 / 0 (38) / 0 | 0 / 0 (55) / 0 | 0 / 0 (30) / 0 |
| check_setup's warnings (unconstrained endpoints among them) | (not run: 8 endpoints unconstrained, the synchronisers' first flops behind false paths, by hand) | (not run) | 0 (0 unconstrained) | 0 (0 unconstrained) |
| power at typical, from the VCD of a locked, tracking run | 0.380 mW | 0.380 mW | 0.523 mW | 0.537 mW |
| power at typical, vectorless (OpenSTA's default activity) | 0.527 mW | 0.559 mW | 2.35 mW | 2.29 mW |
| standard-cell area | 398.938 um2 | 388.994 um2 | 556.067 um2 | 564.990 um2 |
| flip-flops | 215 | 208 | 400 | 410 |
| outputs after pd_s1's clock, slow / fast (SDC: 180 ps) | 104.6 / 51.2 ps | 108.9 / 54.3 ps | 106.2 / 54.1 ps | 105.3 / 51.4 ps |
| code bits' skew, slow / fast | 52.9 / 25.7 ps | 57.5 / 28.5 ps | 53.5 / 25.2 ps | 54.9 / 26.7 ps |

The VCD is the routed netlist's replay of bench logic's case "lock from reset 4.8 GHz 50%" run
on 512 CLK8 edges after lock, over its last 496 periods in tracking; the netlist's outputs
equal the RTL's at every edge (tadlo.flowpower; on tadlo_logic the controller is enabled over
the APB bus first and the run aligned on the edge that leaves RESET, and 560 edges are
compared). The slacks are the worst over both clocks; the bus's own paths keep more (PCLK's
worst setup +3.61 ns to PSLVERR and hold +57.2 ps at slow, report_checks by hand on b3ad7ad's
run with its SDC). Of b3ad7ad's 0.523 mW from the VCD, 0.254 mW is the flip-flops', 0.191 mW
the two clock trees' and 0.078 mW the rest; the vectorless 2.35 mW gives the bus's 44 inputs
OpenSTA's default toggling, which an idle bus does not do. The run of d79f3ce's outputs after
pd_s1's clock lay 1.5 ps above the 107.4 ps at slow of the margins table of that time (commit
faf7ca6); b3ad7ad's, 106.2 and 54.1 ps, lay within it; the table now takes the 28-tap run's
108.8 and 53.8 ps (below). At 470d6e8, check_setup on the
final design with that SDC (by hand) found 8 unconstrained endpoints, the first flops of the
synchronisers of pd_late, en and the clears, whose inputs had false paths; the completed
logic's SDC gives each asynchronous source a clock of its own in an asynchronous group
instead, and the bench now fails on any such warning. 16, 21 and 16 minutes of wall time on
2 cores of a loaded machine; at 8735c95 35 minutes, and 23 once the flow's repeated and
unused work was cut, with the same figures (the benches page, "flow", "Where the time
goes"). docs/plots/logic_layout.png is the routed layout of b3ad7ad's
run, drawn from its 6_final.gds by `$PYTHON_EXE scripts/plot_layout.py
build/signoff/tadlo.sim.flow/spec/flow/tt b3ad7ad docs/plots/logic_layout.png` (M2 to M6 and
the die's boundary; the caption names the run and the commit).

The restart after the odd search's failure (commit 7ecbd50) was made on the untrimmed
controller: bench logic there gave 210 flip-flops and 2512 generic cells, and bench flow on
the controller alone at commit 957c13f gave clock_mhz 600.24, setup slack +0.0715 ns (slow),
hold slack +0.0182 ns (fast), 0 route violations, 399.13 um2, the outputs after pd_s1's clock
at most 108.5 ps slow and 53.6 ps fast. The two changes together (the restart and the
trimmed registers, on tadlo_logic) had no flow run of their own; the run at 73bb5cd (the
table's last column) has both, with the force path's escapes, its fallback and NTF (10
flip-flops more, 8.9 um2 more than at b3ad7ad, the worst setup slack +74.7 ps at slow).
With 28 taps (NC = 28, ESTART = 64, NTO = 216, NTF = 7956, the force path's same-way count
o_sw; RTL of commit 99c66fb; flow/constraint.sdc of commit 5d44717, its cadence figures from
bench model's calibration of the 28-tap line at ss), bench flow (`signoff sim
signoff/tadlo.toml flow --out build/signoff/flow`, run folder build/signoff/flow/spec/flow/tt,
at commit 5d44717; layout, routed with extracted parasitics; 6 min 56 s of wall time, 14.1
CPU-minutes): CLK8 600.24 MHz, PCLK 100 MHz; setup slack +18.1 ps at slow (the worst over both
clocks: dd_high's path into dd_s1, whose input delay, 768.5 ps, takes all but the 20.5 ps that
t_out_dd keeps in hand of the bound), +28.5 ps at fast; hold slack +16.3 ps at fast, +51.9 ps
at slow; 0 route, 0 final DRC (72 markers of the final checker, none confirmed) and 0 antenna
violations; check_setup 0 warnings (0 unconstrained endpoints); 438 flip-flops, 603.306 um2;
power 0.597 mW from the VCD (0.281 mW the flip-flops', 0.218 mW the two clock trees', 0.098 mW
the rest; 2.37 mW vectorless); the codes arrive 108.8 ps after pd_s1's clock at slow and 53.8
ps at fast (SDC: 180 ps), PRE / INT / CMP 86.2 and 40.5 ps (SDC: 140 ps; from the clk8 port
221.3 / 119.1 ps and 198.7 / 105.7 ps, pd_s1's clock latency 112.5 / 65.3 ps); code bits' skew
58.0 / 28.9 ps; the crossings' bundles +3.173 ns, the single bits +1.528 ns, 74 endpoints
bounded, none timed against a clock edge. These are the margins table's t_arr (below).
Earlier runs on the controller before tadlo_codes (+0.0788 ns, 293.18 um2) found that
CORE_UTILIZATION 30 and PLACE_DENSITY 0.50 gained nothing, so the flow keeps 40 and 0.60.

## tadlo_ctrl

    module tadlo_ctrl #(parameter int NC = 28, KE = 2, KO = 2, OS = 32, LRE = 64, LRO = 16,
                        NTO = 216, NTF = 7956, ESTART = 64) (
        input  clk8, rst_n, en, pd_late, dd_high,
        input  lol_e_clr, lol_o_clr, sat_e_clr, sat_o_clr, err_clr, low_room_clr,
        input  force_en, input [8:0] force_pos_e, force_pos_o,
        output [NC-1:0] ce, output [15:0] fe, output [NC-1:0] co, output [15:0] fo,
        output pre, intg, cmp,
        output [2:0] state,
        output lock_e, lock_o, lock, lol_e, lol_o, lol,
        output sat_e, sat_o, sat_e_sticky, sat_o_sticky,
        output err, output [1:0] err_cause, output err_sticky, output [1:0] err_sticky_cause,
        output low_room,
        output [8:0] pos_e, pos_o);

Every flag, state, error and code is a port, for the register block. Parameter checks
(elaboration errors): 3 <= NC <= 32 (P has 9 bits), OS a power of two from 4 to 64, KE and KO
in 1 .. 7, LRE > 2 KE + 1 and LRO > 2 KO + 1 (and under 256), NTO in 16 .. 1023, NTF in 16 ..
8191, ESTART a
multiple of 16 from 0 to 16 (NC - 3); every
counter's width is computed from its parameter, and the state is one packed struct
(`state_t`) whose reset value is all zeros.

Positions P_E, P_O run from 0 to 16 (NC-1) = 432 and clamp there; tadlo_dec maps them as the
architecture page's "Line codes" says. Each line's codes are registered in its tadlo_codes
from the next position, so they change once, just after CLK8's rising edge.

### The code registers (tadlo_codes)

    module tadlo_codes #(parameter int NC = 28) (input clk8, rst_n, input [8:0] p,
        output [NC-1:0] c, output [15:0] f, output half);

One instance a line: p is the line's next position (P_E; for the odd line its applied
position, below), c and f the registered codes (reset to P = 0's: taps 0 and 1, no mixer
unit), half = 1 when a second half lands at the next edge. A +-1 step across a segment
boundary (16 s - 1 <-> 16 s, s = 1 .. NC-2) is loaded in two halves on two edges, so that the
swapped tap never has weight:

| step | first edge | second edge | delay |
|---|---|---|---|
| up, 16 s - 1 -> 16 s | C held, F(16 s) | C(16 s) | new at the first edge |
| down, 16 s -> 16 s - 1 | C(16 s - 1), F held | F(16 s - 1) | new at the second edge |

E.g. 79 -> 80: C(79) (taps 4, 5) with F(80) (16 units on tap 5) is P = 80's delay, then C(80)
swaps tap 4 for tap 6 at zero weight; 80 -> 79: C(79) with F(80), then F(79); 95 <-> 96 alike
(taps 5, 6 with no unit is P = 96). Every intermediate word is a valid code. Steps inside a
segment, the top end's step (431 <-> 432 share C) and every move of more than one position
(the searches' coarse and half steps, the force load, the transfer, the error's safe code,
RESET) load both halves at once. The module keeps its last position (9 flops) and the flag.

### Synchronisers and the decision cadence

- rst_n: asserted asynchronously, released synchronously. It clears the two flops of the
  reset synchroniser (rs) at once; their output rst_i resets every other flop and rises at
  the second CLK8 edge after rst_n rises. With en high, DIV begins at the fifth edge after
  the release (2 of rs, 2 of en's synchroniser, then the edge that leaves RESET).
- pd_late: two flops at CLK8's rising edge (pd_s1, pd_s2). The even loop decides every third
  edge, so each decision reads a sample taken after its previous move had reached FB: a move
  at edge k is sampled at k + 1 (pd_s1), passed at k + 2 (pd_s2) and acted on at k + 3. A step
  down across a boundary reaches the delay at k + 1 (its second half): the even slot (eph)
  holds at the edge where the second half lands, so the next decision is at k + 4 and reads
  the sample of k + 2 (the hold is kept for a step up as well).
- dd_high: dd_s1 at CLK8's falling edge in the middle of CMP, dd_s2 at the rising edge that
  ends CMP. The duty sequence is PRE, PRE, INT, CMP (4 CLK8; INT exactly one CLK8 period);
  the duty decision is taken at the edge that ends the first PRE, one CLK8 period before the
  next INT begins. PRE2 is held one more edge (INT begins one edge later) where the odd line's
  second half lands (a step down decided at a + 3 reaches the delay at a + 4) or where a
  deferred move of P_O is applied.
- Why the odd loop keeps 4 CLK8 a decision (considered for the force path's lock time, which
  the odd loop set): with INT from edge a to a + 1 and CMP from a + 1, the chain is INT (one
  CLK8 period: the detector's integration window, a property of the duty detector's cell),
  the comparator's answer and dd_s1 at CMP's falling edge (a + 1.5: half a period for the
  comparator and half for dd_s1 to resolve, the margins table's row "dd_high"), dd_s2 at the
  next rising edge (a + 2), the decision in the state register at the rising edge after it
  (a + 3), and the move through the odd line before the next INT begins (a + 4). A cadence of
  3 would begin the next INT at a + 3, at the decision's own edge: the edges that leave the
  odd line early in that INT entered it before the move (D(P) + t_out up to 1294 ps at ss
  against the period's 1667), so the next decision would read a mix of the old and the new
  position, a stale value. Taking the decision at a + 2 would read dd_s1 directly (one flop
  between the comparator and the logic), and a second flop at the falling edge a + 2.5
  still leaves the decision at a + 3. Neither is taken: the cadence stays at 4, and the force
  path's lock is made faster by what moves P_O instead (the sequencer's FORCE row).
- No line moves at the edge where its second half lands. The even line moves only at its
  decisions, at least 3 edges apart. A move of P_O there (the odd loop's own decision or the
  common move of an even decision) is deferred one edge: the register pa (the odd line's
  applied position, port pos_o) holds while P_O moves, and follows it at the next edge.
- en and the six clears: two rising-edge flops each. A clear acts at one edge, the one at
  which its synchronised copy rises (a third flop, clr_s3, keeps the copy of the edge before):
  held high for any number of edges it acts once, so a set at any later edge is kept. The
  register block holds it at least two CLK8 periods, so that the synchroniser sees it.
- force_en and the force positions are static configuration, not synchronised: they are read
  at the edge that leaves RESET, two edges after en's rise has passed its synchroniser (en
  qualifies them); force_en is captured there in the state (frc) and only that copy is used
  afterwards (it chooses FORCE or EVEN when DIV ends). The register block holds them while en
  is high.
- Structure (checked by bench logic on yosys's netlist): each of pd_late, dd_high, en and the
  six clears drives one flop's D alone, and that flop's output drives one flop alone; rst_n
  drives only the resets of the reset synchroniser's two flops.

Timing at each corner, 4.8 GHz (T = 208.3 ps, 8T = 1666.7 ps), with the calibration's fixed
delays and line of bench model's runs of the 28-tap line (`signoff sim signoff/tadlo.toml
model --corner C --out build/signoff/model2_C`, commit 8b0fd0e; tests/cases/model_tt.txt,
model_ss.txt, model_ff.txt; schematic; D(P) is the tables' whole delay, input to FB, less t_rd
and t_rep) and t_arr, the codes' and PRE / INT / CMP's arrival at the analog pins after
pd_s1's clock: the routed design's latest arrival of the codes at the ports after pd_s1's
clock (bench flow's run of commit 5d44717, above: build/signoff/flow; layout with extracted
parasitics: 108.8 ps at the slow corner, used for tt as well, 53.8 ps at the fast) plus the
kit inverter to the pin (16 ps, INVx1_ASAP7_75t_L at SS rising into 1.44 fF, used at every
corner). pd_s1's setup
and pd_late's wire are taken as 24 ps at every corner (21 + 3 at ss, as the flow times it):

| | tt | ss | ff |
|---|---|---|---|
| t_rd + t_div4 (compare before CLK8 at lock), ps | 51.0 + 56.7 = 107.8 | 66.5 + 75.8 = 142.3 | 41.0 + 44.7 = 85.6 |
| t_rep, ps | 44.6 | 61.4 | 35.0 |
| line D(0) .. D(432), ps (the 28-tap line's calibration) | 188.8 .. 934.9 | 270.1 .. 1234.3 | 140.2 .. 761.7 |
| one coarse step (16 positions, (D(432) - D(0)) / 27), ps | 27.6 | 35.7 | 23.0 |
| t_arr (routed, after pd_s1's clock, with the inverter), ps | 124.8 | 124.8 | 69.8 |
| D(ESTART) - D(0), ESTART = 64 (4 coarse steps; the tables' own 110.6 / 142.8 / 91.4), ps | 110.5 | 142.8 | 92.1 |
| drift of the path at P = 0, fastest to slowest point (the drift page), ps | 56.4 | 74.4 | 44.6 |
| even reach D_reach = D(64) + 2T + one coarse step + the drift at P = 0 (at most D(432)), ps | 800.1 | 939.7 | 716.6 |
| even: D_reach + t_rep + 24 + t_arr against 6T = 1250 ps (a sample at k + 1 must come from an input edge that entered after the move), margin | 256.5 | 100.1 | 404.6 |
| fallback (the search restarted from P = 0): D_reach0 = D(0) + 2T + one coarse step + the drift at P = 0, ps | 689.5 | 796.9 | 624.5 |
| fallback: D_reach0 + t_rep + 24 + t_arr against 6T, margin | 367.0 | 242.9 | 496.7 |
| even at the top end, D(432) + t_rep + 24 + t_arr against 6T (a forced position, or the climb from ESTART with no edge in the span: a stuck detector), margin | 121.7 | -194.5 (missed) | 359.5 |
| even at 3.2 GHz, D(432) + t_rep + 24 + t_arr against 6T = 1875 ps, margin | 746.7 | 430.5 | 984.5 |
| odd: D(432) + t_out + t_arr against 8T (every edge leaving the odd line in the next INT entered after the move; t_out taken as t_rep), margin | 562.4 | 246.2 | 800.1 |
| dd_high: INT's and CMP's t_arr (the row t_arr above; the duty group's own in bench flow's run, 86.2 + 16 = 102.2 ps slow and 40.5 + 16 = 56.5 ps fast, leaves 22.6 and 13.4 ps more) + CMP to HIGH (1.5 T + 280 ps = 592.5 ps, the detector's bound at CKOUT's 50 % duty: it retimes INT to CKOUT) + dd_s1's setup (24 ps) against half a CLK8 period less the clock's 20 ps uncertainty (813 ps), margin | 72.1 | 72.1 | 127.0 |

The reach (the fallback: where the search restarts from P = 0 its reach is D(0) + T + a coarse
step, lower, rows "fallback"; the climb from ESTART to the top end that precedes it happens
only where no rising edge lies between D(64) and D(432), which at 4.8 GHz no periodic input
gives. The restart after the odd search's failure is the same search from 0, rows "fallback";
the lock above ESTART that precedes it lies within the reach from ESTART; the odd line's own
condition is the row "odd", over the whole line). The even condition must hold over the positions the even loop holds, not over the
whole line. Its search starts at P = ESTART and stops at the first 0 -> 1 flip of pd_late,
the first rising input edge that FB passes above it; the flip lies within one period of
D(ESTART) and the coarse step that finds it at most one coarse step beyond, and the bisection
after it stays below that position: during the search D(P_E) <= D(ESTART) + T + one coarse
step. Tracking then follows the lock point; the table allows one more period on top (a lock
one period later, should the search miss its first flip) and the drift of the path at P = 0
over the whole operating range (design page "Drift of the loop's path after lock",
schematic): a lock made at the slowest point lengthens the line, as the path speeds up, by the
drift of its fixed part t_rd + t_rep, which the path's drift at P = 0 bounds (it adds D(0)'s
own), while t_rep and t_arr shrink with it. The 100 ps that the table allowed before this
measurement is replaced by it. At lower rates the room grows (6T against the reach's 2T: 4 ps a ps of T), and at
3.2 GHz the whole line meets the condition. The top end at 4.8 GHz (the row "at the top end")
misses at ss: there D(P) + t_rep + 24 + t_arr <= 6T holds only up to D(P) = 1039.8 ps, about
P = 345 with the line's mean step of 2.23 ps, so only a forced position can put the even
line beyond the reach (the lock positions at 4.8 GHz are 77, 102 and 140 at tt, ss and ff, bench
model's solver on its tables). What a forced
position above that does: a sample at k + 1 may then come from an input edge that entered the
line before the move, and the decision at k + 3 would read the compare of the position before
it, one step late. The force path's linear search moves one step a decision, so a late answer
only lets it go one step past a flip before it turns; from the top end it walks down out of
that region towards the rising edges, which at 4.8 GHz lie far below. Around the model at ss
(tests/cases/model_ss.txt, whose line reaches 1234.3 ps at P = 432) the force path from (432, 0)
and from (432, 432) at 4.8 GHz locks, lock_e at CLK8 edge 167 and lock at 225 and 517 (`python3
-m tadlo.logicbench --params tests/cases/model_ss.txt --force-presets`, run folder
build/fp/presets_ss, "The force path's lock times"); bench logic's force sweep has ideal
detectors and no such latency.

flow/constraint.sdc holds the code ports to t_out = 200 ps after pd_s1's clock (the check keeps the
clock's 20 ps uncertainty, so the routed arrival must be within 180 ps), 8.9 ps inside the
even condition's bound of 208.9 ps at the ports at ss (224.9 ps at the pin, less the inverter;
the reach from ESTART with the measured drift at P = 0; the fallback from 0 allows 351.7 ps),
and PRE / INT / CMP to t_out_dd = 160 ps (routed within 140 ps), 20.5 ps inside the row
dd_high's bound of 180.5 ps at the ports; its header gives the derivation with the same
figures. pd_late is asynchronous to CLK8 (its
compares follow FB, whose phase follows the code), so the flow does not time its path into
pd_s1 (input delay 0 to 1666 ps, false path); dd_high is timed against the falling edge, input
delay 200 to 768.5 ps after pd_s1's clock (CMP's earliest arrival, 0, plus 200 ps, 40 ps
below bench dd_offset's fastest CMP-to-HIGH over its phases, 240 ps at ff; t_out_dd + the
inverter + the bound of 1.5 T + 280 ps).

Bench flow's run of commit 5d44717 (build/signoff/flow, above) holds PRE / INT / CMP to
t_out_dd: the duty group arrives 86.2 / 40.5 ps after pd_s1's clock at slow / fast (SDC: 140
ps), the codes 108.8 / 53.8 ps (SDC: 180 ps), and the worst setup slack, +18.1 ps, is dd_high's
path into dd_s1 (the run of the retimed detector's tree before the 28-tap line's figures,
`--out build/signoff/flow_ddet`, read +19.7 ps there, the duty group 85.0 / 42.8 ps).

The duty detector's CMP-to-HIGH (the row dd_high). The detector retimes INT to CKOUT (the
duty detector's page, Topology, "Retiming of INT"): INT's fall at its pin is captured at the next
CKOUT rise (up to one CKOUT period later, where it comes just after a rise) and launched at
the CKOUT fall after that (CKOUT's high half later), and the compare starts there; then the
comparator and the hold latch. Bench dd_offset's nominal cell over its 8 phases at 4.8 GHz
read up to 1.5 T + 175 ps at tt, 1.5 T + 242 ps at ss and 1.5 T + 135 ps at ff (CMP's
crossing at the pin to HIGH's, schematic; "Measured figures" on the duty detector's page);
the bound 1.5 T + 280 ps holds at CKOUT's 50 % duty, at lock. Where CKOUT's duty is D, the
launching fall comes D T after the capturing rise, so the bound is (1 + D) T + 280 ps, and
the row's margin at tt and ss (72.1 ps at 50 %) runs out at D = 85 % (at 4.8 GHz; at 3.2 GHz
the half period of CLK8, 4 T, leaves room at any duty). The odd search's duties lie below
that: it climbs from 0 % (P_O = P_E after XFER) in coarse steps of about 26 % of T at tt at
4.8 GHz and turns at its first 0 -> 1 flip above 50 %. Where a compare's HIGH came after
dd_s1's sample, that decision would read the compare before it (one decision late).

What the cadence leaves as before: a common move (an even decision's move applied to P_O) may
still come at the edge where INT begins, and when the even line's step there is a step down
across a boundary its delay changes one edge after the odd line's, for that one INT.

### The sequencer (port `state`)

| state | code | what happens |
|---|---|---|
| RESET | 0 | rst_n low, or en low (synchronised): both lines at P = 0, PRE high, every live flag clear; the sticky status is kept |
| DIV | 1 | the dividers run (CLK8 ticks): force_en captured, start positions loaded (P_E = ESTART, P_O = 0; or the force positions), held 3 CLK8 until the phase detector's answer to them has passed its synchroniser; entered again from FORCE (frc cleared, the normal start positions) where the force path's odd search finds no 50% point |
| EVEN | 2 | even search from ESTART: COARSE +16 a decision until a 0 -> 1 flip of pd_late (armed by a 0: a 1 read before any 0 is not the flip; at the top end with no flip, once, a restart from P = 0, armed afresh); HALF: -8 at the flip, then +-4, +-2 and +-1 with lock_e set (down while pd_late = 1); entered again from ODD for the restart after the odd search's failure |
| XFER | 3 | one CLK8: P_O := P_E; the duty sequence restarts with one PRE |
| ODD | 4 | odd search on dd_high: COARSE +OS (32) a decision until a 0 -> 1 flip, armed likewise; HALF -16, +-8, +-4, +-2, +-1 with lock_o set; every move of P_E is applied to P_O too. Where it stands at an end and asks beyond it and the even search has not restarted yet: at the next edge (where ERROR would be entered) back to EVEN, both lines loaded with P = 0 whole, lock_e cleared, the even search from 0 armed afresh (its first decision the third edge on, as after DIV) and low_room set at its lock |
| TRACK | 5 | both loops track: vote counters (+1 for 0, -1 for 1), a step at +-K (2), then clear |
| ERROR | 6 | err set, err_cause the reason, both lines on the safe code P = 0 (the reset code: taps 0 and 1, no mixer unit), PRE held high; held until rst_n or en falls |
| FORCE | 7 | force path (force_en as captured): both loops search linearly from the force positions (any of 0 .. 432), one fine step a decision. Even: lock_e at the second reversal of its direction (no step); at an end with a request beyond it one escape (moves away while the answer points back to the end, then searches on); the other end with a request beyond it is error 1. Odd: until lock_e an even move is applied to P_O only where it goes the odd loop's way (from the odd loop's first reversal on, every one); it escapes from every end and neither locks nor fails; from lock_e's edge on lock_o at the first decision where it has stood at its point since a reversal with at most one same-way decision since that reversal (o_sw), or at its first reversal (no step); one escape; the other end with a request beyond it enters DIV again as the normal calibration (the fallback). Then TRACK |

A search's step that would pass an end is clamped to the end and the search goes on (an odd
coarse step 416 + 32 stops at 432, and the bisection runs from there). Error causes (err_cause): 1
the even search stands at an end and asks to move beyond it (no rising input edge within the
line's span, or a stuck detector; in the force path where its linear search, escaping once,
met both ends: no rising edge in the span); 2 the odd search's own request does (the duty's
50% point beyond the span) from the even lock of a search restarted from 0: from the lock
that the search from ESTART found, the odd search's failure restarts the even search from 0
first (above), so error 2 stands only where no lock one period lower holds the odd point
either (the force path's odd failure is no error: it falls back to the normal calibration,
whose error 2 stands where it has no lock either); 3 no lock (TRACK) within NTO = 216 CLK8
cycles of entering DIV (1728 input cycles), restarts included, or, in the force path, within
NTF = 7956 (below; the fallback counts NTO afresh from its own DIV). NTO is sized for the
longest calibration that ends honestly (NC = 28, top 432, ESTART = 64). The longest that locks
is the search from ESTART to the top end (23 coarse decisions and 4 of the bisection: 27, 3
CLK8 apart), the odd search's failure there (1 or 2 duty decisions), the search from 0 to a
lock below ESTART (at most 4 coarse decisions and 4 of the bisection: 8) and the odd search
from there (at most 15 coarse decisions, 432 / 32 and the flip's, and 4 of the bisection, 4
CLK8 apart): 3 x 27 + 1 (the transfer) + 4 x 2 + 1 (the restart) + 3 x 8 + 1 + 4 x 19 = 192
CLK8 edges from DIV to TRACK with no edge held (the same count gives 172 for NC = 24 and
ESTART = 48, the longest that bench logic's sweep read on that controller); each edge where the
odd line's second half lands or a move of P_O is deferred holds PRE2 one edge more, at most one
a common move (one every 6 edges, 12 in an odd search of 19 decisions, 2 in the failed one) and
the odd loop's own last +-1, so at most 207. A lock must reach TRACK by edge NTO - 1 = 215: 8
edges (two duty decisions) above the bound. The longest that ends in error 1 or 2 is the search
from ESTART to the top end, the odd search's failure, the search from 0 to the top end again
(31 decisions) and its odd search's failure: ERROR 194 edges after DIV, at most 4 more with held
edges, before the time-out's ERROR at 216. (The climb from ESTART and from 0 with no edge at all
ends in error 1 157 edges after DIV, 161 from the reset's release: 23 coarse decisions from 64
to the top end, the restart, 27 from 0 and the request beyond the top end.) Bench logic's sweep
reads its longest lock and error against NTO (the run's figures: "The lock times"). The
time-out is tested with NTO = 16 in the Icarus bench, since the searches end in a bounded
number of decisions and a model case cannot reach it.

NTF, the force path's time-out, is sized from its own longest search, counted in CLK8 edges
from the DIV that began it, as NTO's is. The even search is one static linear search: at
most 432 moves to an end, 432 back across the span to the step beyond its rising edge (the
escape's first move among them) and the two reversal decisions, 866 decisions from the edge
that leaves DIV (edge 3), 3 edges apart and one more at each of its landings (a +-1 step
across one of the 26 segment boundaries, at most 26 a leg and one at the reversal: 53):
lock_e by edge 3 + 3 x 865 + 53 = 2651. Until then the odd search follows a point that moves
with P_E, and may stand anywhere when the even lock comes; from there its point is still and
it searches as the even loop does: at most 865 decisions (432 moves to an end, the escape and
431 more to the other end, then its lock or its failure), 4 edges apart, plus the edges where
PRE2 is held, one at each of its own landings (53) and at most two for each common move (its
landing and a deferral), the even loop tracking at most one step every 6 edges: D <= 4 x 865 +
53 + 2 (D / 6 + 1), so D <= 5272 edges after lock_e. The force path reaches TRACK, or finds
its odd search's failure, by edge 2651 + 5272 = 7923 and enters the fallback's DIV by 7924;
NTF = 7956 leaves 32 edges (8 odd decisions) above the bound. Bench logic's force sweep (ideal
detectors, the model tables' delays) reads its longest force path against NTF ("The lock
times"). These bounds are a linear search's: a force start far from the lock costs up to a
few thousand CLK8 (4.8 GHz: 7956 CLK8 are 13.3 us), while a start a few steps from it locks in
about 25 (below). The time-out is tested with NTF = 16 in the Icarus bench.

### Status

| port | kind | set | cleared |
|---|---|---|---|
| lock_e, lock_o | live | the loop's lock decision; again at a vote of the other sign ending a run of at most 2K | loss of lock (LRE = 64 equal even votes, LRO = 16 equal duty votes in a row), RESET, ERROR |
| lock | live | lock_e & lock_o | |
| sat_e, sat_o | live | a request clipped at an end | the loop's next unclipped request, RESET |
| err, err_cause | live | ERROR | RESET |
| lol_e, lol_o | sticky | lock_e / lock_o cleared by a loss of lock | lol_e_clr / lol_o_clr |
| lol | sticky | lol_e \| lol_o | |
| sat_e_sticky, sat_o_sticky | sticky | every clipped request | sat_e_clr / sat_o_clr |
| err_sticky, err_sticky_cause | sticky | the edge that enters ERROR (with its cause) | err_clr (the cause with it) |
| low_room | sticky | the even lock made by the search restarted from P = 0 (no rising edge at or above ESTART, or no 50% point within the span from the lock above it): less room below for drift than ESTART gives | low_room_clr |
| pos_e, pos_o | live | P_E; the odd line's applied position | |

The sticky bits are kept through RESET (en low) and reset by rst_n only; a clear acts once, at
the third CLK8 edge after it rises (two synchroniser flops, then the state), however long it
stays high; a set wins over a clear on the same edge, and a set at any later edge is kept (a
clear that acted as a level at every edge it was high wiped a set that came while the register
block still held it: failure note "A clear held as a level wiped a later set").

### The lock times (bench logic around the model, tests/cases/model_tt.txt)

Bench logic (`signoff sim signoff/tadlo.toml logic --out build/signoff/logic2`, run folder
build/signoff/logic2/spec/logic/tt: the RTL of commit 99c66fb, NC = 28, ESTART = 64, NTO =
216, NTF = 7956; the bench of commit 36d459a; model, the tt figures of tests/cases/model_tt.txt
as regenerated at commit fa026b3 from bench model's calibration of the line of 28 taps, with
the odd line's own table): even line 155 (4.8 GHz) to 347 (3.2 GHz) input cycles from the
reset's release (the specification's 600; two CLK8, 16 input cycles, of them are the reset's
synchroniser); odd line 232 (4.8 GHz) to 264 (3.2 GHz) input cycles after the transfer (its
400); the same at 20, 50 and 80% input duty; over 64 CLK8 after lock |phase error - its arc's
reference| 1.59 ps at 4.8 GHz and 0.91 ps at 3.2 GHz (bands 3.44 and 3.48), |high time - T/2 -
its reference| 0.94 and 0.93 ps (bands 3.58 and 3.45); 242 checks passed, 0 failed,
reset_unknown_outputs = 0 (the register block's checks among them), one listed miss (below).
At 4.8 GHz the lock is at P_E 77 (the edge at 2T). At 3.2 GHz the first edge (P_E near 17)
lies below ESTART, so the search passes it and locks one period later, at P_E 197, 9 coarse
decisions from 64; the restart from 0 is not used there (an edge exists above ESTART) and
low_room stays clear. The searches' sweep (ideal detectors, no model) locks or errs right in
all of its runs (3156 targets above ESTART locked at the target, 4 at or below it one period
later, 2004 whose only edge lies below ESTART after the restart from 0 with low_room, 2430 of
the odd search's failure where they should: 162 at the upper edge, 2268 at the lower one; 47
targets outside the span in ERROR with their cause); its longest calibration reaches TRACK 188
CLK8 edges after DIV and its longest error 194 (NTO 216). The force sweep's longest search
reaches TRACK 2896 CLK8 edges after DIV, its longest error 1889, and a fallback's lock 161
edges after its own DIV (NTF 7956, NTO 216). Force path: see "The force path's lock times"
below. Bench model on the same design (`signoff sim signoff/tadlo.toml model --corner C --out
build/signoff/model2_C`, commit 8b0fd0e; the calibration's table, schematic): even_lock_cycles
347 / 203 / 251 and odd_lock_cycles 264 / 264 / 296 at tt / ss / ff. The bench's other results
are in tb/README.md.

With each line's delay scaled to the span row's least step (0.8 ps a position, a span of 345
ps over 432 positions; the same run): at 4.8 GHz even 299, odd 328 input cycles (no restart
there). At 3.2 GHz that line holds one period and 33 ps more: the search from ESTART finds the
edge at 2T near the top end (lock_e at CLK8 edge 85) and the odd line's 50% point half a period
above it lies beyond the top end. The odd search fails there, the even search restarts from P
= 0 at edge 99 and locks at the edge at T, below ESTART (P_E 33, low_room set), and the odd
search from there locks (P_O 226; lock at edge 169): even 963 input cycles from the reset's
release, odd 392 after the second transfer, no error, and over 64 CLK8 after lock |phase error
- its reference| 0.62 ps (band 1.51) and |high time - T/2 - its reference| 0.70 ps (band
1.60). The case locks, but over the even_lock row (600), so bench logic lists it as a miss,
with these figures (design page "Drift of the loop's path after lock", "What is not covered").

What the restart after the odd search's failure costs: from the edge that set the first
lock_e, one edge to the transfer, 4 CLK8 a duty decision until the odd search stands at the
top end and asks beyond it, one edge to the restart, then the search from 0 to a lock below
ESTART (its first decision 3 edges on, at most 4 coarse decisions and 3 of the bisection, 3
CLK8 apart: 21 CLK8), added to the even lock given up (here 14 edges from the first lock_e to
the restart: the transfer, three duty decisions and the restart); the odd lock then takes its
usual time after the new transfer (392 input cycles here, under the 400 of odd_lock). With a
line near even in P the even_lock row cannot be met on this path: the odd search fails from a
lock at P_E only if P_E + T/2 lies beyond the top end while P_E - T lies above 0, so P_E lies
above about 2/3 of the span (about 288 positions with an even line), which the search from
ESTART reaches no sooner than its 18th decision (14 coarse, 4 of the bisection), CLK8 edge 58
(about 464 input cycles), and the restart adds at least 21 CLK8 (the odd failure at its first
decision and a lock from 0 at 16): at least 79 CLK8, about 632 input cycles. An error 2 from
the search from ESTART comes after the restart and a second odd search (bench logic's duty
detector stuck high: error at CLK8 edge 154). The no-calibration cases of bench logic with no
edge in the span (a period of 1288 ps; the phase detector stuck high) end in error 1 at CLK8
edge 161 (23 coarse decisions from 64 to the top end, the restart, 27 from 0 and the request
beyond the top end: the time-outs' derivation, above).

The drift after lock (the same run; the drift page, "Bench logic's drift case"): from the lock
at 4.8 GHz (CLK8 edge 48; P_E 76 at the ramp's start) the path's delay ramped +80 ps and then
-160 ps at 0.125 ps a CLK8: P_E went down to 29 (51.2 ps above the bottom end left) and up to
123, P_O up to 183; sat_e and sat_o stayed 0 and lock held at every edge; the even line ended
the ramps within 0.0 and 1.0 ps of the loop equation's delay (band 5.16 ps).

### The force path's lock times

How the force path locks from presets near lock (the loop bench's: the even line 3 fine steps
above its lock, the odd line 3 below). The even loop's first decision is the 8th CLK8 edge
after the reset's release (the reset's synchroniser 2, en's 2, DIV 3), one every 3 edges; from
+3 it needs 6 (4 down, the first reversal, the second, which locks with no step): lock_e at
about the 24th edge. The odd loop decides every 4 edges from the 9th. Before lock_e an even
move is applied to P_O only where it carries P_O the way the odd loop's last answer asks: from
(+3, -3) the even line walks down while the odd loop asks up, so P_O stays and the odd point,
which moves with P_E, comes to it; the odd loop's own 3 steps and the even loop's 3 meet, its
first reversal comes at about the 21st edge (o_rev: from there every even move applies), and
lock_o is taken at its first decision from lock_e's edge on, with at most one same-way
decision since that reversal (o_sw): LOCK at the 25th edge at tt and ss, the even lock plus at
most one odd decision. Where the even moves go the odd loop's way (+3, +3) they are applied
and the odd loop stands still. Where every even move was applied to P_O (the controller of
commit 8735c95, 24 taps) the odd loop had to walk the whole difference P_O - P_E from its start
to its point, and from the loop bench's presets lock came at the 29th to the 37th edge
(`python3 -m tadlo.logicbench --force-presets` in a copy of commit 8735c95 with
tadlo/logicbench.py of commit 9592968, run folders build/h/presets_before_C, on the 24-tap
line's tables of that time). The lock edges,
counted from the reset's release (the first CLK8 edge after it is 1), from `python3 -m
tadlo.logicbench --params tests/cases/model_C.txt --force-presets --build-dir
build/fp/presets_C` (the RTL of commit 99c66fb; model: tests/cases/model_tt.txt, model_ss.txt,
model_ff.txt as regenerated at commit fa026b3 from the 28-tap line's calibration; the loop
bench's 20% input duty; run at commit 5d44717):

| preset (even, odd) | tt 4.8 GHz | tt 3.2 GHz | ss 4.8 GHz | ss 3.2 GHz | ff 4.8 GHz | ff 3.2 GHz |
|---|---|---|---|---|---|---|
| +3, -3 (the loop bench's) | 25 | 25 | 25 | 25 | 29 | 27 |
| +3, +3 | 25 | 25 | 25 | 25 | 29 | 29 |
| -3, +3 | 29 | 29 | 25 | 29 | 33 | 35 |
| -3, -3 | 21 | 21 | 21 | 21 | 17 | 17 |
| -4, -4 | 25 | 25 | 26 | 25 | 21 | 21 |
| +4, +4 | 29 | 29 | 29 | 26 | 33 | 29 |
| +4, -4 | 29 | 29 | 29 | 29 | 33 | 32 |
| -4, +4 | 33 | 34 | 29 | 34 | 37 | 40 |
| 0, 0 | 17 | 18 | 17 | 17 | 17 | 17 |
| +6, -6 | 33 | 33 | 34 | 33 | 37 | 35 |
| -6, +6 | 42 | 42 | 37 | 42 | 45 | 46 |
| worst of the +-3 / +-4 presets | 33 | 34 | 29 | 34 | 37 | 40 |

Presets whose odd loop finds its point before the even lock wait for lock_e and then for the
odd loop's next decision (0, 0; -3, -3); where the odd loop has further to go than the even one
(-4, +4; -6, +6) the lock follows the odd loop's own steps. The worst lock edge from the loop
bench's presets is 29 (ff, 4.8 GHz), 25 at tt and ss at both rates; bench logic's presets at tt
4.8 GHz (the same run as "The lock times") read 25 from (+3, -3), (+3, +3) and 4 steps short,
29 from 4 steps long and (-3, +3), each within its 29 CLK8.

From far starts (the same runs, 50% duty; the lock edge, with lock_e's): at tt 4.8 GHz from
(0, 0) 252 (246), from (0, 432) 248 (246), from (432, 0) 590 (363), from (432, 432) 751
(363); at 3.2 GHz from (0, 180) 318 (61), from (199, 432) 600 (20), from (432, 432) 1914
(179); at ss 195, 41, 225, 517 and 326, 504, 1610; at ff 436, 1558, 912, 959 and 219, 272,
2785. Every one locks through RESET, DIV, FORCE, TRACK with no error and no fallback. Bench
logic runs the seven far starts at tt (its cases "force path ... from (PE, PO)": lock within
NTF of DIV, the states RESET, DIV, FORCE, TRACK, locked and close over 64 CLK8; build/signoff/logic2,
the same lock edges). A far start can lock the odd line at a 50% point a whole 2T below the
even line's (from (432, 0) at tt 4.8 GHz: P_E 318, the edge at 4T, and P_O 137, D_O - D_E =
-312.8 ps, T/2 - 2T): CKOUT = DE xnor DO has period T and both lines' edges repeat every 2T,
so the output is the same waveform as at P_E + T/2 (bench logic's check there reads |high time
- T/2 - its reference| 2.79 ps, band 3.58).

### Structure for timing

pd_late and dd_high now leave flops early in the period, so the next
state is computed once (the four copies, one per value of {pd_late, dd_high}, that the
unsynchronised inputs needed are gone); every move a loop can ask for is computed from the
registers and a decision selects one; an error is registered and acts at the next edge
(failure note "Setup missed after the synchronisers came in"). The odd line's next position is
a selection too: for each of its own moves the sums P_O + d + e with the common move e = -1, 0
or +1 are formed and clamped from the registers (while the odd loop runs, the even loop is in
FINE or TRACK, so its move is +-1 or none), and tadlo_codes' boundary flags are formed from its
register pq alone, the late p meeting only two equality compares with pq + 1 and pq - 1 beside
the decoder (failure note "Register paths missed setup on the controller with tadlo_codes").

### Design choices and their reasons

- Two rising-edge flops for pd_late, and a decision every third CLK8 edge. The even search
  therefore bisects after its coarse flip (-8, +-4, +-2, +-1): a linear fine search at one
  decision every 3 CLK8 would take up to 16 x 24 input cycles and miss the 600-cycle row.
- dd_high's first flop at CLK8's falling edge: with both at the rising edge the decision would
  come at the edge where INT begins, and the sequence would need a third PRE (5 CLK8 a
  decision: about 370 input cycles for the odd search at 3.2 GHz, against the 400 row).
- The lock decision of each bisection is its +-1 move (no confirming decision after it).
- Lock regained only after a short run: a loop back from a long slew is not "locked" until it
  dithers.
- The safe code is the reset code, P = 0 on both lines.
- The line has 28 taps (positions 0 .. 432) and the even search starts at ESTART = 64, not 0,
  so that a lock keeps room for a move of the operating point after it, both ways and for both
  lines. A lock can be made anywhere in the operating range and the operating point can then
  move anywhere in it (design page "Drift of the loop's path after lock"): a slower path is
  taken out by shortening the even line, which needs D_E above the bottom end; a faster one by
  lengthening both lines, and the odd line sits T/2 above the even one, so it needs D_E' + T/2
  within its own top. The first rising edge found lies at least D(64) - D(0) above the bottom
  end (4 coarse steps, 91.4 ps at ff's fastest point, where the line spans 617.0 ps over 432
  positions: drift.tcl's runs, schematic); an input edge below D(64) is passed and the loop
  locks one period later. On 24 taps with ESTART = 48 the odd line's room ran out at ff and
  3.2 GHz (failure note "The odd line's room above a lock (the controller)"). The room of both
  lines for the move between the range's ends at every rate from 3.2 to 4.8 GHz (20 MHz steps)
  is bench logic's range analysis (tadlo.headroom.move_room on the ends of
  tests/cases/drift_ends.txt: the 28-tap line's figures from the drift page's runs, each line a
  straight line in P between its figures at 0 and 432, schematic; the odd path with the model's
  dm), the least over both lines and both sides of the lock, ps, with the worst rate and side:

  | corner, move | 24 taps, ESTART 48 (the 24-tap line's ends) | 28 taps, ESTART 64 (the 28-tap line's ends) |
  |---|---|---|
  | ff, slow to fast | -45.9 (odd above, 3.20 GHz; below 0 at 10 of 81 rates, 3.20 to 3.38) | 49.8 (odd above, 3.20 GHz) |
  | ff, fast to slow | 26.9 (even below, 3.58 GHz) | 48.2 (even below, 3.26 GHz) |
  | tt, slow to fast | 77.5 (odd above, 3.20 GHz) | 174.6 (odd above, 3.20 GHz) |
  | tt, fast to slow | 101.4 (even below, 4.80 GHz) | 98.9 (even below, 4.80 GHz) |
  | ss, slow to fast | 133.2 (odd above, 4.02 GHz) | 180.6 (odd above, 3.70 GHz) |
  | ss, fast to slow | 25.7 (even below, 4.80 GHz) | 44.7 (even below, 4.50 GHz) |

  (bench logic, `signoff sim signoff/tadlo.toml logic --out build/signoff/logic`, on the tree
  of commit 8db5d88 for the 24-tap column, the 24-tap line's ends and the dm of its tables;
  `signoff sim signoff/tadlo.toml logic --out build/signoff/logic2`, run folder
  build/signoff/logic2/spec/logic/tt, for the 28-tap one, with the dm of the tables regenerated
  from the 28-tap line's calibration (commit fa026b3); model and typed-in schematic ends.)
  Around the model, with the controller's RTL, the same ends as a move at 0.1 ps a CLK8 after a
  lock from reset: on 24 taps ff slow to fast failed at 3.20, 3.28 and 3.36 of 21 rates (the odd
  line at its top, sat_o, lock lost, the duty down to 35.4 %); on 28 taps (the run
  build/signoff/logic2) every case held (ff, 21 rates from 3.20 to 4.80 GHz, both ways; tt and
  ss, 3.2 and 4.8 GHz, both ways; 50 cases): both lines inside their spans, sat_e and sat_o 0,
  lock held, the duty of every cycle 48.07 to 51.68 %. The closest to an end was ff slow to fast
  at 3.20 GHz, the lock at P_E 218, P_O 311 and the odd line up to 397 (35 positions below the
  top; the range analysis' 49.8 ps), and ff fast to slow at 3.20 GHz, the even line down to 31
  from its lock at 69 (the cases take the lines' delays from drift_ends.txt alone; dm, the
  detectors' offsets and latencies from tests/cases/model_*.txt). The figures from the 28-tap line's drift runs on
  transistors (the drift page, "The margin allowed, and ESTART"; schematic), ps:

  | corner | D(64) - D(0) at the fastest point, ps | drift at P = 0, fastest to slowest, ps | room below | odd line's top at the fastest point less (D_E' + T/2) at 3.2 GHz, ps | room above, both lines |
  |---|---|---|---|---|---|
  | tt | 102.7 (drawn) | 56.4 (drawn) | 46.3 | 173.5 | 174.6 (odd line, 3.20 GHz; even line 296.8, 4.56 GHz) |
  | ss | 118.3 (drawn) | 74.4 (drawn) | 44.0 | 342.7 | 180.6 (odd line, 3.70 GHz, the lock at 3T; even line 313.2) |
  | ff | 91.4 | 44.6 | 46.8 | 49.2 | 49.8 (odd line, 3.20 GHz; even line 205.9) |

  (room below: D(64) - D(0) less the drift, the least for a lock made at the fastest point;
  the range analysis' least below is 98.9 / 44.7 / 48.2 ps at tt / ss / ff. The odd line's top
  less its need: the schematic ends alone, dm 0; room above: the range analysis' least over 81
  rates, with the model's dm.)

  Where no rising edge lies at or above ESTART (the search from ESTART would pass the top end)
  the search restarts once from P = 0 and sets the sticky low_room: a lock with less room below
  is better than none, and error 1 stands only if the search from 0 passes the top end too.
  Where the search from ESTART does find an edge but the odd search from that lock finds no
  50% point within the span (the point lies half a period above, beyond the top end), the
  even search likewise restarts once from P = 0 at the edge where error 2 would be entered: a
  lock one period lower puts the odd point half a period lower too. The restart is taken
  only on that failure (the edge where the odd search's error would have acted) and acts only
  on the registers the searches start from, so every path that locked before locks at the
  same edges; it costs lock time (the lock times, below). Only the search from reset starts
  there; the force path loads its own positions, and its odd search's failure enters the
  normal calibration (below).
- force_en and the force positions are read at the edge that leaves RESET; they are not
  synchronised (static configuration qualified by en's synchroniser, held while en is high);
  force_en is captured in the state there.
- A search's clipped step is clamped and the search goes on; the error is raised only when
  the line already stands at the end its request points beyond.
- The even slot holds at a boundary step's second half in both directions (a step up would
  not need it).
- Sticky status set by events, with a clear each; the sticky error keeps the cause of the
  last error entered.
- The force path's common move before the even lock. Before lock_e an even move is the even
  search's acquisition, not an input phase change, and the odd point's final position is set
  by the input and the even lock; dragging P_O with every even move made the odd loop walk
  the whole difference between its start and its point relative to the start's P_E (6 steps
  from the loop bench's presets). Leaving every such move off P_O (the first form considered)
  helps where the even moves bring the odd point to P_O and costs where they take it away
  (+3, +3: 3 steps instead of none); it also relies on the odd loop not locking before the
  even one: a lock_o taken on a moving point had its track follow the even search with no
  common move, which a long even search outruns (one step every 6 edges against 3), so
  nothing else relied on the common move before lock_e but that. So an even move is applied
  where it goes the odd loop's way (its direction from its last answer, or the one it takes at
  the same edge), left off where it goes the other way, and every one is applied from the odd
  loop's first reversal on (o_rev: the odd loop has found its point relative to the present
  P_E and rides along, as in tracking); lock_o is taken only from lock_e's edge on, when the
  point stands still (the even lock takes no step). The moves structure is unchanged (the
  common move is still one of MV_HOLD, MV_UP1, MV_DN1 selected among the precomputed sums
  omd, omz, omu; only its enable has more terms); sat_o is judged after the common move as
  before; deferred moves and PRE2's hold follow the odd line's applied position pa, whatever
  moved it. The normal path is unchanged: its odd loop runs only after XFER, when the even loop
  is in TRACK and every even move applies.
- The force path's escapes. A linear search that stands at an end and asks beyond it has met
  no rising edge (no 50% point) between its start and that end; error 1 there (as before) left
  every start whose phase region reaches an end without a lock, the bottom end at 4.8 GHz
  among them (the phase detector reads late at P = 0). Moving away from the end while the
  answer still points back, then searching on, finds the nearest edge on the other side of the
  start; a second end met is error 1 (the two legs crossed the whole span). The odd loop
  escapes the same way, but only counts its escape from the edge after lock_e (before it its
  point moves), and an escape still going on at lock_e is dropped, its direction with it, since
  the answers it followed came from a point that has moved.
- The force path's odd failure falls back to the normal calibration. The even lock that a
  force start leads to is set by the start; where the odd point for it lies outside the span
  (at 3.2 GHz a line shorter than 2T, ff's, has none for P_E between about 261 and 321) another
  rising edge, a period away, has one whenever the span holds it. Rather than a search of its
  own for that edge, the force path enters DIV again as the normal calibration, which has one
  (its restart from P = 0 included) and its own time-out NTO; error 2 stands only where the
  normal calibration finds no lock either. The fallback is a load of its start, the same
  branch as the edge that leaves RESET.
- The force path's time-out NTF is its own (the derivation under the error causes): a linear
  search from any legal start takes up to thousands of CLK8, which NTO, sized for the
  searches of the normal path (192 on the 24-tap controller, 216 now), cut short (the time-outs at 3.2 GHz before this version). The
  time-out counter is 13 bits wide for it (8 before), 5 flops.

### Flip-flops: what they hold, and what was cut

The routed controller of commit 470d6e8 had 215 flip-flops (bench flow): the state (108 bits
in the RTL), the synchronisers (20: rs, dd_s1 and y's 17), the registered PRE / INT / CMP,
lock and lol (5), and the two code registers (tadlo_codes, 50 each: C 24 on that 24-tap line, F 16,
the position pq 9, half 1). The flow's synthesis merges each code register's pq with the state's copy of
the same position (P_E and pa: both load the same next position at every edge and reset to
0), so the RTL's 233 bits are 215 flops and the positions are not held twice in the layout.

- **The code bits stay registered** (88: C 28 and F 16 a line). C and F are a function of the position and the flag
  half (the half steps' first words follow from pq's low bits), so they could be decoded from
  pq after the flops; the codes would then be combinational outputs of a decoder whose inputs
  change together at the edge, and the lines' code inputs would see its hazards. The codes
  stay registered (tadlo_codes' header), so they change once, just after the edge.
- **The next state is computed once.** Both detector bits leave the synchronisers' second
  flops, early in the period, and enter the next-state logic as any register does; the four
  copies of the next state, one for each value of {pd_late, dd_high}, belonged to the version
  that read the detectors unsynchronised ("Structure for timing", above) and are gone.
- **Cut (commit d79f3ce): 7 flops, each a bit no value needs.** The vote counters ve and vo
  hold -(K-1) .. K-1 between votes (a vote at +-K steps the line and clears the counter), 2
  bits each for K = 2 instead of 4 (the vote's sum is formed 4 bits wide as before); the odd
  loop's run counter counts to LRO = 16, 5 bits instead of the 7 that LRE = 64 needs; the even
  half step runs 8, 4, 2, 1, 4 bits instead of the odd one's 5. The ports' behaviour is
  unchanged: bench logic at d79f3ce (`signoff sim signoff/tadlo.toml logic --corner tt`, run
  folder build/signoff/tadlo.sim.logic/spec/logic/tt) read failures = 0 and
  reset_unknown_outputs = 0 (82 checks passed, the one listed miss as before; with the
  register block merged, at commit 5fcb1f8, 131 passed and failures = 0, its yosys run of
  tadlo_logic 400 flip-flops, as many as the flow's), and a cycle
  compare against 470d6e8 under Verilator on random stimulus (`tclsh scripts/equiv_compare.tcl
  -ref 470d6e8 -seeds 1,2,3,4,5,6,7,8 -segs 40`, tb/tb_equiv_vl.sv: detectors random, ideal
  with flips, or stuck; the enable dropped and the clears pulsed at random; force
  configurations at random; 120,000 edges, rising and falling, a seed) found every output
  equal at 960,000 edges (a seed's rising edges: about 22,000 to 30,000 with lock, 14,000 to 22,000
  in ERROR, 600 to 3,600 with lol_e set); the same compare (seed 1, 4 segments) with
  mutant_lol_o_set.patch applied to the tree
  found 604 mismatches in 12,000 edges. The even half step's own width also removes a slip
  that a smaller OS would have made: with OS below 16 the shared width could not hold its
  start of 8.

Bench flow at d79f3ce against 470d6e8 (the table above): 7 flip-flops fewer, 9.94 um2 less
standard-cell area (2.5%; the flops' own 81.50 to 78.85 um2), and power from the VCD unchanged
at 0.380 mW: the flops' share fell from 0.179 to 0.174 mW, and the clock tree, built afresh,
rose from 0.125 to 0.136 mW. The flops' share is almost all their clock pins' internal power,
0.78 uW a flop at 600 MHz whether or not D changes; the two code registers' 100 flops drew
0.079 mW of the 0.380 in the run of 470d6e8 while their codes hardly changed in tracking. Only
gating their clock (a load is needed only at a move, a landing second half, RESET's exit or
an error) would take that share: not built (it puts a clock gate in front of the registers
the SDC's output constraint counts from).

## tadlo_logic and tadlo_regs: the register block

    module tadlo_logic #(parameter int NC = 28) (
        input  clk8, rst_n, pd_late, dd_high,
        output [NC-1:0] ce, output [15:0] fe, output [NC-1:0] co, output [15:0] fo,
        output pre, intg, cmp,
        input  PCLK, PRESETn, PSEL, PENABLE, PWRITE, input [7:0] PADDR, input [31:0] PWDATA,
        output [31:0] PRDATA, output PREADY, PSLVERR);

    module tadlo_regs #(parameter int NRUN = 64) (APB3 on PCLK; soft_reset; clk8; to the
        controller en, force_en, force_pos_e, force_pos_o and the six clears; from it every
        status port and pos_e, pos_o)

tadlo_logic instantiates tadlo_ctrl as it is and tadlo_regs; the d_cosim wrapper and the
closed loop on transistors keep driving tadlo_ctrl directly. The register map (addresses,
fields, access, reset values, PSLVERR's cases, PCLK at 100 MHz) is the register page's and is
written only there (docs/registers.md); bench logic reads its table and checks the RTL
against it.

The bus: PREADY is always 1, so a transfer ends in its first access cycle whatever CLK8 does;
PRDATA and PSLVERR are decoded from PADDR in the access cycle and a write takes effect at the
PCLK edge that ends it. PSLVERR (a transfer with it changes nothing and reads 0): an address
not in the map (above 0x18 or not word-aligned), a write to a read-only register (ID, POS,
STATUS), and while ENABLE is 1 a write to FORCE_POS or one that would change CONTROL.FORCE.
Both of the first two cases are flagged because each is a bring-up software bug that a silent
bus would leave to be found by polling a value that never comes; the third keeps the force
configuration still while the controller may read it, as tadlo_ctrl's header asks.

Resets: PRESETn resets the register block in each domain through its own two-flop reset
synchroniser (rp on PCLK, r8 on CLK8), asserted at once and released at that clock's second
edge; it clears ENABLE, which holds the controller in RESET (sticky status kept). The
controller's rst_n is the pin rst_n AND NOT SOFT_RESET (a PCLK flop) into its own reset
synchroniser rs: SOFT_RESET resets every flop of the controller, sticky status included, and
the register block not.

Status reaches PCLK as one snapshot of the controller's ports, all from one CLK8 edge, a new
one asked as soon as the last has arrived: a round is at most 6 PCLK + 6 CLK8 periods (bench
logic measures 60 ns at 100 / 600 MHz and 100 ns at 100 / 80 MHz against bounds of 70 and 135
ns), so a read is at most about 9 PCLK and 6 CLK8 periods old. A live flag that rises and
falls between two snapshots is not seen; its sticky copy is. When CLK8 stops, the last
snapshot stays readable and CLK8_RUN falls after NRUN = 64 PCLK cycles with no change of CLK8's
activity toggle; a clear asked then stays pending (CLR_BUSY) until CLK8 runs again, and so
does a write to CONTROL or FORCE_POS (CTL_BUSY); when CLK8 runs again the controller acts on
the last values written (a write undone meanwhile is never acted on). CTL_BUSY is low only
once a snapshot asked after the controller acted on the last configuration write has arrived,
so a STATUS read with CTL_BUSY low never shows a state from before that write (the C
library's waits judge only such reads).

### Crossings

Every crossing leaves a flop of one domain and enters a flop of the other with no logic
between them; bench logic checks that on yosys's flat netlist of tadlo_logic (tadlo.cdc:
each flop whose D or enable depends on another clock's flop or on pd_late / dd_high must be a
synchroniser's first flop, with its output loading one second flop alone, or a capture whose
D comes straight from the other domain and whose enable from its own), and that each flop is
reset by a reset synchroniser on its own clock.

| Signal | From | To | How | Why it is safe |
|---|---|---|---|---|
| PRESETn | pin | the register block's PCLK flops; its CLK8 flops | a reset synchroniser in each domain (rp, r8) | asserted at once; the release meets a clock edge only at a first flop whose D is the constant 1, and the second flop's output resets the domain |
| rst_n AND NOT SOFT_RESET | pin; soft_q, a PCLK flop | the controller's flops (CLK8) | the controller's reset synchroniser rs | as above; the only logic is one AND of the pin and a flop's output, so a change of either asserts at once and the release is re-timed to CLK8 |
| the enable (ok_q: ENABLE and no change of ENABLE, FORCE or FORCE_POS written since the last round's load) | PCLK | CLK8 (en8, the controller's en) | two flops ok_s, then en8 | a level from one PCLK flop; en8 is synchronous to CLK8, and the controller's own two flops re-time it again. A changing write drops ok_q at once; it rises only at the load of the round that carries the change, and falls and rises again after a write of ENABLE 0 and then 1 only once that round has been loaded, after the round in flight has been echoed: en8 is low for at least one CLK8 edge, and a write undone while CLK8 is stopped never raises it |
| FORCE, FORCE_POS (19 bits: frc_a, fpe_a, fpo_a), in rounds | PCLK | CLK8 (frc8, fpe8, fpo8, the controller's force inputs) | four-phase handshake: ureq -> ureq_s (two CLK8 flops), uack -> uack_s (two PCLK flops); a capture at the round's first CLK8 edge, enabled by ureq_s[1] and not uact, D straight from the PCLK flops; every accepted write to CONTROL or FORCE_POS asks a round (the next one if one is in flight) | the applied copy loads only when no round is in flight (ureq and its echo low), so it is still from before ureq rises until the CLK8 side has copied it; all bits land at one edge, at most four CLK8 edges after the load, and the controller reads them when it leaves RESET, at least five edges after the load (two of ok_s, en8, two of its own); uack rises at the round's fifth CLK8 edge, the latest at which the controller has acted on the enable it leaves, so CTL_BUSY ends only after a snapshot asked after that edge |
| the snapshot (37 bits: pos_e, pos_o, state, lock_e, lock_o, lock, sat_e, sat_o, lol_e, lol_o, the sticky saturations, low_room, err, err_cause, err_sticky and its cause) | CLK8 (snap8) | PCLK (snap_q) | four-phase handshake: sreq -> sreq_s (two CLK8 flops), sack -> sack_s (two PCLK flops); snap_q captures snap8 with the synchronised ack as its enable | snap8 loads at the request's first CLK8 edge and holds until the next request, which comes only after the copy: every bit is still while PCLK copies it, and all come from one CLK8 edge |
| the six clears (chold) | PCLK | CLK8 (hold8; clr8 to the controller's lol_e_clr .. low_room_clr) | four-phase handshake: creq -> creq_s (two CLK8 flops), cack -> cack_s (two PCLK flops); hold8 captures chold at the round's first CLK8 edge | chold is still from before creq rises until the round's echo is back; clr8 is synchronous to CLK8 and high for at least four CLK8 periods (the controller needs two); cack rises at the CLK8 edge where the controller's clear acts, so CLR_BUSY ends only after a snapshot asked after that edge |
| CLK8 activity (acnt[4]) | CLK8 | PCLK | two flops act_s, a third for its change; rcnt counts PCLK cycles since the last change | a level that changes every 16 CLK8 edges: each level outlasts a PCLK period while CLK8 is under 16 times PCLK, so it cannot alias to a still toggle |
| pd_late, dd_high | the detectors (asynchronous) | CLK8 | the controller's own (pd_s1, pd_s2; dd_s1 at the falling edge, dd_s2) | "Synchronisers and the decision cadence" above |
| PSEL, PENABLE, PWRITE, PADDR, PWDATA | the bus (PCLK) | PCLK | none: synchronous to PCLK | |

The flow's constraints bound each of these crossings between PCLK and CLK8 (flow/constraint.sdc,
"Crossings"): a maximum delay on the data path alone, from the launching flop's clock pin to
the capturing flop's pin (`set_max_delay -ignore_clock_latency`: neither clock tree's latency
and no edge of the other clock), with no hold check (`set_false_path -hold`: what keeps the
data still while it is captured is the handshake, not a clock relation). CLK8 and PCLK are
therefore one clock group of the SDC, and FB alone an asynchronous one: OpenSTA turns an
asynchronous clock group into false paths between its clocks, which override any maximum
delay on the same paths, so under the groups that the SDC had before, none of these paths was
timed at all. The bounds (T8 = 1666 ps, CLK8's shortest period, at 4.8 GHz input: the settle
time only grows at lower rates; TP = 10 ns, PCLK at the rate the flow constrains):

| Crossing | From | To | Bound | Where the bound comes from |
|---|---|---|---|---|
| the configuration (19 bits) | frc_a, fpe_a, fpo_a (PCLK) | frc8, fpe8, fpo8 (CLK8) | 2 x T8 = 3332 ps | the applied copy loads at the PCLK edge where ureq rises; ureq passes ureq_s's two CLK8 flops, and the capture's enable (ureq_s[1] and not uact) acts at the CLK8 edge after the second: the earliest capture is two CLK8 periods after the first edge that can take ureq (one just after its arrival, even one that leaves ureq_s[0] metastable and resolving to 1) |
| the clears (6 bits) | chold (PCLK) | hold8 (CLK8) | 2 x T8 = 3332 ps | the same with creq and creq_s (enable creq_s[1] and not cact) |
| the snapshot (37 bits) | snap8 (CLK8) | snap_q (PCLK) | 2 x TP = 20 ns | snap8 loads at the CLK8 edge where sack rises; sack passes sack_s's two PCLK flops, and snap_q's enable (sreq and sack_s[1]) acts at the PCLK edge after the second |
| the requests and the enable | ok_q, ureq, creq, sreq (PCLK) | the first flop of ok_s, ureq_s, creq_s, sreq_s (CLK8) | T8 | a bit lands at the first or second CLK8 edge after it left, as the handshakes' edge counts take (a round's copy at frc8 at most four edges after the load; ok_s[0] at the first or second) |
| the acks and the activity toggle | uack, sack, cack, acnt[4] (CLK8) | the first flop of uack_s, sack_s, cack_s, act_s (PCLK) | TP | the same in PCLK periods |
| SOFT_RESET | soft_q (PCLK) | the controller's reset synchroniser rs, both flops' resets (CLK8) | T8 | as a synchroniser's input: its release is re-timed by rs |
| PRESETn | the pin (PCLK's budget, 3 ns) | the register block's CLK8 reset synchroniser r8, both flops' resets | 3 ns + T8 = 4666 ps | the pin's budget (its input delay, which the path counts from) and one CLK8 period |

A bundle's bound counts the request's (or the ack's) own path as zero; that path is longer
than the skew between the flops of one handshake that -ignore_clock_latency leaves out: the
request's flop's clock-to-output alone is about 86 ps at the slow corner, and the clock's
arrival at a handshake's launching flops, and at its first synchroniser flop and the capturing
flops, lie within 21 ps of each other, derates included (find_timing_paths by hand on the final design of the run below). flow/report.tcl reports
each bound's worst slack at slow and fast and checks that every path between the two clocks,
either way, is timed by one of these maximum delays (74 endpoints) and none against a clock
edge or by a hold check; bench flow prints crossing_max_delay_slack_ns (the bundles' worst),
crossing_sync_max_delay_slack_ns (the single bits' and resets') and crossing_bounded_paths,
and fails on any crossing path timed otherwise. In bench flow's run of commit b16773e
(`signoff sim signoff/tadlo.toml flow --corner tt`, run folder
build/signoff/tadlo.sim.flow/spec/flow/tt; layout, routed with extracted parasitics) the
bundles' worst slack is +3.166 ns (the clears at slow, against 3332 ps; the configuration
+3.195 ns, the snapshot +19.87 ns) and the single bits' +1.523 ns (the requests into CLK8 at
slow, against 1666 ps); all 74 endpoints are bounded, none is timed against a clock edge.
Every other figure of that run equals the same flow's with the clock groups of before (the
run of commit 37ea036 by hand, `tclsh benches/flow.tcl -dir build/run/base_nc2`), and its
final netlist and layout (6_final.v, 6_final.def) are the same files: no crossing path was
near a bound that the flow's repair would act on.

Checked by bench logic (tb/README.md, "Register block and top"): `verilator --lint-only -Wall
rtl/tadlo_logic.sv rtl/tadlo_regs.sv rtl/tadlo_ctrl.sv rtl/tadlo_dec.sv rtl/tadlo_codes.sv
--top-module tadlo_logic` and the same for tadlo_regs alone give no warning; a generic yosys
synthesis (`read_slang`, `proc`, `check -assert`, `synth -flatten`) of tadlo_regs alone gives
193 flip-flops (192 with reset to 0, one, rcnt's top bit, to 1) and 457 generic cells, and of
tadlo_logic 402 flip-flops and 3013 cells, every flop with an asynchronous reset (tadlo_logic:
bench logic under `signoff sim signoff/tadlo.toml logic --corner tt`, run folder
build/signoff/tadlo.sim.logic/spec/logic/tt, commit b2afb7b; tadlo_regs alone: the same yosys
commands by hand on that commit). With the configuration's rounds, the enable's level and the
clears' third flop (commit 0a1b7f8): tadlo_regs alone 205 flip-flops (204 with reset to 0,
rcnt's top bit to 1) and 506 generic cells, tadlo_ctrl 214 flip-flops and 2535 cells,
tadlo_logic 418 flip-flops and 3040 cells, every flop with an asynchronous reset (tadlo_logic
and tadlo_ctrl: bench logic under `signoff sim signoff/tadlo.toml logic --corner tt`, run
folder build/signoff/tadlo.sim.logic/spec/logic/tt; tadlo_regs alone by hand); the same
commands on commit 8735c95, before them, gave 193 and 457, 208 and 2519, 400 and 2952. The
flow's top is tadlo_logic (flow/config.mk: DESIGN_NAME tadlo_logic, VERILOG_FILES the five
files above): bench flow places, routes and times the register block and PCLK with the
controller (the flow table's column b3ad7ad, above); the table's first two columns are of the
controller alone, from before the register block was merged. On the version with the
configuration's rounds (18 flip-flops more in tadlo_logic: 428 in the flow) bench flow's runs
of 37ea036 and b16773e are in the benches page's table ("flow"), with the crossings' bounds
above.

## tadlo_cosim (ngspice d_cosim)

    module tadlo_cosim #(parameter int FORCE = 0, parameter int PRESET_E = 0,
                         parameter int PRESET_O = 0)
        (input [3:0] din, output [0:0] dout_top, output [31:0] dout_hi, output [31:0] dout_mid,
         output [31:0] dout_lo);

    din = {clk8, rst_n, pd_late, dd_high}
    {dout_top, dout_hi, dout_mid, dout_lo} = dout[96:0]
        = ~{ce[27:0], fe[15:0], co[27:0], fo[15:0], pre, intg, cmp, lock_e, lock_o, lock,
            lol_e, lol_o, err}

en is tied on and the six clears off; lol_e and lol_o are the sticky loss-of-lock bits, err
is 1 when the error is set. Every output bit is inverted: each reaches the analog blocks through one kit
inverter (`X VSS VDD A Y INVx1_ASAP7_75t_L`). dout leaves in four ports (1, 32, 32 and 32
bits) because the Icarus shim of d_cosim hangs on a port wider than 32 bits (failure note
"d_cosim hangs on an Icarus port wider than 32 bits"); d_cosim lays ports out in order, MSB
first, so the deck sees 97 nodes with dout[96] (the inverse of ce[27]) first (the loop decks'
pin list, benches/lib/loopdeck.tcl's logic_out_pins, takes the lines' taps from circuit::NC,
which must be 28 with it):

    Actrl [clk8 rst_n late high] [d96 d95 ... d0] ctrl
    .model ctrl d_cosim simulation="ivlng" sim_args=["path/to/tadlo_cosim.vvp"] delay=1e-12

Build (from the project root; one .vvp per preset, -P sets the top module's parameters):

    iverilog -g2012 -s tadlo_cosim -o build/logic/tadlo_cosim.vvp rtl/*.sv
    iverilog -g2012 -s tadlo_cosim -o build/logic/tadlo_cosim_f.vvp -Ptadlo_cosim.FORCE=1 \
        -Ptadlo_cosim.PRESET_E=120 -Ptadlo_cosim.PRESET_O=185 rtl/*.sv

With FORCE = 1 the presets load at the edge that enters DIV (the fifth CLK8 edge after the
reset's release: two edges of the reset's synchroniser, two of the enable's) and both loops
search linearly from there.

Start-up facts (measured; failure notes "d_cosim's start word" and "A clock through the
adc_bridge's unknown band counts twice"):

- d_cosim drives every output ZERO from the DC point until the Verilog's first change, so at
  the DC point every code bit is high after the inverters. A bench must not read lock or
  codes before 50 ps.
- An output that stays at its initial unknown is never sent: the wrapper therefore forces its
  controller's reset low from 1 ps to 3 ps (a deck may start with rst_n high) and reads every
  input 1 ps late.
- An input bit counts only when it is a strong 1: the adc_bridge's unknown band would make
  every clock edge two edges in Verilog (a falling one too, which dd_s1 now uses).
- Bridge settings used in benches/cells/cosim_tb.sp: adc_bridge in_low / in_high at 45% /
  55% of vdd, rise_delay = fall_delay = 1 ps; dac_bridge out_undef = vdd/2, t_rise = t_fall =
  10 ps, input_load 0.1 fF; d_cosim delay = 1 ps (its least).
