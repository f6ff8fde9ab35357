v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ddet: duty detector of the odd loop (36 transistors). Ports CK PRE INT CMP HIGH VDD VSS.} -700 -1000 0 0 0.25 0.25 {}
T {PRE high: CA and CB are reset to VSS. INT high (one CLK8 period = 8 CK periods): one shared current (MT) charges CA while CK is high and CB while CK is low.} -700 -965 0 0 0.25 0.25 {}
T {CMP rises: the StrongARM compares CA with CB; HIGH = 1 when CA > CB, i.e. CK duty above 50 %. The NAND latch holds HIGH through the next PRE and INT.} -700 -930 0 0 0.25 0.25 {}
T {Why: one shared, steered current makes the two integrations match whatever the tail mismatch; the two steering gates come from identical inverters fed by a delay-matched} -700 -895 0 0 0.25 0.25 {}
T {complement pair, so the edges that bound each interval have the same shape and the result does not depend on the switching level or on the shape of CK edges.} -700 -860 0 0 0.25 0.25 {}
T {Sizes: MT nfin=2 (about 75 uA at tt) with CA = CB = 65 fF*cfac: about 0.44 V of charge at 50 % after 8 periods at 4.8 GHz and tt, 0.25 V at ss, 0.64 V (compressing) at ff,} -700 -825 0 0 0.25 0.25 {}
T {which balances the gain (mV per % of duty) between ss and ff. MSA/MSB nfin=2 keep the drop above MT small. MRA/MRB nfin=3 reset 78 fF (ss) within a few tens of ps per 0.1 V.} -700 -790 0 0 0.25 0.25 {}
T {Comparator offset falls only with more instances: three input instances a side (nfin=2 each, for speed at the low common mode of ss) is what the 36-transistor budget leaves.} -700 -755 0 0 0.25 0.25 {}
T {MS0 nfin=3 drives the pair; MNX/MNY nfin=2; MPX/MPY nfin=1 restore the losing output; MEO/MEX nfin=1 equalise instead of pulling up (one device each instead of two).} -700 -720 0 0 0.25 0.25 {}
T {INV and TG sizes: MKP/MKN nfin=2 against MGN/MGP nfin=1 equalise the delays of CKB and CKD (skew below 0.5 ps at tt, ss, ff); MIP/MIN nfin=2 drive MT with equal edges.} -700 -685 0 0 0.25 0.25 {}
T {Every driven net carries {cwire} to VSS (CW1-CW17).} -700 -650 0 0 0.25 0.25 {}
C {devices/ipin.sym} -600 -500 0 0 {name=p1 lab=CK}
C {devices/ipin.sym} -600 -460 0 0 {name=p2 lab=PRE}
C {devices/ipin.sym} -600 -420 0 0 {name=p3 lab=INT}
C {devices/ipin.sym} -600 -380 0 0 {name=p4 lab=CMP}
C {devices/opin.sym} -600 -340 0 0 {name=p5 lab=HIGH}
C {devices/iopin.sym} -600 -300 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -600 -260 0 0 {name=p7 lab=VSS}
T {Steering drive: CKB = not CK (MKP/MKN); CKD = CK through an always-on transmission gate (MGN/MGP) of the same delay; two identical inverters make GA = not CKD (MAP/MAN) and GB = not CKB (MBP/MBN).} -200 -80 0 0 0.22 0.22 {}
T {Integrator: INTB = not INT (MIP/MIN); shared tail MT on while INT is high, steered by MSA (GA low = CK high) to CA and by MSB (GB low = CK low) to CB; MRA/MRB hold CA and CB at VSS while PRE is high.} -200 270 0 0 0.22 0.22 {}
T {Comparator (StrongARM, fires when CMP rises): tail MS0; three parallel input instances a side (MIA1-3 on CA, MIB1-3 on CB); cross-coupled MNX/MNY, MPX/MPY; while CMP is low MEO shorts OX to OY and MEX shorts X to Y.} -200 620 0 0 0.22 0.22 {}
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
C {sym/pfet.sym} 540 350 0 0 {name=MSA model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 560 320 0 1 {name=l45 lab=CA}
C {devices/lab_pin.sym} 520 350 0 0 {name=l46 lab=GA}
C {devices/lab_pin.sym} 560 380 0 1 {name=l47 lab=T}
C {devices/lab_pin.sym} 560 350 0 1 {name=l48 lab=VDD}
C {sym/pfet.sym} 720 350 0 0 {name=MSB model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 320 0 1 {name=l49 lab=CB}
C {devices/lab_pin.sym} 700 350 0 0 {name=l50 lab=GB}
C {devices/lab_pin.sym} 740 380 0 1 {name=l51 lab=T}
C {devices/lab_pin.sym} 740 350 0 1 {name=l52 lab=VDD}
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
C {sym/nfet.sym} 0 700 0 0 {name=MS0 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 670 0 1 {name=l61 lab=S}
C {devices/lab_pin.sym} -20 700 0 0 {name=l62 lab=CMP}
C {devices/lab_pin.sym} 20 730 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 20 700 0 1 {name=l64 lab=VSS}
C {sym/nfet.sym} 180 700 0 0 {name=MIA1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 200 670 0 1 {name=l65 lab=X}
C {devices/lab_pin.sym} 160 700 0 0 {name=l66 lab=CA}
C {devices/lab_pin.sym} 200 730 0 1 {name=l67 lab=S}
C {devices/lab_pin.sym} 200 700 0 1 {name=l68 lab=VSS}
C {sym/nfet.sym} 360 700 0 0 {name=MIA2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 380 670 0 1 {name=l69 lab=X}
C {devices/lab_pin.sym} 340 700 0 0 {name=l70 lab=CA}
C {devices/lab_pin.sym} 380 730 0 1 {name=l71 lab=S}
C {devices/lab_pin.sym} 380 700 0 1 {name=l72 lab=VSS}
C {sym/nfet.sym} 540 700 0 0 {name=MIA3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 560 670 0 1 {name=l73 lab=X}
C {devices/lab_pin.sym} 520 700 0 0 {name=l74 lab=CA}
C {devices/lab_pin.sym} 560 730 0 1 {name=l75 lab=S}
C {devices/lab_pin.sym} 560 700 0 1 {name=l76 lab=VSS}
C {sym/nfet.sym} 720 700 0 0 {name=MIB1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 670 0 1 {name=l77 lab=Y}
C {devices/lab_pin.sym} 700 700 0 0 {name=l78 lab=CB}
C {devices/lab_pin.sym} 740 730 0 1 {name=l79 lab=S}
C {devices/lab_pin.sym} 740 700 0 1 {name=l80 lab=VSS}
C {sym/nfet.sym} 900 700 0 0 {name=MIB2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 670 0 1 {name=l81 lab=Y}
C {devices/lab_pin.sym} 880 700 0 0 {name=l82 lab=CB}
C {devices/lab_pin.sym} 920 730 0 1 {name=l83 lab=S}
C {devices/lab_pin.sym} 920 700 0 1 {name=l84 lab=VSS}
C {sym/nfet.sym} 1080 700 0 0 {name=MIB3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1100 670 0 1 {name=l85 lab=Y}
C {devices/lab_pin.sym} 1060 700 0 0 {name=l86 lab=CB}
C {devices/lab_pin.sym} 1100 730 0 1 {name=l87 lab=S}
C {devices/lab_pin.sym} 1100 700 0 1 {name=l88 lab=VSS}
C {sym/nfet.sym} 1260 700 0 0 {name=MNX model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1280 670 0 1 {name=l89 lab=OX}
C {devices/lab_pin.sym} 1240 700 0 0 {name=l90 lab=OY}
C {devices/lab_pin.sym} 1280 730 0 1 {name=l91 lab=X}
C {devices/lab_pin.sym} 1280 700 0 1 {name=l92 lab=VSS}
C {sym/nfet.sym} 1440 700 0 0 {name=MNY model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1460 670 0 1 {name=l93 lab=OY}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l94 lab=OX}
C {devices/lab_pin.sym} 1460 730 0 1 {name=l95 lab=Y}
C {devices/lab_pin.sym} 1460 700 0 1 {name=l96 lab=VSS}
C {sym/pfet.sym} 1620 700 0 0 {name=MPX model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1640 670 0 1 {name=l97 lab=OX}
C {devices/lab_pin.sym} 1600 700 0 0 {name=l98 lab=OY}
C {devices/lab_pin.sym} 1640 730 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 1640 700 0 1 {name=l100 lab=VDD}
C {sym/pfet.sym} 1800 700 0 0 {name=MPY model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l101 lab=OY}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l102 lab=OX}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l104 lab=VDD}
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
C {devices/capa.sym} 0 1450 0 0 {name=CA1 value=\{65f*cfac\} m=1}
C {devices/lab_pin.sym} 0 1420 0 0 {name=l145 lab=CA}
C {devices/lab_pin.sym} 0 1480 0 0 {name=l146 lab=VSS}
C {devices/capa.sym} 150 1450 0 0 {name=CB1 value=\{65f*cfac\} m=1}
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
