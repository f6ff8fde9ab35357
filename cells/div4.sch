v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div4: static divide-by-4, a two-stage Johnson counter of master-slave flip-flops, 46 transistors.
Clock: CB = not CK, C = not CB (nfin=1 each), so E sees one nfin=1 inverter.
Each flip-flop k (all nfin=1: the clock is 2.4 GHz and the cell still divides at 7.2 GHz):
master: pass gate MNT1/MPT1 (open while CK is low) from the input to Ak; Bk = NAND(Ak, RSTB);
Fk = not Bk back to Ak through MNT2/MPT2 (open while CK is high);
slave: MNT3/MPT3 (open while CK is high) from Bk to Ck; Dk = not Ck (MPB/MNB);
EBk = NAND(Dk, RSTB) (MPE1/MPE2/MNE1/MNE2) back to Ck through MNT4/MPT4 (open while CK is low).
Dk is the stored bit. Reset (RSTB low) forces Bk = 1 and EBk = 1, so Ck = 1 whichever pass
gate is open (from Bk while CK is high, from EBk while it is low) and Dk = 0: master and
slave hold the same state at any phase of the clock, and nothing moves when RSTB rises.
Counter: flip-flop 1 takes EB2 = not D2, flip-flop 2 takes D1: (D1, D2) = 00, 10, 11, 01,
so D2 has 50% duty at CK/4.
Output: Q = not EB2 = D2 (MPQ/MNQ, nfin=2) drives the controller's clock inverter; RSTB low: Q = 0.} -1500 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=CK}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=RSTB}
C {devices/opin.sym} -400 -220 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=VSS}
C {sym/pfet.sym} 0 0 0 0 {name=MPC1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=CB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sym/nfet.sym} 240 0 0 0 {name=MNC1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l5 lab=CB}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=CK}
C {devices/lab_pin.sym} 260 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 260 0 0 1 {name=l8 lab=VSS}
C {sym/pfet.sym} 480 0 0 0 {name=MPC2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l9 lab=C}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=CB}
C {devices/lab_pin.sym} 500 30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 500 0 0 1 {name=l12 lab=VDD}
C {sym/nfet.sym} 720 0 0 0 {name=MNC2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l13 lab=C}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=CB}
C {devices/lab_pin.sym} 740 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l16 lab=VSS}
C {sym/nfet.sym} 960 0 0 0 {name=MNT1_1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l17 lab=A1}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 lab=CB}
C {devices/lab_pin.sym} 980 30 0 1 {name=l19 lab=EB2}
C {devices/lab_pin.sym} 980 0 0 1 {name=l20 lab=VSS}
C {sym/pfet.sym} 1200 0 0 0 {name=MPT1_1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l21 lab=A1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=C}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l23 lab=EB2}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l24 lab=VDD}
C {sym/pfet.sym} 1440 0 0 0 {name=MPA1_1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l25 lab=B1}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 lab=A1}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l28 lab=VDD}
C {sym/pfet.sym} 1680 0 0 0 {name=MPA2_1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l29 lab=B1}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l30 lab=RSTB}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l32 lab=VDD}
C {sym/nfet.sym} 0 140 0 0 {name=MNA1_1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 110 0 1 {name=l33 lab=B1}
C {devices/lab_pin.sym} -20 140 0 0 {name=l34 lab=A1}
C {devices/lab_pin.sym} 20 170 0 1 {name=l35 lab=NA1}
C {devices/lab_pin.sym} 20 140 0 1 {name=l36 lab=VSS}
C {sym/nfet.sym} 240 140 0 0 {name=MNA2_1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 260 110 0 1 {name=l37 lab=NA1}
C {devices/lab_pin.sym} 220 140 0 0 {name=l38 lab=RSTB}
C {devices/lab_pin.sym} 260 170 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 260 140 0 1 {name=l40 lab=VSS}
C {sym/pfet.sym} 480 140 0 0 {name=MPF_1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 500 110 0 1 {name=l41 lab=F1}
C {devices/lab_pin.sym} 460 140 0 0 {name=l42 lab=B1}
C {devices/lab_pin.sym} 500 170 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 500 140 0 1 {name=l44 lab=VDD}
C {sym/nfet.sym} 720 140 0 0 {name=MNF_1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 740 110 0 1 {name=l45 lab=F1}
C {devices/lab_pin.sym} 700 140 0 0 {name=l46 lab=B1}
C {devices/lab_pin.sym} 740 170 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 740 140 0 1 {name=l48 lab=VSS}
C {sym/nfet.sym} 960 140 0 0 {name=MNT2_1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 980 110 0 1 {name=l49 lab=A1}
C {devices/lab_pin.sym} 940 140 0 0 {name=l50 lab=C}
C {devices/lab_pin.sym} 980 170 0 1 {name=l51 lab=F1}
C {devices/lab_pin.sym} 980 140 0 1 {name=l52 lab=VSS}
C {sym/pfet.sym} 1200 140 0 0 {name=MPT2_1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 110 0 1 {name=l53 lab=A1}
C {devices/lab_pin.sym} 1180 140 0 0 {name=l54 lab=CB}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l55 lab=F1}
C {devices/lab_pin.sym} 1220 140 0 1 {name=l56 lab=VDD}
C {sym/nfet.sym} 1440 140 0 0 {name=MNT3_1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1460 110 0 1 {name=l57 lab=C1}
C {devices/lab_pin.sym} 1420 140 0 0 {name=l58 lab=C}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l59 lab=B1}
C {devices/lab_pin.sym} 1460 140 0 1 {name=l60 lab=VSS}
C {sym/pfet.sym} 1680 140 0 0 {name=MPT3_1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 110 0 1 {name=l61 lab=C1}
C {devices/lab_pin.sym} 1660 140 0 0 {name=l62 lab=CB}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l63 lab=B1}
C {devices/lab_pin.sym} 1700 140 0 1 {name=l64 lab=VDD}
C {sym/pfet.sym} 0 280 0 0 {name=MPB_1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 250 0 1 {name=l65 lab=D1}
C {devices/lab_pin.sym} -20 280 0 0 {name=l66 lab=C1}
C {devices/lab_pin.sym} 20 310 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 20 280 0 1 {name=l68 lab=VDD}
C {sym/pfet.sym} 240 280 0 0 {name=MPE2_1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 260 250 0 1 {name=l69 lab=EB1}
C {devices/lab_pin.sym} 220 280 0 0 {name=l70 lab=RSTB}
C {devices/lab_pin.sym} 260 310 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 260 280 0 1 {name=l72 lab=VDD}
C {sym/nfet.sym} 480 280 0 0 {name=MNB_1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 500 250 0 1 {name=l73 lab=D1}
C {devices/lab_pin.sym} 460 280 0 0 {name=l74 lab=C1}
C {devices/lab_pin.sym} 500 310 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 500 280 0 1 {name=l76 lab=VSS}
C {sym/nfet.sym} 720 280 0 0 {name=MNE2_1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 740 250 0 1 {name=l77 lab=NE1}
C {devices/lab_pin.sym} 700 280 0 0 {name=l78 lab=RSTB}
C {devices/lab_pin.sym} 740 310 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 740 280 0 1 {name=l80 lab=VSS}
C {sym/pfet.sym} 960 280 0 0 {name=MPE1_1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 980 250 0 1 {name=l81 lab=EB1}
C {devices/lab_pin.sym} 940 280 0 0 {name=l82 lab=D1}
C {devices/lab_pin.sym} 980 310 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 980 280 0 1 {name=l84 lab=VDD}
C {sym/nfet.sym} 1200 280 0 0 {name=MNE1_1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l85 lab=EB1}
C {devices/lab_pin.sym} 1180 280 0 0 {name=l86 lab=D1}
C {devices/lab_pin.sym} 1220 310 0 1 {name=l87 lab=NE1}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l88 lab=VSS}
C {sym/nfet.sym} 1440 280 0 0 {name=MNT4_1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1460 250 0 1 {name=l89 lab=C1}
C {devices/lab_pin.sym} 1420 280 0 0 {name=l90 lab=CB}
C {devices/lab_pin.sym} 1460 310 0 1 {name=l91 lab=EB1}
C {devices/lab_pin.sym} 1460 280 0 1 {name=l92 lab=VSS}
C {sym/pfet.sym} 1680 280 0 0 {name=MPT4_1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l93 lab=C1}
C {devices/lab_pin.sym} 1660 280 0 0 {name=l94 lab=C}
C {devices/lab_pin.sym} 1700 310 0 1 {name=l95 lab=EB1}
C {devices/lab_pin.sym} 1700 280 0 1 {name=l96 lab=VDD}
C {sym/nfet.sym} 0 420 0 0 {name=MNT1_2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 390 0 1 {name=l97 lab=A2}
C {devices/lab_pin.sym} -20 420 0 0 {name=l98 lab=CB}
C {devices/lab_pin.sym} 20 450 0 1 {name=l99 lab=D1}
C {devices/lab_pin.sym} 20 420 0 1 {name=l100 lab=VSS}
C {sym/pfet.sym} 240 420 0 0 {name=MPT1_2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 260 390 0 1 {name=l101 lab=A2}
C {devices/lab_pin.sym} 220 420 0 0 {name=l102 lab=C}
C {devices/lab_pin.sym} 260 450 0 1 {name=l103 lab=D1}
C {devices/lab_pin.sym} 260 420 0 1 {name=l104 lab=VDD}
C {sym/pfet.sym} 480 420 0 0 {name=MPA1_2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 500 390 0 1 {name=l105 lab=B2}
C {devices/lab_pin.sym} 460 420 0 0 {name=l106 lab=A2}
C {devices/lab_pin.sym} 500 450 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 500 420 0 1 {name=l108 lab=VDD}
C {sym/pfet.sym} 720 420 0 0 {name=MPA2_2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 740 390 0 1 {name=l109 lab=B2}
C {devices/lab_pin.sym} 700 420 0 0 {name=l110 lab=RSTB}
C {devices/lab_pin.sym} 740 450 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 740 420 0 1 {name=l112 lab=VDD}
C {sym/nfet.sym} 960 420 0 0 {name=MNA1_2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 980 390 0 1 {name=l113 lab=B2}
C {devices/lab_pin.sym} 940 420 0 0 {name=l114 lab=A2}
C {devices/lab_pin.sym} 980 450 0 1 {name=l115 lab=NA2}
C {devices/lab_pin.sym} 980 420 0 1 {name=l116 lab=VSS}
C {sym/nfet.sym} 1200 420 0 0 {name=MNA2_2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 390 0 1 {name=l117 lab=NA2}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l118 lab=RSTB}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l120 lab=VSS}
C {sym/pfet.sym} 1440 420 0 0 {name=MPF_2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1460 390 0 1 {name=l121 lab=F2}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l122 lab=B2}
C {devices/lab_pin.sym} 1460 450 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 1460 420 0 1 {name=l124 lab=VDD}
C {sym/nfet.sym} 1680 420 0 0 {name=MNF_2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 390 0 1 {name=l125 lab=F2}
C {devices/lab_pin.sym} 1660 420 0 0 {name=l126 lab=B2}
C {devices/lab_pin.sym} 1700 450 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1700 420 0 1 {name=l128 lab=VSS}
C {sym/nfet.sym} 0 560 0 0 {name=MNT2_2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 530 0 1 {name=l129 lab=A2}
C {devices/lab_pin.sym} -20 560 0 0 {name=l130 lab=C}
C {devices/lab_pin.sym} 20 590 0 1 {name=l131 lab=F2}
C {devices/lab_pin.sym} 20 560 0 1 {name=l132 lab=VSS}
C {sym/pfet.sym} 240 560 0 0 {name=MPT2_2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 260 530 0 1 {name=l133 lab=A2}
C {devices/lab_pin.sym} 220 560 0 0 {name=l134 lab=CB}
C {devices/lab_pin.sym} 260 590 0 1 {name=l135 lab=F2}
C {devices/lab_pin.sym} 260 560 0 1 {name=l136 lab=VDD}
C {sym/nfet.sym} 480 560 0 0 {name=MNT3_2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 500 530 0 1 {name=l137 lab=C2}
C {devices/lab_pin.sym} 460 560 0 0 {name=l138 lab=C}
C {devices/lab_pin.sym} 500 590 0 1 {name=l139 lab=B2}
C {devices/lab_pin.sym} 500 560 0 1 {name=l140 lab=VSS}
C {sym/pfet.sym} 720 560 0 0 {name=MPT3_2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 740 530 0 1 {name=l141 lab=C2}
C {devices/lab_pin.sym} 700 560 0 0 {name=l142 lab=CB}
C {devices/lab_pin.sym} 740 590 0 1 {name=l143 lab=B2}
C {devices/lab_pin.sym} 740 560 0 1 {name=l144 lab=VDD}
C {sym/pfet.sym} 960 560 0 0 {name=MPB_2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 980 530 0 1 {name=l145 lab=D2}
C {devices/lab_pin.sym} 940 560 0 0 {name=l146 lab=C2}
C {devices/lab_pin.sym} 980 590 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 980 560 0 1 {name=l148 lab=VDD}
C {sym/pfet.sym} 1200 560 0 0 {name=MPE2_2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l149 lab=EB2}
C {devices/lab_pin.sym} 1180 560 0 0 {name=l150 lab=RSTB}
C {devices/lab_pin.sym} 1220 590 0 1 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 1220 560 0 1 {name=l152 lab=VDD}
C {sym/nfet.sym} 1440 560 0 0 {name=MNB_2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1460 530 0 1 {name=l153 lab=D2}
C {devices/lab_pin.sym} 1420 560 0 0 {name=l154 lab=C2}
C {devices/lab_pin.sym} 1460 590 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 1460 560 0 1 {name=l156 lab=VSS}
C {sym/nfet.sym} 1680 560 0 0 {name=MNE2_2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 530 0 1 {name=l157 lab=NE2}
C {devices/lab_pin.sym} 1660 560 0 0 {name=l158 lab=RSTB}
C {devices/lab_pin.sym} 1700 590 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 1700 560 0 1 {name=l160 lab=VSS}
C {sym/pfet.sym} 0 700 0 0 {name=MPE1_2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 670 0 1 {name=l161 lab=EB2}
C {devices/lab_pin.sym} -20 700 0 0 {name=l162 lab=D2}
C {devices/lab_pin.sym} 20 730 0 1 {name=l163 lab=VDD}
C {devices/lab_pin.sym} 20 700 0 1 {name=l164 lab=VDD}
C {sym/nfet.sym} 240 700 0 0 {name=MNE1_2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 260 670 0 1 {name=l165 lab=EB2}
C {devices/lab_pin.sym} 220 700 0 0 {name=l166 lab=D2}
C {devices/lab_pin.sym} 260 730 0 1 {name=l167 lab=NE2}
C {devices/lab_pin.sym} 260 700 0 1 {name=l168 lab=VSS}
C {sym/nfet.sym} 480 700 0 0 {name=MNT4_2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 500 670 0 1 {name=l169 lab=C2}
C {devices/lab_pin.sym} 460 700 0 0 {name=l170 lab=CB}
C {devices/lab_pin.sym} 500 730 0 1 {name=l171 lab=EB2}
C {devices/lab_pin.sym} 500 700 0 1 {name=l172 lab=VSS}
C {sym/pfet.sym} 720 700 0 0 {name=MPT4_2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 740 670 0 1 {name=l173 lab=C2}
C {devices/lab_pin.sym} 700 700 0 0 {name=l174 lab=C}
C {devices/lab_pin.sym} 740 730 0 1 {name=l175 lab=EB2}
C {devices/lab_pin.sym} 740 700 0 1 {name=l176 lab=VDD}
C {sym/pfet.sym} 960 700 0 0 {name=MPQ model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 670 0 1 {name=l177 lab=Q}
C {devices/lab_pin.sym} 940 700 0 0 {name=l178 lab=EB2}
C {devices/lab_pin.sym} 980 730 0 1 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 980 700 0 1 {name=l180 lab=VDD}
C {sym/nfet.sym} 1200 700 0 0 {name=MNQ model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l181 lab=Q}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l182 lab=EB2}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l184 lab=VSS}
C {devices/capa.sym} 0 980 0 0 {name=CW1 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 950 0 0 {name=l185 lab=CB}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l186 lab=VSS}
C {devices/capa.sym} 120 980 0 0 {name=CW2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 120 950 0 0 {name=l187 lab=C}
C {devices/lab_pin.sym} 120 1010 0 0 {name=l188 lab=VSS}
C {devices/capa.sym} 240 980 0 0 {name=CW3 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 240 950 0 0 {name=l189 lab=A1}
C {devices/lab_pin.sym} 240 1010 0 0 {name=l190 lab=VSS}
C {devices/capa.sym} 360 980 0 0 {name=CW4 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 360 950 0 0 {name=l191 lab=B1}
C {devices/lab_pin.sym} 360 1010 0 0 {name=l192 lab=VSS}
C {devices/capa.sym} 480 980 0 0 {name=CW5 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 480 950 0 0 {name=l193 lab=F1}
C {devices/lab_pin.sym} 480 1010 0 0 {name=l194 lab=VSS}
C {devices/capa.sym} 600 980 0 0 {name=CW6 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 950 0 0 {name=l195 lab=C1}
C {devices/lab_pin.sym} 600 1010 0 0 {name=l196 lab=VSS}
C {devices/capa.sym} 720 980 0 0 {name=CW7 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 720 950 0 0 {name=l197 lab=D1}
C {devices/lab_pin.sym} 720 1010 0 0 {name=l198 lab=VSS}
C {devices/capa.sym} 840 980 0 0 {name=CW8 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 840 950 0 0 {name=l199 lab=EB1}
C {devices/lab_pin.sym} 840 1010 0 0 {name=l200 lab=VSS}
C {devices/capa.sym} 960 980 0 0 {name=CW9 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 960 950 0 0 {name=l201 lab=NA1}
C {devices/lab_pin.sym} 960 1010 0 0 {name=l202 lab=VSS}
C {devices/capa.sym} 1080 980 0 0 {name=CW10 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1080 950 0 0 {name=l203 lab=NE1}
C {devices/lab_pin.sym} 1080 1010 0 0 {name=l204 lab=VSS}
C {devices/capa.sym} 0 1100 0 0 {name=CW11 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l205 lab=A2}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l206 lab=VSS}
C {devices/capa.sym} 120 1100 0 0 {name=CW12 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 120 1070 0 0 {name=l207 lab=B2}
C {devices/lab_pin.sym} 120 1130 0 0 {name=l208 lab=VSS}
C {devices/capa.sym} 240 1100 0 0 {name=CW13 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 240 1070 0 0 {name=l209 lab=F2}
C {devices/lab_pin.sym} 240 1130 0 0 {name=l210 lab=VSS}
C {devices/capa.sym} 360 1100 0 0 {name=CW14 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 360 1070 0 0 {name=l211 lab=C2}
C {devices/lab_pin.sym} 360 1130 0 0 {name=l212 lab=VSS}
C {devices/capa.sym} 480 1100 0 0 {name=CW15 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 480 1070 0 0 {name=l213 lab=D2}
C {devices/lab_pin.sym} 480 1130 0 0 {name=l214 lab=VSS}
C {devices/capa.sym} 600 1100 0 0 {name=CW16 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l215 lab=EB2}
C {devices/lab_pin.sym} 600 1130 0 0 {name=l216 lab=VSS}
C {devices/capa.sym} 720 1100 0 0 {name=CW17 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 720 1070 0 0 {name=l217 lab=NA2}
C {devices/lab_pin.sym} 720 1130 0 0 {name=l218 lab=VSS}
C {devices/capa.sym} 840 1100 0 0 {name=CW18 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 840 1070 0 0 {name=l219 lab=NE2}
C {devices/lab_pin.sym} 840 1130 0 0 {name=l220 lab=VSS}
C {devices/capa.sym} 960 1100 0 0 {name=CW19 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 960 1070 0 0 {name=l221 lab=Q}
C {devices/lab_pin.sym} 960 1130 0 0 {name=l222 lab=VSS}
