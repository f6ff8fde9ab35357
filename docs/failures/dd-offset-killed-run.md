# dd_offset: a run killed from outside left the bench waiting

**Seen.** A `signoff sim ... dd_offset --corner ff` run stopped making progress after its last
round had started: two ngspice runs had no log and no exit status, their shells were zombies,
and the bench waited for them until it was stopped by hand (no figure).

**Cause.** The shared run loop (circuit::run_all) waits for each run's exit-status file. A run
whose shell is killed never writes it, so the loop waits for ever; only the bench's time-out in
signoff would have ended it.

**Fix.** The bench runs its decks with its own loop, which also watches each run's process: a
process that is gone (or a zombie) without an exit status counts as a failed run, and the bench
exits non-zero naming it. Checked by killing the ngspice of one run, and then the shell of
another, in two short runs of the bench (both ended with 'runs failed' and exit status 1).
