# ddet: the hold latch loaded the comparator outputs unequally

**Seen.** In the first versions of ddet the comparator did not follow the sign of the
capacitor difference near 50 % duty. With each comparator output on the upper NMOS of its
NAND2 stack, copies with CA - CB = +0.7 mV and +2.6 mV decided HIGH = 0 (tt, 4.8 GHz). A
six-transistor ratioed latch (two cross-coupled inverters set by a PMOS from each output)
decided HIGH = 1 with CA - CB = -3.4 mV and gave different answers in two rounds of the same
duty.

**Cause.** The gate capacitance an output sees depended on the state the latch held: a device
whose drain sat at the held level formed its channel or not, and the set PMOS of the ratioed
latch had its drain at VDD on one side and at VSS on the other. The output with the larger load
fell later, so the comparator leaned towards one answer, set by the previous decision.

**Fix.** A NAND2 SR latch with OX and OY on the lower NMOS of each stack (source at VSS, and the
drain at VSS too whenever both inputs are high, whatever HIGH is). In the same change the
comparator tail was moved; after it the decisions followed the sign of CA - CB down to 0.3 mV.
The comparator-only sensitivity run gives the latch devices 0.1 to 0.2 mV of input offset each.
