# bbpd: rail-to-rail buffered inputs stalled the latch, and its SR latch was slow at ss

**Seen.** A trial version of bbpd with two inverters on each of INP, INN and FB before the
sense amplifier (the pair's gates and the switches' gates then swing rail to rail with
sharp edges), run by `tclsh benches/pd_offset.tcl -corner tt -nominal-only 1` on a netlist
made for the trial: at 80% duty the search's last run left LATE at 0.191 V 120 ps after the
tested compare, and the bench stopped there (a check of its reading). The inner nodes of
that run: A at 0.65 V and B at 0.31 V for 100 ps, DN at 0.31 V, INNL (the buffered INN) at
0 V. With a device from DP to DN added (gate at VDD), the same trial at ss stopped in the
calibration run: LATE at 0.077 V 100 ps after the presetting compare, with B already low;
LATEB rose from 100 to 125 ps and LATE fell from 125 to 165 ps.

**Cause.** The buffered input is a logic level by the time the latch regenerates: the side
that led at FB's edge (INNL high) lost its only path to VSS when INNL fell to 0, so B
could not fall further (the failure of the first cut, bbpd-stall, in another form). The
second stop: 1-fin stacks in the SR latch at ss drive the controller's input gate, the
other NAND's gates and their wiring too slowly for a decision within 100 ps.

**Fix.** The trial was dropped for its offset (the buffers' delays add their own mismatch
and do not track over the corners: docs/attempts, pd_offset, attempt 2). The committed cell
keeps the input pair on the pins, where both pair devices conduct near the crossing, and
ties Y1 to Y2 with an always-on device, so that the side whose input has fallen still has a
path through the other; its SR latch settles within the checks at every corner.
