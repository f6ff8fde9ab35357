# The search sweep under Icarus

**Seen.** tb/tb_sweep.sv (2883 runs of the controller from reset with ideal detectors) took 8
min 14 s under Icarus (`iverilog -g2012`, `vvp -n`, build/tbq), and printed 1,210,860 CLK8
edges: every run went on to its limit of 420 edges instead of stopping 24 edges after lock.
The same source under Verilator (`--binary --timing -O0`) printed 276,589 edges (a run stops
after lock, as written) in 2.7 s after an 8 s build.

**Cause.** Not found: the Icarus run did not take the loop's exit on lock; the stored results
agreed (2835 of 2836 in the span; the one missed was the first run, which started before any
reset edge: the bench then held rst_n low from time 0, and an initial value is no edge).

**Fix.** The bench starts with rst_n high and drives its first fall at 1 ps, and bench logic
runs it under Verilator (the cost asked for was under two minutes).
