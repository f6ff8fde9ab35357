# force_en read at two edges

**Seen.** In rtl/tadlo_ctrl.sv at commit 837b839: force_en chose the loops' modes at the edge that
leaves RESET (FINE for the force path) and the next state at the edge that leaves DIV (FORCE
or EVEN). With force_en falling between the two, both loops searched as in the force path and
locked, but the sequencer stayed in EVEN (only ODD and FORCE pass to TRACK) and ended in the
time-out's error, cause 3.

**Cause.** A static configuration input read at two edges three CLK8 apart.

**Fix.** force_en is captured into the state (frc) at the edge that leaves RESET and only that
copy is used. Bench logic's case "force_en falls between RESET's exit and DIV's" (force_en low
after edge 5; DIV at edges 4 to 6) follows RESET, DIV, FORCE, TRACK and locks at edge 32 with
no error (commit 5fbe82c, build/run/logic2).
