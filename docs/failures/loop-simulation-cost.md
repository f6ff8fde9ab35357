# Loop bench: the cost of one closed-loop run

**Seen.** A 1 ns slice of the whole transistor top (about 1,330 transistors in the analog
blocks and 170 kit inverters between the logic and the analog pins) took 42 s of
transient with the default sparse solver, 17 ms a Newton iteration: five times the cost a
transistor of a bare inverter chain had suggested. The kit's inverters bring their
extracted RC networks, which add about 2,500 nodes.

**Cause.** The matrix, not the devices: its size grows with the kit cells' parasitic
nodes, and the default solver's factorisation grows faster than the device count.

**Fix.** The bench's decks use KLU (`.options klu`): 28 s for the same slice. The run is
50 time steps an input cycle, and 200 only in the window where jitter is measured,
forced by the corners of a dummy source; its length is a count of controller cycles
chosen from the controller's Icarus bench (lock from a preset three steps off, settling
of a 20 ps step within about 22 controller cycles).
