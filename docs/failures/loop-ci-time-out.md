# Loop bench: the CI run stopped it at its 90-minute time-out

**Seen.** In the CI run of signoff on the commits after the first closed loop, the loop
bench at tt had not finished after the 90 minutes its [[bench]] entry allows, so `lock_tt`
had no figure and signoff ended SIGNOFF FAIL. A clean-clone run of the same bench on the
same kind of machine had taken about 51 minutes for the whole of signoff.

**Cause.** The run was several times longer than its counts of cycles suggested. Measured
here with ngspice's `rusage all`:
- device evaluation (the matrix load) is 88% of the time: about 20 ms a Newton iteration
  for the 1,500 transistors of the top, and 4 to 4.5 iterations a time point;
- the input pins came from PWL sources, whose four corners a cycle are breakpoints: after
  each one the simulator cuts its step to a tenth of the gap to the next breakpoint and
  restarts at first order, so 50 steps a cycle became about 66 time points a cycle (64 to
  66 measured on a PULSE source into an RC);
- the dummy source that forced 200 steps a cycle in the measured window put a breakpoint
  every T/200, and so gave 910 time points a cycle there, not 200: the 4-cycle window alone
  cost as much as the rest of the run;
- 32 controller cycles ran after the 20 ps input step, where a DLL's output error lasts
  only the line's delay (the output is the delayed input), and the settling measurement
  needs its 64 + 64 cycles after that;
- the calibration ran 11 open-loop decks of 16 cycles at 100 steps a cycle, eight at a
  time at each of three corners at once.

**Fix.** The input source is a B-source with smooth tanh edges (12 ps from 10 to 90%),
which sets no breakpoints; the whole run and the calibration use one step count, 50 a
cycle (the loop now locks at the step at which it is measured:
loop-step-size-phase); 14 controller cycles follow the step; the calibration takes the
whole delay from the first edge after reset (tadlo.loopcal), so 3 positions and then 4
around the estimates suffice, 12 cycles each, three at a time. The closed loop is now
38 controller cycles of 400 steps, about 15,000 time points.
