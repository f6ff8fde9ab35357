# ddet: at ff at 3.2 GHz the comparator did not decide within the bench's run

**Seen.** The cell of commit ac2ea41 (the bias-defined integrator with 40 source fins, 0.15
of each capacitor on the shift node) under `signoff sim signoff/tadlo.toml dd_offset --corner
ff` (run folder build/signoff/tadlo.sim.dd_offset/spec/dd_offset/ff, schematic): the bench
stopped after 226 s on seed 2 at 3.2 GHz, trial 58 (source duty 50.54 %, HIGH = 1 held):
"at the end of the run: HIGH is 0.387 V, not at a rail". CA and CB ended that window at
0.591 V and 0.577 V (the nominal cell's 0.537 / 0.529 V: seed 2's draws give its source about
10 % more current), so after the shift of 0.15 VDD the comparator's PMOS inputs sat at about
0.48 V, 0.255 V below VDD; HIGH left its held state about 200 ps after CMP rose.

**Cause.** Near threshold the input pair's current, and so the StrongARM's first phase, falls
steeply with its gate drive: the larger window charge at ff at 3.2 GHz and the smaller shift
left the inputs of the seeds with the most current too far off for a decision within the
bench's 220 ps after CMP.

**Fix, partial.** A comparator with twice the input drive at the same mismatch: the input instances
MIA1-16 / MIB1-16 and the PMOS cross pair MPX1-8 / MPY1-8 at nfin=2 (the convention draws
one threshold an instance, whatever its nfin, so the offset is unchanged) and the tail MS1,
MS0 at nfin=16; and the shift back to a fifth of each capacitor (96 + 24 fF), which puts the
inputs about 0.04 V lower at ff. Checked first on seed 2 at ff and seed 8 at tt alone (`tclsh
benches/dd_offset.tcl -corner C -jobs 1 -seeds N-N`, copies of the project under build/): seed 2
then decided 123 to 131 ps after CMP. Under signoff sim at ff (commit 9fb7fef, run folder as
above) the bench stopped again after 201 s, on seed 15 at 3.2 GHz (trial 71, source duty
50.04 %, HIGH = 0 held, -1.55 mV between CA and CB at CMP): HIGH at 0.581 V at the run's end,
its CA and CB near 0.62 V. The seeds' window charge at ff at 3.2 GHz spreads from 0.435 V to
0.673 V (the nominal cell 0.530 V): the near-threshold bias turns the seeds' threshold draws
into about a fifth more or less current, and the seeds above about 0.6 V decide too slowly
near their flip (seed 9 168 ps, seed 15 199.5 ps). Open: the current's spread by seed (more
parallel instances in the bias and the source, or a bias nearer strong inversion), or a
comparator that decides with its inputs near VDD.
