# tadlo: the benches' measurements and the phase-domain model

The modules: `waves` (ngspice wrdata files), `measure` (the loop bench's figures), `loopcal`
(the loop bench's calibration: delays, lock positions), `model` with `cosim` and
`cosim_cocotb` (the phase-domain model around the controller's RTL; docs/design/model.md),
`logicbench` (the logic bench's cases), `pdoffset` and `ddoffset` (the detector benches'
mismatch draws, searches and figures), `flowreport` (the flow bench's report parsing). Each
has its tests in tests/. The rest of this page is about `waves` and `measure`.

Python 3 with NumPy. `tadlo.waves` reads ngspice `wrdata` files; `tadlo.measure` turns them into
the figures that the loop bench prints (Tadlo: blocks, ports and benches, the table of benches).
Tests: `python3 -m pytest -q tests/test_measure.py` (needs pytest).

## Input: ngspice wrdata

In the deck's `.control` block:

    set wr_singlescale
    set wr_vecnames
    set numdgt=15
    wrdata loop.txt v(ckp) v(ckn) v(ckout) v(lock) i(vdda)

This gives one header line of names (`time` first), then one row of numbers a time point, with
non-uniform steps. The format was checked on ngspice's own output: `tests/cases/two_pulses.txt`
is written by `tests/cases/two_pulses.cir`. At ngspice's default of 9 significant digits, two
close time points of a long run can print equal; `set numdgt=15` prevents that.

`waves.read(path, require=())` returns a dict of lower-case name -> numpy array (lookups ignore
case). It raises `waves.WaveError` for a missing or empty file, a header not starting with `time`,
a row with the wrong number of fields, a field that is not a finite number, a blank line followed
by more data, fewer than two points, time that does not strictly increase, or a missing vector.

## Functions (`tadlo.measure`)

Times are in seconds in and out unless a name ends in `_ps` or `_ns`.

| Function | Result |
|---|---|
| `crossings(t, v, level, edge)` | crossing times, linear interpolation; `edge` is `'rise'` or `'fall'` |
| `input_edges(t, ckp, ckn)` | rising crossings of CKP - CKN through 0 |
| `output_edges(t, ckout, vdd, edge)` | crossings of CKOUT through vdd/2 |
| `pair_edges(ref, edges, period, center=0)` | for each reference edge, the one edge within half a period of ref + center, as edge - ref |
| `phase_error_ps(ref, rise, period, t0, t1)` | mean of (output rise - input rise) over the input edges in [t0, t1) |
| `duty_pct(rise, fall, t0, t1)` | high time / period over whole output periods in [t0, t1) |
| `jitter_components_ps(...)`, `jitter_pp_ps(...)` | p-p of the rising and of the falling edges' offsets from the matched input rising edges; `jitter_pp_ps` is the larger |
| `settle_ns(step, ref, rise, period, t_end, band_ps=2, final_cycles=64, average=1)` | time from the step to the cycle after which the phase error stays within the band around its final value |
| `lock_held(t, lock_v, vdd, t_step, t_end)` | True if the flag is above vdd/2 before the step and stays there up to t_end |
| `power_mw(t, i, vdd, t0, t1)` | mean power delivered by the supply over [t0, t1] |

Sign conventions:
- An offset or phase error is output edge minus matched input rising edge: positive means the
  output is late. The falling edges are paired with the input rising edge that begins their cycle
  (the search is centred half a period after it).
- Duty is measured from the output's rising edge to its next falling edge, in %.
- ngspice's `i(V)` of a voltage source is negative while the source delivers power. Power is
  -vdd x i. A negative mean raises, because a reversed source would otherwise meet any maximum.

Settling: the final value is the mean of the last `final_cycles` cycles, and `average` > 1
averages each cycle with the cycles before it. `settle_ns` raises `NotSettled` in four cases:
too few cycles after the step; a cycle in the final window outside the band; no cycle outside the
band (no step was seen); or an error that stays in the band for fewer cycles than it took to
settle. The last rule catches a drift too slow to show within the final window, so a run must
last at least twice the settling time after the step.

A missing edge, a second edge within half a period (a glitch), too few edges, a window outside the
run, or an input period that disagrees with `--period-ps` by more than 0.5% all raise
`MeasureError`.

## Command line

    python3 -m tadlo.measure loop --waves FILE --vdd 0.7 --period-ps 208.333 \
        --step-ns 60 --window-ns 40 59 [--end-ns 120] [--band-ps 2] [--final-cycles 64] \
        [--average 1] [--ckp v(ckp)] [--ckn v(ckn)] [--ckout v(ckout)] [--lock v(lock)] \
        [--supply i(vdda) ...]

`--window-ns` is the locked window before the step, used for duty, phase error, jitter and power.
Settling and the lock check run from `--step-ns` to `--end-ns`. By default `--end-ns` is one
period before the end of the run, and it must leave at least one period. The command prints
`name = value` lines: `locked`, `lock_held`, `duty_pct`, `phase_error_ps` (the magnitude of the
mean), `phase_error_signed_ps`, `jitter_pp_ps`, `jitter_rise_pp_ps`, `jitter_fall_pp_ps`,
`power_mw` (the sum over the `--supply` sources) and `settle_ns`. `locked` is 1 only if the lock
flag was held and the error settled.

Exit status: 0 when every figure could be measured. If the error does not settle, no `settle_ns`
line is printed, `locked = 0`, a line starting `FAILED settle_ns` gives the reason, and the exit
status is still 0. On a missing file or vector, a garbled file, or any `MeasureError`, the command
prints nothing on stdout, writes the reason to stderr, and exits with status 2.

## What has been run

So far the code has run on the ngspice-written case file and on synthetic signals in
`tests/test_measure.py`, not on a transistor-level loop waveform.
