# Bench line: 14 core-minutes for two short lines

The runs on this page are of the line of 24 taps (positions 0 .. 368, ESTART 48) that the
design had at the commits they name; the line now has 28 taps (0 .. 432, ESTART 64).

**Seen.** A clean-clone CI run took 15 and 14 core-minutes for bench line at ff (0 and
105 C), two runs of one line each (positions 0 and 368). Rerun by hand at ff, 0 C, with the
bench's own decks (`tclsh benches/line.tcl -corner ff -jobs 1`, run folder
build/run/line_before_ff, `rusage everything` added after `run`), each run's log showed:

- two transient analyses, one after the other: the log holds the measurements, the
  statistics and `bench-done`, then "Doing analysis" again and a second, identical
  transient. ngspice's own analysis time (wall clock, on a shared machine): 200 s for the
  first transient of position 0, 217 s for the first of position 368, 430 s for both of
  position 368; GNU time gave 381 s of CPU for the script and the runs it had reaped;
- 6,301 time points a transient (6.25 ns at the 1 ps maximum step, never longer), none
  rejected, 3 Newton iterations a point (18,555);
- of the 200 s, 175 s loading the matrix (evaluating the devices), 8.4 s factoring and
  2.6 s solving: about 9.4 ms an iteration for some 670 BSIM-CMG instances (402 in coarse,
  173 in pmix, 12 in the XOR, 82 in the 41 kit inverters), that is 14 us a device;
- 3,211 equations: the kit inverters' extracted networks add the nodes, but factor and
  solve together are 6% of the time, so their parasitics are not what costs.

**Cause.** Three things, multiplied:

1. The measurements were `.meas` cards beside a `.control` block whose `run` ran the
   transient. In batch mode (`ngspice -b`, ngspice-45) a deck with `.meas` cards runs its
   analysis again after the control block: every run was simulated twice. A five-line deck
   shows it (a pulse into a resistor, one `.meas`: two "Doing analysis" lines; without the
   `.meas` card, one).
2. The 500 MHz clock and its length: 6.25 ns of transient at a 1 ps step for 3 periods, of
   which two edges were measured; the first 3.26 ns brought the line up from all nodes at 0
   and through three edges, and after the last measured output edge (4.92 ns at position
   368) the run went on to 6.25 ns through one more edge.
   Each point costs the whole line's evaluation, quiet or not.
3. The 1 ps step, on every point: the devices' evaluation, not the matrix, sets the cost
   of a point.

**Fix** (benches/line.tcl).

- The measurements are `meas` commands in the control block after `run`: one transient a
  run.
- E's clock at its working rate (2.4 GHz, half the 4.8 GHz input), from the operating
  point (the supply on from the start, the driver's input low), for four periods
  (1.72 ns): the second rising and the second falling edge at the driver's output are
  measured, each after two edges at the working rate, as in the loop; any delay up to
  1.03 ns is measured (the 500 MHz clock paired up to 0.9 ns). Edges pair by count, and the
  first edges' delays must agree with the second ones' to a tenth of the period.
- The step stays 1 ps on every point. Trial decks with a maximum step of 20 ps stopped
  with "Timestep too small" on the drain node of the kit inverter that drives C0, at 53 ps
  with the supply ramped from 0 (uic) and at 742 ps from the operating point. That grid
  was dropped and its stop not investigated further: the bench keeps the step, and so the
  figures, of before.

**Result.** At ff by hand (`tclsh benches/line.tcl -corner ff -jobs 1 -dir
build/run/line_final_ff`) and under `signoff sim signoff/tadlo.toml line --corner ff`
(build/signoff/tadlo.sim.line/spec/line/ff_temp_0 and ff_temp_105, a run of 1.59 ns that
the last change lengthened to four periods; the same figures at 0 C to the last digit):
one transient a run, 1,774 time points, about 6,070 Newton iterations, none rejected.
GNU time on position 368's deck: 61.5 s of CPU, so about 2.0 core-minutes for the
bench at one temperature. Before: 187 and 196 s of CPU for one transient of positions 368
and 0 (the earlier decks at tt with the measurements moved after `run`, so run once), that
is about 13 core-minutes for the two positions run twice.

| | before: 500 MHz, 6.25 ns | after: 2.4 GHz, 1.72 ns |
|---|---|---|
| ff 0 C, delay at 0, rising / falling | 134.884 / 133.014 ps | 134.005 / 131.987 ps |
| ff 0 C, delay at 368, rising / falling | 660.452 / 658.774 ps | 659.540 / 657.747 ps |
| ff 0 C, span rising / falling / span_ps | 525.568 / 525.760 / 525.568 ps | 525.535 / 525.759 / 525.535 ps |
| ff 105 C, span_ps | 569.191 ps (the CI run) | 569.06 ps |
| tt, delay at 0, rising / falling | 182.964 / 180.983 ps | 181.511 / 179.306 ps |
| tt, delay at 368, rising / falling | 815.568 / 813.806 ps | 814.095 / 812.129 ps |
| tt, span rising / falling | 632.604 / 632.823 ps | 632.584 / 632.823 ps |

Before at ff 0 C: build/run/line_before_ff; at tt: the earlier decks run by hand with
GNU time (run folders outside the repository, not kept). After at tt: `make plots`' command by hand
with `-jobs 1` (build/run/plot_line_tt, 17 positions, 848 s of CPU).

Every delay moves by 0.9 to 1.0 ps at ff and 1.5 to 1.7 ps at tt, the same at both ends
of the line, so the span moves by 0.03 ps at ff 0 C, 0.13 ps at ff 105 C and 0.02 ps at
tt: all within a fine step (1.72 ps at tt). The cause is the edge before each measured one,
208 ps earlier instead of 1 ns: the line's delay depends on how long ago its last edge
was. The first falling edge, which follows the operating point with no edge before it,
reads about 3 ps slower than the second at ff (135.19 against 131.99 ps at position 0);
the first rising edge, which follows one edge 208 ps earlier, agrees with the second to
0.01 ps. Not checked: the figures at a finer step than 1 ps, and which slow node carries
that memory.
