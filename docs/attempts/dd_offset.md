# Attempts at the row dd_offset (duty detector offset before trim, 2% or less)

## 1. The 36-transistor cell, 65 fF (signoff sim, schematic, before junction areas)
Worst of 16 seeds 2.14% at tt, 2.82% at ss, 4.03% at ff (docs/failures/dd-offset-mismatch-budget.md).

## 2. 96 transistors: parallel one-fin switches, comparator inputs and cross pairs, 120 fF (CI run of signoff, schematic)
Before junction areas (`signoff sim`, by hand): 1.14% at tt, 1.56% at ss, 1.44% at ff. In
the `.ci/run` that the README names, with junction areas: 1.24% at tt and 1.49% at ff
(met); at ss the bench stopped on seed 7, whose comparator ended one compare at 0.156 V,
between the rails, so ss has no figure. Next: a compare that resolves within the bench's
window at ss (the comparator's tail and the time it is given), then the ss figure.
