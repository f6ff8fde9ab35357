# Behavioural views: digital nodes named like analog ports

**Seen.** The first open-loop run of the behavioural views had FB stuck at 0.35 V (the
DAC bridges' unknown level), and the reset and code pins driven by kit inverters rose to
3.3 V on a 0.7 V supply.

**Cause.** ngspice names are case-insensitive. Inside the behavioural subcircuits the
ADC bridges' digital outputs were named like their analog inputs (`[CK RSTB] [ck rstb]`,
`[C0 ...] [c0 ...]`), so each bridge's digital output and analog input were one node.

**Fix.** Every digital node of the behavioural views carries a `d` prefix (`dck`,
`drstb`, `dc0`, ...). The transistor cells have no digital nodes.
