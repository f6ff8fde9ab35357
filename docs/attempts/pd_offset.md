# Attempts at the row pd_offset (phase detector offset before trim, 4 ps or less)

## 1. Clocked switches above a 32-fin input pair, with junction areas (CI run of signoff, schematic)
Bench pd_offset (16 seeds at 15 mV, the cell in its loop surroundings) in the `.ci/run` that
the README names: worst seed 3.92 ps at tt and 2.78 ps at ff (met), 5.25 ps at ss (missed).
The cell without mismatch decides at -2.36, -2.88 and -1.60 ps (FB's crossing less the
input's), where the same cell before junction areas were added gave -0.58, -0.20 and
-0.37 ps and a worst seed of 1.72, 1.91 and 1.38 ps (`signoff sim`, by hand). So most of
the miss is the systematic part, which the junctions' capacitance on the latch and the
switches moved. Next: re-centre the threshold (the switches and the latch's sizes) with the
junctions on, then look at the spread.

The runs below are of the bench as it now stands (the stated 20 fF x cfac pin load on INP
and INN, `tclsh benches/pd_offset.tcl -corner C -dir DIR -jobs 1`, with `-nominal-only 1`
for the cell without mismatch, `-seeds 1-8 -duties 0.2` for a first look at the spread),
on netlists of trial versions written for the purpose (schematic level, not committed;
the committed cell is the last one). With that pin load the cell of attempt 1 decides at
-2.40 ps at tt (run nom_tt, both duties). Every run of attempts 2 to 4 is named here by its
scratch folder's name (nom_tt, c8_tt, o5_ss, ...): the folders were outside the repository and
not kept; the runs are those recorded with commit b0105db.

## 2. Local buffers: two inverters on FB and on each input (35 transistors)
A sharp local FB edge at the switches (two inverters, 2/2 then 4/4 fins), and the same
two-inverter delay on INP and INN (1/1 then 2/2 fins) so that the buffers' delays cancel;
Y1 and Y2 reset to VSS during precharge by FB's complement; a device from DP to DN (gate at
VDD) so that the latch does not stall when a buffered input falls (docs/failures:
bbpd-buffered-input-stall); SR latch of 2-fin devices. With an input pair of 16 fins the
nominal threshold was -0.18 ps at tt (c8_tt), -2.33 ps at ss (c8_ss)
and +1.35 ps at ff (c6_ff, 1-fin SR latch): the FB path's delay (13.3 ps at tt,
18.6 ps at ss, pin to FBL) does not track the inputs' (14.2 / 17.9 ps at tt for INPL / INNL,
18.2 / 22.6 ps at ss), since FB's edge at the pin is slower and changes with the corner.
The buffers also add their own mismatch: 8 seeds at ss spread with a sigma of 1.44 ps and
the worst was 4.11 ps (c8_ss_s). Dropped.

## 3. The cell of attempt 1, Y1 tied to Y2, switches and latch NMOS as parallel instances
An always-on 1-fin device from Y1 to Y2 (no floating drain, no clock needed): -1.87 ps at
20% and -1.91 ps at 80% duty at tt (o1_tt), against -2.40 ps without it. Then
each switch as parallel instances, which the mismatch convention lets average: 4 x 2 fins a
side and each latch NMOS 2 x 2 fins, 8 seeds at ss at 20% duty: worst 3.43 ps, sigma
0.74 ps, nominal -2.25 ps (o2_ss_s); 8 x 1 and 4 x 1 fins: worst 3.12 ps, sigma
0.59 ps (o3_ss_s). The spread is halved; the systematic part is now the miss of
margin. Sizes tried at ss for the nominal threshold alone: switches of 2 fins an instance
-2.00 ps (o4_ss), PMOS latch of 2 fins -1.87 ps (o6_ss), latch NMOS of 2 fins an
instance -3.43 ps (o7_ss).

## 4. As 3, without precharge devices on DP and DN (39 transistors, committed)
DP and DN start each compare near VDD - Vt, where the latch NMOS conduct as soon as the
switches do: the nominal threshold -0.53 ps at ss, -0.81 ps at tt, -0.59 ps at ff at 20%
duty (o5_ss, o5_tt, o5_ff; -0.84 and -0.59 ps at 80% at tt and ff). 8 seeds at
ss, 20% duty: worst 1.44 ps, sigma 0.68 ps (o5_ss_s). With 4 x 2-fin switches
and 2 x 2-fin latch NMOS instead (27 transistors): worst 2.06 ps, sigma 0.92 ps
(o8_ss_s); the 39-transistor version was kept for the margin.

Full bench on the committed cell (16 seeds, 20% and 80% duty), schematic, by hand, with
the mismatch draws of that time (tadlo.pdoffset's, before tadlo.mismatch):
`tclsh benches/pd_offset.tcl -corner ss -dir DIR -jobs 1` (DIR a scratch folder outside the
repository, not kept; recorded with commit 4936ed1): offset_ps 2.087 ps
(80% duty, seed 11), 1.921 ps at 20%; nominal -0.526 ps (20%) and -0.661 ps (80%).

With the bench as committed (tadlo.mismatch's draws, the seeds bracketed +-5 ps around
the nominal threshold, LATE read 190 ps after the compare), `tclsh benches/pd_offset.tcl
-corner C -dir build/run/pd_offset_C -jobs 1`: tt 1.351 ps (20% duty, seed 6),
nominal -0.825 / -0.825 ps (20% / 80%); ss 3.187 ps (20%, seed 6), nominal
-0.510 / -0.676 ps; ff 0.968 ps (80%, seed 6), nominal -0.579 / -0.578 ps.
Met at every corner. On the way, two runs at ss stopped on the bench's own checks (failure
notes pd-offset-late-unresolved, pd-offset-seed-bracket-width; folders
build/run/pd_offset_ss_120ps and build/run/pd_offset_ss_b6, whose 20% duty read 3.187 ps,
seed 6). The table is in the section pd_offset of the design page on benches.

The bench now runs each duty at 3.2 and at 4.8 GHz and takes the worst of the four (commit
cccf289). The nominal cell at tt (`tclsh benches/pd_offset.tcl -corner tt -nominal-only 1
-jobs 1 -dir build/run/pdnom_tt`, schematic, 56 runs): offset_nominal_ps -0.8872 at 3.2 GHz
(20% duty), -0.8251 at 4.8 GHz (80%, the figure before); source-to-pin skew -0.49 ps at both.
The seeds at 3.2 GHz, `tclsh benches/pd_offset.tcl -corner C -jobs 1 -freqs 3.2 -dir
build/run/pd_offset_C_f32` (commit 9526415): tt 1.215 ps (80%, seed 14), ss 2.861 ps (80%,
seed 6), ff 0.968 ps (80%, seed 8); with the 4.8 GHz figures above the row reads 1.351,
3.187 and 0.968 ps. Met at both rates.
