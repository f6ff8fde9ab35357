# ddet: two variants failed at the fast corner for lack of signal level

**Seen.** (a) Capacitors precharged to VDD and discharged by a steered NMOS current (70 fF):
at ff the capacitors fell to 0.05 V in one window at 4.8 GHz, below the threshold of the
comparator's NMOS inputs, and every copy decided HIGH = 0. (b) A comparator without the NMOS
cross pair (inputs straight on the outputs, PMOS cross pair only): with a PMOS pair of nfin=1
every input difference was read as high; with nfin=3 and a tail of nfin=1 the outputs
stopped at 0.26 V and 0.50 V at ff and drew static current through the whole CMP period.

**Cause.** (a) The charge of one window spreads by about three times between ss and ff, so a size
that gives useful signal at ss drives ff into the rail, where the NMOS inputs are off. (b) The
winning output cannot fall below the tail node, which sits high when the inputs are high.

**Fix.** The capacitors are reset to VSS and charged up: where the charge compresses (ff), the
capacitors sit high, where NMOS inputs are strongest. The comparator is a full StrongARM.
