# ddet_tb: operating point and a stimulus error in the bench

**Seen.** (1) ngspice reported dynamic gmin, true gmin and source stepping failed at the
operating point, and fell back to a transient operating point. (2) The copy whose duty changes
from 45 % to 52 % between the two rounds did not toggle HIGH.

**Cause.** (1) With PRE low at t = 0 the capacitor nodes had no DC path. (2) The duty change was
placed 10 clock periods into the second PRE, but one CLK8 period is 8 clock periods, so the
change fell inside the second INT and that window saw a mix of both duties (49.8 % on average).

**Fix.** (1) PRE is high from t = 0 (the first precharge is longer). (2) The change is placed 4
periods into the second PRE, at a time when both duty sources are low.
