* pmix_tb: bench of the phase mixer (schematic, pre-layout)
*
* One pmix, driven as in a line. TA and TB come from two copies of a coarse tap: a pulse
* source with 8 ps edges through 200 ohm, an nfin=2 inverter, then a NAND2 of nfin=ntap (3, the
* size of the coarse section's output NAND2) with its other input high. The taps are spaced
* by dsp: 25 ps at tt, 32 ps at ss, 20 ps at ff (chosen from vdd, which tells the corners
* apart), one coarse stage. F0..F15 come from the kit's INVx1_ASAP7_75t_L, each fed from a
* PWL source through 1 kohm. OUT carries a copy of the XOR's input devices (two nmos and two
* pmos of nfin=2) and cwire.
*
* The clock is 2.4 GHz (half of 4.8 GHz, the rate of E and O). Each of steps 0..19 holds one code for
* two periods: the code changes 40 ps before the first rising edge, while MIX is at a rail
* (a quiet point), the first period settles, and the second period's rising and falling
* edges are measured. Steps 0..16 are codes n = 0..16 with TB later than TA (even segment).
* Steps 17..19 swap the taps (TB earlier by dsp, odd segment) at codes 4, 8, 12; with TB
* early, code n must give the delay of code 16-n measured from the early tap, so
* swp_r(n) = (TB edge to OUT at code n) - dr(16-n) must be near zero.
*
* Prints, in seconds: dr<n>, df<n> (TA edge to OUT edge at vdd/2, rising and falling), and
* mm<n> = dr<n> - df<n>; step_r/step_f (mean step, (d16-d0)/16), dnl_r<k>/dnl_f<k> (step k
* from code k-1 to k, in steps, minus 1), inl_r<n>/inl_f<n> (in steps, endpoint line),
* their worst magnitudes, the tap spacing and edges, MIX and S2 transition times, OUT's
* edges; p_pmix (W) is the cell's own supply at code 8 over two periods, p_taps the two tap
* copies' supply (pre-driver inverters included).
.include header.spice
.include cells.spice
.options method=trap
.param per=416.667p t0=100p tr=8p
.param dsp={vdd>0.72 ? 20p : vdd<0.68 ? 32p : 25p}
.param tq=40p
* tap NAND2 size (nfin); 3 is the coarse section's output NAND2
.param ntap=3

VDD VDD 0 {vdd}
VDDP VDDP 0 {vdd}
VDDT VDDT 0 {vdd}
VSS VSS 0 0

* tap drivers: source, 200 ohm, nfin=2 inverter, NAND2 of nfin=ntap (other input high)
.subckt tapdrv s y vdd vss
R1 s r 200
Np1 b r vdd vdd pmos_lvt l=20n nfin=2
Nn1 b r vss vss nmos_lvt l=20n nfin=2
Np2 y b vdd vdd pmos_lvt l=20n nfin={ntap}
Np3 y vdd vdd vdd pmos_lvt l=20n nfin={ntap}
Nn2 y b m vss nmos_lvt l=20n nfin={ntap}
Nn3 m vdd vss vss nmos_lvt l=20n nfin={ntap}
Cb b vss {cwire}
Cm m vss {cwire}
Cy y vss {cwire}
.ends tapdrv

