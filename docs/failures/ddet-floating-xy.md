# ddet: floating inner nodes of the comparator gave wrong answers at ff

**Seen.** A StrongARM with no reset of its inner nodes X and Y read 48.8 % and 49.3 % duty as
high at ff (4.8 GHz), and repeated decisions of one duty differed at tt.

**Cause.** While CMP is low X and Y are not driven: they float near VDD - Vth and drift with the
capacitor voltages through the input pair. At ff, just before the compare, X was 0.62 V and Y
0.69 V, a larger imbalance than the 13 mV the capacitors carried. With the comparator tail on
INTB (on during PRE) the input pair also pulled X and Y down at the start of every PRE, while the
capacitors were still charged, which made their level depend on the previous result.

**Fix.** The tail MS0 is driven by CMP, so the comparator draws nothing during PRE and INT, and
while CMP is low MEX shorts X to Y and MEO shorts OX to OY. Two equalisers cost one device less
than four pull-ups, which the transistor budget needed.
