# Design conventions

How Tadlo's circuits are written, so that every block fits the levels above it and the
sign-off benches. The blocks, their ports and the benches are those of "Tadlo: blocks,
ports and benches"; the limits are the specification's.

## Leaf cells (xschem)
- One block a file: `cells/CELL.sch`, with `cells/CELL.md` beside it saying what the cell
  does and why its sizes are what they are. The schematic's own text (a `T {...}` line)
  repeats the topology in a few lines.
- Devices are the project's symbols `sym/nfet.sym` and `sym/pfet.sym`: model `nmos_lvt` or
  `pmos_lvt`, `l=20n`, and the size as `nfin=N` (1 or more). No other device model. Pin
  order d g s b; bodies go to VSS (n) and VDD (p).
- Junction areas: the symbols write each device's source and drain junctions from its fin
  count, `asej = adej = 2.2e-16 m2 x nfin` and `psej = pdej = 8.1e-8 m x nfin`. Per fin
  the source or drain region is one gate pitch less the gate length long (54 - 20 = 34 nm,
  the kit's contacted gate pitch and drawn length), so its bottom is the fin's width times
  that (6.5 nm x 34 nm, TFIN of the model card) and its edge 2 (34 + 6.5) nm. The model
  cards give no junction capacitance of their own, so these areas take the BSIM-CMG
  defaults: about 0.037 fF a fin on each drain and source (an AC run of one nfin=4
  nmos_lvt drain at 0.35 V: 0.045 fF without them, 0.19 fF with them). Inner nodes of a
  stack count both devices' junctions, as unshared diffusion would; an estimate, as the
  wire loads are. The figures on the cell pages were measured before the junctions were
  added, unless a page says otherwise; the sign-off benches' figures include them.
- Nets are joined by `devices/lab_pin.sym` labels placed on the pins (a label whose point
  lies on a pin's point joins that net); wires are optional.
- Ports are `devices/ipin.sym`, `devices/opin.sym` and `devices/iopin.sym`, placed first in
  the file in the port order of the page of blocks, then VDD and VSS last. The netlister
  keeps that order.
- Wire load: one `devices/capa.sym` of value `{cwire}` from every net that the cell drives
  (each inner net and each output port) to VSS. Inputs carry none: their driver's cell has
  it. The cells of the XOR and the output buffer use `{cwire_out}` instead. The replica
  is made of those cells, so its nets carry `{cwire_out}` too.
- Ideal capacitors and resistors of the design (a duty detector's integrating capacitors)
  are `devices/capa.sym` / `devices/res.sym` with values scaled by `{cfac}` / `{rfac}`.
- No ideal source, switch, delay or amplifier inside a cell.
- `tclsh scripts/netlist.tcl CELL` writes `build/netlist/CELL.spice` (never committed).

## Levels above (hand-written SPICE)
`spice/line.spice` (coarse + pmix), `spice/replica.spice`, `spice/tadlo.spice`. Port order
as for the leaves: signals, then VDD VSS.

## Cell benches
A cell's own bench is a plain deck `benches/cells/CELL_tb.sp` that includes `header.spice`
and `cells.spice` and prints its figures as `name = value` (`.meas` lines). Run it at a
corner with

    tclsh scripts/run_deck.tcl -corner tt benches/cells/CELL_tb.sp

which writes its run folder under build/run/ (`-dir` chooses another: one folder a run),
with the corner's models and parameters and one ngspice thread. `-kit` adds the kit's
standard-cell netlist (port order of a kit cell: VSS VDD then its pins, e.g.
`X1 VSS VDD A Y INVx1_ASAP7_75t_L`). Bench clocks come through a real source impedance
with real edges, and each block is loaded by its next stage (a copy of that stage, or of
its input devices).

Do not mix `.meas` cards with a `.control` block that calls `run`: `ngspice -b` then runs the
analysis twice (a five-line deck shows it; docs/failures/line-bench-cost.md). Put the
measurements as `meas` commands after `run` instead.

ngspice: `method=trap` (set in the deck's .options), a maximum step of 1 ps or less where a
delay is measured, a failed `.meas` is a failure (the script treats it so). Run length is a
count of cycles.

## A minimal schematic, for the file format
An inverter written in the label-on-pin style (a symbol at (x, y) with no rotation has its
pins at d (x+20, y-30), g (x-20, y), s (x+20, y+30), b (x+20, y)):

    v {xschem version=3.4.6 file_version=1.2}
    G {}
    K {}
    V {}
    S {}
    E {}
    T {Inverter: one nfin=2 pair. Topology and reasons for sizes go here.} -200 -300 0 0 0.3 0.3 {}
    C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=A}
    C {devices/opin.sym} 200 -200 0 0 {name=p2 lab=Y}
    C {devices/iopin.sym} 200 -240 0 0 {name=p3 lab=VDD}
    C {devices/iopin.sym} 200 -280 0 0 {name=p4 lab=VSS}
    C {sym/pfet.sym} 0 -60 0 0 {name=MP model=pmos_lvt l=20n nfin=2}
    C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 lab=Y}
    C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=A}
    C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
    C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 lab=VDD}
    C {sym/nfet.sym} 0 60 0 0 {name=MN model=nmos_lvt l=20n nfin=2}
    C {devices/lab_pin.sym} 20 30 0 1 {name=l5 lab=Y}
    C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=A}
    C {devices/lab_pin.sym} 20 90 0 1 {name=l7 lab=VSS}
    C {devices/lab_pin.sym} 20 60 0 1 {name=l8 lab=VSS}
    C {devices/capa.sym} 300 0 0 0 {name=CW1 value=\{cwire\} m=1}
    C {devices/lab_pin.sym} 300 -30 0 0 {name=l9 lab=Y}
    C {devices/lab_pin.sym} 300 30 0 0 {name=l10 lab=VSS}

Its netlist (`tclsh scripts/netlist.tcl inv`) is

    .subckt inv A Y VDD VSS
    MP Y A VDD VDD pmos_lvt l=20n nfin=2
    MN Y A VSS VSS nmos_lvt l=20n nfin=2
    CW1 Y VSS {cwire} m=1
    .ends

Instance names are unique in a cell; label names must be unique too (l1, l2, ...).