* TA: a plain pulse. TB: the same, dsp later for steps 0..16 and dsp earlier for steps 17..19
VTA SA 0 PULSE(0 {vdd} {t0} {tr} {tr} {per/2-tr} {per})
VTB SB 0 PWL(0 0
+ {t0+0*per+dsp} 0 {t0+0*per+dsp+tr} {vdd} {t0+0*per+per/2+dsp} {vdd} {t0+0*per+per/2+dsp+tr} 0
+ {t0+1*per+dsp} 0 {t0+1*per+dsp+tr} {vdd} {t0+1*per+per/2+dsp} {vdd} {t0+1*per+per/2+dsp+tr} 0
+ {t0+2*per+dsp} 0 {t0+2*per+dsp+tr} {vdd} {t0+2*per+per/2+dsp} {vdd} {t0+2*per+per/2+dsp+tr} 0
+ {t0+3*per+dsp} 0 {t0+3*per+dsp+tr} {vdd} {t0+3*per+per/2+dsp} {vdd} {t0+3*per+per/2+dsp+tr} 0
+ {t0+4*per+dsp} 0 {t0+4*per+dsp+tr} {vdd} {t0+4*per+per/2+dsp} {vdd} {t0+4*per+per/2+dsp+tr} 0
+ {t0+5*per+dsp} 0 {t0+5*per+dsp+tr} {vdd} {t0+5*per+per/2+dsp} {vdd} {t0+5*per+per/2+dsp+tr} 0
+ {t0+6*per+dsp} 0 {t0+6*per+dsp+tr} {vdd} {t0+6*per+per/2+dsp} {vdd} {t0+6*per+per/2+dsp+tr} 0
+ {t0+7*per+dsp} 0 {t0+7*per+dsp+tr} {vdd} {t0+7*per+per/2+dsp} {vdd} {t0+7*per+per/2+dsp+tr} 0
+ {t0+8*per+dsp} 0 {t0+8*per+dsp+tr} {vdd} {t0+8*per+per/2+dsp} {vdd} {t0+8*per+per/2+dsp+tr} 0
+ {t0+9*per+dsp} 0 {t0+9*per+dsp+tr} {vdd} {t0+9*per+per/2+dsp} {vdd} {t0+9*per+per/2+dsp+tr} 0
+ {t0+10*per+dsp} 0 {t0+10*per+dsp+tr} {vdd} {t0+10*per+per/2+dsp} {vdd} {t0+10*per+per/2+dsp+tr} 0
+ {t0+11*per+dsp} 0 {t0+11*per+dsp+tr} {vdd} {t0+11*per+per/2+dsp} {vdd} {t0+11*per+per/2+dsp+tr} 0
+ {t0+12*per+dsp} 0 {t0+12*per+dsp+tr} {vdd} {t0+12*per+per/2+dsp} {vdd} {t0+12*per+per/2+dsp+tr} 0
+ {t0+13*per+dsp} 0 {t0+13*per+dsp+tr} {vdd} {t0+13*per+per/2+dsp} {vdd} {t0+13*per+per/2+dsp+tr} 0
+ {t0+14*per+dsp} 0 {t0+14*per+dsp+tr} {vdd} {t0+14*per+per/2+dsp} {vdd} {t0+14*per+per/2+dsp+tr} 0
+ {t0+15*per+dsp} 0 {t0+15*per+dsp+tr} {vdd} {t0+15*per+per/2+dsp} {vdd} {t0+15*per+per/2+dsp+tr} 0
+ {t0+16*per+dsp} 0 {t0+16*per+dsp+tr} {vdd} {t0+16*per+per/2+dsp} {vdd} {t0+16*per+per/2+dsp+tr} 0
+ {t0+17*per+dsp} 0 {t0+17*per+dsp+tr} {vdd} {t0+17*per+per/2+dsp} {vdd} {t0+17*per+per/2+dsp+tr} 0
+ {t0+18*per+dsp} 0 {t0+18*per+dsp+tr} {vdd} {t0+18*per+per/2+dsp} {vdd} {t0+18*per+per/2+dsp+tr} 0
+ {t0+19*per+dsp} 0 {t0+19*per+dsp+tr} {vdd} {t0+19*per+per/2+dsp} {vdd} {t0+19*per+per/2+dsp+tr} 0
+ {t0+20*per+dsp} 0 {t0+20*per+dsp+tr} {vdd} {t0+20*per+per/2+dsp} {vdd} {t0+20*per+per/2+dsp+tr} 0
+ {t0+21*per+dsp} 0 {t0+21*per+dsp+tr} {vdd} {t0+21*per+per/2+dsp} {vdd} {t0+21*per+per/2+dsp+tr} 0
+ {t0+22*per+dsp} 0 {t0+22*per+dsp+tr} {vdd} {t0+22*per+per/2+dsp} {vdd} {t0+22*per+per/2+dsp+tr} 0
+ {t0+23*per+dsp} 0 {t0+23*per+dsp+tr} {vdd} {t0+23*per+per/2+dsp} {vdd} {t0+23*per+per/2+dsp+tr} 0
+ {t0+24*per+dsp} 0 {t0+24*per+dsp+tr} {vdd} {t0+24*per+per/2+dsp} {vdd} {t0+24*per+per/2+dsp+tr} 0
+ {t0+25*per+dsp} 0 {t0+25*per+dsp+tr} {vdd} {t0+25*per+per/2+dsp} {vdd} {t0+25*per+per/2+dsp+tr} 0
+ {t0+26*per+dsp} 0 {t0+26*per+dsp+tr} {vdd} {t0+26*per+per/2+dsp} {vdd} {t0+26*per+per/2+dsp+tr} 0
+ {t0+27*per+dsp} 0 {t0+27*per+dsp+tr} {vdd} {t0+27*per+per/2+dsp} {vdd} {t0+27*per+per/2+dsp+tr} 0
+ {t0+28*per+dsp} 0 {t0+28*per+dsp+tr} {vdd} {t0+28*per+per/2+dsp} {vdd} {t0+28*per+per/2+dsp+tr} 0
+ {t0+29*per+dsp} 0 {t0+29*per+dsp+tr} {vdd} {t0+29*per+per/2+dsp} {vdd} {t0+29*per+per/2+dsp+tr} 0
+ {t0+30*per+dsp} 0 {t0+30*per+dsp+tr} {vdd} {t0+30*per+per/2+dsp} {vdd} {t0+30*per+per/2+dsp+tr} 0
+ {t0+31*per+dsp} 0 {t0+31*per+dsp+tr} {vdd} {t0+31*per+per/2+dsp} {vdd} {t0+31*per+per/2+dsp+tr} 0
+ {t0+32*per+dsp} 0 {t0+32*per+dsp+tr} {vdd} {t0+32*per+per/2+dsp} {vdd} {t0+32*per+per/2+dsp+tr} 0
+ {t0+33*per+dsp} 0 {t0+33*per+dsp+tr} {vdd} {t0+33*per+per/2+dsp} {vdd} {t0+33*per+per/2+dsp+tr} 0
+ {t0+34*per-dsp} 0 {t0+34*per-dsp+tr} {vdd} {t0+34*per+per/2-dsp} {vdd} {t0+34*per+per/2-dsp+tr} 0
+ {t0+35*per-dsp} 0 {t0+35*per-dsp+tr} {vdd} {t0+35*per+per/2-dsp} {vdd} {t0+35*per+per/2-dsp+tr} 0
+ {t0+36*per-dsp} 0 {t0+36*per-dsp+tr} {vdd} {t0+36*per+per/2-dsp} {vdd} {t0+36*per+per/2-dsp+tr} 0
+ {t0+37*per-dsp} 0 {t0+37*per-dsp+tr} {vdd} {t0+37*per+per/2-dsp} {vdd} {t0+37*per+per/2-dsp+tr} 0
+ {t0+38*per-dsp} 0 {t0+38*per-dsp+tr} {vdd} {t0+38*per+per/2-dsp} {vdd} {t0+38*per+per/2-dsp+tr} 0
+ {t0+39*per-dsp} 0 {t0+39*per-dsp+tr} {vdd} {t0+39*per+per/2-dsp} {vdd} {t0+39*per+per/2-dsp+tr} 0
+ )
XDA SA TA VDDT VSS tapdrv
XDB SB TB VDDT VSS tapdrv

