# The phase-domain model and the benches around it

The specification asks for a phase-domain model in NumPy and SciPy whose parameters come
from block benches at the same corner, which times the lock from reset (the even and odd
lock rows) and settling after the 20 ps step, and for a self-checking bench of the logic
closed around it. This page gives the model's equations, where each parameter comes from,
how the controller is put around it, and what was run.

## The equations (tadlo/model.py)

Times in ps from the release of the power-on reset; n counts input rising edges, k CLK8
rising edges; positions P = 0 .. 368 as in "Architecture and the contracts between blocks",
section Line codes.

| Block | Equation |
|---|---|
| input | t_in(n) = t_first + n T + s(n), s(n) the phase steps at or before the edge; high on [t_in(n), t_in(n) + d T) |
| receiver + div2 | E and O toggle at t_E(n) = t_in(n) + t_rd (+ any step of the path's delay); E rises at even n |
| div4 | CLK8 rises at t_8(k) = t_E(2 + 8 k) + t_div4 (Q rises at E's second rising edge after reset) |
| controller | the RTL itself; its codes reach the lines at t_c(k) = t_8(k) + t_cq |
| lines | an edge takes the code in force when it enters: t_DE(n) = t_E(n) + D(P_E(t_E(n))), t_DO(n) = t_E(n) + D(P_O(t_E(n))) + dm |
| XOR + buffer | CKOUT = not (DE xor DO), t_out later: each DE and DO edge toggles it (CKOUT = 0 in reset) |
| replica | FB rises at t_DE(n) + t_rep, n even |
| phase detector | at each FB rise, LATE = input high at t_FB + pd_offset; held to the next compare; read at t_8(k) |
| duty detector | over INT (t_c(k) to t_c(k+1), 8 input cycles) the duty u of CKOUT; at CMP's rise HIGH = u > 50% + dd_offset; held; read at the edge that ends CMP |

D(P) is interpolated (scipy.interpolate.PchipInterpolator, monotone) from a table of
(position, delay) pairs that must include both ends and rise strictly. Lock: the even loop
solves t_rd + D(P_E) + t_rep = N T, the odd loop D(P_O) + dm - D(P_E) = T/2
(`even_lock_position`, `odd_lock_position`). The model's output is CKOUT's rising and
falling edge times, which tadlo.measure's settling code takes unchanged.

## The controller around it (tadlo/cosim.py, tadlo/cosim_cocotb.py)

The controller is not modelled: rtl/*.sv (top tadlo_ctrl) runs under Icarus with cocotb
(PyPI package cocotb, installed by scripts/deps.tcl). The cocotb test module clocks CLK8 at
the model's edge times; after each rising edge it decodes the registered codes (a code that
is not one of the Line codes, or any unknown output, stops the case and is counted), hands
P_E, P_O, INT and CMP to `PhaseModel.step`, and drives the answers onto pd_late and
dd_high half a CLK8 period before the next edge. The detectors' inputs are unknown during
each reset. An edge's delay is computed only once the code it enters with is known.

## Parameters at tt (tests/cases/model_tt.txt)

| Parameter | tt value | From |
|---|---|---|
| D(P), one line | 147.37 ps at 0 to 727.66 ps at 368 (14 positions: 0, 8, 16, 24, 48, 96, 112, 128, 160, 176, 192, 240, 288, 368); 1.58 ps a step on average | benches/line.tcl -corner tt, schematic, run by hand in build/hmod/line_tt and build/hmod/line_tt2 (the decks of 128 and up rerun one by one with ngspice -b after the bench's own runs were cut off); mean of the rising and falling delays |
| t_rd | 38.19 ps | receiver 17.80 ps (its page, dr_full_20) + divide-by-2 20.39 ps (its page, ck_e_rise_ps_48_20), schematic |
| t_rep (and t_out) | 35.95 ps | the XOR page's arc_a_rise_ps, A to CKOUT through the XOR and buffer (the replica's arc), schematic |
| t_div4 | 34.7 ps | the divide-by-4 page's ck_q_rise_ps_48, schematic |
| t_cq | 20 ps | assumed, not measured |
| pd_offset, dd_offset | 0 | detector benches not run here |
| dm | 0 | no mismatch between the lines |

The line's delays per position are typed in from those runs: the bottom and top agree with
the README's figures of an earlier line run (148 and 728 ps).

The detector offsets are 0 in that file: the detector benches (pd_offset, dd_offset) are not
built yet, and the model prints a note when an offset is not given. t_cq is not measured
here: 20 ps stands for the loop deck's path from CLK8 through the adc bridge, d_cosim, the
dac bridge and a kit inverter.

Known differences from the transistor loop: the line bench drives the line from a kit
inverter and loads it with one XOR input, while the even line is driven by div2 and also
drives the replica; the fixed delays come from separate cell benches, not from the loop's
calibration runs.

## Benches

- `model` (bench of the specification's lock rows): benches/lib/model.tcl's `model::run
  table fixed period ?-kind line|fb? ?-pd_offset_ps X? ?-dd_offset_pct Y? ?-lock {PE PO}?
  ?-dir DIR?` runs `python3 -m tadlo.model bench`: the six lock cases from reset (3.2 and
  4.8 GHz x 20, 50, 80% input duty; even: input cycles from the reset's release to the CLK8
  edge that sets lock_e; odd: from that edge, the code transfer, to the one that sets
  lock_o) and the loop bench's case (4.8 GHz, 20%, both lines preset three fine steps above
  the loop equation's positions through the force path, a 20 ps input step 24 CLK8 after
  the reset's release, 32 CLK8 more; settle_ns with band 2 ps, average 8, final 64 cycles,
  hold 64, up to two periods before the end). It prints even_lock_cycles, odd_lock_cycles
  (the worst case) and model_settle_ns. By hand, from a typed-in table:
  `tclsh benches/model.tcl -corner tt -table tests/cases/model_tt.txt`.
- `logic` (benches/logic.tcl, no corners): the cases of tadlo/logicbench.py around the
  model with the tt file, and the Icarus reset test tb/tb_tadlo_ctrl.sv compiled from its
  source and run as it is; prints failures and reset_unknown_outputs.

## What was run

All on the model with the tt file above (model figures), Icarus 13, cocotb 2.1.0.

| Command | RTL | Figures |
|---|---|---|
| `tclsh benches/model.tcl -corner tt -table tests/cases/model_tt.txt` (build/run/model_tt) | the working tree's rtl/ (odd search with a coarse step of 32 and a halving fine search) | even_lock_cycles = 115, odd_lock_cycles = 240, model_settle_ns = 1.9992 |
| the same, with the committed rtl/ copied to a scratch folder | the committed controller | even_lock_cycles = 115, odd_lock_cycles = 528, model_settle_ns = 1.9992 |
| `tclsh benches/logic.tcl` (build/run/logic) and `signoff sim signoff/tadlo.toml logic --corner tt` | the working tree's | 43 passed, failures = 0, reset_unknown_outputs = 0 |
| the logic bench with the committed rtl/ in a scratch folder | the committed controller | 37 passed, failures = 2 (spec row: odd line within 400 cycles of the transfer, 4.8 GHz: 488; 3.2 GHz: 528), reset_unknown_outputs = 0 |

Per case (working tree): even 115 input cycles at 4.8 GHz and 99 at 3.2 GHz, the same at 20,
50 and 80% duty (the coarse search always runs to the input's next rising edge from below);
odd 224 at 4.8 GHz and 240 at 3.2 GHz. Lock positions by the loop equation: P_E = 124, P_O
= 191 at 4.8 GHz; P_E = 57 at 3.2 GHz. Locked, the output's rising edges stay within 1.4 ps
of the input's and the high time within 1.5 ps of T/2 (the bands are two fine steps). The
loop case's 2.0 ns is the input step passing through the line (failure note "A 20 ps input
phase step does not exercise the loop's tracking"); steps of 20 ps in the path's delay
settle in 38.0 and 41.4 ns.

The model's own tests (tests/test_model.py, tests/test_cosim.py) were run with pytest:
57 passed. Each of these deliberate changes to a scratch copy of the model made at least one
test fail: LATE's sign, the offset's sign, the odd line taking the even code, CKOUT's
starting level, a factor of 2 in the duty detector, the duty offset's sign, t_cq's sign, a
CLK8 of 4 input periods. Three deliberate changes to a scratch copy of the working tree's
controller each made the logic bench fail checks: the fine search's direction swapped (22
failures), the even vote counter not cleared after a step (1), P_O not taking P_E at the
transfer (6).

## Not done

- The model has parameters at tt only; ss and ff need the same block runs at those corners.
- model_settle_ns has not been compared with the transistors' settle_ns: the loop bench
  does not call `model::run` yet.
- The wire-load sweep and the C bring-up library (both use this model) are not built.
