"""acquire_floor.py -- what row model_acquire's figure reads when the model is faithful but for
a few tenths of a picosecond, against what it reads for a wrong model, as the preset's
distance from lock grows: the phase-domain model (tadlo.cosim, the controller's RTL under
Icarus) against itself from the loop bench's preset, with the tt parameters of
tests/cases/model_tt.txt and each path's falling arc apart (skews -3.0 / -1.5 ps, the
staircase's size at tt).

For each base phase detector offset b (0 to 1.6 ps above the file's, in 0.2 ps steps: the
threshold moved across one fine step, so that it lands on a code somewhere in the sweep) the
"transistors" are the model at b and the "model" the same at b -+ 0.4 ps (a table or offset
error of 0.4 ps, the size of one clean edge's spread at 50 time steps): its figure is the
floor that a model of that accuracy can reach. The wrong models are the model at b + 3 ps and
b - 3 ps (the phase detector's offset 3 ps off) and the fine step doubled near lock, each in
both orders (model against transistors and the other way). Prints one line a case and, for
the preset distance N (fine steps, even above lock and odd below, as bench loop presets
them), the largest figure of a faithful model and the smallest of a wrong one.

    python3 scripts/acquire_floor.py N [PRE_CYCLES]

PRE_CYCLES (default 50 + 3 (N - 3)): the case's controller cycles before its 20 ps step,
long enough to lock from the preset. Model only: no transistor run."""
import dataclasses
import pathlib
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
from tadlo import cosim, measure  # noqa: E402
from tadlo.model import read_params_file  # noqa: E402
from test_acquire_model import scaled  # noqa: E402

POST = 12          # the loop bench's POST_CYCLES
SHIFT_PS = 0.4     # the faithful model's error


def main(argv):
    if len(argv) not in (1, 2) or not all(a.isdigit() for a in argv):
        print(__doc__, file=sys.stderr)
        return 2
    n = int(argv[0])
    pre = int(argv[1]) if len(argv) == 2 else 50 + 3 * (n - 3)
    base, _ = read_params_file(ROOT / "tests" / "cases" / "model_tt.txt")
    base = dataclasses.replace(base, skew_e=-3.0, skew_o=-1.5)
    _, _, _, lock = cosim.loop_case(base, None, pre, POST)
    pe, po = lock
    tmp = pathlib.Path(tempfile.mkdtemp(prefix="acquire_floor_"))

    def run(p, name):
        case, t_step, _, _ = cosim.loop_case(p, lock, pre, POST, preset=(pe + n, po - n))
        rec = cosim.run_cases(p, [case], tmp / name, tag=name)[0]
        if rec.get("stopped"):
            raise SystemExit(f"acquire_floor: case {name} stopped: {rec['stopped']}")
        return cosim.phase_rows(rec, t_step)

    faithful, wrong = [], []
    for b in np.arange(0.0, 1.61, 0.2):
        ref_p = dataclasses.replace(base, pd_offset=base.pd_offset + b)
        ref = run(ref_p, f"b{b:.1f}")
        for s in (-SHIFT_PS, SHIFT_PS):
            m = run(dataclasses.replace(ref_p, pd_offset=ref_p.pd_offset + s), f"b{b:.1f}s{s:+.1f}")
            fig, _, initial, edges = measure.acquire_model_error_pct(m, ref)
            faithful.append(fig)
            print(f"N {n} b {b:.1f} faithful {s:+.1f} ps: {fig:.1f} % (initial {initial:.2f} ps, {edges} edges)")
        for name, p in (("pd_offset +3", dataclasses.replace(ref_p, pd_offset=ref_p.pd_offset + 3.0)),
                        ("pd_offset -3", dataclasses.replace(ref_p, pd_offset=ref_p.pd_offset - 3.0)),
                        ("step x2", dataclasses.replace(ref_p, table=scaled(base.table, pe, 2.0),
                                                        odd_table=scaled(base.odd_table, po, 2.0)))):
            m = run(p, f"b{b:.1f}{name.replace(' ', '')}")
            a = measure.acquire_model_error_pct(m, ref)[0]
            c = measure.acquire_model_error_pct(ref, m)[0]
            wrong.append(min(a, c))
            print(f"N {n} b {b:.1f} wrong {name}: {a:.1f} % and {c:.1f} %")
    print(f"N {n}: faithful model (0.4 ps) at most {max(faithful):.1f} %; wrong model at least {min(wrong):.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