* F bits: PWL (the complement of the bit) through 1 kohm into the kit inverter
VF0 FS0 0 PWL(0 {vdd} {t0+2*per-tq} {vdd} {t0+2*per-tq+10p} 0)
RF0 FS0 FR0 1k
XF0 VSS VDD FR0 F0 INVx1_ASAP7_75t_L
VF1 FS1 0 PWL(0 {vdd} {t0+4*per-tq} {vdd} {t0+4*per-tq+10p} 0)
RF1 FS1 FR1 1k
XF1 VSS VDD FR1 F1 INVx1_ASAP7_75t_L
VF2 FS2 0 PWL(0 {vdd} {t0+6*per-tq} {vdd} {t0+6*per-tq+10p} 0)
RF2 FS2 FR2 1k
XF2 VSS VDD FR2 F2 INVx1_ASAP7_75t_L
VF3 FS3 0 PWL(0 {vdd} {t0+8*per-tq} {vdd} {t0+8*per-tq+10p} 0)
RF3 FS3 FR3 1k
XF3 VSS VDD FR3 F3 INVx1_ASAP7_75t_L
VF4 FS4 0 PWL(0 {vdd} {t0+10*per-tq} {vdd} {t0+10*per-tq+10p} 0 {t0+34*per-tq} 0 {t0+34*per-tq+10p} {vdd} {t0+36*per-tq} {vdd} {t0+36*per-tq+10p} 0)
RF4 FS4 FR4 1k
XF4 VSS VDD FR4 F4 INVx1_ASAP7_75t_L
VF5 FS5 0 PWL(0 {vdd} {t0+12*per-tq} {vdd} {t0+12*per-tq+10p} 0 {t0+34*per-tq} 0 {t0+34*per-tq+10p} {vdd} {t0+36*per-tq} {vdd} {t0+36*per-tq+10p} 0)
RF5 FS5 FR5 1k
XF5 VSS VDD FR5 F5 INVx1_ASAP7_75t_L
VF6 FS6 0 PWL(0 {vdd} {t0+14*per-tq} {vdd} {t0+14*per-tq+10p} 0 {t0+34*per-tq} 0 {t0+34*per-tq+10p} {vdd} {t0+36*per-tq} {vdd} {t0+36*per-tq+10p} 0)
RF6 FS6 FR6 1k
XF6 VSS VDD FR6 F6 INVx1_ASAP7_75t_L
VF7 FS7 0 PWL(0 {vdd} {t0+16*per-tq} {vdd} {t0+16*per-tq+10p} 0 {t0+34*per-tq} 0 {t0+34*per-tq+10p} {vdd} {t0+36*per-tq} {vdd} {t0+36*per-tq+10p} 0)
RF7 FS7 FR7 1k
XF7 VSS VDD FR7 F7 INVx1_ASAP7_75t_L
VF8 FS8 0 PWL(0 {vdd} {t0+18*per-tq} {vdd} {t0+18*per-tq+10p} 0 {t0+34*per-tq} 0 {t0+34*per-tq+10p} {vdd} {t0+38*per-tq} {vdd} {t0+38*per-tq+10p} 0)
RF8 FS8 FR8 1k
XF8 VSS VDD FR8 F8 INVx1_ASAP7_75t_L
VF9 FS9 0 PWL(0 {vdd} {t0+20*per-tq} {vdd} {t0+20*per-tq+10p} 0 {t0+34*per-tq} 0 {t0+34*per-tq+10p} {vdd} {t0+38*per-tq} {vdd} {t0+38*per-tq+10p} 0)
RF9 FS9 FR9 1k
XF9 VSS VDD FR9 F9 INVx1_ASAP7_75t_L
VF10 FS10 0 PWL(0 {vdd} {t0+22*per-tq} {vdd} {t0+22*per-tq+10p} 0 {t0+34*per-tq} 0 {t0+34*per-tq+10p} {vdd} {t0+38*per-tq} {vdd} {t0+38*per-tq+10p} 0)
RF10 FS10 FR10 1k
XF10 VSS VDD FR10 F10 INVx1_ASAP7_75t_L
VF11 FS11 0 PWL(0 {vdd} {t0+24*per-tq} {vdd} {t0+24*per-tq+10p} 0 {t0+34*per-tq} 0 {t0+34*per-tq+10p} {vdd} {t0+38*per-tq} {vdd} {t0+38*per-tq+10p} 0)
RF11 FS11 FR11 1k
XF11 VSS VDD FR11 F11 INVx1_ASAP7_75t_L
VF12 FS12 0 PWL(0 {vdd} {t0+26*per-tq} {vdd} {t0+26*per-tq+10p} 0 {t0+34*per-tq} 0 {t0+34*per-tq+10p} {vdd})
RF12 FS12 FR12 1k
XF12 VSS VDD FR12 F12 INVx1_ASAP7_75t_L
VF13 FS13 0 PWL(0 {vdd} {t0+28*per-tq} {vdd} {t0+28*per-tq+10p} 0 {t0+34*per-tq} 0 {t0+34*per-tq+10p} {vdd})
RF13 FS13 FR13 1k
XF13 VSS VDD FR13 F13 INVx1_ASAP7_75t_L
VF14 FS14 0 PWL(0 {vdd} {t0+30*per-tq} {vdd} {t0+30*per-tq+10p} 0 {t0+34*per-tq} 0 {t0+34*per-tq+10p} {vdd})
RF14 FS14 FR14 1k
XF14 VSS VDD FR14 F14 INVx1_ASAP7_75t_L
VF15 FS15 0 PWL(0 {vdd} {t0+32*per-tq} {vdd} {t0+32*per-tq+10p} 0 {t0+34*per-tq} 0 {t0+34*per-tq+10p} {vdd})
RF15 FS15 FR15 1k
XF15 VSS VDD FR15 F15 INVx1_ASAP7_75t_L

