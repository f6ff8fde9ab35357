* pmix_tb: bench of the phase mixer (schematic, pre-layout)
* Run: tclsh scripts/run_deck.tcl -kit -corner CORNER -dir build/run/pmix_tb_CORNER benches/cells/pmix_tb.sp
*
* One pmix, driven as in a line: TA and TB come from the real coarse section (cell coarse),
* whose output NAND2s (symmetric, PMOS 5 / NMOS 3 stacks) drive the mixer. Its IN comes from a
* copy of div2's output stage (nfin 4/3) fed from a pulse source with 8 ps edges through
* 100 ohm x rfac; the source is advanced by tco (about the coarse section's delay to tap 0 at
* the corner) so that TA's edges fall where the earlier bench's did. Steps 0..16 select taps 0
* (TA) and 1 (TB, one coarse stage later: even segment); steps 17..19 select taps 1 (TB, now
* the early one) and 2 (TA: odd segment), the code changing with the F bits' change before
* step 17. The tap spacing is the coarse section's own stage. C0..C27 and F0..F15 come from
* the kit's INVx1_ASAP7_75t_L, each fed from a PWL source (F through 1 kohm). OUT drives
* what DE drives in the IP: the real xor (B held at VDD) into obuf and 20 fF, and the real
* replica (spice/replica.spice).
*
* The clock is 2.4 GHz (half of 4.8 GHz, the rate of E and O). Each of steps 0..19 holds one code for
* two periods: the code changes 40 ps before the first rising edge, while MIX is at a rail
* (a quiet point), the first period settles, and the second period's rising and falling
* edges are measured. Steps 0..16 are codes n = 0..16 with TB later than TA (even segment).
* Steps 17..19 swap the taps (TB earlier by one stage, odd segment) at codes 4, 8, 12; with
* TB early, code n must give the delay of code 16-n measured from the early tap, so
* swp_r(n) = (TB edge to OUT at code n) - dr(16-n) must be near zero (the stage from tap 1
* to tap 2 differs from the one from tap 0 to tap 1 by a few tenths of a ps, which enters
* swp as well).
*
* Prints, in seconds: dr<n>, df<n> (TA edge to OUT edge at vdd/2, rising and falling), and
* mm<n> = dr<n> - df<n>; step_r/step_f (mean step, (d16-d0)/16), dnl_r<k>/dnl_f<k> (step k
* from code k-1 to k, in steps, minus 1), inl_r<n>/inl_f<n> (in steps, endpoint line),
* their worst magnitudes, the tap spacing and edges (10-90 and 20-80), MIX and S2
* transition times, OUT's edges; p_pmix (W) is the cell's own supply at code 8 over two
* periods, p_taps the coarse section's with its input driver.
.include header.spice
.include cells.spice
.options method=trap klu
.param per=416.667p t0=100p tr=8p
.param tq=40p

VDD VDD 0 {vdd}
VDDP VDDP 0 {vdd}
VDDT VDDT 0 {vdd}
VSS VSS 0 0

