# Behavioural views

Stand-ins for the analog leaf cells, with the same names and ports, used only to close the
loop while the transistor cells were being made and to bisect a loop failure to one block.
They are XSPICE digital models and behavioural sources, so they hold ideal elements, and no
sign-off row ever reads them: `signoff/tadlo.toml` lists only the transistor cells.
`tclsh benches/loop.tcl -corner tt -behavioural rcv,div2` swaps the named cells for these.

Delays are round numbers near the transistor cells' tt figures, not measurements.
