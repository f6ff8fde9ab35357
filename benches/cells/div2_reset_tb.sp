* div2_reset_tb: release from reset at eight phases of CK and two input duties, div2 and
* div4 together (schematic, pre-layout). Needs -kit (Q's load).
* Run: tclsh scripts/run_deck.tcl -kit -corner CORNER -dir build/run/div2_reset_CORNER benches/cells/div2_reset_tb.sp
* Sixteen copies, each the real front end as the top connects it: a full-swing differential
* input at 4.8 GHz (15 ps edges, 100 ohm x rfac a side, 20 fF x cfac on each pin) into the
* real receiver, whose CK drives div2; E and O each drive a copy of a line's input devices
* (the coarse section's stage 0, as copies c and d of the div2 bench), E also drives the
* real div4, whose Q (CLK8) drives a kit INVx1 (the controller's clock input). div2 and div4
* share the copy's own RSTB (200 ohm x rfac, 20 ps edges), as in the top. RSTB is low from
* the start with the clock running and rises once: in copy d{D}_k{K} the input's duty is D %
* (20 or 80) and RSTB crosses vdd/2 K/8 of a period (K = 0..7) after a rising crossing of CK
* at div2's pin (the input's crossing plus the receiver's delay, trcv below, a figure of
* this deck at tt, ss and ff; rel_phase_* prints the phase the run had).
* Checks, over the 7 high and 6 low pulses of E, the 7 low and 6 high pulses of O, and the
* first two high and the first low pulse of Q after the release (every pulse whose both
* edges follow the release, to about 16 input periods after it):
*   min_e_pulse_ps_*, min_o_pulse_ps_*: the shortest; designed minimum T - 2 ps (E and O are
*     half-rate: every pulse is one input period, T = 208.3 ps, within the difference of a
*     rising and a falling delay from CK, under 0.5 ps on the cell's page);
*   min_q_pulse_ps_*: the shortest Q pulse; designed minimum 0.45 x 8 T = 750 ps (Q's duty
*     is 49 to 50 %; a short E pulse counted by div4 gives a Q pulse of 3 T or less);
*   e_runt_mv_*, o_runt_mv_*, q_runt_mv_*: how far E, Q rose (O fell) from their reset levels
*     between the release and 5 ps after the clock edge that makes their first change;
*     limit vdd/4 (E's resting bump from the master's charge is under 100 mV).
* release_fails counts the checks that failed over the sixteen copies (0 = pass);
* min_*_pulse_ps_d20 / _d80 are the worst over the eight phases.
.include header.spice
.include cells.spice
.options method=trap klu
.param tr=15p td0=100p tp=208.333p
* the receiver's delay from the input's rising crossing to CK's at div2's pin (measured by
* this deck: rel_phase_* came within 0.03 of K/8 at each corner)
.param trcv={vdd>0.72 ? 16p : vdd<0.68 ? 26p : 20p}
.param tre={td0+tr/2+3*tp+trcv} tend={td0+21*tp}
.subckt lineload a vdd vss
* copy of a line's input devices: the coarse section's stage 0 (cells/coarse.sch, MP1_0 to
* MCT_0), an nfin=1 inverter into M0 (the second inverter, MCM nfin=10, MDM), then T0 (MCT
* nfin=9), with the cell's junction areas and wire loads
Np1 m a vdd vdd pmos_lvt l=20n nfin=1 asej={2.2e-16} adej={2.2e-16} psej={8.1e-8} pdej={8.1e-8}
Nn1 m a vss vss nmos_lvt l=20n nfin=1 asej={2.2e-16} adej={2.2e-16} psej={8.1e-8} pdej={8.1e-8}
Np2 t m vdd vdd pmos_lvt l=20n nfin=1 asej={2.2e-16} adej={2.2e-16} psej={8.1e-8} pdej={8.1e-8}
Nn2 t m vss vss nmos_lvt l=20n nfin=1 asej={2.2e-16} adej={2.2e-16} psej={8.1e-8} pdej={8.1e-8}
Ncm vss m vss vss nmos_lvt l=20n nfin=10 asej={2.2e-16*10} adej={2.2e-16*10} psej={8.1e-8*10} pdej={8.1e-8*10}
Ndm vdd m vdd vdd pmos_lvt l=20n nfin=1 asej={2.2e-16} adej={2.2e-16} psej={8.1e-8} pdej={8.1e-8}
Nct vss t vss vss nmos_lvt l=20n nfin=9 asej={2.2e-16*9} adej={2.2e-16*9} psej={8.1e-8*9} pdej={8.1e-8*9}
C1 m vss {cwire}
C2 t vss {cwire}
.ends
.subckt relcopy sp sn ck e o q r vdd vss trl=1n
Rp sp inp {100*rfac}
Rn sn inn {100*rfac}
Cpp inp vss {20f*cfac}
Cpn inn vss {20f*cfac}
Xr inp inn ck vdd vss rcv
Vr rs vss PWL(0 0 {trl-10p} 0 {trl+10p} {vdd})
Rr rs r {200*rfac}
Xd ck r e o vdd vss div2
Xle e vdd vss lineload
Xlo o vdd vss lineload
X4 e r q vdd vss div4
Xq vss vdd q qy INVx1_ASAP7_75t_L
.ends
VDD vdd 0 {vdd}
Vp20 sp20 0 PULSE(0 {vdd} {td0} {tr} {tr} {0.2*tp-tr} {tp})
Vn20 sn20 0 PULSE({vdd} 0 {td0} {tr} {tr} {0.2*tp-tr} {tp})
Vp80 sp80 0 PULSE(0 {vdd} {td0} {tr} {tr} {0.8*tp-tr} {tp})
Vn80 sn80 0 PULSE({vdd} 0 {td0} {tr} {tr} {0.8*tp-tr} {tp})
Xd20_k0 sp20 sn20 ck_d20_k0 e_d20_k0 o_d20_k0 q_d20_k0 r_d20_k0 vdd 0 relcopy trl={tre+0*tp/8}
Xd20_k1 sp20 sn20 ck_d20_k1 e_d20_k1 o_d20_k1 q_d20_k1 r_d20_k1 vdd 0 relcopy trl={tre+1*tp/8}
Xd20_k2 sp20 sn20 ck_d20_k2 e_d20_k2 o_d20_k2 q_d20_k2 r_d20_k2 vdd 0 relcopy trl={tre+2*tp/8}
Xd20_k3 sp20 sn20 ck_d20_k3 e_d20_k3 o_d20_k3 q_d20_k3 r_d20_k3 vdd 0 relcopy trl={tre+3*tp/8}
Xd20_k4 sp20 sn20 ck_d20_k4 e_d20_k4 o_d20_k4 q_d20_k4 r_d20_k4 vdd 0 relcopy trl={tre+4*tp/8}
Xd20_k5 sp20 sn20 ck_d20_k5 e_d20_k5 o_d20_k5 q_d20_k5 r_d20_k5 vdd 0 relcopy trl={tre+5*tp/8}
Xd20_k6 sp20 sn20 ck_d20_k6 e_d20_k6 o_d20_k6 q_d20_k6 r_d20_k6 vdd 0 relcopy trl={tre+6*tp/8}
Xd20_k7 sp20 sn20 ck_d20_k7 e_d20_k7 o_d20_k7 q_d20_k7 r_d20_k7 vdd 0 relcopy trl={tre+7*tp/8}
Xd80_k0 sp80 sn80 ck_d80_k0 e_d80_k0 o_d80_k0 q_d80_k0 r_d80_k0 vdd 0 relcopy trl={tre+0*tp/8}
Xd80_k1 sp80 sn80 ck_d80_k1 e_d80_k1 o_d80_k1 q_d80_k1 r_d80_k1 vdd 0 relcopy trl={tre+1*tp/8}
Xd80_k2 sp80 sn80 ck_d80_k2 e_d80_k2 o_d80_k2 q_d80_k2 r_d80_k2 vdd 0 relcopy trl={tre+2*tp/8}
Xd80_k3 sp80 sn80 ck_d80_k3 e_d80_k3 o_d80_k3 q_d80_k3 r_d80_k3 vdd 0 relcopy trl={tre+3*tp/8}
Xd80_k4 sp80 sn80 ck_d80_k4 e_d80_k4 o_d80_k4 q_d80_k4 r_d80_k4 vdd 0 relcopy trl={tre+4*tp/8}
Xd80_k5 sp80 sn80 ck_d80_k5 e_d80_k5 o_d80_k5 q_d80_k5 r_d80_k5 vdd 0 relcopy trl={tre+5*tp/8}
Xd80_k6 sp80 sn80 ck_d80_k6 e_d80_k6 o_d80_k6 q_d80_k6 r_d80_k6 vdd 0 relcopy trl={tre+6*tp/8}
Xd80_k7 sp80 sn80 ck_d80_k7 e_d80_k7 o_d80_k7 q_d80_k7 r_d80_k7 vdd 0 relcopy trl={tre+7*tp/8}
.tran 0.5p {tend} 0 0.5p
.control
run
let vdv = v(vdd)[1]
let vh = vdv/2
let tp = 208.333e-12
let emin_lim = tp - 2e-12
let qmin_lim = 0.45*8*tp
let runt_lim = 1e3*vdv/4
let fails = 0
let idx = 0
let w20e = 1e6
let w20o = 1e6
let w20q = 1e6
let w80e = 1e6
let w80o = 1e6
let w80q = 1e6
foreach c d20_k0 d20_k1 d20_k2 d20_k3 d20_k4 d20_k5 d20_k6 d20_k7 d80_k0 d80_k1 d80_k2 d80_k3 d80_k4 d80_k5 d80_k6 d80_k7
meas tran trel when v(r_$c)=$&vh rise=1
* the release's phase: from the last rising crossing of CK before it, in periods
let tb = trel - tp
meas tran tckb when v(ck_$c)=$&vh rise=1 td=$&tb
let ph = (trel - tckb)/tp
if ph ge 1
let ph = ph - 1
end
* E: low in reset, so rise n comes before fall n
let emin = 1
foreach n 1 2 3 4 5 6 7
meas tran tr when v(e_$c)=$&vh rise=$n td=$&trel
meas tran tf when v(e_$c)=$&vh fall=$n td=$&trel
let w = tf - tr
if w lt emin
let emin = w
end
if $n gt 1
let w = tr - tfp
if w lt emin
let emin = w
end
end
let tfp = tf
if $n eq 1
let te1 = tr
end
end
* O: high in reset, so fall n comes before rise n
let omin = 1
foreach n 1 2 3 4 5 6 7
meas tran tf when v(o_$c)=$&vh fall=$n td=$&trel
meas tran tr when v(o_$c)=$&vh rise=$n td=$&trel
let w = tr - tf
if w lt omin
let omin = w
end
if $n gt 1
let w = tf - trp
if w lt omin
let omin = w
end
end
let trp = tr
if $n eq 1
let to1 = tf
end
end
* Q: low in reset
meas tran tq1 when v(q_$c)=$&vh rise=1 td=$&trel
meas tran tqf1 when v(q_$c)=$&vh fall=1 td=$&trel
meas tran tq2 when v(q_$c)=$&vh rise=2 td=$&trel
meas tran tqf2 when v(q_$c)=$&vh fall=2 td=$&trel
let qmin = tqf1 - tq1
if tq2 - tqf1 lt qmin
let qmin = tq2 - tqf1
end
if tqf2 - tq2 lt qmin
let qmin = tqf2 - tq2
end
* runts: from the release to 5 ps after the clock edge that makes the first change (CK's
* rising crossing within half a period before E's first rise or O's first fall; E's
* rising crossing within one input period before Q's first rise)
let tb = te1 - tp/2
meas tran tcke when v(ck_$c)=$&vh rise=1 td=$&tb
let tg = tcke + 5e-12
if tg le trel
let tg = trel + 1e-12
end
meas tran emx max v(e_$c) from=$&trel to=$&tg
let tb = to1 - tp/2
meas tran tcko when v(ck_$c)=$&vh rise=1 td=$&tb
let tg = tcko + 5e-12
if tg le trel
let tg = trel + 1e-12
end
meas tran omn min v(o_$c) from=$&trel to=$&tg
let tb = tq1 - tp
meas tran teq when v(e_$c)=$&vh rise=1 td=$&tb
let tg = teq + 5e-12
if tg le trel
let tg = trel + 1e-12
end
meas tran qmx max v(q_$c) from=$&trel to=$&tg
let emin_ps = emin*1e12
let omin_ps = omin*1e12
let qmin_ps = qmin*1e12
let erunt = emx*1e3
let orunt = (vdv - omn)*1e3
let qrunt = qmx*1e3
echo "rel_phase_$c = $&ph"
echo "min_e_pulse_ps_$c = $&emin_ps"
echo "min_o_pulse_ps_$c = $&omin_ps"
echo "min_q_pulse_ps_$c = $&qmin_ps"
echo "e_runt_mv_$c = $&erunt"
echo "o_runt_mv_$c = $&orunt"
echo "q_runt_mv_$c = $&qrunt"
let bad = (emin lt emin_lim) + (omin lt emin_lim) + (qmin lt qmin_lim) + (erunt gt runt_lim) + (orunt gt runt_lim) + (qrunt gt runt_lim)
let fails = fails + bad
if idx lt 8
if emin_ps lt w20e
let w20e = emin_ps
end
if omin_ps lt w20o
let w20o = omin_ps
end
if qmin_ps lt w20q
let w20q = qmin_ps
end
else
if emin_ps lt w80e
let w80e = emin_ps
end
if omin_ps lt w80o
let w80o = omin_ps
end
if qmin_ps lt w80q
let w80q = qmin_ps
end
end
let idx = idx + 1
end
echo "min_e_pulse_ps_d20 = $&w20e"
echo "min_o_pulse_ps_d20 = $&w20o"
echo "min_q_pulse_ps_d20 = $&w20q"
echo "min_e_pulse_ps_d80 = $&w80e"
echo "min_o_pulse_ps_d80 = $&w80o"
echo "min_q_pulse_ps_d80 = $&w80q"
echo "release_fails = $&fails"
.endc
.end
