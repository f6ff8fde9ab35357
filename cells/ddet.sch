v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ddet: duty detector of the odd loop, 103 transistors (schematic, pre-layout). Ports CK PRE INT CMP HIGH VDD VSS.} -700 -1000 0 0 0.25 0.25 {}
T {PRE high: MRA/MRB hold CA and CB at VSS. INT high (one CLK8 period = 8 CK periods): one shared current (MT, on while INTB is low) charges CA while CK is high and CB while CK is low.} -700 -965 0 0 0.25 0.25 {}
T {CMP high: BP (= not CMP, MCP/MCN) falls and pulls CA and CB down together through CA2/CB2; the PMOS-input StrongARM (tail MS1 on once INTD = not INTB is low, MS0 on once BP is low) compares them.} -700 -930 0 0 0.25 0.25 {}
T {HIGH = 1 when CA > CB, i.e. when the CK duty is above 50 %: CB's input side then wins and OY rises. The NOR latch holds HIGH through the next PRE and INT.} -700 -895 0 0 0.25 0.25 {}
T {Why one steered current: the same device charges both capacitors, so its own mismatch cancels. The window is the low time of INTB: both of its edges pass the same inverter.} -700 -860 0 0 0.25 0.25 {}
T {Why this steering drive: GA and GB come from identical inverters MAP/MAN, MBP/MBN fed by CKD (CK through the always-on gate MGN/MGP) and CKB (CK through MKP/MKN) of matched delay.} -700 -825 0 0 0.25 0.25 {}
T {Why PMOS inputs and a shift: CA and CB end a window near 0.20 V (ss) to 0.59 V (ff). CA2/CB2 (a fifth of each capacitor) on BP move both down by a fifth of VDD at the compare, so the PMOS inputs see 0.0 to 0.45 V and are on at every corner; the difference is kept.} -700 -790 0 0 0.25 0.25 {}
T {Why the tail waits for INTD and BP: the compare starts only once MT is off (INT's complement, through one more inverter) and the shift has begun; the resets MQX/MQY/MQO/MQP hold X, Y, OX, OY at VSS while BP is high.} -700 -755 0 0 0.25 0.25 {}
T {Sizes: CA = CA1 + CA2 = 120 fF*cfac (96 + 24 fF); MT nfin=2; MSA1-8/MSB1-8 eight nfin=1 instances a side (each instance draws its own threshold, T follows their mean); MRA/MRB nfin=3 reset within one CLK8 period.} -700 -720 0 0 0.25 0.25 {}
T {Comparator: MIA1-16/MIB1-16 sixteen nfin=1 input instances a side; MPX1-8/MPY1-8 PMOS cross pair (in series with the inputs) eight a side; MNX1-4/MNY1-4 NMOS cross pair four a side; MS1, MS0 nfin=8 tail.} -700 -685 0 0 0.25 0.25 {}
T {MCP/MCN nfin=32: BP drives 48 fF of shift capacitors within tens of ps at ss. Latch: two NOR2 (ML1-ML8), PMOS nfin=3 in series (HIGH rises through two of them); OX and OY on the PMOS next to VDD and on one NMOS each.} -700 -650 0 0 0.25 0.25 {}
T {Every driven net carries {cwire} to VSS (CW1-CW20).} -700 -615 0 0 0.25 0.25 {}
C {devices/ipin.sym} -600 -500 0 0 {name=p1 lab=CK}
C {devices/ipin.sym} -600 -460 0 0 {name=p2 lab=PRE}
C {devices/ipin.sym} -600 -420 0 0 {name=p3 lab=INT}
C {devices/ipin.sym} -600 -380 0 0 {name=p4 lab=CMP}
C {devices/opin.sym} -600 -340 0 0 {name=p5 lab=HIGH}
C {devices/iopin.sym} -600 -300 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -600 -260 0 0 {name=p7 lab=VSS}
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
C {sym/pfet.sym} 1440 0 0 0 {name=MIP model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l33 lab=INTB}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l34 lab=INT}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l36 lab=VDD}
C {sym/nfet.sym} 1620 0 0 0 {name=MIN model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1640 -30 0 1 {name=l37 lab=INTB}
C {devices/lab_pin.sym} 1600 0 0 0 {name=l38 lab=INT}
C {devices/lab_pin.sym} 1640 30 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l40 lab=VSS}
C {sym/pfet.sym} 1800 0 0 0 {name=MT model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l41 lab=T}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l42 lab=INTB}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l44 lab=VDD}
C {sym/pfet.sym} 1980 0 0 0 {name=MSA1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l45 lab=CA}
C {devices/lab_pin.sym} 1960 0 0 0 {name=l46 lab=GA}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l47 lab=T}
C {devices/lab_pin.sym} 2000 0 0 1 {name=l48 lab=VDD}
C {sym/pfet.sym} 2160 0 0 0 {name=MSA2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2180 -30 0 1 {name=l49 lab=CA}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l50 lab=GA}
C {devices/lab_pin.sym} 2180 30 0 1 {name=l51 lab=T}
C {devices/lab_pin.sym} 2180 0 0 1 {name=l52 lab=VDD}
C {sym/pfet.sym} 2340 0 0 0 {name=MSA3 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2360 -30 0 1 {name=l53 lab=CA}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l54 lab=GA}
C {devices/lab_pin.sym} 2360 30 0 1 {name=l55 lab=T}
C {devices/lab_pin.sym} 2360 0 0 1 {name=l56 lab=VDD}
C {sym/pfet.sym} 2520 0 0 0 {name=MSA4 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l57 lab=CA}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l58 lab=GA}
C {devices/lab_pin.sym} 2540 30 0 1 {name=l59 lab=T}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l60 lab=VDD}
C {sym/pfet.sym} 2700 0 0 0 {name=MSA5 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l61 lab=CA}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l62 lab=GA}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l63 lab=T}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l64 lab=VDD}
C {sym/pfet.sym} 0 350 0 0 {name=MSA6 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 320 0 1 {name=l65 lab=CA}
C {devices/lab_pin.sym} -20 350 0 0 {name=l66 lab=GA}
C {devices/lab_pin.sym} 20 380 0 1 {name=l67 lab=T}
C {devices/lab_pin.sym} 20 350 0 1 {name=l68 lab=VDD}
C {sym/pfet.sym} 180 350 0 0 {name=MSA7 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 200 320 0 1 {name=l69 lab=CA}
C {devices/lab_pin.sym} 160 350 0 0 {name=l70 lab=GA}
C {devices/lab_pin.sym} 200 380 0 1 {name=l71 lab=T}
C {devices/lab_pin.sym} 200 350 0 1 {name=l72 lab=VDD}
C {sym/pfet.sym} 360 350 0 0 {name=MSA8 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 380 320 0 1 {name=l73 lab=CA}
C {devices/lab_pin.sym} 340 350 0 0 {name=l74 lab=GA}
C {devices/lab_pin.sym} 380 380 0 1 {name=l75 lab=T}
C {devices/lab_pin.sym} 380 350 0 1 {name=l76 lab=VDD}
C {sym/pfet.sym} 540 350 0 0 {name=MSB1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 560 320 0 1 {name=l77 lab=CB}
C {devices/lab_pin.sym} 520 350 0 0 {name=l78 lab=GB}
C {devices/lab_pin.sym} 560 380 0 1 {name=l79 lab=T}
C {devices/lab_pin.sym} 560 350 0 1 {name=l80 lab=VDD}
C {sym/pfet.sym} 720 350 0 0 {name=MSB2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 740 320 0 1 {name=l81 lab=CB}
C {devices/lab_pin.sym} 700 350 0 0 {name=l82 lab=GB}
C {devices/lab_pin.sym} 740 380 0 1 {name=l83 lab=T}
C {devices/lab_pin.sym} 740 350 0 1 {name=l84 lab=VDD}
C {sym/pfet.sym} 900 350 0 0 {name=MSB3 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 320 0 1 {name=l85 lab=CB}
C {devices/lab_pin.sym} 880 350 0 0 {name=l86 lab=GB}
C {devices/lab_pin.sym} 920 380 0 1 {name=l87 lab=T}
C {devices/lab_pin.sym} 920 350 0 1 {name=l88 lab=VDD}
C {sym/pfet.sym} 1080 350 0 0 {name=MSB4 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1100 320 0 1 {name=l89 lab=CB}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l90 lab=GB}
C {devices/lab_pin.sym} 1100 380 0 1 {name=l91 lab=T}
C {devices/lab_pin.sym} 1100 350 0 1 {name=l92 lab=VDD}
C {sym/pfet.sym} 1260 350 0 0 {name=MSB5 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 320 0 1 {name=l93 lab=CB}
C {devices/lab_pin.sym} 1240 350 0 0 {name=l94 lab=GB}
C {devices/lab_pin.sym} 1280 380 0 1 {name=l95 lab=T}
C {devices/lab_pin.sym} 1280 350 0 1 {name=l96 lab=VDD}
C {sym/pfet.sym} 1440 350 0 0 {name=MSB6 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1460 320 0 1 {name=l97 lab=CB}
C {devices/lab_pin.sym} 1420 350 0 0 {name=l98 lab=GB}
C {devices/lab_pin.sym} 1460 380 0 1 {name=l99 lab=T}
C {devices/lab_pin.sym} 1460 350 0 1 {name=l100 lab=VDD}
C {sym/pfet.sym} 1620 350 0 0 {name=MSB7 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1640 320 0 1 {name=l101 lab=CB}
C {devices/lab_pin.sym} 1600 350 0 0 {name=l102 lab=GB}
C {devices/lab_pin.sym} 1640 380 0 1 {name=l103 lab=T}
C {devices/lab_pin.sym} 1640 350 0 1 {name=l104 lab=VDD}
C {sym/pfet.sym} 1800 350 0 0 {name=MSB8 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1820 320 0 1 {name=l105 lab=CB}
C {devices/lab_pin.sym} 1780 350 0 0 {name=l106 lab=GB}
C {devices/lab_pin.sym} 1820 380 0 1 {name=l107 lab=T}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l108 lab=VDD}
C {sym/nfet.sym} 1980 350 0 0 {name=MRA model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 2000 320 0 1 {name=l109 lab=CA}
C {devices/lab_pin.sym} 1960 350 0 0 {name=l110 lab=PRE}
C {devices/lab_pin.sym} 2000 380 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2000 350 0 1 {name=l112 lab=VSS}
C {sym/nfet.sym} 2160 350 0 0 {name=MRB model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 2180 320 0 1 {name=l113 lab=CB}
C {devices/lab_pin.sym} 2140 350 0 0 {name=l114 lab=PRE}
C {devices/lab_pin.sym} 2180 380 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2180 350 0 1 {name=l116 lab=VSS}
C {sym/pfet.sym} 2340 350 0 0 {name=MCP model=pmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 2360 320 0 1 {name=l117 lab=BP}
C {devices/lab_pin.sym} 2320 350 0 0 {name=l118 lab=CMP}
C {devices/lab_pin.sym} 2360 380 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 2360 350 0 1 {name=l120 lab=VDD}
C {sym/nfet.sym} 2520 350 0 0 {name=MCN model=nmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 2540 320 0 1 {name=l121 lab=BP}
C {devices/lab_pin.sym} 2500 350 0 0 {name=l122 lab=CMP}
C {devices/lab_pin.sym} 2540 380 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 2540 350 0 1 {name=l124 lab=VSS}
C {sym/pfet.sym} 2700 350 0 0 {name=MDP model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2720 320 0 1 {name=l125 lab=INTD}
C {devices/lab_pin.sym} 2680 350 0 0 {name=l126 lab=INTB}
C {devices/lab_pin.sym} 2720 380 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 2720 350 0 1 {name=l128 lab=VDD}
C {sym/nfet.sym} 0 700 0 0 {name=MDN model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 670 0 1 {name=l129 lab=INTD}
C {devices/lab_pin.sym} -20 700 0 0 {name=l130 lab=INTB}
C {devices/lab_pin.sym} 20 730 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 20 700 0 1 {name=l132 lab=VSS}
C {sym/pfet.sym} 180 700 0 0 {name=MS1 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 200 670 0 1 {name=l133 lab=S1}
C {devices/lab_pin.sym} 160 700 0 0 {name=l134 lab=INTD}
C {devices/lab_pin.sym} 200 730 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 200 700 0 1 {name=l136 lab=VDD}
C {sym/pfet.sym} 360 700 0 0 {name=MS0 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 380 670 0 1 {name=l137 lab=S}
C {devices/lab_pin.sym} 340 700 0 0 {name=l138 lab=BP}
C {devices/lab_pin.sym} 380 730 0 1 {name=l139 lab=S1}
C {devices/lab_pin.sym} 380 700 0 1 {name=l140 lab=VDD}
C {sym/pfet.sym} 540 700 0 0 {name=MIA1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 560 670 0 1 {name=l141 lab=X}
C {devices/lab_pin.sym} 520 700 0 0 {name=l142 lab=CA}
C {devices/lab_pin.sym} 560 730 0 1 {name=l143 lab=S}
C {devices/lab_pin.sym} 560 700 0 1 {name=l144 lab=VDD}
C {sym/pfet.sym} 720 700 0 0 {name=MIA2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 740 670 0 1 {name=l145 lab=X}
C {devices/lab_pin.sym} 700 700 0 0 {name=l146 lab=CA}
C {devices/lab_pin.sym} 740 730 0 1 {name=l147 lab=S}
C {devices/lab_pin.sym} 740 700 0 1 {name=l148 lab=VDD}
C {sym/pfet.sym} 900 700 0 0 {name=MIA3 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 670 0 1 {name=l149 lab=X}
C {devices/lab_pin.sym} 880 700 0 0 {name=l150 lab=CA}
C {devices/lab_pin.sym} 920 730 0 1 {name=l151 lab=S}
C {devices/lab_pin.sym} 920 700 0 1 {name=l152 lab=VDD}
C {sym/pfet.sym} 1080 700 0 0 {name=MIA4 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1100 670 0 1 {name=l153 lab=X}
C {devices/lab_pin.sym} 1060 700 0 0 {name=l154 lab=CA}
C {devices/lab_pin.sym} 1100 730 0 1 {name=l155 lab=S}
C {devices/lab_pin.sym} 1100 700 0 1 {name=l156 lab=VDD}
C {sym/pfet.sym} 1260 700 0 0 {name=MIA5 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 670 0 1 {name=l157 lab=X}
C {devices/lab_pin.sym} 1240 700 0 0 {name=l158 lab=CA}
C {devices/lab_pin.sym} 1280 730 0 1 {name=l159 lab=S}
C {devices/lab_pin.sym} 1280 700 0 1 {name=l160 lab=VDD}
C {sym/pfet.sym} 1440 700 0 0 {name=MIA6 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1460 670 0 1 {name=l161 lab=X}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l162 lab=CA}
C {devices/lab_pin.sym} 1460 730 0 1 {name=l163 lab=S}
C {devices/lab_pin.sym} 1460 700 0 1 {name=l164 lab=VDD}
C {sym/pfet.sym} 1620 700 0 0 {name=MIA7 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1640 670 0 1 {name=l165 lab=X}
C {devices/lab_pin.sym} 1600 700 0 0 {name=l166 lab=CA}
C {devices/lab_pin.sym} 1640 730 0 1 {name=l167 lab=S}
C {devices/lab_pin.sym} 1640 700 0 1 {name=l168 lab=VDD}
C {sym/pfet.sym} 1800 700 0 0 {name=MIA8 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l169 lab=X}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l170 lab=CA}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l171 lab=S}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l172 lab=VDD}
C {sym/pfet.sym} 1980 700 0 0 {name=MIA9 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2000 670 0 1 {name=l173 lab=X}
C {devices/lab_pin.sym} 1960 700 0 0 {name=l174 lab=CA}
C {devices/lab_pin.sym} 2000 730 0 1 {name=l175 lab=S}
C {devices/lab_pin.sym} 2000 700 0 1 {name=l176 lab=VDD}
C {sym/pfet.sym} 2160 700 0 0 {name=MIA10 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2180 670 0 1 {name=l177 lab=X}
C {devices/lab_pin.sym} 2140 700 0 0 {name=l178 lab=CA}
C {devices/lab_pin.sym} 2180 730 0 1 {name=l179 lab=S}
C {devices/lab_pin.sym} 2180 700 0 1 {name=l180 lab=VDD}
C {sym/pfet.sym} 2340 700 0 0 {name=MIA11 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2360 670 0 1 {name=l181 lab=X}
C {devices/lab_pin.sym} 2320 700 0 0 {name=l182 lab=CA}
C {devices/lab_pin.sym} 2360 730 0 1 {name=l183 lab=S}
C {devices/lab_pin.sym} 2360 700 0 1 {name=l184 lab=VDD}
C {sym/pfet.sym} 2520 700 0 0 {name=MIA12 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2540 670 0 1 {name=l185 lab=X}
C {devices/lab_pin.sym} 2500 700 0 0 {name=l186 lab=CA}
C {devices/lab_pin.sym} 2540 730 0 1 {name=l187 lab=S}
C {devices/lab_pin.sym} 2540 700 0 1 {name=l188 lab=VDD}
C {sym/pfet.sym} 2700 700 0 0 {name=MIA13 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2720 670 0 1 {name=l189 lab=X}
C {devices/lab_pin.sym} 2680 700 0 0 {name=l190 lab=CA}
C {devices/lab_pin.sym} 2720 730 0 1 {name=l191 lab=S}
C {devices/lab_pin.sym} 2720 700 0 1 {name=l192 lab=VDD}
C {sym/pfet.sym} 0 1050 0 0 {name=MIA14 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l193 lab=X}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l194 lab=CA}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l195 lab=S}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l196 lab=VDD}
C {sym/pfet.sym} 180 1050 0 0 {name=MIA15 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 200 1020 0 1 {name=l197 lab=X}
C {devices/lab_pin.sym} 160 1050 0 0 {name=l198 lab=CA}
C {devices/lab_pin.sym} 200 1080 0 1 {name=l199 lab=S}
C {devices/lab_pin.sym} 200 1050 0 1 {name=l200 lab=VDD}
C {sym/pfet.sym} 360 1050 0 0 {name=MIA16 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 380 1020 0 1 {name=l201 lab=X}
C {devices/lab_pin.sym} 340 1050 0 0 {name=l202 lab=CA}
C {devices/lab_pin.sym} 380 1080 0 1 {name=l203 lab=S}
C {devices/lab_pin.sym} 380 1050 0 1 {name=l204 lab=VDD}
C {sym/pfet.sym} 540 1050 0 0 {name=MIB1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 560 1020 0 1 {name=l205 lab=Y}
C {devices/lab_pin.sym} 520 1050 0 0 {name=l206 lab=CB}
C {devices/lab_pin.sym} 560 1080 0 1 {name=l207 lab=S}
C {devices/lab_pin.sym} 560 1050 0 1 {name=l208 lab=VDD}
C {sym/pfet.sym} 720 1050 0 0 {name=MIB2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 740 1020 0 1 {name=l209 lab=Y}
C {devices/lab_pin.sym} 700 1050 0 0 {name=l210 lab=CB}
C {devices/lab_pin.sym} 740 1080 0 1 {name=l211 lab=S}
C {devices/lab_pin.sym} 740 1050 0 1 {name=l212 lab=VDD}
C {sym/pfet.sym} 900 1050 0 0 {name=MIB3 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 1020 0 1 {name=l213 lab=Y}
C {devices/lab_pin.sym} 880 1050 0 0 {name=l214 lab=CB}
C {devices/lab_pin.sym} 920 1080 0 1 {name=l215 lab=S}
C {devices/lab_pin.sym} 920 1050 0 1 {name=l216 lab=VDD}
C {sym/pfet.sym} 1080 1050 0 0 {name=MIB4 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1100 1020 0 1 {name=l217 lab=Y}
C {devices/lab_pin.sym} 1060 1050 0 0 {name=l218 lab=CB}
C {devices/lab_pin.sym} 1100 1080 0 1 {name=l219 lab=S}
C {devices/lab_pin.sym} 1100 1050 0 1 {name=l220 lab=VDD}
C {sym/pfet.sym} 1260 1050 0 0 {name=MIB5 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 1020 0 1 {name=l221 lab=Y}
C {devices/lab_pin.sym} 1240 1050 0 0 {name=l222 lab=CB}
C {devices/lab_pin.sym} 1280 1080 0 1 {name=l223 lab=S}
C {devices/lab_pin.sym} 1280 1050 0 1 {name=l224 lab=VDD}
C {sym/pfet.sym} 1440 1050 0 0 {name=MIB6 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1460 1020 0 1 {name=l225 lab=Y}
C {devices/lab_pin.sym} 1420 1050 0 0 {name=l226 lab=CB}
C {devices/lab_pin.sym} 1460 1080 0 1 {name=l227 lab=S}
C {devices/lab_pin.sym} 1460 1050 0 1 {name=l228 lab=VDD}
C {sym/pfet.sym} 1620 1050 0 0 {name=MIB7 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1640 1020 0 1 {name=l229 lab=Y}
C {devices/lab_pin.sym} 1600 1050 0 0 {name=l230 lab=CB}
C {devices/lab_pin.sym} 1640 1080 0 1 {name=l231 lab=S}
C {devices/lab_pin.sym} 1640 1050 0 1 {name=l232 lab=VDD}
C {sym/pfet.sym} 1800 1050 0 0 {name=MIB8 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1820 1020 0 1 {name=l233 lab=Y}
C {devices/lab_pin.sym} 1780 1050 0 0 {name=l234 lab=CB}
C {devices/lab_pin.sym} 1820 1080 0 1 {name=l235 lab=S}
C {devices/lab_pin.sym} 1820 1050 0 1 {name=l236 lab=VDD}
C {sym/pfet.sym} 1980 1050 0 0 {name=MIB9 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2000 1020 0 1 {name=l237 lab=Y}
C {devices/lab_pin.sym} 1960 1050 0 0 {name=l238 lab=CB}
C {devices/lab_pin.sym} 2000 1080 0 1 {name=l239 lab=S}
C {devices/lab_pin.sym} 2000 1050 0 1 {name=l240 lab=VDD}
C {sym/pfet.sym} 2160 1050 0 0 {name=MIB10 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2180 1020 0 1 {name=l241 lab=Y}
C {devices/lab_pin.sym} 2140 1050 0 0 {name=l242 lab=CB}
C {devices/lab_pin.sym} 2180 1080 0 1 {name=l243 lab=S}
C {devices/lab_pin.sym} 2180 1050 0 1 {name=l244 lab=VDD}
C {sym/pfet.sym} 2340 1050 0 0 {name=MIB11 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2360 1020 0 1 {name=l245 lab=Y}
C {devices/lab_pin.sym} 2320 1050 0 0 {name=l246 lab=CB}
C {devices/lab_pin.sym} 2360 1080 0 1 {name=l247 lab=S}
C {devices/lab_pin.sym} 2360 1050 0 1 {name=l248 lab=VDD}
C {sym/pfet.sym} 2520 1050 0 0 {name=MIB12 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2540 1020 0 1 {name=l249 lab=Y}
C {devices/lab_pin.sym} 2500 1050 0 0 {name=l250 lab=CB}
C {devices/lab_pin.sym} 2540 1080 0 1 {name=l251 lab=S}
C {devices/lab_pin.sym} 2540 1050 0 1 {name=l252 lab=VDD}
C {sym/pfet.sym} 2700 1050 0 0 {name=MIB13 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2720 1020 0 1 {name=l253 lab=Y}
C {devices/lab_pin.sym} 2680 1050 0 0 {name=l254 lab=CB}
C {devices/lab_pin.sym} 2720 1080 0 1 {name=l255 lab=S}
C {devices/lab_pin.sym} 2720 1050 0 1 {name=l256 lab=VDD}
C {sym/pfet.sym} 0 1400 0 0 {name=MIB14 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l257 lab=Y}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l258 lab=CB}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l259 lab=S}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l260 lab=VDD}
C {sym/pfet.sym} 180 1400 0 0 {name=MIB15 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 200 1370 0 1 {name=l261 lab=Y}
C {devices/lab_pin.sym} 160 1400 0 0 {name=l262 lab=CB}
C {devices/lab_pin.sym} 200 1430 0 1 {name=l263 lab=S}
C {devices/lab_pin.sym} 200 1400 0 1 {name=l264 lab=VDD}
C {sym/pfet.sym} 360 1400 0 0 {name=MIB16 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 380 1370 0 1 {name=l265 lab=Y}
C {devices/lab_pin.sym} 340 1400 0 0 {name=l266 lab=CB}
C {devices/lab_pin.sym} 380 1430 0 1 {name=l267 lab=S}
C {devices/lab_pin.sym} 380 1400 0 1 {name=l268 lab=VDD}
C {sym/pfet.sym} 540 1400 0 0 {name=MPX1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 560 1370 0 1 {name=l269 lab=OX}
C {devices/lab_pin.sym} 520 1400 0 0 {name=l270 lab=OY}
C {devices/lab_pin.sym} 560 1430 0 1 {name=l271 lab=X}
C {devices/lab_pin.sym} 560 1400 0 1 {name=l272 lab=VDD}
C {sym/pfet.sym} 720 1400 0 0 {name=MPX2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 740 1370 0 1 {name=l273 lab=OX}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l274 lab=OY}
C {devices/lab_pin.sym} 740 1430 0 1 {name=l275 lab=X}
C {devices/lab_pin.sym} 740 1400 0 1 {name=l276 lab=VDD}
C {sym/pfet.sym} 900 1400 0 0 {name=MPX3 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 1370 0 1 {name=l277 lab=OX}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l278 lab=OY}
C {devices/lab_pin.sym} 920 1430 0 1 {name=l279 lab=X}
C {devices/lab_pin.sym} 920 1400 0 1 {name=l280 lab=VDD}
C {sym/pfet.sym} 1080 1400 0 0 {name=MPX4 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1100 1370 0 1 {name=l281 lab=OX}
C {devices/lab_pin.sym} 1060 1400 0 0 {name=l282 lab=OY}
C {devices/lab_pin.sym} 1100 1430 0 1 {name=l283 lab=X}
C {devices/lab_pin.sym} 1100 1400 0 1 {name=l284 lab=VDD}
C {sym/pfet.sym} 1260 1400 0 0 {name=MPX5 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 1370 0 1 {name=l285 lab=OX}
C {devices/lab_pin.sym} 1240 1400 0 0 {name=l286 lab=OY}
C {devices/lab_pin.sym} 1280 1430 0 1 {name=l287 lab=X}
C {devices/lab_pin.sym} 1280 1400 0 1 {name=l288 lab=VDD}
C {sym/pfet.sym} 1440 1400 0 0 {name=MPX6 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1460 1370 0 1 {name=l289 lab=OX}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l290 lab=OY}
C {devices/lab_pin.sym} 1460 1430 0 1 {name=l291 lab=X}
C {devices/lab_pin.sym} 1460 1400 0 1 {name=l292 lab=VDD}
C {sym/pfet.sym} 1620 1400 0 0 {name=MPX7 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1640 1370 0 1 {name=l293 lab=OX}
C {devices/lab_pin.sym} 1600 1400 0 0 {name=l294 lab=OY}
C {devices/lab_pin.sym} 1640 1430 0 1 {name=l295 lab=X}
C {devices/lab_pin.sym} 1640 1400 0 1 {name=l296 lab=VDD}
C {sym/pfet.sym} 1800 1400 0 0 {name=MPX8 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1820 1370 0 1 {name=l297 lab=OX}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l298 lab=OY}
C {devices/lab_pin.sym} 1820 1430 0 1 {name=l299 lab=X}
C {devices/lab_pin.sym} 1820 1400 0 1 {name=l300 lab=VDD}
C {sym/pfet.sym} 1980 1400 0 0 {name=MPY1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2000 1370 0 1 {name=l301 lab=OY}
C {devices/lab_pin.sym} 1960 1400 0 0 {name=l302 lab=OX}
C {devices/lab_pin.sym} 2000 1430 0 1 {name=l303 lab=Y}
C {devices/lab_pin.sym} 2000 1400 0 1 {name=l304 lab=VDD}
C {sym/pfet.sym} 2160 1400 0 0 {name=MPY2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2180 1370 0 1 {name=l305 lab=OY}
C {devices/lab_pin.sym} 2140 1400 0 0 {name=l306 lab=OX}
C {devices/lab_pin.sym} 2180 1430 0 1 {name=l307 lab=Y}
C {devices/lab_pin.sym} 2180 1400 0 1 {name=l308 lab=VDD}
C {sym/pfet.sym} 2340 1400 0 0 {name=MPY3 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2360 1370 0 1 {name=l309 lab=OY}
C {devices/lab_pin.sym} 2320 1400 0 0 {name=l310 lab=OX}
C {devices/lab_pin.sym} 2360 1430 0 1 {name=l311 lab=Y}
C {devices/lab_pin.sym} 2360 1400 0 1 {name=l312 lab=VDD}
C {sym/pfet.sym} 2520 1400 0 0 {name=MPY4 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2540 1370 0 1 {name=l313 lab=OY}
C {devices/lab_pin.sym} 2500 1400 0 0 {name=l314 lab=OX}
C {devices/lab_pin.sym} 2540 1430 0 1 {name=l315 lab=Y}
C {devices/lab_pin.sym} 2540 1400 0 1 {name=l316 lab=VDD}
C {sym/pfet.sym} 2700 1400 0 0 {name=MPY5 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2720 1370 0 1 {name=l317 lab=OY}
C {devices/lab_pin.sym} 2680 1400 0 0 {name=l318 lab=OX}
C {devices/lab_pin.sym} 2720 1430 0 1 {name=l319 lab=Y}
C {devices/lab_pin.sym} 2720 1400 0 1 {name=l320 lab=VDD}
C {sym/pfet.sym} 0 1750 0 0 {name=MPY6 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1720 0 1 {name=l321 lab=OY}
C {devices/lab_pin.sym} -20 1750 0 0 {name=l322 lab=OX}
C {devices/lab_pin.sym} 20 1780 0 1 {name=l323 lab=Y}
C {devices/lab_pin.sym} 20 1750 0 1 {name=l324 lab=VDD}
C {sym/pfet.sym} 180 1750 0 0 {name=MPY7 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 200 1720 0 1 {name=l325 lab=OY}
C {devices/lab_pin.sym} 160 1750 0 0 {name=l326 lab=OX}
C {devices/lab_pin.sym} 200 1780 0 1 {name=l327 lab=Y}
C {devices/lab_pin.sym} 200 1750 0 1 {name=l328 lab=VDD}
C {sym/pfet.sym} 360 1750 0 0 {name=MPY8 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 380 1720 0 1 {name=l329 lab=OY}
C {devices/lab_pin.sym} 340 1750 0 0 {name=l330 lab=OX}
C {devices/lab_pin.sym} 380 1780 0 1 {name=l331 lab=Y}
C {devices/lab_pin.sym} 380 1750 0 1 {name=l332 lab=VDD}
C {sym/nfet.sym} 540 1750 0 0 {name=MNX1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 560 1720 0 1 {name=l333 lab=OX}
C {devices/lab_pin.sym} 520 1750 0 0 {name=l334 lab=OY}
C {devices/lab_pin.sym} 560 1780 0 1 {name=l335 lab=VSS}
C {devices/lab_pin.sym} 560 1750 0 1 {name=l336 lab=VSS}
C {sym/nfet.sym} 720 1750 0 0 {name=MNX2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 740 1720 0 1 {name=l337 lab=OX}
C {devices/lab_pin.sym} 700 1750 0 0 {name=l338 lab=OY}
C {devices/lab_pin.sym} 740 1780 0 1 {name=l339 lab=VSS}
C {devices/lab_pin.sym} 740 1750 0 1 {name=l340 lab=VSS}
C {sym/nfet.sym} 900 1750 0 0 {name=MNX3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 1720 0 1 {name=l341 lab=OX}
C {devices/lab_pin.sym} 880 1750 0 0 {name=l342 lab=OY}
C {devices/lab_pin.sym} 920 1780 0 1 {name=l343 lab=VSS}
C {devices/lab_pin.sym} 920 1750 0 1 {name=l344 lab=VSS}
C {sym/nfet.sym} 1080 1750 0 0 {name=MNX4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1100 1720 0 1 {name=l345 lab=OX}
C {devices/lab_pin.sym} 1060 1750 0 0 {name=l346 lab=OY}
C {devices/lab_pin.sym} 1100 1780 0 1 {name=l347 lab=VSS}
C {devices/lab_pin.sym} 1100 1750 0 1 {name=l348 lab=VSS}
C {sym/nfet.sym} 1260 1750 0 0 {name=MNY1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 1720 0 1 {name=l349 lab=OY}
C {devices/lab_pin.sym} 1240 1750 0 0 {name=l350 lab=OX}
C {devices/lab_pin.sym} 1280 1780 0 1 {name=l351 lab=VSS}
C {devices/lab_pin.sym} 1280 1750 0 1 {name=l352 lab=VSS}
C {sym/nfet.sym} 1440 1750 0 0 {name=MNY2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1460 1720 0 1 {name=l353 lab=OY}
C {devices/lab_pin.sym} 1420 1750 0 0 {name=l354 lab=OX}
C {devices/lab_pin.sym} 1460 1780 0 1 {name=l355 lab=VSS}
C {devices/lab_pin.sym} 1460 1750 0 1 {name=l356 lab=VSS}
C {sym/nfet.sym} 1620 1750 0 0 {name=MNY3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1640 1720 0 1 {name=l357 lab=OY}
C {devices/lab_pin.sym} 1600 1750 0 0 {name=l358 lab=OX}
C {devices/lab_pin.sym} 1640 1780 0 1 {name=l359 lab=VSS}
C {devices/lab_pin.sym} 1640 1750 0 1 {name=l360 lab=VSS}
C {sym/nfet.sym} 1800 1750 0 0 {name=MNY4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1820 1720 0 1 {name=l361 lab=OY}
C {devices/lab_pin.sym} 1780 1750 0 0 {name=l362 lab=OX}
C {devices/lab_pin.sym} 1820 1780 0 1 {name=l363 lab=VSS}
C {devices/lab_pin.sym} 1820 1750 0 1 {name=l364 lab=VSS}
C {sym/nfet.sym} 1980 1750 0 0 {name=MQX model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2000 1720 0 1 {name=l365 lab=X}
C {devices/lab_pin.sym} 1960 1750 0 0 {name=l366 lab=BP}
C {devices/lab_pin.sym} 2000 1780 0 1 {name=l367 lab=VSS}
C {devices/lab_pin.sym} 2000 1750 0 1 {name=l368 lab=VSS}
C {sym/nfet.sym} 2160 1750 0 0 {name=MQY model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2180 1720 0 1 {name=l369 lab=Y}
C {devices/lab_pin.sym} 2140 1750 0 0 {name=l370 lab=BP}
C {devices/lab_pin.sym} 2180 1780 0 1 {name=l371 lab=VSS}
C {devices/lab_pin.sym} 2180 1750 0 1 {name=l372 lab=VSS}
C {sym/nfet.sym} 2340 1750 0 0 {name=MQO model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2360 1720 0 1 {name=l373 lab=OX}
C {devices/lab_pin.sym} 2320 1750 0 0 {name=l374 lab=BP}
C {devices/lab_pin.sym} 2360 1780 0 1 {name=l375 lab=VSS}
C {devices/lab_pin.sym} 2360 1750 0 1 {name=l376 lab=VSS}
C {sym/nfet.sym} 2520 1750 0 0 {name=MQP model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2540 1720 0 1 {name=l377 lab=OY}
C {devices/lab_pin.sym} 2500 1750 0 0 {name=l378 lab=BP}
C {devices/lab_pin.sym} 2540 1780 0 1 {name=l379 lab=VSS}
C {devices/lab_pin.sym} 2540 1750 0 1 {name=l380 lab=VSS}
C {sym/pfet.sym} 2700 1750 0 0 {name=ML1 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 2720 1720 0 1 {name=l381 lab=PA}
C {devices/lab_pin.sym} 2680 1750 0 0 {name=l382 lab=OX}
C {devices/lab_pin.sym} 2720 1780 0 1 {name=l383 lab=VDD}
C {devices/lab_pin.sym} 2720 1750 0 1 {name=l384 lab=VDD}
C {sym/pfet.sym} 0 2100 0 0 {name=ML2 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l385 lab=HIGH}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l386 lab=HIGHB}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l387 lab=PA}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l388 lab=VDD}
C {sym/nfet.sym} 180 2100 0 0 {name=ML3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 200 2070 0 1 {name=l389 lab=HIGH}
C {devices/lab_pin.sym} 160 2100 0 0 {name=l390 lab=OX}
C {devices/lab_pin.sym} 200 2130 0 1 {name=l391 lab=VSS}
C {devices/lab_pin.sym} 200 2100 0 1 {name=l392 lab=VSS}
C {sym/nfet.sym} 360 2100 0 0 {name=ML4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 380 2070 0 1 {name=l393 lab=HIGH}
C {devices/lab_pin.sym} 340 2100 0 0 {name=l394 lab=HIGHB}
C {devices/lab_pin.sym} 380 2130 0 1 {name=l395 lab=VSS}
C {devices/lab_pin.sym} 380 2100 0 1 {name=l396 lab=VSS}
C {sym/pfet.sym} 540 2100 0 0 {name=ML5 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 560 2070 0 1 {name=l397 lab=PB}
C {devices/lab_pin.sym} 520 2100 0 0 {name=l398 lab=OY}
C {devices/lab_pin.sym} 560 2130 0 1 {name=l399 lab=VDD}
C {devices/lab_pin.sym} 560 2100 0 1 {name=l400 lab=VDD}
C {sym/pfet.sym} 720 2100 0 0 {name=ML6 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 740 2070 0 1 {name=l401 lab=HIGHB}
C {devices/lab_pin.sym} 700 2100 0 0 {name=l402 lab=HIGH}
C {devices/lab_pin.sym} 740 2130 0 1 {name=l403 lab=PB}
C {devices/lab_pin.sym} 740 2100 0 1 {name=l404 lab=VDD}
C {sym/nfet.sym} 900 2100 0 0 {name=ML7 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 2070 0 1 {name=l405 lab=HIGHB}
C {devices/lab_pin.sym} 880 2100 0 0 {name=l406 lab=OY}
C {devices/lab_pin.sym} 920 2130 0 1 {name=l407 lab=VSS}
C {devices/lab_pin.sym} 920 2100 0 1 {name=l408 lab=VSS}
C {sym/nfet.sym} 1080 2100 0 0 {name=ML8 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1100 2070 0 1 {name=l409 lab=HIGHB}
C {devices/lab_pin.sym} 1060 2100 0 0 {name=l410 lab=HIGH}
C {devices/lab_pin.sym} 1100 2130 0 1 {name=l411 lab=VSS}
C {devices/lab_pin.sym} 1100 2100 0 1 {name=l412 lab=VSS}
C {devices/capa.sym} 0 2550 0 0 {name=CA1 value=\{96f*cfac\} m=1}
C {devices/lab_pin.sym} 0 2520 0 0 {name=l413 lab=CA}
C {devices/lab_pin.sym} 0 2580 0 0 {name=l414 lab=VSS}
C {devices/capa.sym} 150 2550 0 0 {name=CB1 value=\{96f*cfac\} m=1}
C {devices/lab_pin.sym} 150 2520 0 0 {name=l415 lab=CB}
C {devices/lab_pin.sym} 150 2580 0 0 {name=l416 lab=VSS}
C {devices/capa.sym} 300 2550 0 0 {name=CW1 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 2520 0 0 {name=l417 lab=CKB}
C {devices/lab_pin.sym} 300 2580 0 0 {name=l418 lab=VSS}
C {devices/capa.sym} 450 2550 0 0 {name=CW2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 450 2520 0 0 {name=l419 lab=CKD}
C {devices/lab_pin.sym} 450 2580 0 0 {name=l420 lab=VSS}
C {devices/capa.sym} 600 2550 0 0 {name=CW3 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 2520 0 0 {name=l421 lab=GA}
C {devices/lab_pin.sym} 600 2580 0 0 {name=l422 lab=VSS}
C {devices/capa.sym} 750 2550 0 0 {name=CW4 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 750 2520 0 0 {name=l423 lab=GB}
C {devices/lab_pin.sym} 750 2580 0 0 {name=l424 lab=VSS}
C {devices/capa.sym} 900 2550 0 0 {name=CW5 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 2520 0 0 {name=l425 lab=INTB}
C {devices/lab_pin.sym} 900 2580 0 0 {name=l426 lab=VSS}
C {devices/capa.sym} 1050 2550 0 0 {name=CW6 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1050 2520 0 0 {name=l427 lab=T}
C {devices/lab_pin.sym} 1050 2580 0 0 {name=l428 lab=VSS}
C {devices/capa.sym} 1200 2550 0 0 {name=CW7 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 2520 0 0 {name=l429 lab=CA}
C {devices/lab_pin.sym} 1200 2580 0 0 {name=l430 lab=VSS}
C {devices/capa.sym} 1350 2550 0 0 {name=CW8 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1350 2520 0 0 {name=l431 lab=CB}
C {devices/lab_pin.sym} 1350 2580 0 0 {name=l432 lab=VSS}
C {devices/capa.sym} 0 2700 0 0 {name=CW9 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 2670 0 0 {name=l433 lab=BP}
C {devices/lab_pin.sym} 0 2730 0 0 {name=l434 lab=VSS}
C {devices/capa.sym} 150 2700 0 0 {name=CW10 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 150 2670 0 0 {name=l435 lab=INTD}
C {devices/lab_pin.sym} 150 2730 0 0 {name=l436 lab=VSS}
C {devices/capa.sym} 300 2700 0 0 {name=CW11 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 2670 0 0 {name=l437 lab=S1}
C {devices/lab_pin.sym} 300 2730 0 0 {name=l438 lab=VSS}
C {devices/capa.sym} 450 2700 0 0 {name=CW12 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 450 2670 0 0 {name=l439 lab=S}
C {devices/lab_pin.sym} 450 2730 0 0 {name=l440 lab=VSS}
C {devices/capa.sym} 600 2700 0 0 {name=CW13 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 2670 0 0 {name=l441 lab=X}
C {devices/lab_pin.sym} 600 2730 0 0 {name=l442 lab=VSS}
C {devices/capa.sym} 750 2700 0 0 {name=CW14 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 750 2670 0 0 {name=l443 lab=Y}
C {devices/lab_pin.sym} 750 2730 0 0 {name=l444 lab=VSS}
C {devices/capa.sym} 900 2700 0 0 {name=CW15 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 2670 0 0 {name=l445 lab=OX}
C {devices/lab_pin.sym} 900 2730 0 0 {name=l446 lab=VSS}
C {devices/capa.sym} 1050 2700 0 0 {name=CW16 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1050 2670 0 0 {name=l447 lab=OY}
C {devices/lab_pin.sym} 1050 2730 0 0 {name=l448 lab=VSS}
C {devices/capa.sym} 1200 2700 0 0 {name=CW17 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 2670 0 0 {name=l449 lab=HIGH}
C {devices/lab_pin.sym} 1200 2730 0 0 {name=l450 lab=VSS}
C {devices/capa.sym} 1350 2700 0 0 {name=CW18 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1350 2670 0 0 {name=l451 lab=HIGHB}
C {devices/lab_pin.sym} 1350 2730 0 0 {name=l452 lab=VSS}
C {devices/capa.sym} 0 2850 0 0 {name=CW19 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 2820 0 0 {name=l453 lab=PA}
C {devices/lab_pin.sym} 0 2880 0 0 {name=l454 lab=VSS}
C {devices/capa.sym} 150 2850 0 0 {name=CW20 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 150 2820 0 0 {name=l455 lab=PB}
C {devices/lab_pin.sym} 150 2880 0 0 {name=l456 lab=VSS}
C {devices/capa.sym} 0 2400 0 0 {name=CA2 value=\{24f*cfac\} m=1}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l457 lab=CA}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l458 lab=BP}
C {devices/capa.sym} 150 2400 0 0 {name=CB2 value=\{24f*cfac\} m=1}
C {devices/lab_pin.sym} 150 2370 0 0 {name=l459 lab=CB}
C {devices/lab_pin.sym} 150 2430 0 0 {name=l460 lab=BP}
