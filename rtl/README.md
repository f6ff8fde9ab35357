# rtl: the controller logic

| File | What it is | Synthesised |
|---|---|---|
| tadlo_ctrl.sv | `tadlo_ctrl`: the even and odd controllers, the code transfer, the tracking filters, the duty detector's PRE / INT / CMP phases, the lock flags, the saturation flags and loss-of-lock detection, all on CLK8 | yes |
| tadlo_dec.sv | `tadlo_dec`: a line's position P to its coarse bits C0..C(NC-1) and mixer thermometer F0..F15 | yes (inside tadlo_ctrl) |
| tadlo_cosim.sv | `tadlo_cosim`: tadlo_ctrl (NC = 24) as one ngspice d_cosim instance under Icarus | no: simulation only (delays, `===`) |

The flow reads tadlo_ctrl.sv and tadlo_dec.sv with top `tadlo_ctrl`; it must not read the
wrapper. Every flip-flop has an asynchronous active-low reset to a constant; there is no
latch, no initial block, and no delay outside the wrapper. A generic yosys synthesis
(`read_slang`, `proc`, `check -assert`, `synth`, no latch selected) of the two files gives
152 flip-flops and about 2500 generic cells: the next state is computed four times,
once for each value of {pd_late, dd_high}, and the two bits only select (header of
tadlo_ctrl, "Structure for timing"; 150 and about 1000 before that, 124 and about 840 before
the bisection and the status outputs). The ASAP7 flow (bench `flow`, "The sign-off
benches") on this version, by hand in a scratch copy: 327.4 um2 of standard cells, setup
slack +0.2985 ns at the slow corner (between registers; +0.71 ns from pd_late), hold
+0.0185 ns, no route violation. Before the restructure: 208.1 um2 and -0.424 ns on the
paths from pd_late (failure notes "Setup missed on the paths from pd_late" and "Register
paths missed setup once pd_late only selected").

## tadlo_ctrl

    module tadlo_ctrl #(parameter int NC = 24, parameter int KE = 2, parameter int KO = 2,
                        parameter int OS = 32, parameter int LR = 64) (
        input  clk8, rst_n, pd_late, dd_high, force_en,
        input  [8:0] force_pos_e, force_pos_o,
        output [NC-1:0] ce, output [15:0] fe, output [NC-1:0] co, output [15:0] fo,
        output pre, intg, cmp, output lock_e, lock_o, lock,
        output sat_e, sat_o, lol_e, lol_o, lol);

Positions P_E, P_O run from 0 to 16 (NC-1) = 368 and clamp there; tadlo_dec maps them as the
architecture page's "Line codes" says (even segment: TA = tap s, TB = tap s+1, n = f; odd
segment: TA = tap s+1, TB = tap s, n = 16 - f; the top end is segment NC-2 with f = 16).
The codes are decoded from the next position and registered, so they change once, just after
CLK8's rising edge, with no decoding glitch and no added latency.

The flow follows Section 3.1 of "A Design of a Dual Delay Line DLL with Wide Input Duty
Cycle Range" (add until the phase detector's sign flips, subtract until it flips again, then
the digital filter, and the even code passed to the odd controller):

- Start edge. The first CLK8 edge after reset loads the start positions (0 and 0, or
  force_pos_e and force_pos_o when force_en is high), keeps PRE high one more period and
  takes no decision: the detector outputs before it come from compares made while the
  dividers left reset.
- Even loop, every CLK8 edge (pd_late = 1: too long). COARSE: P_E += 16 until a 0 -> 1 flip
  of pd_late; FINE: -1 while pd_late = 1, +1 while 0; the second reversal sets lock_e with no
  step and transfers P_O := P_E; TRACK: a vote counter, +1 for pd_late = 0 and -1 for 1, that
  moves P_E one step at +KE or -KE and clears.
- Odd loop, at the edge that ends CMP (dd_high = 1: duty above 50%, too long). COARSE: P_O +=
  OS (32, two coarse taps) until a 0 -> 1 flip of dd_high; HALF: a bisection of that step,
  -16 at the flip, then +-8, +-4, +-2, +-1 (down while 1, up while 0); the decision after the
  +-1 move sets lock_o with no step; TRACK: its own vote counter (KO). Every actual move of
  P_E after the transfer is applied to P_O as well, so both lines follow an input phase
  change and the duty loop trims only their difference.
