v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ddet: duty detector of the odd loop, 96 transistors (schematic, pre-layout). Ports CK PRE INT CMP HIGH VDD VSS.} -700 -1000 0 0 0.25 0.25 {}
T {PRE high: MRA/MRB hold CA and CB at VSS. INT high (one CLK8 period = 8 CK periods): one shared current (MT, on while INTB is low) charges CA while CK is high and CB while CK is low.} -700 -965 0 0 0.25 0.25 {}
T {CMP rises: the StrongARM compares CA with CB; HIGH = 1 when CA > CB, i.e. when the CK duty is above 50 %. The NAND latch holds HIGH through the next PRE and INT.} -700 -930 0 0 0.25 0.25 {}
T {Why one steered current: the same device charges both capacitors, so its own mismatch cancels. The window is the low time of INTB: both of its edges pass the same inverter.} -700 -895 0 0 0.25 0.25 {}
T {Why this steering drive: the switches turn off at a level set by T, not at a crossing; the edges that bound each interval (GA and GB rising) come from identical inverters MAP/MAN, MBP/MBN} -700 -860 0 0 0.25 0.25 {}
T {fed by CKD (CK through the always-on gate MGN/MGP) and CKB (CK through MKP/MKN) of matched delay, so the reading depends little on that level or on the shape of the CK edges.} -700 -825 0 0 0.25 0.25 {}
T {Why reset to VSS and charge up: where the charge compresses (ff) the capacitors sit high, where the NMOS inputs of the comparator are strongest.} -700 -790 0 0 0.25 0.25 {}
T {Sizes: MT nfin=2 with CA = CB = 120 fF*cfac: at 50 % duty and 4.8 GHz each capacitor ends one window lower than with 80 fF (about 0.46 V at tt, 0.26 V at ss, 0.66 V at ff with 80 fF), so that at ff the comparator's inputs sit lower and its input pair amplifies before the cross pairs decide.} -700 -755 0 0 0.25 0.25 {}
T {MSA1-8/MSB1-8: eight parallel nfin=1 instances a side. Each instance draws its own threshold, and T follows the mean of the side that conducts, so eight instances cut a switch side's effect on the current by about 2.8; the 8 fins keep the drop above T small. MRA/MRB nfin=3 empty 96 fF (ss) to below 1 mV within one CLK8 period.} -700 -720 0 0 0.25 0.25 {}
T {Comparator: its offset falls only with more instances: sixteen input instances a side (nfin=1 each), MS0 nfin=8; the NMOS cross pair as eight nfin=1 instances a side (MNX1-8, MNY1-8), the PMOS cross pair as four (MPX1-4, MPY1-4);} -700 -685 0 0 0.25 0.25 {}
T {MPX1-4/MPY1-4 nfin=1 restore the losing output; MEO/MEX nfin=1 short OX to OY and X to Y while CMP is low (one device each instead of two pull-ups, and X, Y never float apart).} -700 -650 0 0 0.25 0.25 {}
T {Latch: OX and OY drive the lower NMOS of each NAND stack, whose load does not depend on the held state. MKP/MKN nfin=2 against MGN/MGP nfin=1 match the delays of CKB and CKD.} -700 -615 0 0 0.25 0.25 {}
T {Every driven net carries {cwire} to VSS (CW1-CW17).} -700 -580 0 0 0.25 0.25 {}
C {devices/ipin.sym} -600 -500 0 0 {name=p1 lab=CK}
C {devices/ipin.sym} -600 -460 0 0 {name=p2 lab=PRE}
C {devices/ipin.sym} -600 -420 0 0 {name=p3 lab=INT}
C {devices/ipin.sym} -600 -380 0 0 {name=p4 lab=CMP}
C {devices/opin.sym} -600 -340 0 0 {name=p5 lab=HIGH}
C {devices/iopin.sym} -600 -300 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -600 -260 0 0 {name=p7 lab=VSS}
T {Steering drive: CKB = not CK (MKP/MKN); CKD = CK through an always-on transmission gate (MGN/MGP) of the same delay; two identical inverters make GA = not CKD (MAP/MAN) and GB = not CKB (MBP/MBN).} -200 -80 0 0 0.22 0.22 {}
T {Integrator: INTB = not INT (MIP/MIN); shared tail MT on while INT is high, steered by MSA1-8 (GA low = CK high) to CA and by MSB1-8 (GB low = CK low) to CB; MRA/MRB hold CA and CB at VSS while PRE is high.} -200 270 0 0 0.22 0.22 {}
T {Comparator (StrongARM, fires when CMP rises): tail MS0; sixteen parallel input instances a side (MIA1-16 on CA, MIB1-16 on CB); cross-coupled MNX1-8/MNY1-8, MPX1-4/MPY1-4; while CMP is low MEO shorts OX to OY and MEX shorts X to Y.} -200 620 0 0 0.22 0.22 {}
T {Hold: SR latch of two NAND2, HIGH = nand(OX, HIGHB), HIGHB = nand(OY, HIGH); OX and OY drive the lower NMOS of each stack (equal load whatever the held state).} -200 970 0 0 0.22 0.22 {}
C {sym/pfet.sym} 0 0 0 0 {name=MKP model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=CKB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sym/nfet.sym} 180 0 0 0 {name=MKN model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l5 lab=CKB}
C {devices/lab_pin.sym} 160 0 0 0 {name=l6 lab=CK}
C {devices/lab_pin.sym} 200 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 200 0 0 1 {name=l8 lab=VSS}
C {sym/nfet.sym} 360 0 0 0 {name=MGN model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l9 lab=CKD}
C {devices/lab_pin.sym} 340 0 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 380 30 0 1 {name=l11 lab=CK}
C {devices/lab_pin.sym} 380 0 0 1 {name=l12 lab=VSS}
C {sym/pfet.sym} 540 0 0 0 {name=MGP model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l13 lab=CKD}
C {devices/lab_pin.sym} 520 0 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 560 30 0 1 {name=l15 lab=CK}
C {devices/lab_pin.sym} 560 0 0 1 {name=l16 lab=VDD}
C {sym/pfet.sym} 720 0 0 0 {name=MAP model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l17 lab=GA}
C {devices/lab_pin.sym} 700 0 0 0 {name=l18 lab=CKD}
C {devices/lab_pin.sym} 740 30 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 740 0 0 1 {name=l20 lab=VDD}
C {sym/nfet.sym} 900 0 0 0 {name=MAN model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l21 lab=GA}
C {devices/lab_pin.sym} 880 0 0 0 {name=l22 lab=CKD}
C {devices/lab_pin.sym} 920 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l24 lab=VSS}
C {sym/pfet.sym} 1080 0 0 0 {name=MBP model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l25 lab=GB}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l26 lab=CKB}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l28 lab=VDD}
C {sym/nfet.sym} 1260 0 0 0 {name=MBN model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l29 lab=GB}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l30 lab=CKB}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l32 lab=VSS}
C {sym/pfet.sym} 0 350 0 0 {name=MIP model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 320 0 1 {name=l33 lab=INTB}
C {devices/lab_pin.sym} -20 350 0 0 {name=l34 lab=INT}
C {devices/lab_pin.sym} 20 380 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 350 0 1 {name=l36 lab=VDD}
C {sym/nfet.sym} 180 350 0 0 {name=MIN model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 200 320 0 1 {name=l37 lab=INTB}
C {devices/lab_pin.sym} 160 350 0 0 {name=l38 lab=INT}
C {devices/lab_pin.sym} 200 380 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 200 350 0 1 {name=l40 lab=VSS}
C {sym/pfet.sym} 360 350 0 0 {name=MT model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 320 0 1 {name=l41 lab=T}
C {devices/lab_pin.sym} 340 350 0 0 {name=l42 lab=INTB}
C {devices/lab_pin.sym} 380 380 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 380 350 0 1 {name=l44 lab=VDD}
C {sym/pfet.sym} 540 350 0 0 {name=MSA1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 560 320 0 1 {name=l45 lab=CA}
C {devices/lab_pin.sym} 520 350 0 0 {name=l46 lab=GA}
C {devices/lab_pin.sym} 560 380 0 1 {name=l47 lab=T}
C {devices/lab_pin.sym} 560 350 0 1 {name=l48 lab=VDD}
C {sym/pfet.sym} 4080 2000 0 0 {name=MSA8 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4100 1970 0 1 {name=l207 lab=CA}
C {devices/lab_pin.sym} 4060 2000 0 0 {name=l208 lab=GA}
C {devices/lab_pin.sym} 4100 2030 0 1 {name=l209 lab=T}
C {devices/lab_pin.sym} 4100 2000 0 1 {name=l210 lab=VDD}
C {sym/pfet.sym} 3900 2000 0 0 {name=MSA7 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3920 1970 0 1 {name=l203 lab=CA}
C {devices/lab_pin.sym} 3880 2000 0 0 {name=l204 lab=GA}
C {devices/lab_pin.sym} 3920 2030 0 1 {name=l205 lab=T}
C {devices/lab_pin.sym} 3920 2000 0 1 {name=l206 lab=VDD}
C {sym/pfet.sym} 3720 2000 0 0 {name=MSA6 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3740 1970 0 1 {name=l199 lab=CA}
C {devices/lab_pin.sym} 3700 2000 0 0 {name=l200 lab=GA}
C {devices/lab_pin.sym} 3740 2030 0 1 {name=l201 lab=T}
C {devices/lab_pin.sym} 3740 2000 0 1 {name=l202 lab=VDD}
C {sym/pfet.sym} 3540 2000 0 0 {name=MSA5 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3560 1970 0 1 {name=l195 lab=CA}
C {devices/lab_pin.sym} 3520 2000 0 0 {name=l196 lab=GA}
C {devices/lab_pin.sym} 3560 2030 0 1 {name=l197 lab=T}
C {devices/lab_pin.sym} 3560 2000 0 1 {name=l198 lab=VDD}
C {sym/pfet.sym} 3360 2000 0 0 {name=MSA4 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3380 1970 0 1 {name=l191 lab=CA}
C {devices/lab_pin.sym} 3340 2000 0 0 {name=l192 lab=GA}
C {devices/lab_pin.sym} 3380 2030 0 1 {name=l193 lab=T}
C {devices/lab_pin.sym} 3380 2000 0 1 {name=l194 lab=VDD}
C {sym/pfet.sym} 3180 2000 0 0 {name=MSA3 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3200 1970 0 1 {name=l187 lab=CA}
C {devices/lab_pin.sym} 3160 2000 0 0 {name=l188 lab=GA}
C {devices/lab_pin.sym} 3200 2030 0 1 {name=l189 lab=T}
C {devices/lab_pin.sym} 3200 2000 0 1 {name=l190 lab=VDD}
C {sym/pfet.sym} 3000 2000 0 0 {name=MSA2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3020 1970 0 1 {name=l183 lab=CA}
C {devices/lab_pin.sym} 2980 2000 0 0 {name=l184 lab=GA}
C {devices/lab_pin.sym} 3020 2030 0 1 {name=l185 lab=T}
C {devices/lab_pin.sym} 3020 2000 0 1 {name=l186 lab=VDD}
C {sym/pfet.sym} 720 350 0 0 {name=MSB1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 740 320 0 1 {name=l49 lab=CB}
C {devices/lab_pin.sym} 700 350 0 0 {name=l50 lab=GB}
C {devices/lab_pin.sym} 740 380 0 1 {name=l51 lab=T}
C {devices/lab_pin.sym} 740 350 0 1 {name=l52 lab=VDD}
C {sym/pfet.sym} 3180 2200 0 0 {name=MSB8 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3200 2170 0 1 {name=l235 lab=CB}
C {devices/lab_pin.sym} 3160 2200 0 0 {name=l236 lab=GB}
C {devices/lab_pin.sym} 3200 2230 0 1 {name=l237 lab=T}
C {devices/lab_pin.sym} 3200 2200 0 1 {name=l238 lab=VDD}
C {sym/pfet.sym} 3000 2200 0 0 {name=MSB7 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3020 2170 0 1 {name=l231 lab=CB}
C {devices/lab_pin.sym} 2980 2200 0 0 {name=l232 lab=GB}
C {devices/lab_pin.sym} 3020 2230 0 1 {name=l233 lab=T}
C {devices/lab_pin.sym} 3020 2200 0 1 {name=l234 lab=VDD}
C {sym/pfet.sym} 4980 2000 0 0 {name=MSB6 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 5000 1970 0 1 {name=l227 lab=CB}
C {devices/lab_pin.sym} 4960 2000 0 0 {name=l228 lab=GB}
C {devices/lab_pin.sym} 5000 2030 0 1 {name=l229 lab=T}
C {devices/lab_pin.sym} 5000 2000 0 1 {name=l230 lab=VDD}
C {sym/pfet.sym} 4800 2000 0 0 {name=MSB5 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4820 1970 0 1 {name=l223 lab=CB}
C {devices/lab_pin.sym} 4780 2000 0 0 {name=l224 lab=GB}
C {devices/lab_pin.sym} 4820 2030 0 1 {name=l225 lab=T}
C {devices/lab_pin.sym} 4820 2000 0 1 {name=l226 lab=VDD}
C {sym/pfet.sym} 4620 2000 0 0 {name=MSB4 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4640 1970 0 1 {name=l219 lab=CB}
C {devices/lab_pin.sym} 4600 2000 0 0 {name=l220 lab=GB}
C {devices/lab_pin.sym} 4640 2030 0 1 {name=l221 lab=T}
C {devices/lab_pin.sym} 4640 2000 0 1 {name=l222 lab=VDD}
C {sym/pfet.sym} 4440 2000 0 0 {name=MSB3 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4460 1970 0 1 {name=l215 lab=CB}
C {devices/lab_pin.sym} 4420 2000 0 0 {name=l216 lab=GB}
C {devices/lab_pin.sym} 4460 2030 0 1 {name=l217 lab=T}
C {devices/lab_pin.sym} 4460 2000 0 1 {name=l218 lab=VDD}
C {sym/pfet.sym} 4260 2000 0 0 {name=MSB2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4280 1970 0 1 {name=l211 lab=CB}
C {devices/lab_pin.sym} 4240 2000 0 0 {name=l212 lab=GB}
C {devices/lab_pin.sym} 4280 2030 0 1 {name=l213 lab=T}
C {devices/lab_pin.sym} 4280 2000 0 1 {name=l214 lab=VDD}
C {sym/nfet.sym} 900 350 0 0 {name=MRA model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 920 320 0 1 {name=l53 lab=CA}
C {devices/lab_pin.sym} 880 350 0 0 {name=l54 lab=PRE}
C {devices/lab_pin.sym} 920 380 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 920 350 0 1 {name=l56 lab=VSS}
C {sym/nfet.sym} 1080 350 0 0 {name=MRB model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1100 320 0 1 {name=l57 lab=CB}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l58 lab=PRE}
C {devices/lab_pin.sym} 1100 380 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1100 350 0 1 {name=l60 lab=VSS}
C {sym/nfet.sym} 0 700 0 0 {name=MS0 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 20 670 0 1 {name=l61 lab=S}
C {devices/lab_pin.sym} -20 700 0 0 {name=l62 lab=CMP}
C {devices/lab_pin.sym} 20 730 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 20 700 0 1 {name=l64 lab=VSS}
C {sym/nfet.sym} 180 700 0 0 {name=MIA1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 200 670 0 1 {name=l65 lab=X}
C {devices/lab_pin.sym} 160 700 0 0 {name=l66 lab=CA}
C {devices/lab_pin.sym} 200 730 0 1 {name=l67 lab=S}
C {devices/lab_pin.sym} 200 700 0 1 {name=l68 lab=VSS}
C {sym/nfet.sym} 3360 2400 0 0 {name=MIA16 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3380 2370 0 1 {name=l287 lab=X}
C {devices/lab_pin.sym} 3340 2400 0 0 {name=l288 lab=CA}
C {devices/lab_pin.sym} 3380 2430 0 1 {name=l289 lab=S}
C {devices/lab_pin.sym} 3380 2400 0 1 {name=l290 lab=VSS}
C {sym/nfet.sym} 3180 2400 0 0 {name=MIA15 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3200 2370 0 1 {name=l283 lab=X}
C {devices/lab_pin.sym} 3160 2400 0 0 {name=l284 lab=CA}
C {devices/lab_pin.sym} 3200 2430 0 1 {name=l285 lab=S}
C {devices/lab_pin.sym} 3200 2400 0 1 {name=l286 lab=VSS}
C {sym/nfet.sym} 3000 2400 0 0 {name=MIA14 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3020 2370 0 1 {name=l279 lab=X}
C {devices/lab_pin.sym} 2980 2400 0 0 {name=l280 lab=CA}
C {devices/lab_pin.sym} 3020 2430 0 1 {name=l281 lab=S}
C {devices/lab_pin.sym} 3020 2400 0 1 {name=l282 lab=VSS}
C {sym/nfet.sym} 4980 2200 0 0 {name=MIA13 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 5000 2170 0 1 {name=l275 lab=X}
C {devices/lab_pin.sym} 4960 2200 0 0 {name=l276 lab=CA}
C {devices/lab_pin.sym} 5000 2230 0 1 {name=l277 lab=S}
C {devices/lab_pin.sym} 5000 2200 0 1 {name=l278 lab=VSS}
C {sym/nfet.sym} 4800 2200 0 0 {name=MIA12 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4820 2170 0 1 {name=l271 lab=X}
C {devices/lab_pin.sym} 4780 2200 0 0 {name=l272 lab=CA}
C {devices/lab_pin.sym} 4820 2230 0 1 {name=l273 lab=S}
C {devices/lab_pin.sym} 4820 2200 0 1 {name=l274 lab=VSS}
C {sym/nfet.sym} 4620 2200 0 0 {name=MIA11 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4640 2170 0 1 {name=l267 lab=X}
C {devices/lab_pin.sym} 4600 2200 0 0 {name=l268 lab=CA}
C {devices/lab_pin.sym} 4640 2230 0 1 {name=l269 lab=S}
C {devices/lab_pin.sym} 4640 2200 0 1 {name=l270 lab=VSS}
C {sym/nfet.sym} 4440 2200 0 0 {name=MIA10 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4460 2170 0 1 {name=l263 lab=X}
C {devices/lab_pin.sym} 4420 2200 0 0 {name=l264 lab=CA}
C {devices/lab_pin.sym} 4460 2230 0 1 {name=l265 lab=S}
C {devices/lab_pin.sym} 4460 2200 0 1 {name=l266 lab=VSS}
C {sym/nfet.sym} 4260 2200 0 0 {name=MIA9 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4280 2170 0 1 {name=l259 lab=X}
C {devices/lab_pin.sym} 4240 2200 0 0 {name=l260 lab=CA}
C {devices/lab_pin.sym} 4280 2230 0 1 {name=l261 lab=S}
C {devices/lab_pin.sym} 4280 2200 0 1 {name=l262 lab=VSS}
C {sym/nfet.sym} 4080 2200 0 0 {name=MIA8 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4100 2170 0 1 {name=l255 lab=X}
C {devices/lab_pin.sym} 4060 2200 0 0 {name=l256 lab=CA}
C {devices/lab_pin.sym} 4100 2230 0 1 {name=l257 lab=S}
C {devices/lab_pin.sym} 4100 2200 0 1 {name=l258 lab=VSS}
C {sym/nfet.sym} 3900 2200 0 0 {name=MIA7 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3920 2170 0 1 {name=l251 lab=X}
C {devices/lab_pin.sym} 3880 2200 0 0 {name=l252 lab=CA}
C {devices/lab_pin.sym} 3920 2230 0 1 {name=l253 lab=S}
C {devices/lab_pin.sym} 3920 2200 0 1 {name=l254 lab=VSS}
C {sym/nfet.sym} 3720 2200 0 0 {name=MIA6 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3740 2170 0 1 {name=l247 lab=X}
C {devices/lab_pin.sym} 3700 2200 0 0 {name=l248 lab=CA}
C {devices/lab_pin.sym} 3740 2230 0 1 {name=l249 lab=S}
C {devices/lab_pin.sym} 3740 2200 0 1 {name=l250 lab=VSS}
C {sym/nfet.sym} 3540 2200 0 0 {name=MIA5 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3560 2170 0 1 {name=l243 lab=X}
C {devices/lab_pin.sym} 3520 2200 0 0 {name=l244 lab=CA}
C {devices/lab_pin.sym} 3560 2230 0 1 {name=l245 lab=S}
C {devices/lab_pin.sym} 3560 2200 0 1 {name=l246 lab=VSS}
C {sym/nfet.sym} 3360 2200 0 0 {name=MIA4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3380 2170 0 1 {name=l239 lab=X}
C {devices/lab_pin.sym} 3340 2200 0 0 {name=l240 lab=CA}
C {devices/lab_pin.sym} 3380 2230 0 1 {name=l241 lab=S}
C {devices/lab_pin.sym} 3380 2200 0 1 {name=l242 lab=VSS}
C {sym/nfet.sym} 360 700 0 0 {name=MIA2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 380 670 0 1 {name=l69 lab=X}
C {devices/lab_pin.sym} 340 700 0 0 {name=l70 lab=CA}
C {devices/lab_pin.sym} 380 730 0 1 {name=l71 lab=S}
C {devices/lab_pin.sym} 380 700 0 1 {name=l72 lab=VSS}
C {sym/nfet.sym} 540 700 0 0 {name=MIA3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 560 670 0 1 {name=l73 lab=X}
C {devices/lab_pin.sym} 520 700 0 0 {name=l74 lab=CA}
C {devices/lab_pin.sym} 560 730 0 1 {name=l75 lab=S}
C {devices/lab_pin.sym} 560 700 0 1 {name=l76 lab=VSS}
C {sym/nfet.sym} 720 700 0 0 {name=MIB1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 740 670 0 1 {name=l77 lab=Y}
C {devices/lab_pin.sym} 700 700 0 0 {name=l78 lab=CB}
C {devices/lab_pin.sym} 740 730 0 1 {name=l79 lab=S}
C {devices/lab_pin.sym} 740 700 0 1 {name=l80 lab=VSS}
C {sym/nfet.sym} 3540 2600 0 0 {name=MIB16 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3560 2570 0 1 {name=l339 lab=Y}
C {devices/lab_pin.sym} 3520 2600 0 0 {name=l340 lab=CB}
C {devices/lab_pin.sym} 3560 2630 0 1 {name=l341 lab=S}
C {devices/lab_pin.sym} 3560 2600 0 1 {name=l342 lab=VSS}
C {sym/nfet.sym} 3360 2600 0 0 {name=MIB15 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3380 2570 0 1 {name=l335 lab=Y}
C {devices/lab_pin.sym} 3340 2600 0 0 {name=l336 lab=CB}
C {devices/lab_pin.sym} 3380 2630 0 1 {name=l337 lab=S}
C {devices/lab_pin.sym} 3380 2600 0 1 {name=l338 lab=VSS}
C {sym/nfet.sym} 3180 2600 0 0 {name=MIB14 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3200 2570 0 1 {name=l331 lab=Y}
C {devices/lab_pin.sym} 3160 2600 0 0 {name=l332 lab=CB}
C {devices/lab_pin.sym} 3200 2630 0 1 {name=l333 lab=S}
C {devices/lab_pin.sym} 3200 2600 0 1 {name=l334 lab=VSS}
C {sym/nfet.sym} 3000 2600 0 0 {name=MIB13 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3020 2570 0 1 {name=l327 lab=Y}
C {devices/lab_pin.sym} 2980 2600 0 0 {name=l328 lab=CB}
C {devices/lab_pin.sym} 3020 2630 0 1 {name=l329 lab=S}
C {devices/lab_pin.sym} 3020 2600 0 1 {name=l330 lab=VSS}
C {sym/nfet.sym} 4980 2400 0 0 {name=MIB12 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 5000 2370 0 1 {name=l323 lab=Y}
C {devices/lab_pin.sym} 4960 2400 0 0 {name=l324 lab=CB}
C {devices/lab_pin.sym} 5000 2430 0 1 {name=l325 lab=S}
C {devices/lab_pin.sym} 5000 2400 0 1 {name=l326 lab=VSS}
C {sym/nfet.sym} 4800 2400 0 0 {name=MIB11 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4820 2370 0 1 {name=l319 lab=Y}
C {devices/lab_pin.sym} 4780 2400 0 0 {name=l320 lab=CB}
C {devices/lab_pin.sym} 4820 2430 0 1 {name=l321 lab=S}
C {devices/lab_pin.sym} 4820 2400 0 1 {name=l322 lab=VSS}
C {sym/nfet.sym} 4620 2400 0 0 {name=MIB10 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4640 2370 0 1 {name=l315 lab=Y}
C {devices/lab_pin.sym} 4600 2400 0 0 {name=l316 lab=CB}
C {devices/lab_pin.sym} 4640 2430 0 1 {name=l317 lab=S}
C {devices/lab_pin.sym} 4640 2400 0 1 {name=l318 lab=VSS}
C {sym/nfet.sym} 4440 2400 0 0 {name=MIB9 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4460 2370 0 1 {name=l311 lab=Y}
C {devices/lab_pin.sym} 4420 2400 0 0 {name=l312 lab=CB}
C {devices/lab_pin.sym} 4460 2430 0 1 {name=l313 lab=S}
C {devices/lab_pin.sym} 4460 2400 0 1 {name=l314 lab=VSS}
C {sym/nfet.sym} 4260 2400 0 0 {name=MIB8 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4280 2370 0 1 {name=l307 lab=Y}
C {devices/lab_pin.sym} 4240 2400 0 0 {name=l308 lab=CB}
C {devices/lab_pin.sym} 4280 2430 0 1 {name=l309 lab=S}
C {devices/lab_pin.sym} 4280 2400 0 1 {name=l310 lab=VSS}
C {sym/nfet.sym} 4080 2400 0 0 {name=MIB7 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4100 2370 0 1 {name=l303 lab=Y}
C {devices/lab_pin.sym} 4060 2400 0 0 {name=l304 lab=CB}
C {devices/lab_pin.sym} 4100 2430 0 1 {name=l305 lab=S}
C {devices/lab_pin.sym} 4100 2400 0 1 {name=l306 lab=VSS}
C {sym/nfet.sym} 3900 2400 0 0 {name=MIB6 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3920 2370 0 1 {name=l299 lab=Y}
C {devices/lab_pin.sym} 3880 2400 0 0 {name=l300 lab=CB}
C {devices/lab_pin.sym} 3920 2430 0 1 {name=l301 lab=S}
C {devices/lab_pin.sym} 3920 2400 0 1 {name=l302 lab=VSS}
C {sym/nfet.sym} 3720 2400 0 0 {name=MIB5 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3740 2370 0 1 {name=l295 lab=Y}
C {devices/lab_pin.sym} 3700 2400 0 0 {name=l296 lab=CB}
C {devices/lab_pin.sym} 3740 2430 0 1 {name=l297 lab=S}
C {devices/lab_pin.sym} 3740 2400 0 1 {name=l298 lab=VSS}
C {sym/nfet.sym} 3540 2400 0 0 {name=MIB4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3560 2370 0 1 {name=l291 lab=Y}
C {devices/lab_pin.sym} 3520 2400 0 0 {name=l292 lab=CB}
C {devices/lab_pin.sym} 3560 2430 0 1 {name=l293 lab=S}
C {devices/lab_pin.sym} 3560 2400 0 1 {name=l294 lab=VSS}
C {sym/nfet.sym} 900 700 0 0 {name=MIB2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 670 0 1 {name=l81 lab=Y}
C {devices/lab_pin.sym} 880 700 0 0 {name=l82 lab=CB}
C {devices/lab_pin.sym} 920 730 0 1 {name=l83 lab=S}
C {devices/lab_pin.sym} 920 700 0 1 {name=l84 lab=VSS}
C {sym/nfet.sym} 1080 700 0 0 {name=MIB3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1100 670 0 1 {name=l85 lab=Y}
C {devices/lab_pin.sym} 1060 700 0 0 {name=l86 lab=CB}
C {devices/lab_pin.sym} 1100 730 0 1 {name=l87 lab=S}
C {devices/lab_pin.sym} 1100 700 0 1 {name=l88 lab=VSS}
C {sym/nfet.sym} 1260 700 0 0 {name=MNX1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 670 0 1 {name=l89 lab=OX}
C {devices/lab_pin.sym} 1240 700 0 0 {name=l90 lab=OY}
C {devices/lab_pin.sym} 1280 730 0 1 {name=l91 lab=X}
C {devices/lab_pin.sym} 1280 700 0 1 {name=l92 lab=VSS}
C {sym/nfet.sym} 4620 4000 0 0 {name=MNX8 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4640 3970 0 1 {name=l403 lab=OX}
C {devices/lab_pin.sym} 4600 4000 0 0 {name=l404 lab=OY}
C {devices/lab_pin.sym} 4640 4030 0 1 {name=l405 lab=X}
C {devices/lab_pin.sym} 4640 4000 0 1 {name=l406 lab=VSS}
C {sym/nfet.sym} 4440 4000 0 0 {name=MNX7 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4460 3970 0 1 {name=l399 lab=OX}
C {devices/lab_pin.sym} 4420 4000 0 0 {name=l400 lab=OY}
C {devices/lab_pin.sym} 4460 4030 0 1 {name=l401 lab=X}
C {devices/lab_pin.sym} 4460 4000 0 1 {name=l402 lab=VSS}
C {sym/nfet.sym} 4260 4000 0 0 {name=MNX6 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4280 3970 0 1 {name=l395 lab=OX}
C {devices/lab_pin.sym} 4240 4000 0 0 {name=l396 lab=OY}
C {devices/lab_pin.sym} 4280 4030 0 1 {name=l397 lab=X}
C {devices/lab_pin.sym} 4280 4000 0 1 {name=l398 lab=VSS}
C {sym/nfet.sym} 4080 4000 0 0 {name=MNX5 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4100 3970 0 1 {name=l391 lab=OX}
C {devices/lab_pin.sym} 4060 4000 0 0 {name=l392 lab=OY}
C {devices/lab_pin.sym} 4100 4030 0 1 {name=l393 lab=X}
C {devices/lab_pin.sym} 4100 4000 0 1 {name=l394 lab=VSS}
C {sym/nfet.sym} 4080 2600 0 0 {name=MNX4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4100 2570 0 1 {name=l351 lab=OX}
C {devices/lab_pin.sym} 4060 2600 0 0 {name=l352 lab=OY}
C {devices/lab_pin.sym} 4100 2630 0 1 {name=l353 lab=X}
C {devices/lab_pin.sym} 4100 2600 0 1 {name=l354 lab=VSS}
C {sym/nfet.sym} 3900 2600 0 0 {name=MNX3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3920 2570 0 1 {name=l347 lab=OX}
C {devices/lab_pin.sym} 3880 2600 0 0 {name=l348 lab=OY}
C {devices/lab_pin.sym} 3920 2630 0 1 {name=l349 lab=X}
C {devices/lab_pin.sym} 3920 2600 0 1 {name=l350 lab=VSS}
C {sym/nfet.sym} 3720 2600 0 0 {name=MNX2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3740 2570 0 1 {name=l343 lab=OX}
C {devices/lab_pin.sym} 3700 2600 0 0 {name=l344 lab=OY}
C {devices/lab_pin.sym} 3740 2630 0 1 {name=l345 lab=X}
C {devices/lab_pin.sym} 3740 2600 0 1 {name=l346 lab=VSS}
C {sym/nfet.sym} 1440 700 0 0 {name=MNY1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1460 670 0 1 {name=l93 lab=OY}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l94 lab=OX}
C {devices/lab_pin.sym} 1460 730 0 1 {name=l95 lab=Y}
C {devices/lab_pin.sym} 1460 700 0 1 {name=l96 lab=VSS}
C {sym/nfet.sym} 3180 4200 0 0 {name=MNY8 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3200 4170 0 1 {name=l419 lab=OY}
C {devices/lab_pin.sym} 3160 4200 0 0 {name=l420 lab=OX}
C {devices/lab_pin.sym} 3200 4230 0 1 {name=l421 lab=Y}
C {devices/lab_pin.sym} 3200 4200 0 1 {name=l422 lab=VSS}
C {sym/nfet.sym} 3000 4200 0 0 {name=MNY7 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3020 4170 0 1 {name=l415 lab=OY}
C {devices/lab_pin.sym} 2980 4200 0 0 {name=l416 lab=OX}
C {devices/lab_pin.sym} 3020 4230 0 1 {name=l417 lab=Y}
C {devices/lab_pin.sym} 3020 4200 0 1 {name=l418 lab=VSS}
C {sym/nfet.sym} 4980 4000 0 0 {name=MNY6 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 5000 3970 0 1 {name=l411 lab=OY}
C {devices/lab_pin.sym} 4960 4000 0 0 {name=l412 lab=OX}
C {devices/lab_pin.sym} 5000 4030 0 1 {name=l413 lab=Y}
C {devices/lab_pin.sym} 5000 4000 0 1 {name=l414 lab=VSS}
C {sym/nfet.sym} 4800 4000 0 0 {name=MNY5 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4820 3970 0 1 {name=l407 lab=OY}
C {devices/lab_pin.sym} 4780 4000 0 0 {name=l408 lab=OX}
C {devices/lab_pin.sym} 4820 4030 0 1 {name=l409 lab=Y}
C {devices/lab_pin.sym} 4820 4000 0 1 {name=l410 lab=VSS}
C {sym/nfet.sym} 4620 2600 0 0 {name=MNY4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4640 2570 0 1 {name=l363 lab=OY}
C {devices/lab_pin.sym} 4600 2600 0 0 {name=l364 lab=OX}
C {devices/lab_pin.sym} 4640 2630 0 1 {name=l365 lab=Y}
C {devices/lab_pin.sym} 4640 2600 0 1 {name=l366 lab=VSS}
C {sym/nfet.sym} 4440 2600 0 0 {name=MNY3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4460 2570 0 1 {name=l359 lab=OY}
C {devices/lab_pin.sym} 4420 2600 0 0 {name=l360 lab=OX}
C {devices/lab_pin.sym} 4460 2630 0 1 {name=l361 lab=Y}
C {devices/lab_pin.sym} 4460 2600 0 1 {name=l362 lab=VSS}
C {sym/nfet.sym} 4260 2600 0 0 {name=MNY2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4280 2570 0 1 {name=l355 lab=OY}
C {devices/lab_pin.sym} 4240 2600 0 0 {name=l356 lab=OX}
C {devices/lab_pin.sym} 4280 2630 0 1 {name=l357 lab=Y}
C {devices/lab_pin.sym} 4280 2600 0 1 {name=l358 lab=VSS}
C {sym/pfet.sym} 1620 700 0 0 {name=MPX1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1640 670 0 1 {name=l97 lab=OX}
C {devices/lab_pin.sym} 1600 700 0 0 {name=l98 lab=OY}
C {devices/lab_pin.sym} 1640 730 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 1640 700 0 1 {name=l100 lab=VDD}
C {sym/pfet.sym} 3360 4000 0 0 {name=MPX4 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3380 3970 0 1 {name=l375 lab=OX}
C {devices/lab_pin.sym} 3340 4000 0 0 {name=l376 lab=OY}
C {devices/lab_pin.sym} 3380 4030 0 1 {name=l377 lab=VDD}
C {devices/lab_pin.sym} 3380 4000 0 1 {name=l378 lab=VDD}
C {sym/pfet.sym} 3180 4000 0 0 {name=MPX3 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3200 3970 0 1 {name=l371 lab=OX}
C {devices/lab_pin.sym} 3160 4000 0 0 {name=l372 lab=OY}
C {devices/lab_pin.sym} 3200 4030 0 1 {name=l373 lab=VDD}
C {devices/lab_pin.sym} 3200 4000 0 1 {name=l374 lab=VDD}
C {sym/pfet.sym} 3000 4000 0 0 {name=MPX2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3020 3970 0 1 {name=l367 lab=OX}
C {devices/lab_pin.sym} 2980 4000 0 0 {name=l368 lab=OY}
C {devices/lab_pin.sym} 3020 4030 0 1 {name=l369 lab=VDD}
C {devices/lab_pin.sym} 3020 4000 0 1 {name=l370 lab=VDD}
C {sym/pfet.sym} 1800 700 0 0 {name=MPY1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l101 lab=OY}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l102 lab=OX}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l104 lab=VDD}
C {sym/pfet.sym} 3900 4000 0 0 {name=MPY4 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3920 3970 0 1 {name=l387 lab=OY}
C {devices/lab_pin.sym} 3880 4000 0 0 {name=l388 lab=OX}
C {devices/lab_pin.sym} 3920 4030 0 1 {name=l389 lab=VDD}
C {devices/lab_pin.sym} 3920 4000 0 1 {name=l390 lab=VDD}
C {sym/pfet.sym} 3720 4000 0 0 {name=MPY3 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3740 3970 0 1 {name=l383 lab=OY}
C {devices/lab_pin.sym} 3700 4000 0 0 {name=l384 lab=OX}
C {devices/lab_pin.sym} 3740 4030 0 1 {name=l385 lab=VDD}
C {devices/lab_pin.sym} 3740 4000 0 1 {name=l386 lab=VDD}
C {sym/pfet.sym} 3540 4000 0 0 {name=MPY2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3560 3970 0 1 {name=l379 lab=OY}
C {devices/lab_pin.sym} 3520 4000 0 0 {name=l380 lab=OX}
C {devices/lab_pin.sym} 3560 4030 0 1 {name=l381 lab=VDD}
C {devices/lab_pin.sym} 3560 4000 0 1 {name=l382 lab=VDD}
C {sym/pfet.sym} 1980 700 0 0 {name=MEO model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2000 670 0 1 {name=l105 lab=OX}
C {devices/lab_pin.sym} 1960 700 0 0 {name=l106 lab=CMP}
C {devices/lab_pin.sym} 2000 730 0 1 {name=l107 lab=OY}
C {devices/lab_pin.sym} 2000 700 0 1 {name=l108 lab=VDD}
C {sym/pfet.sym} 2160 700 0 0 {name=MEX model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2180 670 0 1 {name=l109 lab=X}
C {devices/lab_pin.sym} 2140 700 0 0 {name=l110 lab=CMP}
C {devices/lab_pin.sym} 2180 730 0 1 {name=l111 lab=Y}
C {devices/lab_pin.sym} 2180 700 0 1 {name=l112 lab=VDD}
C {sym/pfet.sym} 0 1050 0 0 {name=ML1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l113 lab=HIGH}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l114 lab=OX}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l116 lab=VDD}
C {sym/pfet.sym} 180 1050 0 0 {name=ML2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 200 1020 0 1 {name=l117 lab=HIGH}
C {devices/lab_pin.sym} 160 1050 0 0 {name=l118 lab=HIGHB}
C {devices/lab_pin.sym} 200 1080 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 200 1050 0 1 {name=l120 lab=VDD}
C {sym/nfet.sym} 360 1050 0 0 {name=ML3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 380 1020 0 1 {name=l121 lab=HIGH}
C {devices/lab_pin.sym} 340 1050 0 0 {name=l122 lab=HIGHB}
C {devices/lab_pin.sym} 380 1080 0 1 {name=l123 lab=NA}
C {devices/lab_pin.sym} 380 1050 0 1 {name=l124 lab=VSS}
C {sym/nfet.sym} 540 1050 0 0 {name=ML4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 560 1020 0 1 {name=l125 lab=NA}
C {devices/lab_pin.sym} 520 1050 0 0 {name=l126 lab=OX}
C {devices/lab_pin.sym} 560 1080 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 560 1050 0 1 {name=l128 lab=VSS}
C {sym/pfet.sym} 720 1050 0 0 {name=ML5 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 740 1020 0 1 {name=l129 lab=HIGHB}
C {devices/lab_pin.sym} 700 1050 0 0 {name=l130 lab=OY}
C {devices/lab_pin.sym} 740 1080 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 740 1050 0 1 {name=l132 lab=VDD}
C {sym/pfet.sym} 900 1050 0 0 {name=ML6 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 1020 0 1 {name=l133 lab=HIGHB}
C {devices/lab_pin.sym} 880 1050 0 0 {name=l134 lab=HIGH}
C {devices/lab_pin.sym} 920 1080 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 920 1050 0 1 {name=l136 lab=VDD}
C {sym/nfet.sym} 1080 1050 0 0 {name=ML7 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1100 1020 0 1 {name=l137 lab=HIGHB}
C {devices/lab_pin.sym} 1060 1050 0 0 {name=l138 lab=HIGH}
C {devices/lab_pin.sym} 1100 1080 0 1 {name=l139 lab=NB}
C {devices/lab_pin.sym} 1100 1050 0 1 {name=l140 lab=VSS}
C {sym/nfet.sym} 1260 1050 0 0 {name=ML8 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 1020 0 1 {name=l141 lab=NB}
C {devices/lab_pin.sym} 1240 1050 0 0 {name=l142 lab=OY}
C {devices/lab_pin.sym} 1280 1080 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 1280 1050 0 1 {name=l144 lab=VSS}
T {Integrating capacitors CA1, CB1 (ideal, scaled by cfac) and the wire load of every driven net.} -200 1320 0 0 0.22 0.22 {}
C {devices/capa.sym} 0 1450 0 0 {name=CA1 value=\{120f*cfac\} m=1}
C {devices/lab_pin.sym} 0 1420 0 0 {name=l145 lab=CA}
C {devices/lab_pin.sym} 0 1480 0 0 {name=l146 lab=VSS}
C {devices/capa.sym} 150 1450 0 0 {name=CB1 value=\{120f*cfac\} m=1}
C {devices/lab_pin.sym} 150 1420 0 0 {name=l147 lab=CB}
C {devices/lab_pin.sym} 150 1480 0 0 {name=l148 lab=VSS}
C {devices/capa.sym} 300 1450 0 0 {name=CW1 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 1420 0 0 {name=l149 lab=CKB}
C {devices/lab_pin.sym} 300 1480 0 0 {name=l150 lab=VSS}
C {devices/capa.sym} 450 1450 0 0 {name=CW2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 450 1420 0 0 {name=l151 lab=CKD}
C {devices/lab_pin.sym} 450 1480 0 0 {name=l152 lab=VSS}
C {devices/capa.sym} 600 1450 0 0 {name=CW3 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 1420 0 0 {name=l153 lab=GA}
C {devices/lab_pin.sym} 600 1480 0 0 {name=l154 lab=VSS}
C {devices/capa.sym} 750 1450 0 0 {name=CW4 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 750 1420 0 0 {name=l155 lab=GB}
C {devices/lab_pin.sym} 750 1480 0 0 {name=l156 lab=VSS}
C {devices/capa.sym} 900 1450 0 0 {name=CW5 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 1420 0 0 {name=l157 lab=INTB}
C {devices/lab_pin.sym} 900 1480 0 0 {name=l158 lab=VSS}
C {devices/capa.sym} 1050 1450 0 0 {name=CW6 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1050 1420 0 0 {name=l159 lab=T}
C {devices/lab_pin.sym} 1050 1480 0 0 {name=l160 lab=VSS}
C {devices/capa.sym} 1200 1450 0 0 {name=CW7 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 1420 0 0 {name=l161 lab=CA}
C {devices/lab_pin.sym} 1200 1480 0 0 {name=l162 lab=VSS}
C {devices/capa.sym} 1350 1450 0 0 {name=CW8 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1350 1420 0 0 {name=l163 lab=CB}
C {devices/lab_pin.sym} 1350 1480 0 0 {name=l164 lab=VSS}
C {devices/capa.sym} 0 1600 0 0 {name=CW9 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l165 lab=S}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l166 lab=VSS}
C {devices/capa.sym} 150 1600 0 0 {name=CW10 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 150 1570 0 0 {name=l167 lab=X}
C {devices/lab_pin.sym} 150 1630 0 0 {name=l168 lab=VSS}
C {devices/capa.sym} 300 1600 0 0 {name=CW11 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 1570 0 0 {name=l169 lab=Y}
C {devices/lab_pin.sym} 300 1630 0 0 {name=l170 lab=VSS}
C {devices/capa.sym} 450 1600 0 0 {name=CW12 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 450 1570 0 0 {name=l171 lab=OX}
C {devices/lab_pin.sym} 450 1630 0 0 {name=l172 lab=VSS}
C {devices/capa.sym} 600 1600 0 0 {name=CW13 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 1570 0 0 {name=l173 lab=OY}
C {devices/lab_pin.sym} 600 1630 0 0 {name=l174 lab=VSS}
C {devices/capa.sym} 750 1600 0 0 {name=CW14 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 750 1570 0 0 {name=l175 lab=HIGH}
C {devices/lab_pin.sym} 750 1630 0 0 {name=l176 lab=VSS}
C {devices/capa.sym} 900 1600 0 0 {name=CW15 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 1570 0 0 {name=l177 lab=HIGHB}
C {devices/lab_pin.sym} 900 1630 0 0 {name=l178 lab=VSS}
C {devices/capa.sym} 1050 1600 0 0 {name=CW16 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1050 1570 0 0 {name=l179 lab=NA}
C {devices/lab_pin.sym} 1050 1630 0 0 {name=l180 lab=VSS}
C {devices/capa.sym} 1200 1600 0 0 {name=CW17 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=l181 lab=NB}
C {devices/lab_pin.sym} 1200 1630 0 0 {name=l182 lab=VSS}