XM TA TB F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 OUT VDDP VSS pmix

* load: the XOR input, two nmos and two pmos gates of nfin=2, and cwire
* (each drain returns to its source rail through 10 kohm, so no device has all its other
* terminals on one node)
NLN1 LN1 OUT VSS VSS nmos_lvt l=20n nfin=2
RLN1 LN1 VSS 10k
NLP1 LP1 OUT VDD VDD pmos_lvt l=20n nfin=2
RLP1 LP1 VDD 10k
NLN2 LN2 OUT VSS VSS nmos_lvt l=20n nfin=2
RLN2 LN2 VSS 10k
NLP2 LP2 OUT VDD VDD pmos_lvt l=20n nfin=2
RLP2 LP2 VDD 10k
CLW OUT VSS {cwire}

.tran 0.5p {t0+40*per+60p}

* delays: step j = code n is measured on edge 2j+2 (its second period)
.meas tran dr0 TRIG v(TA) VAL={vdd/2} RISE=2 TARG v(OUT) VAL={vdd/2} RISE=2
.meas tran df0 TRIG v(TA) VAL={vdd/2} FALL=2 TARG v(OUT) VAL={vdd/2} FALL=2
.meas tran dr1 TRIG v(TA) VAL={vdd/2} RISE=4 TARG v(OUT) VAL={vdd/2} RISE=4
.meas tran df1 TRIG v(TA) VAL={vdd/2} FALL=4 TARG v(OUT) VAL={vdd/2} FALL=4
.meas tran dr2 TRIG v(TA) VAL={vdd/2} RISE=6 TARG v(OUT) VAL={vdd/2} RISE=6
.meas tran df2 TRIG v(TA) VAL={vdd/2} FALL=6 TARG v(OUT) VAL={vdd/2} FALL=6
.meas tran dr3 TRIG v(TA) VAL={vdd/2} RISE=8 TARG v(OUT) VAL={vdd/2} RISE=8
.meas tran df3 TRIG v(TA) VAL={vdd/2} FALL=8 TARG v(OUT) VAL={vdd/2} FALL=8
.meas tran dr4 TRIG v(TA) VAL={vdd/2} RISE=10 TARG v(OUT) VAL={vdd/2} RISE=10
.meas tran df4 TRIG v(TA) VAL={vdd/2} FALL=10 TARG v(OUT) VAL={vdd/2} FALL=10
.meas tran dr5 TRIG v(TA) VAL={vdd/2} RISE=12 TARG v(OUT) VAL={vdd/2} RISE=12
.meas tran df5 TRIG v(TA) VAL={vdd/2} FALL=12 TARG v(OUT) VAL={vdd/2} FALL=12
.meas tran dr6 TRIG v(TA) VAL={vdd/2} RISE=14 TARG v(OUT) VAL={vdd/2} RISE=14
.meas tran df6 TRIG v(TA) VAL={vdd/2} FALL=14 TARG v(OUT) VAL={vdd/2} FALL=14
.meas tran dr7 TRIG v(TA) VAL={vdd/2} RISE=16 TARG v(OUT) VAL={vdd/2} RISE=16
.meas tran df7 TRIG v(TA) VAL={vdd/2} FALL=16 TARG v(OUT) VAL={vdd/2} FALL=16
.meas tran dr8 TRIG v(TA) VAL={vdd/2} RISE=18 TARG v(OUT) VAL={vdd/2} RISE=18
.meas tran df8 TRIG v(TA) VAL={vdd/2} FALL=18 TARG v(OUT) VAL={vdd/2} FALL=18
.meas tran dr9 TRIG v(TA) VAL={vdd/2} RISE=20 TARG v(OUT) VAL={vdd/2} RISE=20
.meas tran df9 TRIG v(TA) VAL={vdd/2} FALL=20 TARG v(OUT) VAL={vdd/2} FALL=20
.meas tran dr10 TRIG v(TA) VAL={vdd/2} RISE=22 TARG v(OUT) VAL={vdd/2} RISE=22
.meas tran df10 TRIG v(TA) VAL={vdd/2} FALL=22 TARG v(OUT) VAL={vdd/2} FALL=22
.meas tran dr11 TRIG v(TA) VAL={vdd/2} RISE=24 TARG v(OUT) VAL={vdd/2} RISE=24
.meas tran df11 TRIG v(TA) VAL={vdd/2} FALL=24 TARG v(OUT) VAL={vdd/2} FALL=24
.meas tran dr12 TRIG v(TA) VAL={vdd/2} RISE=26 TARG v(OUT) VAL={vdd/2} RISE=26
.meas tran df12 TRIG v(TA) VAL={vdd/2} FALL=26 TARG v(OUT) VAL={vdd/2} FALL=26
.meas tran dr13 TRIG v(TA) VAL={vdd/2} RISE=28 TARG v(OUT) VAL={vdd/2} RISE=28
.meas tran df13 TRIG v(TA) VAL={vdd/2} FALL=28 TARG v(OUT) VAL={vdd/2} FALL=28
.meas tran dr14 TRIG v(TA) VAL={vdd/2} RISE=30 TARG v(OUT) VAL={vdd/2} RISE=30
.meas tran df14 TRIG v(TA) VAL={vdd/2} FALL=30 TARG v(OUT) VAL={vdd/2} FALL=30
.meas tran dr15 TRIG v(TA) VAL={vdd/2} RISE=32 TARG v(OUT) VAL={vdd/2} RISE=32
.meas tran df15 TRIG v(TA) VAL={vdd/2} FALL=32 TARG v(OUT) VAL={vdd/2} FALL=32
.meas tran dr16 TRIG v(TA) VAL={vdd/2} RISE=34 TARG v(OUT) VAL={vdd/2} RISE=34
.meas tran df16 TRIG v(TA) VAL={vdd/2} FALL=34 TARG v(OUT) VAL={vdd/2} FALL=34
.meas tran mm0 PARAM='dr0-df0'
.meas tran mm1 PARAM='dr1-df1'
.meas tran mm2 PARAM='dr2-df2'
.meas tran mm3 PARAM='dr3-df3'
.meas tran mm4 PARAM='dr4-df4'
.meas tran mm5 PARAM='dr5-df5'
.meas tran mm6 PARAM='dr6-df6'
.meas tran mm7 PARAM='dr7-df7'
.meas tran mm8 PARAM='dr8-df8'
.meas tran mm9 PARAM='dr9-df9'
.meas tran mm10 PARAM='dr10-df10'
.meas tran mm11 PARAM='dr11-df11'
.meas tran mm12 PARAM='dr12-df12'
.meas tran mm13 PARAM='dr13-df13'
.meas tran mm14 PARAM='dr14-df14'
.meas tran mm15 PARAM='dr15-df15'
.meas tran mm16 PARAM='dr16-df16'
.meas tran step_r PARAM='(dr16-dr0)/16'
.meas tran dnl_r1 PARAM='(dr1-dr0)/step_r-1'
.meas tran dnl_r2 PARAM='(dr2-dr1)/step_r-1'
.meas tran dnl_r3 PARAM='(dr3-dr2)/step_r-1'
.meas tran dnl_r4 PARAM='(dr4-dr3)/step_r-1'
.meas tran dnl_r5 PARAM='(dr5-dr4)/step_r-1'
.meas tran dnl_r6 PARAM='(dr6-dr5)/step_r-1'
.meas tran dnl_r7 PARAM='(dr7-dr6)/step_r-1'
.meas tran dnl_r8 PARAM='(dr8-dr7)/step_r-1'
.meas tran dnl_r9 PARAM='(dr9-dr8)/step_r-1'
.meas tran dnl_r10 PARAM='(dr10-dr9)/step_r-1'
.meas tran dnl_r11 PARAM='(dr11-dr10)/step_r-1'
.meas tran dnl_r12 PARAM='(dr12-dr11)/step_r-1'
.meas tran dnl_r13 PARAM='(dr13-dr12)/step_r-1'
.meas tran dnl_r14 PARAM='(dr14-dr13)/step_r-1'
.meas tran dnl_r15 PARAM='(dr15-dr14)/step_r-1'
.meas tran dnl_r16 PARAM='(dr16-dr15)/step_r-1'
.meas tran inl_r1 PARAM='(dr1-dr0)/step_r-1'
.meas tran inl_r2 PARAM='(dr2-dr0)/step_r-2'
.meas tran inl_r3 PARAM='(dr3-dr0)/step_r-3'
.meas tran inl_r4 PARAM='(dr4-dr0)/step_r-4'
.meas tran inl_r5 PARAM='(dr5-dr0)/step_r-5'
.meas tran inl_r6 PARAM='(dr6-dr0)/step_r-6'
.meas tran inl_r7 PARAM='(dr7-dr0)/step_r-7'
.meas tran inl_r8 PARAM='(dr8-dr0)/step_r-8'
.meas tran inl_r9 PARAM='(dr9-dr0)/step_r-9'
.meas tran inl_r10 PARAM='(dr10-dr0)/step_r-10'
.meas tran inl_r11 PARAM='(dr11-dr0)/step_r-11'
.meas tran inl_r12 PARAM='(dr12-dr0)/step_r-12'
.meas tran inl_r13 PARAM='(dr13-dr0)/step_r-13'
.meas tran inl_r14 PARAM='(dr14-dr0)/step_r-14'
.meas tran inl_r15 PARAM='(dr15-dr0)/step_r-15'
.meas tran step_f PARAM='(df16-df0)/16'
.meas tran dnl_f1 PARAM='(df1-df0)/step_f-1'
.meas tran dnl_f2 PARAM='(df2-df1)/step_f-1'
.meas tran dnl_f3 PARAM='(df3-df2)/step_f-1'
.meas tran dnl_f4 PARAM='(df4-df3)/step_f-1'
.meas tran dnl_f5 PARAM='(df5-df4)/step_f-1'
.meas tran dnl_f6 PARAM='(df6-df5)/step_f-1'
.meas tran dnl_f7 PARAM='(df7-df6)/step_f-1'
.meas tran dnl_f8 PARAM='(df8-df7)/step_f-1'
.meas tran dnl_f9 PARAM='(df9-df8)/step_f-1'
.meas tran dnl_f10 PARAM='(df10-df9)/step_f-1'
.meas tran dnl_f11 PARAM='(df11-df10)/step_f-1'
.meas tran dnl_f12 PARAM='(df12-df11)/step_f-1'
.meas tran dnl_f13 PARAM='(df13-df12)/step_f-1'
.meas tran dnl_f14 PARAM='(df14-df13)/step_f-1'
.meas tran dnl_f15 PARAM='(df15-df14)/step_f-1'
.meas tran dnl_f16 PARAM='(df16-df15)/step_f-1'
.meas tran inl_f1 PARAM='(df1-df0)/step_f-1'
.meas tran inl_f2 PARAM='(df2-df0)/step_f-2'
.meas tran inl_f3 PARAM='(df3-df0)/step_f-3'
.meas tran inl_f4 PARAM='(df4-df0)/step_f-4'
.meas tran inl_f5 PARAM='(df5-df0)/step_f-5'
.meas tran inl_f6 PARAM='(df6-df0)/step_f-6'
.meas tran inl_f7 PARAM='(df7-df0)/step_f-7'
.meas tran inl_f8 PARAM='(df8-df0)/step_f-8'
.meas tran inl_f9 PARAM='(df9-df0)/step_f-9'
.meas tran inl_f10 PARAM='(df10-df0)/step_f-10'
.meas tran inl_f11 PARAM='(df11-df0)/step_f-11'
.meas tran inl_f12 PARAM='(df12-df0)/step_f-12'
.meas tran inl_f13 PARAM='(df13-df0)/step_f-13'
.meas tran inl_f14 PARAM='(df14-df0)/step_f-14'
.meas tran inl_f15 PARAM='(df15-df0)/step_f-15'
.meas tran dnl_r_max PARAM='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(abs(dnl_r1),abs(dnl_r2)),abs(dnl_r3)),abs(dnl_r4)),abs(dnl_r5)),abs(dnl_r6)),abs(dnl_r7)),abs(dnl_r8)),abs(dnl_r9)),abs(dnl_r10)),abs(dnl_r11)),abs(dnl_r12)),abs(dnl_r13)),abs(dnl_r14)),abs(dnl_r15)),abs(dnl_r16))'
.meas tran inl_r_max PARAM='max(max(max(max(max(max(max(max(max(max(max(max(max(max(abs(inl_r1),abs(inl_r2)),abs(inl_r3)),abs(inl_r4)),abs(inl_r5)),abs(inl_r6)),abs(inl_r7)),abs(inl_r8)),abs(inl_r9)),abs(inl_r10)),abs(inl_r11)),abs(inl_r12)),abs(inl_r13)),abs(inl_r14)),abs(inl_r15))'
.meas tran dnl_f_max PARAM='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(abs(dnl_f1),abs(dnl_f2)),abs(dnl_f3)),abs(dnl_f4)),abs(dnl_f5)),abs(dnl_f6)),abs(dnl_f7)),abs(dnl_f8)),abs(dnl_f9)),abs(dnl_f10)),abs(dnl_f11)),abs(dnl_f12)),abs(dnl_f13)),abs(dnl_f14)),abs(dnl_f15)),abs(dnl_f16))'
.meas tran inl_f_max PARAM='max(max(max(max(max(max(max(max(max(max(max(max(max(max(abs(inl_f1),abs(inl_f2)),abs(inl_f3)),abs(inl_f4)),abs(inl_f5)),abs(inl_f6)),abs(inl_f7)),abs(inl_f8)),abs(inl_f9)),abs(inl_f10)),abs(inl_f11)),abs(inl_f12)),abs(inl_f13)),abs(inl_f14)),abs(inl_f15))'
.meas tran mm_max PARAM='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(abs(mm0),abs(mm1)),abs(mm2)),abs(mm3)),abs(mm4)),abs(mm5)),abs(mm6)),abs(mm7)),abs(mm8)),abs(mm9)),abs(mm10)),abs(mm11)),abs(mm12)),abs(mm13)),abs(mm14)),abs(mm15)),abs(mm16))'

