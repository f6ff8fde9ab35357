* ddet_tb: bench of the duty detector ddet.
*
* Each copy of ddet is driven as in the loop and loaded as in the loop:
*  - CK: a 10 ps-edge source through 100 ohm into the project's output buffer obuf, whose
*    output carries the 20 fF load of the specification and the copy's CK pin (CK is CKOUT);
*    three more copies (i49, i50, i51) are driven by a single inverter of nfin=4 instead,
*    whose edges have another shape, to show that the reading does not depend on it;
*  - PRE, INT, CMP: ideal 20 ps-edge sources through 100 ohm into kit inverters
*    (INVx1_ASAP7_75t_L), one set of three for each copy, in the sequence PRE, INT, CMP, one
*    CLK8 period (8 clock periods) each, repeating;
*  - HIGH: the input of a kit inverter.
* The detectors have their own supply VDUT, so that their power is measured apart.
*
* Copies at 4.8 GHz (one CLK8 period = 1.6667 ns); two rounds of PRE, INT, CMP:
*  d45 .. d55  CK duty 45, 48, 49, 49.5, 50, 50.5, 51, 52, 55 % (nominal; the measured duty is
*              printed as duty_*), controls at phase 0 against CK;
*  p25 p50 p75 50 % duty with CK shifted by 1/4, 1/2 and 3/4 of a period against the controls;
*  s1, s2      duty changed between the rounds (55 -> 48 %, 45 -> 52 %): HIGH must toggle at the
*              second compare; these give the CMP-to-HIGH delays.
* Copies at 3.2 GHz (one CLK8 period = 2.5 ns), one round: e32_d48, e32_d50, e32_d52.
* Copies i49, i50, i51: 4.8 GHz, 49, 50, 51 %, CK from the nfin=4 inverter.
*
* Prints, for each copy: duty_* (CK duty at VDD/2 during INT, %), va_*, vb_* (the two capacitor
* voltages 20 ps after INT falls, V), vdiff_mv_* (va - vb, mV), dec1_* (HIGH after the first
* compare, 1 or 0). Then: gain_mv_per_pct (d(va - vb)/d(duty) between d49 and d51),
* int_zero_*_pct (the duty at which va = vb, from each copy near 50 %: the integrator's own
* systematic offset at that control phase), flip_lo_pct / flip_hi_pct (the measured duties
* between which HIGH flips), monotonic, repeat_all (second decision equals the first),
* hold_all (HIGH stays at its rail through the second PRE and INT), toggle_ok_s1/s2,
* cmp_to_high_fall_ps / cmp_to_high_rise_ps (CMP at VDD/2 to HIGH at VDD/2), window_err_ps
* (INTB low time minus one CLK8 period), steer_err_ps (time between the steering gates' edges
* that bound an A interval, minus the CK high time), power_uw (one detector, averaged over
* CMP, PRE, INT; obuf and the 20 fF are on VDD, not counted), vres_mv_d55 (CA of copy d55 at the end of the second PRE, mV: what the reset leaves),
* and the same integrator figures at 3.2 GHz (*_e32) and with the inverter driver (*_inv).
*
* Run from the project root:
*   tclsh scripts/run_deck.tcl -kit -corner tt -dir build/run/ddet_tb_tt benches/cells/ddet_tb.sp
.include header.spice
.include cells.spice
.options method=trap
.param per=208.333p p8={8*per} t0=100p tsw={t0+3*p8+4*per-30p}
.param per32=312.5p p832={8*per32}

VDD VDD 0 {vdd}
VDUT VDUT 0 {vdd}
VSS VSS 0 0

* Controller phases. Each source is the complement of its phase (a kit inverter follows).
* PRE is high from t = 0 (the first precharge is longer), so that no node floats at the
* operating point.
VPRE spre 0 PULSE(0 {vdd} {t0+p8-10p} 20p 20p {2*p8-20p} {3*p8})
VINT sint 0 PULSE({vdd} 0 {t0+p8-10p} 20p 20p {p8-20p} {3*p8})
VCMP scmp 0 PULSE({vdd} 0 {t0+2*p8-10p} 20p 20p {p8-20p} {3*p8})
VPRE32 spre32 0 PULSE(0 {vdd} {t0+p832-10p} 20p 20p {2*p832-20p} {3*p832})
VINT32 sint32 0 PULSE({vdd} 0 {t0+p832-10p} 20p 20p {p832-20p} {3*p832})
VCMP32 scmp32 0 PULSE({vdd} 0 {t0+2*p832-10p} 20p 20p {p832-20p} {3*p832})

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
XDUT CK PRE INT CMP HIGH VDUT VSS ddet
XL VSS VDD HIGH HL INVx1_ASAP7_75t_L
.ends

* The same with CK from one inverter of nfin=4 (no 20 fF): other edge shapes.
.subckt tbcelli ckin spre sint scmp HIGH VDD VDUT VSS
RCK ckin ckr 100
NDP CK ckr VDD VDD pmos_lvt l=20n nfin=4
NDN CK ckr VSS VSS nmos_lvt l=20n nfin=4
RP spre pr 100
XP VSS VDD pr PRE INVx1_ASAP7_75t_L
RI sint ir 100
XI VSS VDD ir INT INVx1_ASAP7_75t_L
RC scmp cr 100
XC VSS VDD cr CMP INVx1_ASAP7_75t_L
XDUT CK PRE INT CMP HIGH VDUT VSS ddet
XL VSS VDD HIGH HL INVx1_ASAP7_75t_L
.ends

