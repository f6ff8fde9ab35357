# ddet: HIGH came up at 1, and the calibration's staircase at ss never changed it

**Seen.** In the clean-clone CI run of commit 82e92c8 (the bias-defined integrating current
of the attempts at dd_offset, attempt 8), the calibrations of bench loop and bench model at
ss both stopped on "tadlo.loopcal: stair: DD_HIGH did not change after the release: its
latency is not measured" (that run's folders build/signoff/tadlo/spec/loop/ss and
build/signoff/tadlo/spec/model/ss; schematic). In the waves of that staircase (stair/waves.txt
there), DD_HIGH rose to VDD at 0.105 ns, during the supply's 100 ps ramp, and stayed there
(0.660 to 0.668 V from 1 ns to the end). The staircase's three compares came after windows
in which CKOUT was high 50.44 %, 76.17 % and 89.32 % of INT's high time. With the
gated-switch cell (the clean-clone CI run of e03cc47, the same folder for model at ss),
DD_HIGH came up at 0, and the first compare set it to 1: one change, dd_latency 131.4 ps.

The same happens with the cell of attempt 9 (the degenerated mirror; same latch). This was
the staircase deck at ss, written by `tclsh benches/loop.tcl model -corner ss -dry-run 1 -dir
build/run/stair_ss`, copied to build/run/stair_ss_probe with the cell's inner nodes added to
the written vectors and the run ended at 5 ns by `stop when` (its .tran unchanged); 2 min 57 s
of wall time. HIGH was at VDD from the ramp on. The bias had settled well before the first
window: VBP was at 0.387 V at 0.5 ns and 0.383 V from 1 ns, T at 0.374 V, and INT rose at
1.416 ns. At INT's fall, CA was 0.246 V and CB 0.234 V: +12 mV, about +1.2 % of duty at the
cell's 9.95 mV per % (ss, 4.8 GHz). So the compare decided 1 (OY rose), as that duty asks.

**Cause.** Neither suspect. The bias's start-up had ended half a nanosecond before the first
window. The compare was not wrong either: the first window's duty was above the threshold
(the nominal cell's offset at ss at 4.8 GHz is -0.13 %), and the later windows were far
above it. The cause is the hold latch (two NOR2), which had no defined state at power-up. As
the supply ramps, the comparator's tail is on for a moment (INTD is low and BP still rising),
so it fires with CA = CB. At 0.1 ns OX and OY were both at 0.30 V, then at 0.15 ns at 0.05 and
0.09 V, and that tipped the latch: it came up at 1 in this cell at ss, and at 0 in the
gated-switch cell. A scratch deck of the cell alone through the same ramp (VDD from 0 in
100 ps with uic; PRE high, INT and CMP low from kit inverters; CK from obuf, held low; HIGH
into a kit inverter; build/scratch/powerup.py, not kept; 17 copies, the nominal cell and
seeds 1 to 16 of tadlo.mismatch) gave HIGH = 1 for the nominal cell at every corner. Of the 17
copies, 8 came up at 1 at ss, 10 at tt and 11 at ff, the same with CK held high: the state is
a race that mismatch decides. At ss the staircase has no window below
the threshold: the odd line starts 48 positions above the even one, which puts CKOUT near
52 % at ss's longer fine step. So once HIGH had come up at 1, no compare changed it.

**Fix.** A defined power-up state, set where the race is decided. COX, 0.25 fF x cfac from OX
to VDD, and COY, 0.25 fF x cfac from OY to VSS: while the comparator fires during the ramp,
the supply lifts OX and not OY, OX wins, and HIGH = nor(OX, HIGHB) comes up at 0. Once VDD is
up, both are the same load on the comparator's two outputs (a capacitor to a quiet supply,
either one), so the compares are not tilted. In the scratch deck every copy came up with
HIGH = 0 at tt, ss and ff, with CK held low and held high (17 of 17 each); with 0.05 fF x cfac
1 to 3 of 17 came up at 1 at each corner, and with 0.1 fF x cfac none did, so 0.25 leaves a
margin of 2.5. The first compare of the staircase at ss now moves HIGH from 0 to 1: bench
model at ss (`signoff sim signoff/tadlo.toml model --corner ss`, commit db11993) ran to its
end in 451 s of wall time, with dd_latency 122.1 ps (one change), even_lock 227 and odd_lock
264 cycles. The run folder was build/signoff/tadlo.sim.model/spec/model/ss; a copy is kept in
build/run/model_ss_so9d.

A first fix, CPU (2 fF x cfac from HIGHB to VDD, commit 683bbfe), also set the state: 17 of
17 at every corner, with supply ramps of 1 and 10 ns too. Bench model at ss ran to its end
with it (`signoff sim signoff/tadlo.toml model --corner ss`, 393 s; even_lock 227, odd_lock
264 cycles; dd_latency 158.4 ps, one change; a copy of its run folder in
build/run/model_ss_so). But CPU's load on HIGHB slowed HIGHB's fall, which comes before HIGH's
rise, so that bench dd_offset at ss (`tclsh benches/dd_offset.tcl -corner ss -jobs 1 -dir
build/run/a9c_ss`) stopped after 725 s at seed 13, trial 165 at 4.8 GHz, on "HIGH is 0.427 V,
not at a rail" at the run's end. That trial's deck, run again with each version of the cell
(build/scratch, not kept; times after CMP's crossing, the run ending at 199 ps), gave OY
above VDD/2 at 99 ps in each. HIGH reached 0.8 VDD at 165 ps without a preference, at 187 ps
with CPU at 1 fF x cfac, never with 2 fF x cfac (HIGHB below VDD/2 at 167 ps), and at 167 ps
with COX and COY. Making HIGHB's pull-down faster does not help, because the power-up state
is a fight between CPU and the same pull-down driven by OY's pulse: with ML3 and ML7 at two
fins, 3 of 17 copies came up at 1 at ss with CPU at 2 fF x cfac. Sizing the latch (ML4 at two
fins, no capacitor) left the state to the race: 9, 8 and 10 of 17 at 1 at tt, ss and ff. So the fix works
on the comparator's outputs instead.

**What is left.** The state is defined for the benches' supply ramp (100 ps). With slower
ramps COX and COY no longer win every race: 4 of 17 copies came up at 1 at ff with a 1 ns
ramp, and 2, 2 and 6 at tt, ss and ff with a 10 ns ramp (CPU held there, at the latency cost
above). A supply that rises over microseconds would need a power-on reset, and none is
built. The controller does not read HIGH until its odd search, many compares after the
release, so the state before the first compare matters only to the staircase's latency
reading. The staircase at ss still holds only one change of DD_HIGH; a staircase with windows
below 50 % there would measure more than one. The figures of the cell with COX and COY are
in the attempts at dd_offset, attempt 9d.