* swapped taps (TB early): TB edge to OUT, against the delay of code 16-n
.meas tran dsr4 TRIG v(TB) VAL={vdd/2} RISE=36 TARG v(OUT) VAL={vdd/2} RISE=36
.meas tran dsf4 TRIG v(TB) VAL={vdd/2} FALL=36 TARG v(OUT) VAL={vdd/2} FALL=36
.meas tran swp_r4 PARAM='dsr4-dr12'
.meas tran swp_f4 PARAM='dsf4-df12'
.meas tran dsr8 TRIG v(TB) VAL={vdd/2} RISE=38 TARG v(OUT) VAL={vdd/2} RISE=38
.meas tran dsf8 TRIG v(TB) VAL={vdd/2} FALL=38 TARG v(OUT) VAL={vdd/2} FALL=38
.meas tran swp_r8 PARAM='dsr8-dr8'
.meas tran swp_f8 PARAM='dsf8-df8'
.meas tran dsr12 TRIG v(TB) VAL={vdd/2} RISE=40 TARG v(OUT) VAL={vdd/2} RISE=40
.meas tran dsf12 TRIG v(TB) VAL={vdd/2} FALL=40 TARG v(OUT) VAL={vdd/2} FALL=40
.meas tran swp_r12 PARAM='dsr12-dr4'
.meas tran swp_f12 PARAM='dsf12-df4'

