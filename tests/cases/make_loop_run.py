"""Write tests/cases/loop_run: a small synthetic closed run of bench loop, for the tests of
`make loop`'s last step (scripts/lock_plot.tcl, scripts/plot_lock.py; tests/test_loop_plot.py).

    python3 tests/cases/make_loop_run.py [OUT]      (OUT default tests/cases/loop_run)

Nothing in it comes from a simulation: every waveform is made here, piecewise linear on a grid
of a quarter input cycle, in the file formats of a real run (ngspice's wrdata with
wr_singlescale and wr_vecnames: waves.txt and codes.txt; benches/loop.tcl's window.txt), in the
layout that signoff writes (OUT/spec/loop/tt/closed). Its known answers (the test's):
  - the input's rising crossings fall at m*T + T/8 (T = 208.333 ps, 4.8 GHz), 64 cycles;
  - CKOUT's rising crossing of VDD/2 follows input rise m by ERR_PS(m) = max(2, 12 - 0.25 m) ps;
  - the code pins hold the reset code (P = 0 on both lines) until the first CLK8 rise after
    the release, then the presets P_E = 81, P_O = 135, then one step a CLK8 rise towards 78
    and 138, then a dither of one step (PE_SEQ, PO_SEQ below, one value a CLK8 rise).
"""

import os
import sys

T = 1 / 4.8e9
VDD = 0.7
N = 64                    # input cycles
Q = T / 4                 # grid
RELEASE = 2.5 * T
WINDOW = (40 * T, 56 * T)
PE_SEQ = [81, 80, 79, 78, 79, 78, 79]   # at CLK8 rises 1 to 7 (rise 0 at t = T/8 is before the release)
PO_SEQ = [135, 136, 137, 138, 137, 138, 137]
NC, NF = 28, 16


def err_ps(m):
    return max(2.0, 12.0 - 0.25 * m)


def code_bits(p):
    """C and F bits of position p, as the lines' decoders set them (scripts/plot_lock.positions)."""
    s, r = divmod(p, NF)
    if s >= NC - 1:
        s, r = NC - 2, NF
    c = [1 if k in (s, s + 1) else 0 for k in range(NC)]
    n = r if s % 2 == 0 else NF - r
    f = [1 if k < n else 0 for k in range(NF)]
    return c, f


def positions_at(m):
    """(P_E, P_O) held during input cycle m (CLK8 rises at input rises 0, 8, 16, ...)."""
    k = m // 8                           # CLK8 rises seen, minus one
    if k < 1:
        return 0, 0
    k = min(k, len(PE_SEQ)) - 1
    return PE_SEQ[k], PO_SEQ[k]


def write(out):
    d = os.path.join(out, "spec", "loop", "tt", "closed")
    os.makedirs(d, exist_ok=True)
    names = ["time", "v(ckp)", "v(ckn)", "v(ckout)", "v(clk8)", "v(lock)", "v(locke)", "v(locko)",
             "v(lole)", "v(lolo)", "v(err)", "v(pd_late)", "v(dd_high)", "i(vdda)", "i(vddl)"]
    rows = []
    for i in range(4 * N + 1):
        t = i * Q
        m, ph = divmod(i, 4)
        ckp = (0.0, VDD, VDD, 0.0)[ph]
        # CKOUT: 0 at the quarter before, B at the quarter after, B set so that the linear
        # segment crosses VDD/2 at T/8 + ERR_PS(m) into the cycle
        f = (T / 8 + err_ps(m) * 1e-12) / Q
        ckout = (0.0, (VDD / 2) / f, VDD, 0.0)[ph]
        clk8 = VDD if (m % 8) in (0, 1, 2, 3) and ph in (1, 2, 3) or (m % 8 == 4 and ph == 0) else 0.0
        lock = VDD if t >= 30 * T else 0.0
        locke = VDD if t >= 20 * T else 0.0
        locko = VDD if t >= 28 * T else 0.0
        late = VDD if m % 2 else 0.0
        high = VDD if (m // 4) % 2 else 0.0
        rows.append([t, ckp, VDD - ckp, ckout, clk8, lock, locke, locko, 0.0, 0.0, 0.0, late, high,
                     -4.2e-4, -5.0e-5])
    with open(os.path.join(d, "waves.txt"), "w") as fh:
        fh.write(" ".join(names) + "\n")
        for r in rows:
            fh.write(" ".join("%.15g" % v for v in r) + "\n")
    cn = (["v(ce%d)" % k for k in range(NC)] + ["v(fe%d)" % k for k in range(NF)]
          + ["v(co%d)" % k for k in range(NC)] + ["v(fo%d)" % k for k in range(NF)]
          + ["v(pre)", "v(int)", "v(cmp)"])
    with open(os.path.join(d, "codes.txt"), "w") as fh:
        fh.write("time " + " ".join(cn) + "\n")
        for m in range(N):
            # one row a cycle, half a cycle after the input's rise (after the CLK8 rise's load)
            pe, po = positions_at(m)
            ce, fe = code_bits(pe)
            co, fo = code_bits(po)
            bits = ce + fe + co + fo + [m % 3 == 0, m % 3 == 1, m % 3 == 2]
            fh.write("%.15g " % ((m + 0.5) * T) + " ".join("0.7" if b else "0" for b in bits) + "\n")
    with open(os.path.join(d, "window.txt"), "w") as fh:
        fh.write("corner = tt\nvdd = %g\nperiod_ps = %.10g\nrelease_ns = %.10g\nwindow_ns = %.10g %.10g\n"
                 "step_ns = %.10g\nclk8_ps = %.10g\nsteps = 4\nmethod = none (synthetic)\npreset = %d %d\n"
                 % (VDD, T * 1e12, RELEASE * 1e9, WINDOW[0] * 1e9, WINDOW[1] * 1e9, WINDOW[1] * 1e9,
                    8 * T * 1e12, PE_SEQ[0], PO_SEQ[0]))
    return d


if __name__ == "__main__":
    here = os.path.dirname(os.path.abspath(__file__))
    print(write(sys.argv[1] if len(sys.argv) > 1 else os.path.join(here, "loop_run")))