* CK source of duty d at period pp: both drivers invert, so the source is high for (1-d) of a
* period; with 10 ps edges the width at half swing is PW + 10 ps.
.subckt cksrc out VSS d=0.5 td=0 pp=208.333p
VC out VSS PULSE(0 {vdd} {td} 10p 10p {(1-d)*pp-10p} {pp})
.ends

XSd45 cd45 VSS cksrc d=0.45 td={0.0*per}
Xd45 cd45 spre sint scmp Hd45 VDD VDUT VSS tbcell
XSd48 cd48 VSS cksrc d=0.48 td={0.0*per}
Xd48 cd48 spre sint scmp Hd48 VDD VDUT VSS tbcell
XSd49 cd49 VSS cksrc d=0.49 td={0.0*per}
Xd49 cd49 spre sint scmp Hd49 VDD VDUT VSS tbcell
XSd49p5 cd49p5 VSS cksrc d=0.495 td={0.0*per}
Xd49p5 cd49p5 spre sint scmp Hd49p5 VDD VDUT VSS tbcell
XSd50 cd50 VSS cksrc d=0.5 td={0.0*per}
Xd50 cd50 spre sint scmp Hd50 VDD VDUT VSS tbcell
XSd50p5 cd50p5 VSS cksrc d=0.505 td={0.0*per}
Xd50p5 cd50p5 spre sint scmp Hd50p5 VDD VDUT VSS tbcell
XSd51 cd51 VSS cksrc d=0.51 td={0.0*per}
Xd51 cd51 spre sint scmp Hd51 VDD VDUT VSS tbcell
XSd52 cd52 VSS cksrc d=0.52 td={0.0*per}
Xd52 cd52 spre sint scmp Hd52 VDD VDUT VSS tbcell
XSd55 cd55 VSS cksrc d=0.55 td={0.0*per}
Xd55 cd55 spre sint scmp Hd55 VDD VDUT VSS tbcell
XSp25 cp25 VSS cksrc d=0.5 td={0.25*per}
Xp25 cp25 spre sint scmp Hp25 VDD VDUT VSS tbcell
XSp50 cp50 VSS cksrc d=0.5 td={0.5*per}
Xp50 cp50 spre sint scmp Hp50 VDD VDUT VSS tbcell
XSp75 cp75 VSS cksrc d=0.5 td={0.75*per}
Xp75 cp75 spre sint scmp Hp75 VDD VDUT VSS tbcell
XSs1a cs1a VSS cksrc d=0.55 td=0
XSs1b cs1b VSS cksrc d=0.48 td=0
* both sources are low at tsw (inside the second PRE), so the switch makes no glitch
Bs1 cs1 0 V = time < tsw ? v(cs1a) : v(cs1b)
Xs1 cs1 spre sint scmp Hs1 VDD VDUT VSS tbcell
XSs2a cs2a VSS cksrc d=0.45 td=0
XSs2b cs2b VSS cksrc d=0.52 td=0
* both sources are low at tsw (inside the second PRE), so the switch makes no glitch
Bs2 cs2 0 V = time < tsw ? v(cs2a) : v(cs2b)
Xs2 cs2 spre sint scmp Hs2 VDD VDUT VSS tbcell
XSi49 ci49 VSS cksrc d=0.49 td=0
Xi49 ci49 spre sint scmp Hi49 VDD VDUT VSS tbcelli
XSi50 ci50 VSS cksrc d=0.5 td=0
Xi50 ci50 spre sint scmp Hi50 VDD VDUT VSS tbcelli
XSi51 ci51 VSS cksrc d=0.51 td=0
Xi51 ci51 spre sint scmp Hi51 VDD VDUT VSS tbcelli
XSe32_d48 ce32_d48 VSS cksrc d=0.48 td=0 pp={per32}
Xe32_d48 ce32_d48 spre32 sint32 scmp32 He32_d48 VDD VDUT VSS tbcell
XSe32_d50 ce32_d50 VSS cksrc d=0.5 td=0 pp={per32}
Xe32_d50 ce32_d50 spre32 sint32 scmp32 He32_d50 VDD VDUT VSS tbcell
XSe32_d52 ce32_d52 VSS cksrc d=0.52 td=0 pp={per32}
Xe32_d52 ce32_d52 spre32 sint32 scmp32 He32_d52 VDD VDUT VSS tbcell

