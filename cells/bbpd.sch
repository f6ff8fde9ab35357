v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bbpd: sense-amplifier bang-bang phase detector (StrongARM latch clocked by FB, then a NAND SR latch). 20 transistors.
FB low = precharge: MPA/MPB pull A and B to VDD, MPP/MPN pull DP and DN to VDD; MT1/MT2 are off, so the input pair M1/M2 (sources at VSS) only holds Y1/Y2 at 0 V.
FB rising = compare: MT1/MT2 join DP/DN to Y1/Y2; the pair M1 (INP) / M2 (INN) discharges DP/DN; M3/M4 (NMOS) and M5/M6 (PMOS) cross-coupled regenerate A/B.
INP above INN at the edge: A falls, LATE = 1 (FB late). INN above INP: B falls, LATE = 0. A and B are both high in precharge, so the SR latch holds LATE.
Sizes: M1/M2 32 fins: the input pair at the crossing (gates near vdd/2) must carry a large current so the race is decided within 2 ps of FB and the input, not the latch, decides it.
MT1/MT2 8 fins: clocked switches above the pair instead of a common tail, whose node would float near 0.6 V in precharge and hold the pair off for the first ps of each compare.
M3/M4 4, M5/M6 4 fins: regeneration in about 4 ps at tt; larger ones slow DP/DN, smaller ones let the latch's own mismatch decide. Precharge devices 1 fin: the least charge FB has to pull through.
SR latch: two NAND2 of 1-fin devices; the SA output drives the bottom NMOS of each stack, so the load on A and B does not depend on the stored state (no hysteresis).
Every driven net carries cwire to VSS.} -400 -900 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=FB}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=LATE}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
C {sym/nfet.sym} 0 0 0 0 {name=M1 model=nmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=Y1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sym/nfet.sym} 250 0 0 0 {name=M2 model=nmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l5 lab=Y2}
C {devices/lab_pin.sym} 230 0 0 0 {name=l6 lab=INN}
C {devices/lab_pin.sym} 270 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 270 0 0 1 {name=l8 lab=VSS}
C {sym/nfet.sym} 500 0 0 0 {name=MT1 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 lab=DP}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=FB}
C {devices/lab_pin.sym} 520 30 0 1 {name=l11 lab=Y1}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 lab=VSS}
C {sym/nfet.sym} 750 0 0 0 {name=MT2 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 770 -30 0 1 {name=l13 lab=DN}
C {devices/lab_pin.sym} 730 0 0 0 {name=l14 lab=FB}
C {devices/lab_pin.sym} 770 30 0 1 {name=l15 lab=Y2}
C {devices/lab_pin.sym} 770 0 0 1 {name=l16 lab=VSS}
C {sym/nfet.sym} 1000 0 0 0 {name=M3 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l17 lab=A}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=B}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l19 lab=DP}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l20 lab=VSS}
C {sym/nfet.sym} 1250 0 0 0 {name=M4 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1270 -30 0 1 {name=l21 lab=B}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l22 lab=A}
C {devices/lab_pin.sym} 1270 30 0 1 {name=l23 lab=DN}
C {devices/lab_pin.sym} 1270 0 0 1 {name=l24 lab=VSS}
C {sym/pfet.sym} 0 200 0 0 {name=M5 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 lab=A}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=B}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=VDD}
C {sym/pfet.sym} 250 200 0 0 {name=M6 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 270 170 0 1 {name=l29 lab=B}
C {devices/lab_pin.sym} 230 200 0 0 {name=l30 lab=A}
C {devices/lab_pin.sym} 270 230 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 270 200 0 1 {name=l32 lab=VDD}
C {sym/pfet.sym} 1250 200 0 0 {name=MPA model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1270 170 0 1 {name=l33 lab=A}
C {devices/lab_pin.sym} 1230 200 0 0 {name=l34 lab=FB}
C {devices/lab_pin.sym} 1270 230 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1270 200 0 1 {name=l36 lab=VDD}
C {sym/pfet.sym} 0 400 0 0 {name=MPB model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l37 lab=B}
C {devices/lab_pin.sym} -20 400 0 0 {name=l38 lab=FB}
C {devices/lab_pin.sym} 20 430 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 1 {name=l40 lab=VDD}
C {sym/pfet.sym} 250 400 0 0 {name=MPP model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 270 370 0 1 {name=l41 lab=DP}
C {devices/lab_pin.sym} 230 400 0 0 {name=l42 lab=FB}
C {devices/lab_pin.sym} 270 430 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 270 400 0 1 {name=l44 lab=VDD}
C {sym/pfet.sym} 500 400 0 0 {name=MPN model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 520 370 0 1 {name=l45 lab=DN}
C {devices/lab_pin.sym} 480 400 0 0 {name=l46 lab=FB}
C {devices/lab_pin.sym} 520 430 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 520 400 0 1 {name=l48 lab=VDD}
C {sym/pfet.sym} 750 400 0 0 {name=MS1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 770 370 0 1 {name=l49 lab=LATE}
C {devices/lab_pin.sym} 730 400 0 0 {name=l50 lab=A}
C {devices/lab_pin.sym} 770 430 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 770 400 0 1 {name=l52 lab=VDD}
C {sym/pfet.sym} 1000 400 0 0 {name=MS2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l53 lab=LATE}
C {devices/lab_pin.sym} 980 400 0 0 {name=l54 lab=LATEB}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l56 lab=VDD}
C {sym/nfet.sym} 1250 400 0 0 {name=MS3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1270 370 0 1 {name=l57 lab=LATE}
C {devices/lab_pin.sym} 1230 400 0 0 {name=l58 lab=LATEB}
C {devices/lab_pin.sym} 1270 430 0 1 {name=l59 lab=X1}
C {devices/lab_pin.sym} 1270 400 0 1 {name=l60 lab=VSS}
C {sym/nfet.sym} 0 600 0 0 {name=MS4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 570 0 1 {name=l61 lab=X1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l62 lab=A}
C {devices/lab_pin.sym} 20 630 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l64 lab=VSS}
C {sym/pfet.sym} 250 600 0 0 {name=MR1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 270 570 0 1 {name=l65 lab=LATEB}
C {devices/lab_pin.sym} 230 600 0 0 {name=l66 lab=B}
C {devices/lab_pin.sym} 270 630 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 270 600 0 1 {name=l68 lab=VDD}
C {sym/pfet.sym} 500 600 0 0 {name=MR2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 520 570 0 1 {name=l69 lab=LATEB}
C {devices/lab_pin.sym} 480 600 0 0 {name=l70 lab=LATE}
C {devices/lab_pin.sym} 520 630 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 520 600 0 1 {name=l72 lab=VDD}
C {sym/nfet.sym} 750 600 0 0 {name=MR3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 770 570 0 1 {name=l73 lab=LATEB}
C {devices/lab_pin.sym} 730 600 0 0 {name=l74 lab=LATE}
C {devices/lab_pin.sym} 770 630 0 1 {name=l75 lab=X2}
C {devices/lab_pin.sym} 770 600 0 1 {name=l76 lab=VSS}
C {sym/nfet.sym} 1000 600 0 0 {name=MR4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l77 lab=X2}
C {devices/lab_pin.sym} 980 600 0 0 {name=l78 lab=B}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l80 lab=VSS}
C {devices/capa.sym} 0 900 0 0 {name=CW1 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l81 lab=Y1}
C {devices/lab_pin.sym} 0 930 0 0 {name=l82 lab=VSS}
C {devices/capa.sym} 150 900 0 0 {name=CW2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 150 870 0 0 {name=l83 lab=Y2}
C {devices/lab_pin.sym} 150 930 0 0 {name=l84 lab=VSS}
C {devices/capa.sym} 300 900 0 0 {name=CW3 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 870 0 0 {name=l85 lab=DP}
C {devices/lab_pin.sym} 300 930 0 0 {name=l86 lab=VSS}
C {devices/capa.sym} 450 900 0 0 {name=CW4 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 450 870 0 0 {name=l87 lab=DN}
C {devices/lab_pin.sym} 450 930 0 0 {name=l88 lab=VSS}
C {devices/capa.sym} 600 900 0 0 {name=CW5 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 870 0 0 {name=l89 lab=A}
C {devices/lab_pin.sym} 600 930 0 0 {name=l90 lab=VSS}
C {devices/capa.sym} 750 900 0 0 {name=CW6 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 750 870 0 0 {name=l91 lab=B}
C {devices/lab_pin.sym} 750 930 0 0 {name=l92 lab=VSS}
C {devices/capa.sym} 900 900 0 0 {name=CW7 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 870 0 0 {name=l93 lab=LATE}
C {devices/lab_pin.sym} 900 930 0 0 {name=l94 lab=VSS}
C {devices/capa.sym} 1050 900 0 0 {name=CW8 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1050 870 0 0 {name=l95 lab=LATEB}
C {devices/lab_pin.sym} 1050 930 0 0 {name=l96 lab=VSS}
C {devices/capa.sym} 1200 900 0 0 {name=CW9 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l97 lab=X1}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l98 lab=VSS}
C {devices/capa.sym} 1350 900 0 0 {name=CW10 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1350 870 0 0 {name=l99 lab=X2}
C {devices/lab_pin.sym} 1350 930 0 0 {name=l100 lab=VSS}
