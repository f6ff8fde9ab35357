# Two planted slips passed bench logic

**Seen.** Two slips of the controller passed every case of bench logic: the phase detector's
synchroniser cut to one flop, and the set of lol_o deleted.

**Cause.** No check looked at the synchronisers' structure (one flop more or less changes the
even loop's latency by one edge, which the searches and the tracking tolerate in the model),
and no case made the duty loop lose lock: lol_o was never set in any run, so a deleted set
changed nothing that was read.

**Fix.** Bench logic checks yosys's netlist: each asynchronous input (pd_late, dd_high, en and
the five clears) drives one flop's D alone and that flop's output one flop alone, rst_n only
the reset synchroniser's two flops. A closed-loop case holds the duty detector high after lock
(lock_o must fall, lol_o set, lol_o_clr clear it), and the Icarus bench's status cases set and
clear every sticky bit. Each slip is a patch in tests/faults (mutant_pd_one_flop.patch,
mutant_lol_o_set.patch) and fails bench logic on a copy (tests/faults/README.md).
