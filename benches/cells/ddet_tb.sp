* ddet_tb: cell bench of the duty detector ddet: decisions, hold, toggles, delay and power.
*
* Each copy of ddet is driven and loaded as in the loop:
*  - CK: a 10 ps-edge source through 100 ohm into the project's output buffer obuf, whose
*    output carries the specification's 20 fF and the copy's CK pin (CK is CKOUT);
*  - PRE, INT, CMP: ideal 20 ps-edge sources through 100 ohm into kit inverters
*    (INVx1_ASAP7_75t_L), one set of three for each copy, in the sequence PRE, INT, CMP, one
*    CLK8 period (8 clock periods) each, repeating;
*  - HIGH: the input of a kit inverter.
* The detectors have their own supply VDUT, so that their power is measured apart.
*
* Four copies at 4.8 GHz (one CLK8 period = 1.6667 ns), two rounds of PRE, INT, CMP:
*  d49, d51  CK source duty 49 and 51 % (the measured duty is printed as duty_*);
*  s1, s2    duty changed inside the second PRE (55 -> 45 %, 45 -> 55 %): HIGH must toggle
*            at the second compare; these give the CMP-to-HIGH delays.
*
* Prints: duty_* (CK duty at VDD/2 in the first window, %), vdiff_mv_* (CA - CB at the end
* of the first window, the cell's retimed INT (INTR) at VDD/2 falling, mV), dec1_*, dec2_* (HIGH after each compare), hold_* (HIGH stays at
* its rail through the second PRE and INT), gain_mv_per_pct (between d49 and d51),
* toggle_ok_s1/s2, cmp_to_high_fall_ps / cmp_to_high_rise_ps (CMP at VDD/2 to HIGH at VDD/2,
* second compare), power_uw (one detector, averaged over one whole PRE, INT, CMP sequence;
* obuf and the 20 fF are on VDD, not counted).
*
* Run from the project root:
*   tclsh scripts/run_deck.tcl -kit -corner tt -dir build/run/ddet_tb_tt benches/cells/ddet_tb.sp
* At 3.2 GHz (the low end of the input's range; the window is then 2.5 ns): a copy under
* build/ with per, pp and the control block's `let per` set to 312.5p, run the same way.
.include header.spice
.include cells.spice
.options method=trap
.param per=208.333p p8={8*per} t0=100p tsw={t0+3*p8+4*per-30p}

VDD VDD 0 {vdd}
VDUT VDUT 0 {vdd}
VSS VSS 0 0

* Controller phases. Each source is the complement of its phase (a kit inverter follows).
* PRE is high from t = 0 (the first precharge is longer), so that no node floats at the
* operating point.
VPRE spre 0 PULSE(0 {vdd} {t0+p8-10p} 20p 20p {2*p8-20p} {3*p8})
VINT sint 0 PULSE({vdd} 0 {t0+p8-10p} 20p 20p {p8-20p} {3*p8})
VCMP scmp 0 PULSE({vdd} 0 {t0+2*p8-10p} 20p 20p {p8-20p} {3*p8})

* One copy of ddet with its drivers and its load; CK from obuf into 20 fF (obuf inverts).
.subckt tbcell ckin spre sint scmp HIGH VDD VDUT VSS
RCK ckin ckr 100
XB ckr CK VDD VSS obuf
CL CK VSS 20f
RP spre pr 100
XP VSS VDD pr PRE INVx1_ASAP7_75t_L
RI sint ir 100
XI VSS VDD ir INT INVx1_ASAP7_75t_L
RC scmp cr 100
XC VSS VDD cr CMP INVx1_ASAP7_75t_L
XDUT CK PRE INT CMP VDUT HIGH VDUT VSS ddet
XL VSS VDD HIGH HL INVx1_ASAP7_75t_L
.ends

* CK source of duty d: obuf inverts, so the source is high for (1-d) of a period; with
* 10 ps edges the width at half swing is PW + 10 ps.
.subckt cksrc out VSS d=0.5 td=0 pp=208.333p
VC out VSS PULSE(0 {vdd} {td} 10p 10p {(1-d)*pp-10p} {pp})
.ends

XSd49 cd49 VSS cksrc d=0.49
Xd49 cd49 spre sint scmp Hd49 VDD VDUT VSS tbcell
XSd51 cd51 VSS cksrc d=0.51
Xd51 cd51 spre sint scmp Hd51 VDD VDUT VSS tbcell
XSs1a cs1a VSS cksrc d=0.55
XSs1b cs1b VSS cksrc d=0.45
* both sources are low at tsw (inside the second PRE), so the switch makes no glitch
Bs1 cs1 0 V = time < tsw ? v(cs1a) : v(cs1b)
Xs1 cs1 spre sint scmp Hs1 VDD VDUT VSS tbcell
XSs2a cs2a VSS cksrc d=0.45
XSs2b cs2b VSS cksrc d=0.55
Bs2 cs2 0 V = time < tsw ? v(cs2a) : v(cs2b)
Xs2 cs2 spre sint scmp Hs2 VDD VDUT VSS tbcell

* 1 ps maximum step: the conventions' step where a delay is measured. The run goes on 700 ps
* after the second CMP: ddet retimes INT to CK, so its compare starts up to 1.5 CK periods
* after CMP's pin (the duty detector's page, Topology).
.tran 1p {t0+5*p8+700p} 0 1p
.control
set noaskquit
run
let vh = 0.5*v(vdd)[0]
let t0 = 100p
let per = 208.333p
let p8 = 8*per
let tie0 = t0 + 2*p8 - 30p
let td1 = t0 + 3*p8 - 50p
let td2 = t0 + 5*p8 + 680p
let ck0 = t0 + p8 + 400p
let hs = t0 + 3*p8
let he = t0 + 5*p8
let tc2 = t0 + 5*p8 - 50p
meas tran r_d49 WHEN v(xd49.ck)=$&vh RISE=1 TD=$&ck0
meas tran f_d49 WHEN v(xd49.ck)=$&vh FALL=1 TD=$&r_d49
meas tran q_d49 WHEN v(xd49.ck)=$&vh RISE=1 TD=$&f_d49
let duty_d49 = 100*(f_d49-r_d49)/(q_d49-r_d49)
meas tran tie_d49 WHEN v(xd49.xdut.intr)=$&vh FALL=1 TD=$&tie0
meas tran va_d49 FIND v(xd49.xdut.ca) AT=$&tie_d49
meas tran vb_d49 FIND v(xd49.xdut.cb) AT=$&tie_d49
let vdiff_mv_d49 = 1000*(va_d49-vb_d49)
meas tran h1_d49 FIND v(hd49) AT=$&td1
let dec1_d49 = h1_d49 gt vh
meas tran h2_d49 FIND v(hd49) AT=$&td2
let dec2_d49 = h2_d49 gt vh
meas tran hmax_d49 MAX v(hd49) FROM=$&hs TO=$&he
meas tran hmin_d49 MIN v(hd49) FROM=$&hs TO=$&he
let hold_d49 = ((hmin_d49 gt 1.6*vh) and (dec1_d49 eq 1)) or ((hmax_d49 lt 0.4*vh) and (dec1_d49 eq 0))
meas tran r_d51 WHEN v(xd51.ck)=$&vh RISE=1 TD=$&ck0
meas tran f_d51 WHEN v(xd51.ck)=$&vh FALL=1 TD=$&r_d51
meas tran q_d51 WHEN v(xd51.ck)=$&vh RISE=1 TD=$&f_d51
let duty_d51 = 100*(f_d51-r_d51)/(q_d51-r_d51)
meas tran tie_d51 WHEN v(xd51.xdut.intr)=$&vh FALL=1 TD=$&tie0
meas tran va_d51 FIND v(xd51.xdut.ca) AT=$&tie_d51
meas tran vb_d51 FIND v(xd51.xdut.cb) AT=$&tie_d51
let vdiff_mv_d51 = 1000*(va_d51-vb_d51)
meas tran h1_d51 FIND v(hd51) AT=$&td1
let dec1_d51 = h1_d51 gt vh
meas tran h2_d51 FIND v(hd51) AT=$&td2
let dec2_d51 = h2_d51 gt vh
meas tran hmax_d51 MAX v(hd51) FROM=$&hs TO=$&he
meas tran hmin_d51 MIN v(hd51) FROM=$&hs TO=$&he
let hold_d51 = ((hmin_d51 gt 1.6*vh) and (dec1_d51 eq 1)) or ((hmax_d51 lt 0.4*vh) and (dec1_d51 eq 0))
let gain_mv_per_pct = (vdiff_mv_d51 - vdiff_mv_d49)/(duty_d51 - duty_d49)
meas tran h1_s1 FIND v(hs1) AT=$&td1
meas tran h2_s1 FIND v(hs1) AT=$&td2
meas tran h1_s2 FIND v(hs2) AT=$&td1
meas tran h2_s2 FIND v(hs2) AT=$&td2
let toggle_ok_s1 = (h1_s1 gt vh) and (h2_s1 lt vh)
let toggle_ok_s2 = (h1_s2 lt vh) and (h2_s2 gt vh)
meas tran cmp2high_fall TRIG v(xs1.cmp) VAL=$&vh RISE=1 TD=$&tc2 TARG v(hs1) VAL=$&vh FALL=1 TD=$&tc2
meas tran cmp2high_rise TRIG v(xs2.cmp) VAL=$&vh RISE=1 TD=$&tc2 TARG v(hs2) VAL=$&vh RISE=1 TD=$&tc2
let cmp_to_high_fall_ps = 1e12*cmp2high_fall
let cmp_to_high_rise_ps = 1e12*cmp2high_rise
meas tran iavg AVG i(VDUT) FROM=$&t0+2*p8 TO=$&t0+5*p8
let power_uw = -1e6*iavg*v(vdd)[0]/4
print duty_d49
print vdiff_mv_d49
print dec1_d49
print dec2_d49
print hold_d49
print duty_d51
print vdiff_mv_d51
print dec1_d51
print dec2_d51
print hold_d51
print gain_mv_per_pct
print toggle_ok_s1
print toggle_ok_s2
print cmp_to_high_fall_ps
print cmp_to_high_rise_ps
print power_uw
.endc
.end
