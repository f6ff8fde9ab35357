# ddet: steering switch mismatch moves the zero by about half a percent

**Seen.** In a sensitivity run (one transistor of a copy of ddet with its threshold shifted by
15 mV, 50 % and 51 % duty, 4.8 GHz, 65 fF, CK from an nfin=4 inverter), a shift of one
steering switch moved the duty at which the capacitors balance by -0.73 % at tt with switches
of nfin=2. Shifts of every other integrator device moved it by 0.06 % or less.

**Cause.** While a capacitor is below |Vtp| its switch is saturated, so the voltage of the tail
node T is set by that switch's threshold; the tail MT works with little Vsd and its current
follows T. A switch with a lower threshold therefore gets a larger current for its capacitor.

**Fix, partial.** Switches of nfin=4 lower the drop above T: -0.54 % (tt), -0.64 % (ss),
-0.39 % (ff) with 65 fF, and -0.58 %, -0.66 %, -0.42 % in the final cell (80 fF, CK from
obuf). Removing it needs a tail with a much higher output resistance (stacked or degenerated)
or transmission-gate switches, which do not fit the 36-transistor budget. Not fixed.