* taps: spacing at codes 0, 8, 16 and 10-90 edges at code 8
.meas tran sp_r0 TRIG v(TA) VAL={vdd/2} RISE=2 TARG v(TB) VAL={vdd/2} RISE=2
.meas tran sp_f0 TRIG v(TA) VAL={vdd/2} FALL=2 TARG v(TB) VAL={vdd/2} FALL=2
.meas tran sp_r8 TRIG v(TA) VAL={vdd/2} RISE=18 TARG v(TB) VAL={vdd/2} RISE=18
.meas tran sp_f8 TRIG v(TA) VAL={vdd/2} FALL=18 TARG v(TB) VAL={vdd/2} FALL=18
.meas tran sp_r16 TRIG v(TA) VAL={vdd/2} RISE=34 TARG v(TB) VAL={vdd/2} RISE=34
.meas tran sp_f16 TRIG v(TA) VAL={vdd/2} FALL=34 TARG v(TB) VAL={vdd/2} FALL=34
.meas tran ta_tr TRIG v(TA) VAL={0.1*vdd} RISE=18 TARG v(TA) VAL={0.9*vdd} RISE=18
.meas tran ta_tf TRIG v(TA) VAL={0.9*vdd} FALL=18 TARG v(TA) VAL={0.1*vdd} FALL=18
.meas tran tb_tr TRIG v(TB) VAL={0.1*vdd} RISE=18 TARG v(TB) VAL={0.9*vdd} RISE=18
.meas tran tb_tf TRIG v(TB) VAL={0.9*vdd} FALL=18 TARG v(TB) VAL={0.1*vdd} FALL=18
.meas tran out_tr TRIG v(OUT) VAL={0.1*vdd} RISE=18 TARG v(OUT) VAL={0.9*vdd} RISE=18
.meas tran out_tf TRIG v(OUT) VAL={0.9*vdd} FALL=18 TARG v(OUT) VAL={0.1*vdd} FALL=18
.meas tran mix_tf0 TRIG v(xm.mix) VAL={0.9*vdd} FALL=2 TARG v(xm.mix) VAL={0.1*vdd} FALL=2
.meas tran mix_tr0 TRIG v(xm.mix) VAL={0.1*vdd} RISE=2 TARG v(xm.mix) VAL={0.9*vdd} RISE=2
.meas tran s2_tr0 TRIG v(xm.s2) VAL={0.1*vdd} RISE=2 TARG v(xm.s2) VAL={0.9*vdd} RISE=2
.meas tran s2_tf0 TRIG v(xm.s2) VAL={0.9*vdd} FALL=2 TARG v(xm.s2) VAL={0.1*vdd} FALL=2
.meas tran mix_tf16 TRIG v(xm.mix) VAL={0.9*vdd} FALL=34 TARG v(xm.mix) VAL={0.1*vdd} FALL=34
.meas tran mix_tr16 TRIG v(xm.mix) VAL={0.1*vdd} RISE=34 TARG v(xm.mix) VAL={0.9*vdd} RISE=34
.meas tran s2_tr16 TRIG v(xm.s2) VAL={0.1*vdd} RISE=34 TARG v(xm.s2) VAL={0.9*vdd} RISE=34
.meas tran s2_tf16 TRIG v(xm.s2) VAL={0.9*vdd} FALL=34 TARG v(xm.s2) VAL={0.1*vdd} FALL=34

* power at 2.4 GHz, code 8, over its two periods
.meas tran i_pmix AVG i(VDDP) FROM={t0+16*per} TO={t0+18*per}
.meas tran i_taps AVG i(VDDT) FROM={t0+16*per} TO={t0+18*per}
.meas tran p_pmix PARAM='-i_pmix*vdd'
.meas tran p_taps PARAM='-i_taps*vdd'
.end
