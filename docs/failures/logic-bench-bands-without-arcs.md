# Bench logic's hold bands and per-cycle duty leave out the arcs' skews

**Seen.** `python3 -m tadlo.logicbench --params tests/cases/model_tt.txt --build-dir
build/logic` on commit 59ff2b6 (model), the first run of bench logic on the 28-tap line's
measured tables with nothing marked pending: failures = 53, 189 of 242 checks passed. The
lock cases from reset at 4.8 GHz read |phase error - static| 3.92 ps against a band of 3.44
and |high time - T/2| 4.41 ps against 3.58; the five force presets and the four steps' duty
the same way; the least-step case's restart 4.41 ps against 1.51; all 30 move cases fail
their duty of every input cycle, 47.5 to 52.5 % (least 46.66 %, tt fast to slow at 4.8 GHz);
seven force paths from the line's ends fail their duty band (4.41 to 6.21 ps against 3.43 to
3.58).

**Cause.** The regenerated tables give each path's falling arc apart from its rising one
(tt: skew_e -3.79 ps, skew_o -2.07 ps), which the tables of the 24-tap line did not. In the
model, as on the schematic, the CKOUT rises that DE's falling edges make then come 3.79 ps
before those that its rising edges make, and the high times alternate by |skew_e + skew_o|,
5.86 ps. The checks judge every cycle against two fine steps about one static phase and
about T/2, and the move cases every cycle's duty against 47.5 to 52.5 %: none allows for
that alternation. The same run on the tt table without its two skew lines (build/t2/
logic_noarcs) read the lock cases at 1.59 and 1.12 ps (4.8 GHz) and failed 35: the 30 move
cases, whose ends take the skews from tests/cases/model_*.txt (four of them, run with those
skews at 0 as well, held, least duty 47.93 %), and five of the force paths from the line's
ends, which miss the duty band without the arcs too (3.72 to 4.14 ps against 3.43 to 3.58,
locked at P_E 77 / 318 / 317 / 16 / 377, P_O 378 / 137 / 135 / 104 / 104): their cause is
not found.

**Fix.** Each cycle is judged against its own arc's reference (tadlo.logicbench.arc_references,
with the model giving each CKOUT edge's arc term in the record): the phase error against the
static phase plus skew_e where the rise comes from DE's falling edge, the high time against
T/2 plus the duty detector's threshold (dd_offset_pct of T, -0.26 % at tt: 0.54 ps at 4.8 GHz,
which the earlier reference also left out, and which accounts for the five force paths' 0.3
to 0.6 ps over their band) plus that cycle's arcs' share, (a_f - a_r) - (skew_o - skew_e) / 2;
the move cases' duty over each pair of successive cycles (one of each arc: the clock's own
repeat, as the duty row reads a mean). Known-answer tests in tests/test_logicbench.py (both
orders of the skews, a swapped arc and a doubled skew caught, the offset's sign, a record
without arc terms failing where the figures have skews). Bench logic on the same tables,
`signoff sim signoff/tadlo.toml logic --out build/signoff/logic3` (model): failures = 0;
the lock cases at 4.8 GHz 1.59 ps of phase and 0.94 ps of high time from their references.