- A duty decision is taken only if the PRE, INT, CMP sequence behind it began after the
  transfer (never an INT that saw the old odd code).
- Force path (force_en high through and after reset): no coarse search and no transfer; both
  loops start in FINE with no direction (a linear search of one step a decision, no HALF);
  lock_e at the second reversal of the even loop's requested direction, lock_o at the first
  of the odd loop's.
- pre, intg, cmp: one CLK8 period each, PRE, INT, CMP repeating; PRE is high in reset.
- lock = lock_e & lock_o. All three are held until reset.
- sat_e, sat_o: the line's own loop asked to move beyond an end (0 or 368) and the clamp held
  it; set by a clipped request, cleared by the loop's next request that is not clipped (for
  P_O the odd loop's own request, judged after the common move).
- lol_e, lol_o: loss of lock, LR = 64 equal tracking votes in a row (pd_late at every edge,
  dd_high at the duty decisions); held until reset; lol = lol_e | lol_o. The lock flags are
  left as they are. A locked loop gives runs of about KE = 2; a lasting 20 ps change of the
  loop's delay about 25 (26 in the bench); an input phase step, which a DLL sees only for the
  line's delay, one or two.

The search and the status in numbers (the logic bench's model, 1.6 ps a step): the odd line
locks 208 to 256 input cycles after the transfer over the six lock cases, 256 at most at its
worst start (3.2 GHz, the 50% point one step above a multiple of 32, every phase of the
transfer against PRE, INT, CMP), and 288 at 3.2 GHz with a 0.94 ps step (the span row's
least). The linear fine search after a 16 step took up to 520. The even search and the force
path are those of before: against the previous controller (a scratch Icarus bench, not kept),
2000 runs of 400 CLK8 edges with seeded random detector outputs and force positions, half of
them in the force path, gave the same outputs at every edge of the force-path runs, the same
even-line outputs, PRE, INT, CMP and lock_e at every edge of the normal-flow runs, and the same
odd-line outputs up to and including the transfer. This is a simulation, not a proof.

Reset word (both lines at P = 0): ce = co = 24'h000003, fe = fo = 0, pre = 1, every other
output 0.

### Choices made here that the controller's description left open (review them)

- The odd search steps by OS = 32 (two coarse taps), not 16, and bisects the step after its
  flip. The bracket must lie where the duty rises (Delta in (0, T)), which holds while 32 line
  steps stay under T/2 = 104 ps at 4.8 GHz: a step below 3.2 ps. With 16 and a step near 1 ps
  the search at 3.2 GHz would need the whole 400 cycles. One wrong HIGH during the bisection
  leaves P_O up to 16 steps off, which TRACK walks back at one step per KO votes.
- Loss of lock does not clear the lock flags (the loop bench reads them); it is a status of
  its own, held until reset.

- Arming of both coarse searches: a 1 read before any 0 is not the flip and the search keeps
  adding 16. Without it, an even line whose shortest delay already puts FB inside the input's
  high phase goes down into the clamp and never locks, and one wrong HIGH at the odd loop's
  first decision locks the odd line at Delta = 0 (duty at a rail) with `lock` high. Both were
  seen in the bench (failure note "A coarse search that takes the first LATE as its flip").
  The arming needs the input's low phase and high phase each longer than one coarse step
  (41.7 ps at 80% / 20% duty and 4.8 GHz, against 25.6 ps in the bench's model).
- The force positions load at the first CLK8 edge, not during reset: an asynchronous load of
  a data input would need flip-flops with both set and reset driven by the data, which this
  logic avoids. During reset and the first CLK8 period the lines sit at P = 0 (their input is
  held by div2's reset then). The wrapper's presets behave the same way.
- The lock-setting decision takes no step (both loops).
- In the force path the even loop's FINE moves are applied to P_O too (the odd loop is active
  from the start edge).
- force_en is read at the start edge only.

### Not built yet, and known limits

- No register block (codes, force, status, error) and no start-up sequencer beyond the start
  edge: the page of blocks asks for both. A search that reaches an end without its flip stays
  there with lock low and its saturation flag set (tested in the bench as the cases where
  calibration can't succeed).
- pd_late is sampled by the decision logic directly. It changes at FB's rising edges, whose
  phase to CLK8 depends on the code, so the first flip-flops can go metastable; a
  synchroniser would add a CLK8 of latency to every decision of the searches. Not addressed.

## tadlo_cosim (ngspice d_cosim)

    module tadlo_cosim #(parameter int FORCE = 0, parameter int PRESET_E = 0,
                         parameter int PRESET_O = 0)
        (input [3:0] din, output [21:0] dout_hi, output [31:0] dout_mid, output [31:0] dout_lo);

    din = {clk8, rst_n, pd_late, dd_high}
    {dout_hi, dout_mid, dout_lo} = dout[85:0]
        = ~{ce[23:0], fe[15:0], co[23:0], fo[15:0], pre, intg, cmp, lock_e, lock_o, lock}

Every output bit is inverted: each reaches the analog blocks through one kit inverter
(`X VSS VDD A Y INVx1_ASAP7_75t_L`). dout leaves in three ports because the Icarus shim of
d_cosim hangs on a port wider than 32 bits (failure note "d_cosim hangs on an Icarus port
wider than 32 bits"); d_cosim lays ports out in order, MSB first, so the deck still sees 86
nodes with dout[85] (the inverse of ce[23]) first:

    Actrl [clk8 rst_n late high] [d85 d84 ... d0] ctrl
    .model ctrl d_cosim simulation="ivlng" sim_args=["path/to/tadlo_cosim.vvp"] delay=1e-12

Build (from the project root; one .vvp per preset, -P sets the top module's parameters):

    iverilog -g2012 -o build/logic/tadlo_cosim.vvp rtl/*.sv
    iverilog -g2012 -o build/logic/tadlo_cosim_f.vvp -Ptadlo_cosim.FORCE=1 \
        -Ptadlo_cosim.PRESET_E=120 -Ptadlo_cosim.PRESET_O=185 rtl/*.sv

That -P reaches the parameters was checked in the compiled file (its `.param/l "FORCE"`,
`"PRESET_E"` and `"PRESET_O"` lines carry 1, 120 and 185) and in ngspice: a 5 ns copy of the
cosim deck on that .vvp read P_E = 120, P_O = 185 after the first CLK8 edge and 119 / 184
after the second (pd_late = 1 there, and the common move reaches P_O). The Icarus bench
checks FORCE / PRESET_E / PRESET_O through the wrapper at every run.

Start-up facts (measured; failure notes "d_cosim's start word" and "A clock through the
adc_bridge's unknown band counts twice"):

- d_cosim drives every output ZERO from the DC point until the Verilog's first change, so at
  the DC point every code bit is high after the inverters; the reset word is in place 14 to
  15 ps later and clean from 17 to 20 ps. A bench must not read lock or codes before 50 ps.
- An output that stays at its initial unknown is never sent: ngspice would show the start
  word instead. The wrapper therefore forces its controller's reset low from 1 ps to 3 ps
  (a deck may start with rst_n high) and reads every input 1 ps late.
- An input bit counts only when it is a strong 1: the adc_bridge's unknown band would make
  every clock edge two rising edges in Verilog.
- Bridge settings used in benches/cells/cosim_tb.sp: adc_bridge in_low / in_high at 45% /
  55% of vdd, rise_delay = fall_delay = 1 ps; dac_bridge out_undef = vdd/2, t_rise = t_fall =
  10 ps, input_load 0.1 fF; d_cosim delay = 1 ps (its least).

Run the deck (after building the default .vvp):

    tclsh scripts/run_deck.tcl -kit -dir build/run/logic_cosim benches/cells/cosim_tb.sp

It prints the start-up figures, pe_kNN / po_kNN after each CLK8 edge and cosim_errors (0 =
every check as expected, with cosim_checks = 36). Results are in tb/README.md.