* 0.5 ps maximum step: the duty resolution needed is about 0.1 % of 208 ps
.tran 0.5p {t0+5*p8+700p}
.control
set noaskquit
run
let vh = 0.5*v(vdd)[0]
let t0 = 100p
let per = 208.333p
let p8 = 8*per
let per32 = 312.5p
let p832 = 8*per32
let tie = t0 + 2*p8 + 20p
let td1 = t0 + 3*p8 - 50p
let td2 = t0 + 5*p8 + 650p
let ck0 = t0 + p8 + 400p
let hs = t0 + 3*p8
let he = t0 + 5*p8
let tc2 = t0 + 5*p8 - 50p
let tie32 = t0 + 2*p832 + 20p
let td32 = t0 + 3*p832 - 50p
let ck032 = t0 + p832 + 400p
meas tran r_d45 WHEN v(xd45.ck)=$&vh RISE=1 TD=$&ck0
meas tran f_d45 WHEN v(xd45.ck)=$&vh FALL=1 TD=$&r_d45
meas tran q_d45 WHEN v(xd45.ck)=$&vh RISE=1 TD=$&f_d45
let duty_d45 = 100*(f_d45-r_d45)/(q_d45-r_d45)
meas tran va_d45 FIND v(xd45.xdut.ca) AT=$&tie
meas tran vb_d45 FIND v(xd45.xdut.cb) AT=$&tie
let vdiff_mv_d45 = 1000*(va_d45-vb_d45)
meas tran h1_d45 FIND v(hd45) AT=$&td1
let dec1_d45 = h1_d45 gt vh
meas tran h2_d45 FIND v(hd45) AT=$&td2
meas tran hmax_d45 MAX v(hd45) FROM=$&hs TO=$&he
meas tran hmin_d45 MIN v(hd45) FROM=$&hs TO=$&he
let dec2_d45 = h2_d45 gt vh
let hold_d45 = ((hmin_d45 gt 1.6*vh) and (dec1_d45 eq 1)) or ((hmax_d45 lt 0.4*vh) and (dec1_d45 eq 0))
meas tran r_d48 WHEN v(xd48.ck)=$&vh RISE=1 TD=$&ck0
meas tran f_d48 WHEN v(xd48.ck)=$&vh FALL=1 TD=$&r_d48
meas tran q_d48 WHEN v(xd48.ck)=$&vh RISE=1 TD=$&f_d48
let duty_d48 = 100*(f_d48-r_d48)/(q_d48-r_d48)
meas tran va_d48 FIND v(xd48.xdut.ca) AT=$&tie
meas tran vb_d48 FIND v(xd48.xdut.cb) AT=$&tie
let vdiff_mv_d48 = 1000*(va_d48-vb_d48)
meas tran h1_d48 FIND v(hd48) AT=$&td1
let dec1_d48 = h1_d48 gt vh
meas tran h2_d48 FIND v(hd48) AT=$&td2
meas tran hmax_d48 MAX v(hd48) FROM=$&hs TO=$&he
meas tran hmin_d48 MIN v(hd48) FROM=$&hs TO=$&he
let dec2_d48 = h2_d48 gt vh
let hold_d48 = ((hmin_d48 gt 1.6*vh) and (dec1_d48 eq 1)) or ((hmax_d48 lt 0.4*vh) and (dec1_d48 eq 0))
meas tran r_d49 WHEN v(xd49.ck)=$&vh RISE=1 TD=$&ck0
meas tran f_d49 WHEN v(xd49.ck)=$&vh FALL=1 TD=$&r_d49
meas tran q_d49 WHEN v(xd49.ck)=$&vh RISE=1 TD=$&f_d49
let duty_d49 = 100*(f_d49-r_d49)/(q_d49-r_d49)
meas tran va_d49 FIND v(xd49.xdut.ca) AT=$&tie
meas tran vb_d49 FIND v(xd49.xdut.cb) AT=$&tie
let vdiff_mv_d49 = 1000*(va_d49-vb_d49)
meas tran h1_d49 FIND v(hd49) AT=$&td1
let dec1_d49 = h1_d49 gt vh
meas tran h2_d49 FIND v(hd49) AT=$&td2
meas tran hmax_d49 MAX v(hd49) FROM=$&hs TO=$&he
meas tran hmin_d49 MIN v(hd49) FROM=$&hs TO=$&he
let dec2_d49 = h2_d49 gt vh
let hold_d49 = ((hmin_d49 gt 1.6*vh) and (dec1_d49 eq 1)) or ((hmax_d49 lt 0.4*vh) and (dec1_d49 eq 0))
meas tran r_d49p5 WHEN v(xd49p5.ck)=$&vh RISE=1 TD=$&ck0
meas tran f_d49p5 WHEN v(xd49p5.ck)=$&vh FALL=1 TD=$&r_d49p5
meas tran q_d49p5 WHEN v(xd49p5.ck)=$&vh RISE=1 TD=$&f_d49p5
let duty_d49p5 = 100*(f_d49p5-r_d49p5)/(q_d49p5-r_d49p5)
meas tran va_d49p5 FIND v(xd49p5.xdut.ca) AT=$&tie
meas tran vb_d49p5 FIND v(xd49p5.xdut.cb) AT=$&tie
let vdiff_mv_d49p5 = 1000*(va_d49p5-vb_d49p5)
meas tran h1_d49p5 FIND v(hd49p5) AT=$&td1
let dec1_d49p5 = h1_d49p5 gt vh
meas tran h2_d49p5 FIND v(hd49p5) AT=$&td2
meas tran hmax_d49p5 MAX v(hd49p5) FROM=$&hs TO=$&he
meas tran hmin_d49p5 MIN v(hd49p5) FROM=$&hs TO=$&he
let dec2_d49p5 = h2_d49p5 gt vh
let hold_d49p5 = ((hmin_d49p5 gt 1.6*vh) and (dec1_d49p5 eq 1)) or ((hmax_d49p5 lt 0.4*vh) and (dec1_d49p5 eq 0))
meas tran r_d50 WHEN v(xd50.ck)=$&vh RISE=1 TD=$&ck0
meas tran f_d50 WHEN v(xd50.ck)=$&vh FALL=1 TD=$&r_d50
meas tran q_d50 WHEN v(xd50.ck)=$&vh RISE=1 TD=$&f_d50
let duty_d50 = 100*(f_d50-r_d50)/(q_d50-r_d50)
meas tran va_d50 FIND v(xd50.xdut.ca) AT=$&tie
meas tran vb_d50 FIND v(xd50.xdut.cb) AT=$&tie
let vdiff_mv_d50 = 1000*(va_d50-vb_d50)
meas tran h1_d50 FIND v(hd50) AT=$&td1
let dec1_d50 = h1_d50 gt vh
meas tran h2_d50 FIND v(hd50) AT=$&td2
meas tran hmax_d50 MAX v(hd50) FROM=$&hs TO=$&he
meas tran hmin_d50 MIN v(hd50) FROM=$&hs TO=$&he
let dec2_d50 = h2_d50 gt vh
let hold_d50 = ((hmin_d50 gt 1.6*vh) and (dec1_d50 eq 1)) or ((hmax_d50 lt 0.4*vh) and (dec1_d50 eq 0))
meas tran r_d50p5 WHEN v(xd50p5.ck)=$&vh RISE=1 TD=$&ck0
meas tran f_d50p5 WHEN v(xd50p5.ck)=$&vh FALL=1 TD=$&r_d50p5
meas tran q_d50p5 WHEN v(xd50p5.ck)=$&vh RISE=1 TD=$&f_d50p5
let duty_d50p5 = 100*(f_d50p5-r_d50p5)/(q_d50p5-r_d50p5)
meas tran va_d50p5 FIND v(xd50p5.xdut.ca) AT=$&tie
meas tran vb_d50p5 FIND v(xd50p5.xdut.cb) AT=$&tie
let vdiff_mv_d50p5 = 1000*(va_d50p5-vb_d50p5)
meas tran h1_d50p5 FIND v(hd50p5) AT=$&td1
let dec1_d50p5 = h1_d50p5 gt vh
meas tran h2_d50p5 FIND v(hd50p5) AT=$&td2
meas tran hmax_d50p5 MAX v(hd50p5) FROM=$&hs TO=$&he
meas tran hmin_d50p5 MIN v(hd50p5) FROM=$&hs TO=$&he
let dec2_d50p5 = h2_d50p5 gt vh
let hold_d50p5 = ((hmin_d50p5 gt 1.6*vh) and (dec1_d50p5 eq 1)) or ((hmax_d50p5 lt 0.4*vh) and (dec1_d50p5 eq 0))
meas tran r_d51 WHEN v(xd51.ck)=$&vh RISE=1 TD=$&ck0
meas tran f_d51 WHEN v(xd51.ck)=$&vh FALL=1 TD=$&r_d51
meas tran q_d51 WHEN v(xd51.ck)=$&vh RISE=1 TD=$&f_d51
let duty_d51 = 100*(f_d51-r_d51)/(q_d51-r_d51)
meas tran va_d51 FIND v(xd51.xdut.ca) AT=$&tie
meas tran vb_d51 FIND v(xd51.xdut.cb) AT=$&tie
let vdiff_mv_d51 = 1000*(va_d51-vb_d51)
meas tran h1_d51 FIND v(hd51) AT=$&td1
let dec1_d51 = h1_d51 gt vh
meas tran h2_d51 FIND v(hd51) AT=$&td2
meas tran hmax_d51 MAX v(hd51) FROM=$&hs TO=$&he
meas tran hmin_d51 MIN v(hd51) FROM=$&hs TO=$&he
let dec2_d51 = h2_d51 gt vh
let hold_d51 = ((hmin_d51 gt 1.6*vh) and (dec1_d51 eq 1)) or ((hmax_d51 lt 0.4*vh) and (dec1_d51 eq 0))
meas tran r_d52 WHEN v(xd52.ck)=$&vh RISE=1 TD=$&ck0
meas tran f_d52 WHEN v(xd52.ck)=$&vh FALL=1 TD=$&r_d52
meas tran q_d52 WHEN v(xd52.ck)=$&vh RISE=1 TD=$&f_d52
let duty_d52 = 100*(f_d52-r_d52)/(q_d52-r_d52)
meas tran va_d52 FIND v(xd52.xdut.ca) AT=$&tie
meas tran vb_d52 FIND v(xd52.xdut.cb) AT=$&tie
let vdiff_mv_d52 = 1000*(va_d52-vb_d52)
meas tran h1_d52 FIND v(hd52) AT=$&td1
let dec1_d52 = h1_d52 gt vh
meas tran h2_d52 FIND v(hd52) AT=$&td2
meas tran hmax_d52 MAX v(hd52) FROM=$&hs TO=$&he
meas tran hmin_d52 MIN v(hd52) FROM=$&hs TO=$&he
let dec2_d52 = h2_d52 gt vh
let hold_d52 = ((hmin_d52 gt 1.6*vh) and (dec1_d52 eq 1)) or ((hmax_d52 lt 0.4*vh) and (dec1_d52 eq 0))
meas tran r_d55 WHEN v(xd55.ck)=$&vh RISE=1 TD=$&ck0
meas tran f_d55 WHEN v(xd55.ck)=$&vh FALL=1 TD=$&r_d55
meas tran q_d55 WHEN v(xd55.ck)=$&vh RISE=1 TD=$&f_d55
let duty_d55 = 100*(f_d55-r_d55)/(q_d55-r_d55)
meas tran va_d55 FIND v(xd55.xdut.ca) AT=$&tie
meas tran vb_d55 FIND v(xd55.xdut.cb) AT=$&tie
let vdiff_mv_d55 = 1000*(va_d55-vb_d55)
meas tran h1_d55 FIND v(hd55) AT=$&td1
let dec1_d55 = h1_d55 gt vh
meas tran h2_d55 FIND v(hd55) AT=$&td2
meas tran hmax_d55 MAX v(hd55) FROM=$&hs TO=$&he
meas tran hmin_d55 MIN v(hd55) FROM=$&hs TO=$&he
let dec2_d55 = h2_d55 gt vh
let hold_d55 = ((hmin_d55 gt 1.6*vh) and (dec1_d55 eq 1)) or ((hmax_d55 lt 0.4*vh) and (dec1_d55 eq 0))
meas tran r_p25 WHEN v(xp25.ck)=$&vh RISE=1 TD=$&ck0
meas tran f_p25 WHEN v(xp25.ck)=$&vh FALL=1 TD=$&r_p25
meas tran q_p25 WHEN v(xp25.ck)=$&vh RISE=1 TD=$&f_p25
let duty_p25 = 100*(f_p25-r_p25)/(q_p25-r_p25)
meas tran va_p25 FIND v(xp25.xdut.ca) AT=$&tie
meas tran vb_p25 FIND v(xp25.xdut.cb) AT=$&tie
let vdiff_mv_p25 = 1000*(va_p25-vb_p25)
meas tran h1_p25 FIND v(hp25) AT=$&td1
let dec1_p25 = h1_p25 gt vh
meas tran h2_p25 FIND v(hp25) AT=$&td2
meas tran hmax_p25 MAX v(hp25) FROM=$&hs TO=$&he
meas tran hmin_p25 MIN v(hp25) FROM=$&hs TO=$&he
let dec2_p25 = h2_p25 gt vh
let hold_p25 = ((hmin_p25 gt 1.6*vh) and (dec1_p25 eq 1)) or ((hmax_p25 lt 0.4*vh) and (dec1_p25 eq 0))
meas tran r_p50 WHEN v(xp50.ck)=$&vh RISE=1 TD=$&ck0
meas tran f_p50 WHEN v(xp50.ck)=$&vh FALL=1 TD=$&r_p50
meas tran q_p50 WHEN v(xp50.ck)=$&vh RISE=1 TD=$&f_p50
let duty_p50 = 100*(f_p50-r_p50)/(q_p50-r_p50)
meas tran va_p50 FIND v(xp50.xdut.ca) AT=$&tie
meas tran vb_p50 FIND v(xp50.xdut.cb) AT=$&tie
let vdiff_mv_p50 = 1000*(va_p50-vb_p50)
meas tran h1_p50 FIND v(hp50) AT=$&td1
let dec1_p50 = h1_p50 gt vh
meas tran h2_p50 FIND v(hp50) AT=$&td2
meas tran hmax_p50 MAX v(hp50) FROM=$&hs TO=$&he
meas tran hmin_p50 MIN v(hp50) FROM=$&hs TO=$&he
let dec2_p50 = h2_p50 gt vh
let hold_p50 = ((hmin_p50 gt 1.6*vh) and (dec1_p50 eq 1)) or ((hmax_p50 lt 0.4*vh) and (dec1_p50 eq 0))
meas tran r_p75 WHEN v(xp75.ck)=$&vh RISE=1 TD=$&ck0
meas tran f_p75 WHEN v(xp75.ck)=$&vh FALL=1 TD=$&r_p75
meas tran q_p75 WHEN v(xp75.ck)=$&vh RISE=1 TD=$&f_p75
let duty_p75 = 100*(f_p75-r_p75)/(q_p75-r_p75)
meas tran va_p75 FIND v(xp75.xdut.ca) AT=$&tie
meas tran vb_p75 FIND v(xp75.xdut.cb) AT=$&tie
let vdiff_mv_p75 = 1000*(va_p75-vb_p75)
meas tran h1_p75 FIND v(hp75) AT=$&td1
let dec1_p75 = h1_p75 gt vh
meas tran h2_p75 FIND v(hp75) AT=$&td2
meas tran hmax_p75 MAX v(hp75) FROM=$&hs TO=$&he
meas tran hmin_p75 MIN v(hp75) FROM=$&hs TO=$&he
let dec2_p75 = h2_p75 gt vh
let hold_p75 = ((hmin_p75 gt 1.6*vh) and (dec1_p75 eq 1)) or ((hmax_p75 lt 0.4*vh) and (dec1_p75 eq 0))
meas tran r_s1 WHEN v(xs1.ck)=$&vh RISE=1 TD=$&ck0
meas tran f_s1 WHEN v(xs1.ck)=$&vh FALL=1 TD=$&r_s1
meas tran q_s1 WHEN v(xs1.ck)=$&vh RISE=1 TD=$&f_s1
let duty_s1 = 100*(f_s1-r_s1)/(q_s1-r_s1)
meas tran va_s1 FIND v(xs1.xdut.ca) AT=$&tie
meas tran vb_s1 FIND v(xs1.xdut.cb) AT=$&tie
let vdiff_mv_s1 = 1000*(va_s1-vb_s1)
meas tran h1_s1 FIND v(hs1) AT=$&td1
let dec1_s1 = h1_s1 gt vh
meas tran h2_s1 FIND v(hs1) AT=$&td2
meas tran hmax_s1 MAX v(hs1) FROM=$&hs TO=$&he
meas tran hmin_s1 MIN v(hs1) FROM=$&hs TO=$&he
let dec2_s1 = h2_s1 gt vh
let hold_s1 = ((hmin_s1 gt 1.6*vh) and (dec1_s1 eq 1)) or ((hmax_s1 lt 0.4*vh) and (dec1_s1 eq 0))
meas tran r_s2 WHEN v(xs2.ck)=$&vh RISE=1 TD=$&ck0
meas tran f_s2 WHEN v(xs2.ck)=$&vh FALL=1 TD=$&r_s2
meas tran q_s2 WHEN v(xs2.ck)=$&vh RISE=1 TD=$&f_s2
let duty_s2 = 100*(f_s2-r_s2)/(q_s2-r_s2)
meas tran va_s2 FIND v(xs2.xdut.ca) AT=$&tie
meas tran vb_s2 FIND v(xs2.xdut.cb) AT=$&tie
let vdiff_mv_s2 = 1000*(va_s2-vb_s2)
meas tran h1_s2 FIND v(hs2) AT=$&td1
let dec1_s2 = h1_s2 gt vh
meas tran h2_s2 FIND v(hs2) AT=$&td2
meas tran hmax_s2 MAX v(hs2) FROM=$&hs TO=$&he
meas tran hmin_s2 MIN v(hs2) FROM=$&hs TO=$&he
let dec2_s2 = h2_s2 gt vh
let hold_s2 = ((hmin_s2 gt 1.6*vh) and (dec1_s2 eq 1)) or ((hmax_s2 lt 0.4*vh) and (dec1_s2 eq 0))
meas tran r_e32_d48 WHEN v(xe32_d48.ck)=$&vh RISE=1 TD=$&ck032
meas tran f_e32_d48 WHEN v(xe32_d48.ck)=$&vh FALL=1 TD=$&r_e32_d48
meas tran q_e32_d48 WHEN v(xe32_d48.ck)=$&vh RISE=1 TD=$&f_e32_d48
let duty_e32_d48 = 100*(f_e32_d48-r_e32_d48)/(q_e32_d48-r_e32_d48)
meas tran va_e32_d48 FIND v(xe32_d48.xdut.ca) AT=$&tie32
meas tran vb_e32_d48 FIND v(xe32_d48.xdut.cb) AT=$&tie32
let vdiff_mv_e32_d48 = 1000*(va_e32_d48-vb_e32_d48)
meas tran h1_e32_d48 FIND v(he32_d48) AT=$&td32
let dec1_e32_d48 = h1_e32_d48 gt vh
meas tran r_e32_d50 WHEN v(xe32_d50.ck)=$&vh RISE=1 TD=$&ck032
meas tran f_e32_d50 WHEN v(xe32_d50.ck)=$&vh FALL=1 TD=$&r_e32_d50
meas tran q_e32_d50 WHEN v(xe32_d50.ck)=$&vh RISE=1 TD=$&f_e32_d50
let duty_e32_d50 = 100*(f_e32_d50-r_e32_d50)/(q_e32_d50-r_e32_d50)
meas tran va_e32_d50 FIND v(xe32_d50.xdut.ca) AT=$&tie32
meas tran vb_e32_d50 FIND v(xe32_d50.xdut.cb) AT=$&tie32
let vdiff_mv_e32_d50 = 1000*(va_e32_d50-vb_e32_d50)
meas tran h1_e32_d50 FIND v(he32_d50) AT=$&td32
let dec1_e32_d50 = h1_e32_d50 gt vh
meas tran r_e32_d52 WHEN v(xe32_d52.ck)=$&vh RISE=1 TD=$&ck032
meas tran f_e32_d52 WHEN v(xe32_d52.ck)=$&vh FALL=1 TD=$&r_e32_d52
meas tran q_e32_d52 WHEN v(xe32_d52.ck)=$&vh RISE=1 TD=$&f_e32_d52
let duty_e32_d52 = 100*(f_e32_d52-r_e32_d52)/(q_e32_d52-r_e32_d52)
meas tran va_e32_d52 FIND v(xe32_d52.xdut.ca) AT=$&tie32
meas tran vb_e32_d52 FIND v(xe32_d52.xdut.cb) AT=$&tie32
let vdiff_mv_e32_d52 = 1000*(va_e32_d52-vb_e32_d52)
meas tran h1_e32_d52 FIND v(he32_d52) AT=$&td32
let dec1_e32_d52 = h1_e32_d52 gt vh
meas tran r_i49 WHEN v(xi49.ck)=$&vh RISE=1 TD=$&ck0
meas tran f_i49 WHEN v(xi49.ck)=$&vh FALL=1 TD=$&r_i49
meas tran q_i49 WHEN v(xi49.ck)=$&vh RISE=1 TD=$&f_i49
let duty_i49 = 100*(f_i49-r_i49)/(q_i49-r_i49)
meas tran va_i49 FIND v(xi49.xdut.ca) AT=$&tie
meas tran vb_i49 FIND v(xi49.xdut.cb) AT=$&tie
let vdiff_mv_i49 = 1000*(va_i49-vb_i49)
meas tran h1_i49 FIND v(hi49) AT=$&td1
let dec1_i49 = h1_i49 gt vh
meas tran r_i50 WHEN v(xi50.ck)=$&vh RISE=1 TD=$&ck0
meas tran f_i50 WHEN v(xi50.ck)=$&vh FALL=1 TD=$&r_i50
meas tran q_i50 WHEN v(xi50.ck)=$&vh RISE=1 TD=$&f_i50
let duty_i50 = 100*(f_i50-r_i50)/(q_i50-r_i50)
meas tran va_i50 FIND v(xi50.xdut.ca) AT=$&tie
meas tran vb_i50 FIND v(xi50.xdut.cb) AT=$&tie
let vdiff_mv_i50 = 1000*(va_i50-vb_i50)
meas tran h1_i50 FIND v(hi50) AT=$&td1
let dec1_i50 = h1_i50 gt vh
meas tran r_i51 WHEN v(xi51.ck)=$&vh RISE=1 TD=$&ck0
meas tran f_i51 WHEN v(xi51.ck)=$&vh FALL=1 TD=$&r_i51
meas tran q_i51 WHEN v(xi51.ck)=$&vh RISE=1 TD=$&f_i51
let duty_i51 = 100*(f_i51-r_i51)/(q_i51-r_i51)
meas tran va_i51 FIND v(xi51.xdut.ca) AT=$&tie
meas tran vb_i51 FIND v(xi51.xdut.cb) AT=$&tie
let vdiff_mv_i51 = 1000*(va_i51-vb_i51)
meas tran h1_i51 FIND v(hi51) AT=$&td1
let dec1_i51 = h1_i51 gt vh
let toggle_ok_s1 = (dec1_s1 eq 1) and (dec2_s1 eq 0)
let toggle_ok_s2 = (dec1_s2 eq 0) and (dec2_s2 eq 1)
meas tran cmp2high_fall TRIG v(xs1.cmp) VAL=$&vh RISE=1 TD=$&tc2 TARG v(hs1) VAL=$&vh FALL=1 TD=$&tc2
meas tran cmp2high_rise TRIG v(xs2.cmp) VAL=$&vh RISE=1 TD=$&tc2 TARG v(hs2) VAL=$&vh RISE=1 TD=$&tc2
let cmp_to_high_fall_ps = 1e12*cmp2high_fall
let cmp_to_high_rise_ps = 1e12*cmp2high_rise
let flip_lo_pct = 0
let flip_lo_pct = (1-dec1_d45)*duty_d45 + dec1_d45*flip_lo_pct
let flip_lo_pct = (1-dec1_d48)*duty_d48 + dec1_d48*flip_lo_pct
let flip_lo_pct = (1-dec1_d49)*duty_d49 + dec1_d49*flip_lo_pct
let flip_lo_pct = (1-dec1_d49p5)*duty_d49p5 + dec1_d49p5*flip_lo_pct
let flip_lo_pct = (1-dec1_d50)*duty_d50 + dec1_d50*flip_lo_pct
let flip_lo_pct = (1-dec1_d50p5)*duty_d50p5 + dec1_d50p5*flip_lo_pct
let flip_lo_pct = (1-dec1_d51)*duty_d51 + dec1_d51*flip_lo_pct
let flip_lo_pct = (1-dec1_d52)*duty_d52 + dec1_d52*flip_lo_pct
let flip_lo_pct = (1-dec1_d55)*duty_d55 + dec1_d55*flip_lo_pct
let flip_hi_pct = 100
let flip_hi_pct = dec1_d55*duty_d55 + (1-dec1_d55)*flip_hi_pct
let flip_hi_pct = dec1_d52*duty_d52 + (1-dec1_d52)*flip_hi_pct
let flip_hi_pct = dec1_d51*duty_d51 + (1-dec1_d51)*flip_hi_pct
let flip_hi_pct = dec1_d50p5*duty_d50p5 + (1-dec1_d50p5)*flip_hi_pct
let flip_hi_pct = dec1_d50*duty_d50 + (1-dec1_d50)*flip_hi_pct
let flip_hi_pct = dec1_d49p5*duty_d49p5 + (1-dec1_d49p5)*flip_hi_pct
let flip_hi_pct = dec1_d49*duty_d49 + (1-dec1_d49)*flip_hi_pct
let flip_hi_pct = dec1_d48*duty_d48 + (1-dec1_d48)*flip_hi_pct
let flip_hi_pct = dec1_d45*duty_d45 + (1-dec1_d45)*flip_hi_pct
let nchange = (dec1_d45 ne dec1_d48) + (dec1_d48 ne dec1_d49) + (dec1_d49 ne dec1_d49p5) + (dec1_d49p5 ne dec1_d50) + (dec1_d50 ne dec1_d50p5) + (dec1_d50p5 ne dec1_d51) + (dec1_d51 ne dec1_d52) + (dec1_d52 ne dec1_d55)
let monotonic = (flip_lo_pct lt flip_hi_pct) and (nchange eq 1)
let repeat_all = ((dec1_d45 eq dec2_d45) + (dec1_d48 eq dec2_d48) + (dec1_d49 eq dec2_d49) + (dec1_d49p5 eq dec2_d49p5) + (dec1_d50 eq dec2_d50) + (dec1_d50p5 eq dec2_d50p5) + (dec1_d51 eq dec2_d51) + (dec1_d52 eq dec2_d52) + (dec1_d55 eq dec2_d55) + (dec1_p25 eq dec2_p25) + (dec1_p50 eq dec2_p50) + (dec1_p75 eq dec2_p75)) eq 12
let hold_all = (hold_d45 + hold_d48 + hold_d49 + hold_d49p5 + hold_d50 + hold_d50p5 + hold_d51 + hold_d52 + hold_d55 + hold_p25 + hold_p50 + hold_p75 + hold_s1 + hold_s2) eq 14
let gain_mv_per_pct = (vdiff_mv_d51 - vdiff_mv_d49)/(duty_d51 - duty_d49)
let int_zero_d49p5_pct = duty_d49p5 - vdiff_mv_d49p5/gain_mv_per_pct
let int_zero_d50_pct = duty_d50 - vdiff_mv_d50/gain_mv_per_pct
let int_zero_d50p5_pct = duty_d50p5 - vdiff_mv_d50p5/gain_mv_per_pct
let int_zero_p25_pct = duty_p25 - vdiff_mv_p25/gain_mv_per_pct
let int_zero_p50_pct = duty_p50 - vdiff_mv_p50/gain_mv_per_pct
let int_zero_p75_pct = duty_p75 - vdiff_mv_p75/gain_mv_per_pct
let gain_mv_per_pct_e32 = (vdiff_mv_e32_d52 - vdiff_mv_e32_d48)/(duty_e32_d52 - duty_e32_d48)
let int_zero_pct_e32 = duty_e32_d50 - vdiff_mv_e32_d50/gain_mv_per_pct_e32
let gain_mv_per_pct_inv = (vdiff_mv_i51 - vdiff_mv_i49)/(duty_i51 - duty_i49)
let int_zero_pct_inv = duty_i50 - vdiff_mv_i50/gain_mv_per_pct_inv
meas tran tib_f WHEN v(xd50.xdut.intb)=$&vh FALL=1 TD=$&t0+p8-50p
meas tran tib_r WHEN v(xd50.xdut.intb)=$&vh RISE=1 TD=$&t0+2*p8-50p
let window_err_ps = 1e12*(tib_r - tib_f - p8)
meas tran tgb_r WHEN v(xd50.xdut.gb)=$&vh RISE=1 TD=$&ck0
meas tran tga_f WHEN v(xd50.xdut.ga)=$&vh FALL=1 TD=$&ck0
meas tran tga_r WHEN v(xd50.xdut.ga)=$&vh RISE=1 TD=$&tga_f
let steer_err_ps = 1e12*((tga_r - tgb_r) - (f_d50 - r_d50))
meas tran vres_d55 FIND v(xd55.xdut.ca) AT=$&t0+4*p8-10p
let vres_mv_d55 = 1000*vres_d55
meas tran iavg AVG i(VDUT) FROM=$&t0+2*p8 TO=$&t0+5*p8
let power_uw = -1e6*iavg*v(vdd)[0]/20
print duty_d45
print dec1_d45
print va_d45
print vb_d45
print vdiff_mv_d45
print duty_d48
print dec1_d48
print va_d48
print vb_d48
print vdiff_mv_d48
print duty_d49
print dec1_d49
print va_d49
print vb_d49
print vdiff_mv_d49
print duty_d49p5
print dec1_d49p5
print va_d49p5
print vb_d49p5
print vdiff_mv_d49p5
print duty_d50
print dec1_d50
print va_d50
print vb_d50
print vdiff_mv_d50
print duty_d50p5
print dec1_d50p5
print va_d50p5
print vb_d50p5
print vdiff_mv_d50p5
print duty_d51
print dec1_d51
print va_d51
print vb_d51
print vdiff_mv_d51
print duty_d52
print dec1_d52
print va_d52
print vb_d52
print vdiff_mv_d52
print duty_d55
print dec1_d55
print va_d55
print vb_d55
print vdiff_mv_d55
print duty_p25
print dec1_p25
print vdiff_mv_p25
print duty_p50
print dec1_p50
print vdiff_mv_p50
print duty_p75
print dec1_p75
print vdiff_mv_p75
print duty_e32_d48
print dec1_e32_d48
print va_e32_d48
print vb_e32_d48
print vdiff_mv_e32_d48
print duty_e32_d50
print dec1_e32_d50
print va_e32_d50
print vb_e32_d50
print vdiff_mv_e32_d50
print duty_e32_d52
print dec1_e32_d52
print va_e32_d52
print vb_e32_d52
print vdiff_mv_e32_d52
print duty_i49
print dec1_i49
print va_i49
print vb_i49
print vdiff_mv_i49
print duty_i50
print dec1_i50
print va_i50
print vb_i50
print vdiff_mv_i50
print duty_i51
print dec1_i51
print va_i51
print vb_i51
print vdiff_mv_i51
print flip_lo_pct
print flip_hi_pct
print monotonic
print repeat_all
print hold_all
print toggle_ok_s1
print toggle_ok_s2
print cmp_to_high_fall_ps
print cmp_to_high_rise_ps
print gain_mv_per_pct
print int_zero_d49p5_pct
print int_zero_d50_pct
print int_zero_d50p5_pct
print int_zero_p25_pct
print int_zero_p50_pct
print int_zero_p75_pct
print gain_mv_per_pct_e32
print int_zero_pct_e32
print gain_mv_per_pct_inv
print int_zero_pct_inv
print window_err_ps
print steer_err_ps
print vres_mv_d55
print power_uw
.endc
.end