* the coarse section and its input: a copy of div2's output stage (4/3) from the source
.param tco={vdd>0.72 ? 36p : vdd<0.68 ? 60p : 45p}
VIN SIN 0 PULSE({vdd} 0 {t0-tco} {tr} {tr} {per/2-tr} {per})
RIN SIN GIN {100*rfac}
NIP IN GIN VDDT VDDT pmos_lvt l=20n nfin=4
NIN IN GIN VSS VSS nmos_lvt l=20n nfin=3
CIN IN VSS {cwire}
* codes (complements through kit inverters): taps 0 and 1, then 1 and 2 from step 17
VC0 CS0 0 PWL(0 0 {t0+34*per-tq} 0 {t0+34*per-tq+10p} {vdd})
XC0 VSS VDD CS0 C0 INVx1_ASAP7_75t_L
VC1 CS1 0 0
XC1 VSS VDD CS1 C1 INVx1_ASAP7_75t_L
VC2 CS2 0 PWL(0 {vdd} {t0+34*per-tq} {vdd} {t0+34*per-tq+10p} 0)
XC2 VSS VDD CS2 C2 INVx1_ASAP7_75t_L
VC3 CS3 0 {vdd}
XC3 VSS VDD CS3 C3 INVx1_ASAP7_75t_L
VC4 CS4 0 {vdd}
XC4 VSS VDD CS4 C4 INVx1_ASAP7_75t_L
VC5 CS5 0 {vdd}
XC5 VSS VDD CS5 C5 INVx1_ASAP7_75t_L
VC6 CS6 0 {vdd}
XC6 VSS VDD CS6 C6 INVx1_ASAP7_75t_L
VC7 CS7 0 {vdd}
XC7 VSS VDD CS7 C7 INVx1_ASAP7_75t_L
VC8 CS8 0 {vdd}
XC8 VSS VDD CS8 C8 INVx1_ASAP7_75t_L
VC9 CS9 0 {vdd}
XC9 VSS VDD CS9 C9 INVx1_ASAP7_75t_L
VC10 CS10 0 {vdd}
XC10 VSS VDD CS10 C10 INVx1_ASAP7_75t_L
VC11 CS11 0 {vdd}
XC11 VSS VDD CS11 C11 INVx1_ASAP7_75t_L
VC12 CS12 0 {vdd}
XC12 VSS VDD CS12 C12 INVx1_ASAP7_75t_L
VC13 CS13 0 {vdd}
XC13 VSS VDD CS13 C13 INVx1_ASAP7_75t_L
VC14 CS14 0 {vdd}
XC14 VSS VDD CS14 C14 INVx1_ASAP7_75t_L
VC15 CS15 0 {vdd}
XC15 VSS VDD CS15 C15 INVx1_ASAP7_75t_L
VC16 CS16 0 {vdd}
XC16 VSS VDD CS16 C16 INVx1_ASAP7_75t_L
VC17 CS17 0 {vdd}
XC17 VSS VDD CS17 C17 INVx1_ASAP7_75t_L
VC18 CS18 0 {vdd}
XC18 VSS VDD CS18 C18 INVx1_ASAP7_75t_L
VC19 CS19 0 {vdd}
XC19 VSS VDD CS19 C19 INVx1_ASAP7_75t_L
VC20 CS20 0 {vdd}
XC20 VSS VDD CS20 C20 INVx1_ASAP7_75t_L
VC21 CS21 0 {vdd}
XC21 VSS VDD CS21 C21 INVx1_ASAP7_75t_L
VC22 CS22 0 {vdd}
XC22 VSS VDD CS22 C22 INVx1_ASAP7_75t_L
VC23 CS23 0 {vdd}
XC23 VSS VDD CS23 C23 INVx1_ASAP7_75t_L
VC24 CS24 0 {vdd}
XC24 VSS VDD CS24 C24 INVx1_ASAP7_75t_L
VC25 CS25 0 {vdd}
XC25 VSS VDD CS25 C25 INVx1_ASAP7_75t_L
VC26 CS26 0 {vdd}
XC26 VSS VDD CS26 C26 INVx1_ASAP7_75t_L
VC27 CS27 0 {vdd}
XC27 VSS VDD CS27 C27 INVx1_ASAP7_75t_L
XCO IN C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19 C20 C21 C22 C23 C24 C25 C26 C27
+ TA TB VDDT VSS coarse
* the coarse chain at the start (IN low): M nodes high, T nodes low
.nodeset v(xco.m0)={vdd} v(xco.t0)=0 v(xco.m1)={vdd} v(xco.t1)=0 v(xco.m2)={vdd} v(xco.t2)=0 v(xco.m3)={vdd} v(xco.t3)=0
.nodeset v(xco.m4)={vdd} v(xco.t4)=0 v(xco.m5)={vdd} v(xco.t5)=0 v(xco.m6)={vdd} v(xco.t6)=0 v(xco.m7)={vdd} v(xco.t7)=0
.nodeset v(xco.m8)={vdd} v(xco.t8)=0 v(xco.m9)={vdd} v(xco.t9)=0 v(xco.m10)={vdd} v(xco.t10)=0 v(xco.m11)={vdd} v(xco.t11)=0
.nodeset v(xco.m12)={vdd} v(xco.t12)=0 v(xco.m13)={vdd} v(xco.t13)=0 v(xco.m14)={vdd} v(xco.t14)=0 v(xco.m15)={vdd} v(xco.t15)=0
.nodeset v(xco.m16)={vdd} v(xco.t16)=0 v(xco.m17)={vdd} v(xco.t17)=0 v(xco.m18)={vdd} v(xco.t18)=0 v(xco.m19)={vdd} v(xco.t19)=0
.nodeset v(xco.m20)={vdd} v(xco.t20)=0 v(xco.m21)={vdd} v(xco.t21)=0 v(xco.m22)={vdd} v(xco.t22)=0 v(xco.m23)={vdd} v(xco.t23)=0
.nodeset v(xco.m24)={vdd} v(xco.t24)=0 v(xco.m25)={vdd} v(xco.t25)=0 v(xco.m26)={vdd} v(xco.t26)=0 v(xco.m27)={vdd} v(xco.t27)=0
.nodeset v(xco.m28)={vdd}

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

* load: what DE drives, the real xor (B held at VDD) into obuf and 20 fF, and the replica
XX OUT VDD XY VDD VSS xor
XO XY CKO VDD VSS obuf
CLO CKO VSS 20f
XREP OUT FB VDD VSS replica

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
.meas tran ta_tr2080 TRIG v(TA) VAL={0.2*vdd} RISE=18 TARG v(TA) VAL={0.8*vdd} RISE=18
.meas tran ta_tf8020 TRIG v(TA) VAL={0.8*vdd} FALL=18 TARG v(TA) VAL={0.2*vdd} FALL=18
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
