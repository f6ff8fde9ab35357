# tb: the logic's benches

Two benches of the controller live here; bench logic (benches/logic.tcl, tadlo.logicbench)
runs both, after its closed-loop cases around the phase-domain model.

## tb_tadlo_ctrl.sv (Icarus)

    iverilog -g2012 -o build/logic/tb.vvp rtl/*.sv tb/tb_tadlo_ctrl.sv && vvp -n build/logic/tb.vvp

Self-checking, no loop model (the closed-loop checks run in bench logic around the
phase-domain model). It prints one line per check (PASS or FAIL, with its figures), then
`reset_unknown_outputs = K`, `failures = M` and `N passed, M failed`. About 1 second.

| Check | Held to |
|---|---|
| reset word 1 ps after rst_n falls, from unknown inputs at time 0 | exact word, status 0 |
| every flip-flop known and at its reset value in reset (the state struct `s`, the synchronisers `y` and `dd_s1`, read by name) | 0 unknown bits, all zero |
| decoder, P = 0..368 and above: one even and one odd C bit, adjacent, F a thermometer, delay model = P steps, strictly monotonic; top end; P above 368 | every position |
| enable low: RESET held, P = 0, PRE high; en rising: DIV at the third CLK8 edge (two synchroniser flops) with the force positions loaded; en falling: RESET at the third edge | exact |
| time-out (an instance with NTO = 16, the phase detector never answering 1): ERROR, cause 3, 16 CLK8 after DIV, on the safe code P = 0 with PRE high, held 20 CLK8 whatever the detectors do, cleared when en falls | exact |
| wrapper: the reset word at 10 ps with rst_n high from time 0; dout = ~reset word in reset (89 bits, ce[23] first, err last); FORCE / PRESET_E / PRESET_O at the third CLK8 edge; 120 edges of seeded random detector outputs against a reference controller, the wrapper's clock passing through x at every rise | exact |
| no unknown output (status included) from the first reset on, sampled 0.5 ps after every change and every 50 ps | 0 samples |

## tb_reset_vl.sv (Verilator, random initial states)

Built by bench logic with `verilator --binary --timing --x-initial unique --x-assign unique
-O0` and run with `+verilator+seed+N +verilator+rand+reset+2` for N = 1 .. 8: every flip-flop
starts from a seeded random value, rst_n is high at time 0 with CLK8 stopped, then falls,
rises, and CLK8 starts; a simple model closes the loops (pd_late = P_E >= 150, dd_high = P_O
- P_E >= 66), forces a loss of lock at edge 300 and pulses lol_clr at edge 560. Each run prints
every flop of the controller in reset (`reset_state`) and 6 edges after the release
(`release_state`), and a hash of every output at every one of 600 CLK8 edges (`trace`).
Bench logic counts the flop bits whose value depends on the seed (added to
reset_unknown_outputs) and fails a check when any state or the trace differs between seeds.
It sees internal flops, which Icarus's X-optimism and the controller's own synchronous clear
in RESET hide from the outputs: with the resets of e_rev, re and e_lv removed (the planted
fault tests/faults/logic_reset_dropped.patch) the 8 seeds' reset states differ while their
output traces stay identical.

## Results (this version)

See the bench logic figures below; they are printed by

    tclsh benches/logic.tcl -dir build/run/logic

(model figures from tests/cases/model_tt.txt).
