v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bbpd: sense-amplifier bang-bang phase detector (StrongARM latch clocked by FB, then a NAND SR latch). 39 transistors.
FB low = precharge: MPA/MPB pull A and B to VDD; DP and DN follow through M3/M4 to about VDD - Vt; MT1/MT2 are off; MYS ties Y1 to Y2, so the pair device that is on holds both at VSS.
FB rising = compare: MT1/MT2 join DP/DN to Y1/Y2; the pair M1 (INP) / M2 (INN) discharges DP/DN; M3/M4 (NMOS) and M5/M6 (PMOS) cross-coupled regenerate A/B.
INP above INN at the edge: A falls, LATE = 1 (FB late). INN above INP: B falls, LATE = 0. A and B are both high in precharge, so the SR latch holds LATE.
Sizes: M1/M2 32 fins on the pins: they carry 2% of the offset's variance; smaller ones slow the discharge and move the threshold later.
MT1/MT2 each eight 1-fin instances in parallel: they turn on along FB's slow edge, where every mV of threshold is 0.04 ps; each instance draws its own mismatch, so eight average to a third.
M3/M4 each four 1-fin instances: the latch's NMOS decide the race next; M5/M6 4 fins.
No precharge on DP/DN: from VDD - Vt the latch NMOS conduct as soon as the compare starts, which brings the threshold to within 1 ps of 0 at every corner (-2.2 ps at ss with them).
MYS, 1 fin, gate at VDD: without it Y1 floats in precharge and INP's falling edge pulls it to -46 mV through M1, which shifted the threshold with the input duty.
Precharge devices 1 fin: the least charge FB has to pull. SR latch: two NAND2 of 1-fin devices; the SA output drives the bottom NMOS of each stack (no hysteresis).
Every inner net carries cwire to VSS.} -400 -1100 0 0 0.3 0.3 {}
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
C {sym/nfet.sym} 500 0 0 0 {name=MYS model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 lab=Y1}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 520 30 0 1 {name=l11 lab=Y2}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 lab=VSS}
C {sym/nfet.sym} 750 0 0 0 {name=MT1a model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 770 -30 0 1 {name=l13 lab=DP}
C {devices/lab_pin.sym} 730 0 0 0 {name=l14 lab=FB}
C {devices/lab_pin.sym} 770 30 0 1 {name=l15 lab=Y1}
C {devices/lab_pin.sym} 770 0 0 1 {name=l16 lab=VSS}
C {sym/nfet.sym} 1000 0 0 0 {name=MT1b model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l17 lab=DP}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=FB}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l19 lab=Y1}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l20 lab=VSS}
C {sym/nfet.sym} 1250 0 0 0 {name=MT1c model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1270 -30 0 1 {name=l21 lab=DP}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l22 lab=FB}
C {devices/lab_pin.sym} 1270 30 0 1 {name=l23 lab=Y1}
C {devices/lab_pin.sym} 1270 0 0 1 {name=l24 lab=VSS}
C {sym/nfet.sym} 0 200 0 0 {name=MT1d model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 lab=DP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=FB}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 lab=Y1}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=VSS}
C {sym/nfet.sym} 250 200 0 0 {name=MT1e model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 270 170 0 1 {name=l29 lab=DP}
C {devices/lab_pin.sym} 230 200 0 0 {name=l30 lab=FB}
C {devices/lab_pin.sym} 270 230 0 1 {name=l31 lab=Y1}
C {devices/lab_pin.sym} 270 200 0 1 {name=l32 lab=VSS}
C {sym/nfet.sym} 500 200 0 0 {name=MT1f model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 520 170 0 1 {name=l33 lab=DP}
C {devices/lab_pin.sym} 480 200 0 0 {name=l34 lab=FB}
C {devices/lab_pin.sym} 520 230 0 1 {name=l35 lab=Y1}
C {devices/lab_pin.sym} 520 200 0 1 {name=l36 lab=VSS}
C {sym/nfet.sym} 750 200 0 0 {name=MT1g model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 770 170 0 1 {name=l37 lab=DP}
C {devices/lab_pin.sym} 730 200 0 0 {name=l38 lab=FB}
C {devices/lab_pin.sym} 770 230 0 1 {name=l39 lab=Y1}
C {devices/lab_pin.sym} 770 200 0 1 {name=l40 lab=VSS}
C {sym/nfet.sym} 1000 200 0 0 {name=MT1h model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l41 lab=DP}
C {devices/lab_pin.sym} 980 200 0 0 {name=l42 lab=FB}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l43 lab=Y1}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l44 lab=VSS}
C {sym/nfet.sym} 1250 200 0 0 {name=MT2a model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1270 170 0 1 {name=l45 lab=DN}
C {devices/lab_pin.sym} 1230 200 0 0 {name=l46 lab=FB}
C {devices/lab_pin.sym} 1270 230 0 1 {name=l47 lab=Y2}
C {devices/lab_pin.sym} 1270 200 0 1 {name=l48 lab=VSS}
C {sym/nfet.sym} 0 400 0 0 {name=MT2b model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l49 lab=DN}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=FB}
C {devices/lab_pin.sym} 20 430 0 1 {name=l51 lab=Y2}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 lab=VSS}
C {sym/nfet.sym} 250 400 0 0 {name=MT2c model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 270 370 0 1 {name=l53 lab=DN}
C {devices/lab_pin.sym} 230 400 0 0 {name=l54 lab=FB}
C {devices/lab_pin.sym} 270 430 0 1 {name=l55 lab=Y2}
C {devices/lab_pin.sym} 270 400 0 1 {name=l56 lab=VSS}
C {sym/nfet.sym} 500 400 0 0 {name=MT2d model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 520 370 0 1 {name=l57 lab=DN}
C {devices/lab_pin.sym} 480 400 0 0 {name=l58 lab=FB}
C {devices/lab_pin.sym} 520 430 0 1 {name=l59 lab=Y2}
C {devices/lab_pin.sym} 520 400 0 1 {name=l60 lab=VSS}
C {sym/nfet.sym} 750 400 0 0 {name=MT2e model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 770 370 0 1 {name=l61 lab=DN}
C {devices/lab_pin.sym} 730 400 0 0 {name=l62 lab=FB}
C {devices/lab_pin.sym} 770 430 0 1 {name=l63 lab=Y2}
C {devices/lab_pin.sym} 770 400 0 1 {name=l64 lab=VSS}
C {sym/nfet.sym} 1000 400 0 0 {name=MT2f model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l65 lab=DN}
C {devices/lab_pin.sym} 980 400 0 0 {name=l66 lab=FB}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l67 lab=Y2}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l68 lab=VSS}
C {sym/nfet.sym} 1250 400 0 0 {name=MT2g model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1270 370 0 1 {name=l69 lab=DN}
C {devices/lab_pin.sym} 1230 400 0 0 {name=l70 lab=FB}
C {devices/lab_pin.sym} 1270 430 0 1 {name=l71 lab=Y2}
C {devices/lab_pin.sym} 1270 400 0 1 {name=l72 lab=VSS}
C {sym/nfet.sym} 0 600 0 0 {name=MT2h model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 570 0 1 {name=l73 lab=DN}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 lab=FB}
C {devices/lab_pin.sym} 20 630 0 1 {name=l75 lab=Y2}
C {devices/lab_pin.sym} 20 600 0 1 {name=l76 lab=VSS}
C {sym/nfet.sym} 250 600 0 0 {name=M3a model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 270 570 0 1 {name=l77 lab=A}
C {devices/lab_pin.sym} 230 600 0 0 {name=l78 lab=B}
C {devices/lab_pin.sym} 270 630 0 1 {name=l79 lab=DP}
C {devices/lab_pin.sym} 270 600 0 1 {name=l80 lab=VSS}
C {sym/nfet.sym} 500 600 0 0 {name=M3b model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 520 570 0 1 {name=l81 lab=A}
C {devices/lab_pin.sym} 480 600 0 0 {name=l82 lab=B}
C {devices/lab_pin.sym} 520 630 0 1 {name=l83 lab=DP}
C {devices/lab_pin.sym} 520 600 0 1 {name=l84 lab=VSS}
C {sym/nfet.sym} 750 600 0 0 {name=M3c model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 770 570 0 1 {name=l85 lab=A}
C {devices/lab_pin.sym} 730 600 0 0 {name=l86 lab=B}
C {devices/lab_pin.sym} 770 630 0 1 {name=l87 lab=DP}
C {devices/lab_pin.sym} 770 600 0 1 {name=l88 lab=VSS}
C {sym/nfet.sym} 1000 600 0 0 {name=M3d model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l89 lab=A}
C {devices/lab_pin.sym} 980 600 0 0 {name=l90 lab=B}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l91 lab=DP}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l92 lab=VSS}
C {sym/nfet.sym} 1250 600 0 0 {name=M4a model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1270 570 0 1 {name=l93 lab=B}
C {devices/lab_pin.sym} 1230 600 0 0 {name=l94 lab=A}
C {devices/lab_pin.sym} 1270 630 0 1 {name=l95 lab=DN}
C {devices/lab_pin.sym} 1270 600 0 1 {name=l96 lab=VSS}
C {sym/nfet.sym} 0 800 0 0 {name=M4b model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 770 0 1 {name=l97 lab=B}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 lab=A}
C {devices/lab_pin.sym} 20 830 0 1 {name=l99 lab=DN}
C {devices/lab_pin.sym} 20 800 0 1 {name=l100 lab=VSS}
C {sym/nfet.sym} 250 800 0 0 {name=M4c model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 270 770 0 1 {name=l101 lab=B}
C {devices/lab_pin.sym} 230 800 0 0 {name=l102 lab=A}
C {devices/lab_pin.sym} 270 830 0 1 {name=l103 lab=DN}
C {devices/lab_pin.sym} 270 800 0 1 {name=l104 lab=VSS}
C {sym/nfet.sym} 500 800 0 0 {name=M4d model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 520 770 0 1 {name=l105 lab=B}
C {devices/lab_pin.sym} 480 800 0 0 {name=l106 lab=A}
C {devices/lab_pin.sym} 520 830 0 1 {name=l107 lab=DN}
C {devices/lab_pin.sym} 520 800 0 1 {name=l108 lab=VSS}
C {sym/pfet.sym} 750 800 0 0 {name=M5 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 770 770 0 1 {name=l109 lab=A}
C {devices/lab_pin.sym} 730 800 0 0 {name=l110 lab=B}
C {devices/lab_pin.sym} 770 830 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 770 800 0 1 {name=l112 lab=VDD}
C {sym/pfet.sym} 1000 800 0 0 {name=M6 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l113 lab=B}
C {devices/lab_pin.sym} 980 800 0 0 {name=l114 lab=A}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l116 lab=VDD}
C {sym/pfet.sym} 1250 800 0 0 {name=MPA model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1270 770 0 1 {name=l117 lab=A}
C {devices/lab_pin.sym} 1230 800 0 0 {name=l118 lab=FB}
C {devices/lab_pin.sym} 1270 830 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 1270 800 0 1 {name=l120 lab=VDD}
C {sym/pfet.sym} 0 1000 0 0 {name=MPB model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 970 0 1 {name=l121 lab=B}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l122 lab=FB}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l124 lab=VDD}
C {sym/pfet.sym} 250 1000 0 0 {name=MS1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 270 970 0 1 {name=l125 lab=LATE}
C {devices/lab_pin.sym} 230 1000 0 0 {name=l126 lab=A}
C {devices/lab_pin.sym} 270 1030 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 270 1000 0 1 {name=l128 lab=VDD}
C {sym/pfet.sym} 500 1000 0 0 {name=MS2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 520 970 0 1 {name=l129 lab=LATE}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l130 lab=LATEB}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l132 lab=VDD}
C {sym/nfet.sym} 750 1000 0 0 {name=MS3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 770 970 0 1 {name=l133 lab=LATE}
C {devices/lab_pin.sym} 730 1000 0 0 {name=l134 lab=LATEB}
C {devices/lab_pin.sym} 770 1030 0 1 {name=l135 lab=X1}
C {devices/lab_pin.sym} 770 1000 0 1 {name=l136 lab=VSS}
C {sym/nfet.sym} 1000 1000 0 0 {name=MS4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l137 lab=X1}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l138 lab=A}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l140 lab=VSS}
C {sym/pfet.sym} 1250 1000 0 0 {name=MR1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1270 970 0 1 {name=l141 lab=LATEB}
C {devices/lab_pin.sym} 1230 1000 0 0 {name=l142 lab=B}
C {devices/lab_pin.sym} 1270 1030 0 1 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 1270 1000 0 1 {name=l144 lab=VDD}
C {sym/pfet.sym} 0 1200 0 0 {name=MR2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l145 lab=LATEB}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l146 lab=LATE}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l148 lab=VDD}
C {sym/nfet.sym} 250 1200 0 0 {name=MR3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 270 1170 0 1 {name=l149 lab=LATEB}
C {devices/lab_pin.sym} 230 1200 0 0 {name=l150 lab=LATE}
C {devices/lab_pin.sym} 270 1230 0 1 {name=l151 lab=X2}
C {devices/lab_pin.sym} 270 1200 0 1 {name=l152 lab=VSS}
C {sym/nfet.sym} 500 1200 0 0 {name=MR4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l153 lab=X2}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l154 lab=B}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 520 1200 0 1 {name=l156 lab=VSS}
C {devices/capa.sym} 0 1600 0 0 {name=CW1 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l157 lab=Y1}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l158 lab=VSS}
C {devices/capa.sym} 150 1600 0 0 {name=CW2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 150 1570 0 0 {name=l159 lab=Y2}
C {devices/lab_pin.sym} 150 1630 0 0 {name=l160 lab=VSS}
C {devices/capa.sym} 300 1600 0 0 {name=CW3 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 1570 0 0 {name=l161 lab=DP}
C {devices/lab_pin.sym} 300 1630 0 0 {name=l162 lab=VSS}
C {devices/capa.sym} 450 1600 0 0 {name=CW4 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 450 1570 0 0 {name=l163 lab=DN}
C {devices/lab_pin.sym} 450 1630 0 0 {name=l164 lab=VSS}
C {devices/capa.sym} 600 1600 0 0 {name=CW5 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 1570 0 0 {name=l165 lab=A}
C {devices/lab_pin.sym} 600 1630 0 0 {name=l166 lab=VSS}
C {devices/capa.sym} 750 1600 0 0 {name=CW6 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 750 1570 0 0 {name=l167 lab=B}
C {devices/lab_pin.sym} 750 1630 0 0 {name=l168 lab=VSS}
C {devices/capa.sym} 900 1600 0 0 {name=CW7 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 1570 0 0 {name=l169 lab=LATE}
C {devices/lab_pin.sym} 900 1630 0 0 {name=l170 lab=VSS}
C {devices/capa.sym} 1050 1600 0 0 {name=CW8 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1050 1570 0 0 {name=l171 lab=LATEB}
C {devices/lab_pin.sym} 1050 1630 0 0 {name=l172 lab=VSS}
C {devices/capa.sym} 1200 1600 0 0 {name=CW9 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=l173 lab=X1}
C {devices/lab_pin.sym} 1200 1630 0 0 {name=l174 lab=VSS}
C {devices/capa.sym} 1350 1600 0 0 {name=CW10 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1350 1570 0 0 {name=l175 lab=X2}
C {devices/lab_pin.sym} 1350 1630 0 0 {name=l176 lab=VSS}
