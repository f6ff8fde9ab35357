# Tadlo -- a dual-loop, dual-delay-line DLL on ASAP7. Every recipe calls a Tcl script.
# `make` prints the targets.

BENCH  ?= loop
CORNER ?= tt
PLOT   ?= lock
RUN    ?=
COMMIT ?=
POSITIONS ?=

.PHONY: help deps netlist logic clib sim loop converge wireload lineskew powerblocks test plots docs-plots clean

help:
	@tclsh scripts/help.tcl

deps:
	@tclsh scripts/deps.tcl

netlist:
	@tclsh scripts/netlist.tcl

logic:
	@tclsh scripts/logic.tcl

clib:
	@tclsh scripts/clib.tcl

sim: deps netlist logic
	@tclsh scripts/sim.tcl $(BENCH) $(CORNER)

loop: deps netlist logic
	@tclsh scripts/loop.tcl $(CORNER)

converge: deps netlist logic
	@tclsh scripts/converge.tcl

wireload: deps netlist logic
	@tclsh scripts/wireload.tcl

lineskew: deps netlist
	@tclsh benches/line.tcl -corner $(CORNER) -dir build/run/lineskew_$(CORNER)

# The power by block at fixed codes (a record, not part of the sign-off run); POSITIONS=PE,PO
# overrides the corner's recorded lock positions.
powerblocks: deps netlist logic
	@tclsh benches/powerblocks.tcl -corner $(CORNER) -dir build/run/powerblocks_$(CORNER) $(if $(POSITIONS),-positions $(POSITIONS))

test: deps netlist logic clib
	@tclsh scripts/test.tcl

plots: deps netlist
	@tclsh scripts/plots.tcl

docs-plots: deps
	@tclsh scripts/docs_plots.tcl "$(PLOT)" "$(RUN)" "$(COMMIT)"

clean:
	@tclsh scripts/clean.tcl
