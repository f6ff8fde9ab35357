v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {draft} -600 -1600 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=CK}
C {devices/ipin.sym} -600 -360 0 0 {name=p2 lab=PRE}
C {devices/ipin.sym} -600 -320 0 0 {name=p3 lab=INT}
C {devices/ipin.sym} -600 -280 0 0 {name=p4 lab=CMP}
C {devices/opin.sym} -600 -240 0 0 {name=p5 lab=HIGH}
C {devices/iopin.sym} -600 -200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -600 -160 0 0 {name=p7 lab=VSS}
C {sym/pfet.sym} 0 0 0 0 {name=MKP model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=CKB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sym/nfet.sym} 250 0 0 0 {name=MKN model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l5 lab=CKB}
C {devices/lab_pin.sym} 230 0 0 0 {name=l6 lab=CK}
C {devices/lab_pin.sym} 270 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 270 0 0 1 {name=l8 lab=VSS}
C {sym/nfet.sym} 500 0 0 0 {name=MGN model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 lab=CKD}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 520 30 0 1 {name=l11 lab=CK}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 lab=VSS}
C {sym/pfet.sym} 750 0 0 0 {name=MGP model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 770 -30 0 1 {name=l13 lab=CKD}
C {devices/lab_pin.sym} 730 0 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 770 30 0 1 {name=l15 lab=CK}
C {devices/lab_pin.sym} 770 0 0 1 {name=l16 lab=VDD}
C {sym/pfet.sym} 1000 0 0 0 {name=MAP model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l17 lab=GA}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=CKD}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l20 lab=VDD}
C {sym/nfet.sym} 1250 0 0 0 {name=MAN model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1270 -30 0 1 {name=l21 lab=GA}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l22 lab=CKD}
C {devices/lab_pin.sym} 1270 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1270 0 0 1 {name=l24 lab=VSS}
C {sym/pfet.sym} 1500 0 0 0 {name=MBP model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l25 lab=GB}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l26 lab=CKB}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l28 lab=VDD}
C {sym/nfet.sym} 1750 0 0 0 {name=MBN model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1770 -30 0 1 {name=l29 lab=GB}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l30 lab=CKB}
C {devices/lab_pin.sym} 1770 30 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1770 0 0 1 {name=l32 lab=VSS}
C {sym/pfet.sym} 0 200 0 0 {name=MIP model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 170 0 1 {name=l33 lab=INTB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=INT}
C {devices/lab_pin.sym} 20 230 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l36 lab=VDD}
C {sym/nfet.sym} 250 200 0 0 {name=MIN model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 270 170 0 1 {name=l37 lab=INTB}
C {devices/lab_pin.sym} 230 200 0 0 {name=l38 lab=INT}
C {devices/lab_pin.sym} 270 230 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 270 200 0 1 {name=l40 lab=VSS}
C {sym/pfet.sym} 500 200 0 0 {name=MT model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 520 170 0 1 {name=l41 lab=T}
C {devices/lab_pin.sym} 480 200 0 0 {name=l42 lab=INTB}
C {devices/lab_pin.sym} 520 230 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 520 200 0 1 {name=l44 lab=VDD}
C {sym/pfet.sym} 750 200 0 0 {name=MSA model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 770 170 0 1 {name=l45 lab=CA}
C {devices/lab_pin.sym} 730 200 0 0 {name=l46 lab=GA}
C {devices/lab_pin.sym} 770 230 0 1 {name=l47 lab=T}
C {devices/lab_pin.sym} 770 200 0 1 {name=l48 lab=VDD}
C {sym/pfet.sym} 1000 200 0 0 {name=MSB model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l49 lab=CB}
C {devices/lab_pin.sym} 980 200 0 0 {name=l50 lab=GB}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l51 lab=T}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l52 lab=VDD}
C {sym/nfet.sym} 1250 200 0 0 {name=MRA model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1270 170 0 1 {name=l53 lab=CA}
C {devices/lab_pin.sym} 1230 200 0 0 {name=l54 lab=PRE}
C {devices/lab_pin.sym} 1270 230 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1270 200 0 1 {name=l56 lab=VSS}
C {sym/nfet.sym} 1500 200 0 0 {name=MRB model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l57 lab=CB}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l58 lab=PRE}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l60 lab=VSS}
C {sym/nfet.sym} 1750 200 0 0 {name=MS0 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1770 170 0 1 {name=l61 lab=S}
C {devices/lab_pin.sym} 1730 200 0 0 {name=l62 lab=CMP}
C {devices/lab_pin.sym} 1770 230 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1770 200 0 1 {name=l64 lab=VSS}
C {sym/nfet.sym} 0 400 0 0 {name=MIA1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 370 0 1 {name=l65 lab=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 lab=CA}
C {devices/lab_pin.sym} 20 430 0 1 {name=l67 lab=S}
C {devices/lab_pin.sym} 20 400 0 1 {name=l68 lab=VSS}
C {sym/nfet.sym} 250 400 0 0 {name=MIA2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 270 370 0 1 {name=l69 lab=X}
C {devices/lab_pin.sym} 230 400 0 0 {name=l70 lab=CA}
C {devices/lab_pin.sym} 270 430 0 1 {name=l71 lab=S}
C {devices/lab_pin.sym} 270 400 0 1 {name=l72 lab=VSS}
C {sym/nfet.sym} 500 400 0 0 {name=MIA3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 520 370 0 1 {name=l73 lab=X}
C {devices/lab_pin.sym} 480 400 0 0 {name=l74 lab=CA}
C {devices/lab_pin.sym} 520 430 0 1 {name=l75 lab=S}
C {devices/lab_pin.sym} 520 400 0 1 {name=l76 lab=VSS}
C {sym/nfet.sym} 750 400 0 0 {name=MIB1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 770 370 0 1 {name=l77 lab=Y}
C {devices/lab_pin.sym} 730 400 0 0 {name=l78 lab=CB}
C {devices/lab_pin.sym} 770 430 0 1 {name=l79 lab=S}
C {devices/lab_pin.sym} 770 400 0 1 {name=l80 lab=VSS}
C {sym/nfet.sym} 1000 400 0 0 {name=MIB2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l81 lab=Y}
C {devices/lab_pin.sym} 980 400 0 0 {name=l82 lab=CB}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l83 lab=S}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l84 lab=VSS}
C {sym/nfet.sym} 1250 400 0 0 {name=MIB3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1270 370 0 1 {name=l85 lab=Y}
C {devices/lab_pin.sym} 1230 400 0 0 {name=l86 lab=CB}
C {devices/lab_pin.sym} 1270 430 0 1 {name=l87 lab=S}
C {devices/lab_pin.sym} 1270 400 0 1 {name=l88 lab=VSS}
C {sym/nfet.sym} 1500 400 0 0 {name=MNX model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l89 lab=OX}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l90 lab=OY}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l91 lab=X}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l92 lab=VSS}
C {sym/nfet.sym} 1750 400 0 0 {name=MNY model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1770 370 0 1 {name=l93 lab=OY}
C {devices/lab_pin.sym} 1730 400 0 0 {name=l94 lab=OX}
C {devices/lab_pin.sym} 1770 430 0 1 {name=l95 lab=Y}
C {devices/lab_pin.sym} 1770 400 0 1 {name=l96 lab=VSS}
C {sym/pfet.sym} 0 600 0 0 {name=MPX model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 570 0 1 {name=l97 lab=OX}
C {devices/lab_pin.sym} -20 600 0 0 {name=l98 lab=OY}
C {devices/lab_pin.sym} 20 630 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 20 600 0 1 {name=l100 lab=VDD}
C {sym/pfet.sym} 250 600 0 0 {name=MPY model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 270 570 0 1 {name=l101 lab=OY}
C {devices/lab_pin.sym} 230 600 0 0 {name=l102 lab=OX}
C {devices/lab_pin.sym} 270 630 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 270 600 0 1 {name=l104 lab=VDD}
C {sym/pfet.sym} 500 600 0 0 {name=MEO model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 520 570 0 1 {name=l105 lab=OX}
C {devices/lab_pin.sym} 480 600 0 0 {name=l106 lab=CMP}
C {devices/lab_pin.sym} 520 630 0 1 {name=l107 lab=OY}
C {devices/lab_pin.sym} 520 600 0 1 {name=l108 lab=VDD}
C {sym/pfet.sym} 750 600 0 0 {name=MEX model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 770 570 0 1 {name=l109 lab=X}
C {devices/lab_pin.sym} 730 600 0 0 {name=l110 lab=CMP}
C {devices/lab_pin.sym} 770 630 0 1 {name=l111 lab=Y}
C {devices/lab_pin.sym} 770 600 0 1 {name=l112 lab=VDD}
C {sym/pfet.sym} 1000 600 0 0 {name=ML1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l113 lab=HIGH}
C {devices/lab_pin.sym} 980 600 0 0 {name=l114 lab=OX}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l116 lab=VDD}
C {sym/pfet.sym} 1250 600 0 0 {name=ML2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1270 570 0 1 {name=l117 lab=HIGH}
C {devices/lab_pin.sym} 1230 600 0 0 {name=l118 lab=HIGHB}
C {devices/lab_pin.sym} 1270 630 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 1270 600 0 1 {name=l120 lab=VDD}
C {sym/nfet.sym} 1500 600 0 0 {name=ML3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l121 lab=HIGH}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l122 lab=HIGHB}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l123 lab=NA}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l124 lab=VSS}
C {sym/nfet.sym} 1750 600 0 0 {name=ML4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1770 570 0 1 {name=l125 lab=NA}
C {devices/lab_pin.sym} 1730 600 0 0 {name=l126 lab=OX}
C {devices/lab_pin.sym} 1770 630 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1770 600 0 1 {name=l128 lab=VSS}
C {sym/pfet.sym} 0 800 0 0 {name=ML5 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 770 0 1 {name=l129 lab=HIGHB}
C {devices/lab_pin.sym} -20 800 0 0 {name=l130 lab=OY}
C {devices/lab_pin.sym} 20 830 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 20 800 0 1 {name=l132 lab=VDD}
C {sym/pfet.sym} 250 800 0 0 {name=ML6 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 270 770 0 1 {name=l133 lab=HIGHB}
C {devices/lab_pin.sym} 230 800 0 0 {name=l134 lab=HIGH}
C {devices/lab_pin.sym} 270 830 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 270 800 0 1 {name=l136 lab=VDD}
C {sym/nfet.sym} 500 800 0 0 {name=ML7 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 520 770 0 1 {name=l137 lab=HIGHB}
C {devices/lab_pin.sym} 480 800 0 0 {name=l138 lab=HIGH}
C {devices/lab_pin.sym} 520 830 0 1 {name=l139 lab=NB}
C {devices/lab_pin.sym} 520 800 0 1 {name=l140 lab=VSS}
C {sym/nfet.sym} 750 800 0 0 {name=ML8 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 770 770 0 1 {name=l141 lab=NB}
C {devices/lab_pin.sym} 730 800 0 0 {name=l142 lab=OY}
C {devices/lab_pin.sym} 770 830 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 770 800 0 1 {name=l144 lab=VSS}
C {devices/capa.sym} 0 1100 0 0 {name=CA1 value=\{65f*cfac\} m=1}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l145 lab=CA}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l146 lab=VSS}
C {devices/capa.sym} 150 1100 0 0 {name=CB1 value=\{65f*cfac\} m=1}
C {devices/lab_pin.sym} 150 1070 0 0 {name=l147 lab=CB}
C {devices/lab_pin.sym} 150 1130 0 0 {name=l148 lab=VSS}
C {devices/capa.sym} 300 1100 0 0 {name=CW1 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l149 lab=CKB}
C {devices/lab_pin.sym} 300 1130 0 0 {name=l150 lab=VSS}
C {devices/capa.sym} 450 1100 0 0 {name=CW2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 450 1070 0 0 {name=l151 lab=CKD}
C {devices/lab_pin.sym} 450 1130 0 0 {name=l152 lab=VSS}
C {devices/capa.sym} 600 1100 0 0 {name=CW3 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l153 lab=GA}
C {devices/lab_pin.sym} 600 1130 0 0 {name=l154 lab=VSS}
C {devices/capa.sym} 750 1100 0 0 {name=CW4 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 750 1070 0 0 {name=l155 lab=GB}
C {devices/lab_pin.sym} 750 1130 0 0 {name=l156 lab=VSS}
C {devices/capa.sym} 900 1100 0 0 {name=CW5 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l157 lab=INTB}
C {devices/lab_pin.sym} 900 1130 0 0 {name=l158 lab=VSS}
C {devices/capa.sym} 1050 1100 0 0 {name=CW6 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1050 1070 0 0 {name=l159 lab=T}
C {devices/lab_pin.sym} 1050 1130 0 0 {name=l160 lab=VSS}
C {devices/capa.sym} 0 1250 0 0 {name=CW7 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 1220 0 0 {name=l161 lab=CA}
C {devices/lab_pin.sym} 0 1280 0 0 {name=l162 lab=VSS}
C {devices/capa.sym} 150 1250 0 0 {name=CW8 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 150 1220 0 0 {name=l163 lab=CB}
C {devices/lab_pin.sym} 150 1280 0 0 {name=l164 lab=VSS}
C {devices/capa.sym} 300 1250 0 0 {name=CW9 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 1220 0 0 {name=l165 lab=S}
C {devices/lab_pin.sym} 300 1280 0 0 {name=l166 lab=VSS}
C {devices/capa.sym} 450 1250 0 0 {name=CW10 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 450 1220 0 0 {name=l167 lab=X}
C {devices/lab_pin.sym} 450 1280 0 0 {name=l168 lab=VSS}
C {devices/capa.sym} 600 1250 0 0 {name=CW11 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 1220 0 0 {name=l169 lab=Y}
C {devices/lab_pin.sym} 600 1280 0 0 {name=l170 lab=VSS}
C {devices/capa.sym} 750 1250 0 0 {name=CW12 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 750 1220 0 0 {name=l171 lab=OX}
C {devices/lab_pin.sym} 750 1280 0 0 {name=l172 lab=VSS}
C {devices/capa.sym} 900 1250 0 0 {name=CW13 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 1220 0 0 {name=l173 lab=OY}
C {devices/lab_pin.sym} 900 1280 0 0 {name=l174 lab=VSS}
C {devices/capa.sym} 1050 1250 0 0 {name=CW14 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1050 1220 0 0 {name=l175 lab=HIGH}
C {devices/lab_pin.sym} 1050 1280 0 0 {name=l176 lab=VSS}
C {devices/capa.sym} 0 1400 0 0 {name=CW15 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l177 lab=HIGHB}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l178 lab=VSS}
C {devices/capa.sym} 150 1400 0 0 {name=CW16 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 150 1370 0 0 {name=l179 lab=NA}
C {devices/lab_pin.sym} 150 1430 0 0 {name=l180 lab=VSS}
C {devices/capa.sym} 300 1400 0 0 {name=CW17 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 1370 0 0 {name=l181 lab=NB}
C {devices/lab_pin.sym} 300 1430 0 0 {name=l182 lab=VSS}
