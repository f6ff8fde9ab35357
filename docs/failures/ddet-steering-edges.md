# ddet: steering switches driven by CK and an inverter read the duty wrongly

**Seen.** With the PMOS steering switches driven by CK and by CKB from one inverter, and then by
CK through a transmission gate and CKB, the capacitor difference was zero at 49.71 % and at
49.42 % measured CK duty (tt, 4.8 GHz), and the balance added in each period drifted from
+0.4 mV to -0.4 mV across the integration window.

**Cause.** The gates of the two switches do not cross while both switches conduct: each switch
turns off when its gate rises through T - |Vtp| (about 0.25 to 0.35 V, and rising as the
capacitors charge), and the charge of the gap goes to the other side. So each interval is
bounded by the rising edge of one gate and the rising edge of the other. One was an inverter's
edge and the other was CK's own edge; their different slopes turned the level T - |Vtp| into a
duty error that also moved with T.

**Fix.** Both steering gates are made by identical inverters (MAP/MAN and MBP/MBN, equal loads),
fed by CKD (CK through an always-on transmission gate) and CKB (CK through an inverter), whose
delays match. The two edges that bound each interval then have the same shape and the level
drops out. The balance point moved to 50.02 % (tt, first cell with this drive); in the
cell of 36 transistors with 80 fF it stayed within 0.4 % of 50 % at tt, ss and ff and four
phases of CK against the controls.
