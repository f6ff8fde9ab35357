# div2: the slave's pass gates flipped the master (charge sharing)

**Seen.** The first div2 wrote its slave through transmission gates straight from the master's
storage nodes (M to S, MB to SB), and its master through gates from the slave nodes. In
rcv_tb.sp at tt it never toggled: at each rising edge of CK, M and MB swapped instead of S and
SB, and both latches then sat at mid levels (S 0.32 V, SB 0.40 V).

**Cause.** When the slave's gates opened, the slave nodes (loaded by the output inverters)
held more charge than the master nodes, whose nfin=1 keepers had only just been enabled. The
charge sharing wrote the slave's old state into the master.

**Fix.** The slave is written by clocked inverters whose inputs are M and MB (gates only), and
the master is written from the buffered outputs E and O. The master can no longer be
disturbed by the slave.
