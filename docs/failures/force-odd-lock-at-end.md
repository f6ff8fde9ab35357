# The force path's odd lock at a line end

**Seen.** A directed case of the Icarus bench (tb/tb_tadlo_ctrl.sv, "force path: odd
lock"): a controller in the force path around a model whose odd point moves twice as fast as
P_E (pd_late = P_E >= 150, dd_high = P_O >= 2 P_E + 142), started at (100, 342). The odd loop
reverses at once and then, every even move applied to P_O as well, falls a step behind its
point every 12 CLK8; at lock_e (CLK8 edge 164, P_E 149) it had made many same-way decisions.
On the RTL before the fix (commit 99c66fb with the rule of lock_o put back, by hand, in a copy,
build/h/nofix) lock_o was set at edge 165 with P_O 425 and its point at 440, beyond the top end
(432); in TRACK the odd line then stood at the top end, sat_o set and lock_o fell at edge 229.
With the point inside (fc = 100) lock_o came at edge 168 at P_O 384 against its point at 398.

**Cause.** From lock_e's edge on, the force path's odd loop took lock_o at its first decision
where it had reversed once since an escape (o_rev), whatever it had done since: a loop that
had gone on the same way for many decisions, following a point that moved away from it, was
taken as standing at its point. Its point was never bracketed.

**Fix.** A field o_sw counts the odd loop's same-way decisions since its last reversal (0, 1,
2 or more, cleared at a reversal and at an escape); lock_o on that rule only with at most one
same-way decision since a reversal (the reversal on the still point locks as before). The
directed case now reads, on the same model, no lock_o and the fallback to the normal
calibration at edge 1978 (the point beyond the top end), and with the point inside lock_o at
edge 228 at P_O 399 against 398; both are checks of the Icarus bench (`iverilog -g2012 -o
build/h/ic/tb.vvp rtl/*.sv tb/tb_tadlo_ctrl.sv && vvp -n build/h/ic/tb.vvp`, 41 passed, 0
failed, commit 99c66fb), which bench logic runs as it is.
