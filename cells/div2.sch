v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2: static divide-by-2, a differential master-slave toggle flip-flop, 53 transistors.
Clock: PHB = not(RFB or (CK and RF)): pull-down MNC1 (CK) / MNC2 (RF) in series (nfin=4) and
MNR (RFB, nfin=1); pull-up MPS (RFB, nfin=6) in series with MPC1 (CK, nfin=3). PH = not PHB
(MPC3/MNC3 nfin=3). With RF = 1 PHB = not CK; RF low (reset) holds PHB low and PH high:
master closed, slave writing the master.
Reset synchroniser on CKB = not CK (MPI/MNI nfin=1): RSTB acts on the clock only through
RF, taken at a rising edge of CK.
Stage A: B = not(RSTB and (CKB or BN)), BN = not B (MNA1-3, MPA1-3, MPA4/MNA4, nfin=1): RSTB
low sets B = 1 at once; with RSTB high B falls while CK is low and holds while CK is high.
Stage R: RF = not(B or (CKB and RFB)), RFB = not RF (MNB1-3, MPB3, MPB4 nfin=1; MPB1/MPB2
nfin=3, MNB4 nfin=2): B = 1 clears RF at once; with B = 0 RF rises and RFB falls while CK is
high, sized to be done within the 41 ps high phase of a 20% input at ss. So the reset's
release lets PHB first rise at a falling edge of CK: the first low phase is an ordinary one.
Master force: MPM (nfin=2, gate RSTB) pulls MB high in reset, so M = 0 and the writers
write SB = 1, S = 0 (E = 0, O = 1); MPMD (always off) puts the same drain on M. With the
master at the reset state, no writer joins the header or footer node to a node it must flip.
Master, open while PH is low: nmos passes MNW1 (O to M) and MNW2 (E to MB), nfin=2, gate PHB,
write a plain cross-coupled pair MPK1/MNK1/MPK2/MNK2 (nfin=1): the pull-down through a pass
wins over an nfin=1 pmos, and the pair restores the high side to vdd.
Slave writers, on while PH is high: clocked inverters M to SB and MB to S, header MPH1
(nfin=3, gate PHB), footer MNF1 (nfin=7, gate PH), MPW3/MPW4 nfin=3, MNW3/MNW4 nfin=2.
Their inputs are gates, so the slave never shares charge with the master.
Slave keeper, on while PH is low: cross-coupled MPK3/MNK3/MPK4/MNK4 (nfin=1), header MPH2 and
footer MNF2 (nfin=2).
Outputs E = not SB (MPE/MNE) and O = not S (MPO/MNO), pmos nfin=4, nmos nfin=3, switch
together at every rising edge of CK. Toggle feedback: M from O, MB from E.
Reset: MPR (nfin=2, gate RSTB) pulls SB high at once: S = 0, E = 0, O = 1. MPRD (always off)
puts the same drain on S. MPD/MND (nfin=1) on O copy div4's clock input on E: equal loads on E and O.
Sizes: the nfin=7 footer (its gate PH comes one inverter after PHB) and the output pmos/nmos
ratio set E's and O's rising and falling delays equal within 0.5 ps at tt and ff.} -1500 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=CK}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=RSTB}
C {devices/opin.sym} -400 -220 0 0 {name=p3 lab=E}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=O}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=VSS}
C {sym/pfet.sym} 0 0 0 0 {name=MPC1 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=PHB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=NP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sym/pfet.sym} 240 0 0 0 {name=MPS model=pmos_lvt l=20n nfin=6}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l5 lab=NP}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=RFB}
C {devices/lab_pin.sym} 260 30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 260 0 0 1 {name=l8 lab=VDD}
C {sym/nfet.sym} 480 0 0 0 {name=MNC1 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l9 lab=PHB}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=CK}
C {devices/lab_pin.sym} 500 30 0 1 {name=l11 lab=NC}
C {devices/lab_pin.sym} 500 0 0 1 {name=l12 lab=VSS}
C {sym/nfet.sym} 720 0 0 0 {name=MNC2 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l13 lab=NC}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=RF}
C {devices/lab_pin.sym} 740 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l16 lab=VSS}
C {sym/pfet.sym} 960 0 0 0 {name=MPC3 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l17 lab=PH}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 lab=PHB}
C {devices/lab_pin.sym} 980 30 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 1 {name=l20 lab=VDD}
C {sym/nfet.sym} 1200 0 0 0 {name=MNC3 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l21 lab=PH}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=PHB}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l24 lab=VSS}
C {sym/nfet.sym} 1440 0 0 0 {name=MNW1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l25 lab=M}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 lab=PHB}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l27 lab=O}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l28 lab=VSS}
C {sym/nfet.sym} 1680 0 0 0 {name=MNW2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l29 lab=MB}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l30 lab=PHB}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l31 lab=E}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l32 lab=VSS}
C {sym/pfet.sym} 0 140 0 0 {name=MPK1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 110 0 1 {name=l33 lab=M}
C {devices/lab_pin.sym} -20 140 0 0 {name=l34 lab=MB}
C {devices/lab_pin.sym} 20 170 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 140 0 1 {name=l36 lab=VDD}
C {sym/nfet.sym} 240 140 0 0 {name=MNK1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 260 110 0 1 {name=l37 lab=M}
C {devices/lab_pin.sym} 220 140 0 0 {name=l38 lab=MB}
C {devices/lab_pin.sym} 260 170 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 260 140 0 1 {name=l40 lab=VSS}
C {sym/pfet.sym} 480 140 0 0 {name=MPK2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 500 110 0 1 {name=l41 lab=MB}
C {devices/lab_pin.sym} 460 140 0 0 {name=l42 lab=M}
C {devices/lab_pin.sym} 500 170 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 500 140 0 1 {name=l44 lab=VDD}
C {sym/nfet.sym} 720 140 0 0 {name=MNK2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 740 110 0 1 {name=l45 lab=MB}
C {devices/lab_pin.sym} 700 140 0 0 {name=l46 lab=M}
C {devices/lab_pin.sym} 740 170 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 740 140 0 1 {name=l48 lab=VSS}
C {sym/pfet.sym} 960 140 0 0 {name=MPH1 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 980 110 0 1 {name=l49 lab=HW}
C {devices/lab_pin.sym} 940 140 0 0 {name=l50 lab=PHB}
C {devices/lab_pin.sym} 980 170 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 980 140 0 1 {name=l52 lab=VDD}
C {sym/nfet.sym} 1200 140 0 0 {name=MNF1 model=nmos_lvt l=20n nfin=7}
C {devices/lab_pin.sym} 1220 110 0 1 {name=l53 lab=FW}
C {devices/lab_pin.sym} 1180 140 0 0 {name=l54 lab=PH}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1220 140 0 1 {name=l56 lab=VSS}
C {sym/pfet.sym} 1440 140 0 0 {name=MPW3 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1460 110 0 1 {name=l57 lab=SB}
C {devices/lab_pin.sym} 1420 140 0 0 {name=l58 lab=M}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l59 lab=HW}
C {devices/lab_pin.sym} 1460 140 0 1 {name=l60 lab=VDD}
C {sym/nfet.sym} 1680 140 0 0 {name=MNW3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 110 0 1 {name=l61 lab=SB}
C {devices/lab_pin.sym} 1660 140 0 0 {name=l62 lab=M}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l63 lab=FW}
C {devices/lab_pin.sym} 1700 140 0 1 {name=l64 lab=VSS}
C {sym/pfet.sym} 0 280 0 0 {name=MPW4 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 250 0 1 {name=l65 lab=S}
C {devices/lab_pin.sym} -20 280 0 0 {name=l66 lab=MB}
C {devices/lab_pin.sym} 20 310 0 1 {name=l67 lab=HW}
C {devices/lab_pin.sym} 20 280 0 1 {name=l68 lab=VDD}
C {sym/nfet.sym} 240 280 0 0 {name=MNW4 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 260 250 0 1 {name=l69 lab=S}
C {devices/lab_pin.sym} 220 280 0 0 {name=l70 lab=MB}
C {devices/lab_pin.sym} 260 310 0 1 {name=l71 lab=FW}
C {devices/lab_pin.sym} 260 280 0 1 {name=l72 lab=VSS}
C {sym/pfet.sym} 480 280 0 0 {name=MPH2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 500 250 0 1 {name=l73 lab=HS}
C {devices/lab_pin.sym} 460 280 0 0 {name=l74 lab=PH}
C {devices/lab_pin.sym} 500 310 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 500 280 0 1 {name=l76 lab=VDD}
C {sym/nfet.sym} 720 280 0 0 {name=MNF2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 250 0 1 {name=l77 lab=FS}
C {devices/lab_pin.sym} 700 280 0 0 {name=l78 lab=PHB}
C {devices/lab_pin.sym} 740 310 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 740 280 0 1 {name=l80 lab=VSS}
C {sym/pfet.sym} 960 280 0 0 {name=MPK3 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 980 250 0 1 {name=l81 lab=S}
C {devices/lab_pin.sym} 940 280 0 0 {name=l82 lab=SB}
C {devices/lab_pin.sym} 980 310 0 1 {name=l83 lab=HS}
C {devices/lab_pin.sym} 980 280 0 1 {name=l84 lab=VDD}
C {sym/nfet.sym} 1200 280 0 0 {name=MNK3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l85 lab=S}
C {devices/lab_pin.sym} 1180 280 0 0 {name=l86 lab=SB}
C {devices/lab_pin.sym} 1220 310 0 1 {name=l87 lab=FS}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l88 lab=VSS}
C {sym/pfet.sym} 1440 280 0 0 {name=MPK4 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1460 250 0 1 {name=l89 lab=SB}
C {devices/lab_pin.sym} 1420 280 0 0 {name=l90 lab=S}
C {devices/lab_pin.sym} 1460 310 0 1 {name=l91 lab=HS}
C {devices/lab_pin.sym} 1460 280 0 1 {name=l92 lab=VDD}
C {sym/nfet.sym} 1680 280 0 0 {name=MNK4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l93 lab=SB}
C {devices/lab_pin.sym} 1660 280 0 0 {name=l94 lab=S}
C {devices/lab_pin.sym} 1700 310 0 1 {name=l95 lab=FS}
C {devices/lab_pin.sym} 1700 280 0 1 {name=l96 lab=VSS}
C {sym/pfet.sym} 0 420 0 0 {name=MPE model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 390 0 1 {name=l97 lab=E}
C {devices/lab_pin.sym} -20 420 0 0 {name=l98 lab=SB}
C {devices/lab_pin.sym} 20 450 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 20 420 0 1 {name=l100 lab=VDD}
C {sym/nfet.sym} 240 420 0 0 {name=MNE model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 260 390 0 1 {name=l101 lab=E}
C {devices/lab_pin.sym} 220 420 0 0 {name=l102 lab=SB}
C {devices/lab_pin.sym} 260 450 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 260 420 0 1 {name=l104 lab=VSS}
C {sym/pfet.sym} 480 420 0 0 {name=MPO model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 500 390 0 1 {name=l105 lab=O}
C {devices/lab_pin.sym} 460 420 0 0 {name=l106 lab=S}
C {devices/lab_pin.sym} 500 450 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 500 420 0 1 {name=l108 lab=VDD}
C {sym/nfet.sym} 720 420 0 0 {name=MNO model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 740 390 0 1 {name=l109 lab=O}
C {devices/lab_pin.sym} 700 420 0 0 {name=l110 lab=S}
C {devices/lab_pin.sym} 740 450 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 740 420 0 1 {name=l112 lab=VSS}
C {sym/pfet.sym} 960 420 0 0 {name=MPR model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 390 0 1 {name=l113 lab=SB}
C {devices/lab_pin.sym} 940 420 0 0 {name=l114 lab=RSTB}
C {devices/lab_pin.sym} 980 450 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 980 420 0 1 {name=l116 lab=VDD}
C {sym/pfet.sym} 1200 420 0 0 {name=MPRD model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 390 0 1 {name=l117 lab=S}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l120 lab=VDD}
C {sym/pfet.sym} 1440 420 0 0 {name=MPD model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1460 390 0 1 {name=l121 lab=OD}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l122 lab=O}
C {devices/lab_pin.sym} 1460 450 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 1460 420 0 1 {name=l124 lab=VDD}
C {sym/nfet.sym} 1680 420 0 0 {name=MND model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 390 0 1 {name=l125 lab=OD}
C {devices/lab_pin.sym} 1660 420 0 0 {name=l126 lab=O}
C {devices/lab_pin.sym} 1700 450 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1700 420 0 1 {name=l128 lab=VSS}
C {devices/capa.sym} 0 840 0 0 {name=CW1 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 810 0 0 {name=l129 lab=PHB}
C {devices/lab_pin.sym} 0 870 0 0 {name=l130 lab=VSS}
C {devices/capa.sym} 120 840 0 0 {name=CW2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 120 810 0 0 {name=l131 lab=NC}
C {devices/lab_pin.sym} 120 870 0 0 {name=l132 lab=VSS}
C {devices/capa.sym} 240 840 0 0 {name=CW3 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 240 810 0 0 {name=l133 lab=PH}
C {devices/lab_pin.sym} 240 870 0 0 {name=l134 lab=VSS}
C {devices/capa.sym} 360 840 0 0 {name=CW4 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 360 810 0 0 {name=l135 lab=M}
C {devices/lab_pin.sym} 360 870 0 0 {name=l136 lab=VSS}
C {devices/capa.sym} 480 840 0 0 {name=CW5 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 480 810 0 0 {name=l137 lab=MB}
C {devices/lab_pin.sym} 480 870 0 0 {name=l138 lab=VSS}
C {devices/capa.sym} 600 840 0 0 {name=CW6 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 810 0 0 {name=l139 lab=HW}
C {devices/lab_pin.sym} 600 870 0 0 {name=l140 lab=VSS}
C {devices/capa.sym} 720 840 0 0 {name=CW7 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 720 810 0 0 {name=l141 lab=FW}
C {devices/lab_pin.sym} 720 870 0 0 {name=l142 lab=VSS}
C {devices/capa.sym} 840 840 0 0 {name=CW8 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 840 810 0 0 {name=l143 lab=S}
C {devices/lab_pin.sym} 840 870 0 0 {name=l144 lab=VSS}
C {devices/capa.sym} 960 840 0 0 {name=CW9 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 960 810 0 0 {name=l145 lab=SB}
C {devices/lab_pin.sym} 960 870 0 0 {name=l146 lab=VSS}
C {devices/capa.sym} 1080 840 0 0 {name=CW10 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1080 810 0 0 {name=l147 lab=HS}
C {devices/lab_pin.sym} 1080 870 0 0 {name=l148 lab=VSS}
C {devices/capa.sym} 0 960 0 0 {name=CW11 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 930 0 0 {name=l149 lab=FS}
C {devices/lab_pin.sym} 0 990 0 0 {name=l150 lab=VSS}
C {devices/capa.sym} 120 960 0 0 {name=CW12 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 120 930 0 0 {name=l151 lab=E}
C {devices/lab_pin.sym} 120 990 0 0 {name=l152 lab=VSS}
C {devices/capa.sym} 240 960 0 0 {name=CW13 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 240 930 0 0 {name=l153 lab=O}
C {devices/lab_pin.sym} 240 990 0 0 {name=l154 lab=VSS}
C {devices/capa.sym} 360 960 0 0 {name=CW14 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 360 930 0 0 {name=l155 lab=OD}
C {devices/lab_pin.sym} 360 990 0 0 {name=l156 lab=VSS}
C {sym/pfet.sym} 0 560 0 0 {name=MPA1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 530 0 1 {name=l201 lab=B}
C {devices/lab_pin.sym} -20 560 0 0 {name=l202 lab=RSTB}
C {devices/lab_pin.sym} 20 590 0 1 {name=l203 lab=VDD}
C {devices/lab_pin.sym} 20 560 0 1 {name=l204 lab=VDD}
C {sym/pfet.sym} 240 560 0 0 {name=MPA3 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 260 530 0 1 {name=l205 lab=B}
C {devices/lab_pin.sym} 220 560 0 0 {name=l206 lab=BN}
C {devices/lab_pin.sym} 260 560 0 1 {name=l207 lab=VDD}
C {sym/pfet.sym} 240 680 0 0 {name=MPA2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 220 680 0 0 {name=l208 lab=CKB}
C {devices/lab_pin.sym} 260 710 0 1 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 260 680 0 1 {name=l210 lab=VDD}
N 260 590 260 620 {lab=YA}
N 260 620 260 650 {lab=YA}
C {devices/lab_pin.sym} 260 620 0 0 {name=l211 lab=YA}
C {sym/nfet.sym} 480 560 0 0 {name=MNA1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 500 530 0 1 {name=l212 lab=B}
C {devices/lab_pin.sym} 460 560 0 0 {name=l213 lab=RSTB}
C {devices/lab_pin.sym} 500 560 0 1 {name=l214 lab=VSS}
C {sym/nfet.sym} 480 680 0 0 {name=MNA2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 460 680 0 0 {name=l215 lab=CKB}
C {devices/lab_pin.sym} 500 710 0 1 {name=l216 lab=VSS}
C {devices/lab_pin.sym} 500 680 0 1 {name=l217 lab=VSS}
C {sym/nfet.sym} 720 680 0 0 {name=MNA3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 700 680 0 0 {name=l218 lab=BN}
C {devices/lab_pin.sym} 740 710 0 1 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 740 680 0 1 {name=l220 lab=VSS}
N 500 590 500 620 {lab=XA}
N 500 620 500 650 {lab=XA}
N 500 620 740 620 {lab=XA}
N 740 620 740 650 {lab=XA}
C {devices/lab_pin.sym} 500 620 0 0 {name=l221 lab=XA}
C {sym/pfet.sym} 960 560 0 0 {name=MPA4 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 980 530 0 1 {name=l222 lab=BN}
C {devices/lab_pin.sym} 940 560 0 0 {name=l223 lab=B}
C {devices/lab_pin.sym} 980 590 0 1 {name=l224 lab=VDD}
C {devices/lab_pin.sym} 980 560 0 1 {name=l225 lab=VDD}
C {sym/nfet.sym} 1200 560 0 0 {name=MNA4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l226 lab=BN}
C {devices/lab_pin.sym} 1180 560 0 0 {name=l227 lab=B}
C {devices/lab_pin.sym} 1220 590 0 1 {name=l228 lab=VSS}
C {devices/lab_pin.sym} 1220 560 0 1 {name=l229 lab=VSS}
C {sym/pfet.sym} 1440 560 0 0 {name=MPB2 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1460 530 0 1 {name=l230 lab=RF}
C {devices/lab_pin.sym} 1420 560 0 0 {name=l231 lab=CKB}
C {devices/lab_pin.sym} 1460 560 0 1 {name=l232 lab=VDD}
C {sym/pfet.sym} 1440 680 0 0 {name=MPB1 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1420 680 0 0 {name=l233 lab=B}
C {devices/lab_pin.sym} 1460 710 0 1 {name=l234 lab=VDD}
C {devices/lab_pin.sym} 1460 680 0 1 {name=l235 lab=VDD}
C {sym/pfet.sym} 1680 560 0 0 {name=MPB3 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 530 0 1 {name=l236 lab=RF}
C {devices/lab_pin.sym} 1660 560 0 0 {name=l237 lab=RFB}
C {devices/lab_pin.sym} 1700 560 0 1 {name=l238 lab=VDD}
N 1460 590 1460 620 {lab=YB}
N 1460 620 1460 650 {lab=YB}
N 1460 620 1700 620 {lab=YB}
N 1700 620 1700 590 {lab=YB}
C {devices/lab_pin.sym} 1460 620 0 0 {name=l239 lab=YB}
C {sym/nfet.sym} 1920 560 0 0 {name=MNB1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1940 530 0 1 {name=l240 lab=RF}
C {devices/lab_pin.sym} 1900 560 0 0 {name=l241 lab=B}
C {devices/lab_pin.sym} 1940 590 0 1 {name=l242 lab=VSS}
C {devices/lab_pin.sym} 1940 560 0 1 {name=l243 lab=VSS}
C {sym/nfet.sym} 2160 560 0 0 {name=MNB2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2180 530 0 1 {name=l244 lab=RF}
C {devices/lab_pin.sym} 2140 560 0 0 {name=l245 lab=CKB}
C {devices/lab_pin.sym} 2180 560 0 1 {name=l246 lab=VSS}
C {sym/nfet.sym} 2160 680 0 0 {name=MNB3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2140 680 0 0 {name=l247 lab=RFB}
C {devices/lab_pin.sym} 2180 710 0 1 {name=l248 lab=VSS}
C {devices/lab_pin.sym} 2180 680 0 1 {name=l249 lab=VSS}
N 2180 590 2180 620 {lab=XB}
N 2180 620 2180 650 {lab=XB}
C {devices/lab_pin.sym} 2180 620 0 0 {name=l250 lab=XB}
C {sym/pfet.sym} 2400 560 0 0 {name=MPB4 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2420 530 0 1 {name=l251 lab=RFB}
C {devices/lab_pin.sym} 2380 560 0 0 {name=l252 lab=RF}
C {devices/lab_pin.sym} 2420 590 0 1 {name=l253 lab=VDD}
C {devices/lab_pin.sym} 2420 560 0 1 {name=l254 lab=VDD}
C {sym/nfet.sym} 2640 560 0 0 {name=MNB4 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2660 530 0 1 {name=l255 lab=RFB}
C {devices/lab_pin.sym} 2620 560 0 0 {name=l256 lab=RF}
C {devices/lab_pin.sym} 2660 590 0 1 {name=l257 lab=VSS}
C {devices/lab_pin.sym} 2660 560 0 1 {name=l258 lab=VSS}
C {devices/capa.sym} 480 1080 0 0 {name=CW15 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 480 1050 0 0 {name=l259 lab=B}
C {devices/lab_pin.sym} 480 1110 0 0 {name=l260 lab=VSS}
C {devices/capa.sym} 600 1080 0 0 {name=CW16 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 1050 0 0 {name=l261 lab=BN}
C {devices/lab_pin.sym} 600 1110 0 0 {name=l262 lab=VSS}
C {devices/capa.sym} 720 1080 0 0 {name=CW17 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 720 1050 0 0 {name=l263 lab=YA}
C {devices/lab_pin.sym} 720 1110 0 0 {name=l264 lab=VSS}
C {devices/capa.sym} 840 1080 0 0 {name=CW18 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 840 1050 0 0 {name=l265 lab=XA}
C {devices/lab_pin.sym} 840 1110 0 0 {name=l266 lab=VSS}
C {devices/capa.sym} 960 1080 0 0 {name=CW19 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 960 1050 0 0 {name=l267 lab=RF}
C {devices/lab_pin.sym} 960 1110 0 0 {name=l268 lab=VSS}
C {devices/capa.sym} 1080 1080 0 0 {name=CW20 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1080 1050 0 0 {name=l269 lab=RFB}
C {devices/lab_pin.sym} 1080 1110 0 0 {name=l270 lab=VSS}
C {devices/capa.sym} 1200 1080 0 0 {name=CW21 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 1050 0 0 {name=l271 lab=YB}
C {devices/lab_pin.sym} 1200 1110 0 0 {name=l272 lab=VSS}
C {devices/capa.sym} 1320 1080 0 0 {name=CW22 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1320 1050 0 0 {name=l273 lab=XB}
C {devices/lab_pin.sym} 1320 1110 0 0 {name=l274 lab=VSS}
C {sym/nfet.sym} 0 1320 0 0 {name=MNR model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l275 lab=PHB}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l276 lab=RFB}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l277 lab=VSS}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l278 lab=VSS}
C {sym/pfet.sym} 240 1320 0 0 {name=MPI model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 260 1290 0 1 {name=l279 lab=CKB}
C {devices/lab_pin.sym} 220 1320 0 0 {name=l280 lab=CK}
C {devices/lab_pin.sym} 260 1350 0 1 {name=l281 lab=VDD}
C {devices/lab_pin.sym} 260 1320 0 1 {name=l282 lab=VDD}
C {sym/nfet.sym} 480 1320 0 0 {name=MNI model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 500 1290 0 1 {name=l283 lab=CKB}
C {devices/lab_pin.sym} 460 1320 0 0 {name=l284 lab=CK}
C {devices/lab_pin.sym} 500 1350 0 1 {name=l285 lab=VSS}
C {devices/lab_pin.sym} 500 1320 0 1 {name=l286 lab=VSS}
C {sym/pfet.sym} 720 1320 0 0 {name=MPM model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 740 1290 0 1 {name=l287 lab=MB}
C {devices/lab_pin.sym} 700 1320 0 0 {name=l288 lab=RSTB}
C {devices/lab_pin.sym} 740 1350 0 1 {name=l289 lab=VDD}
C {devices/lab_pin.sym} 740 1320 0 1 {name=l290 lab=VDD}
C {sym/pfet.sym} 960 1320 0 0 {name=MPMD model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 1290 0 1 {name=l291 lab=M}
C {devices/lab_pin.sym} 940 1320 0 0 {name=l292 lab=VDD}
C {devices/lab_pin.sym} 980 1350 0 1 {name=l293 lab=VDD}
C {devices/lab_pin.sym} 980 1320 0 1 {name=l294 lab=VDD}
C {devices/capa.sym} 1200 1320 0 0 {name=CW23 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 1290 0 0 {name=l295 lab=NP}
C {devices/lab_pin.sym} 1200 1350 0 0 {name=l296 lab=VSS}
C {devices/capa.sym} 1320 1320 0 0 {name=CW24 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1320 1290 0 0 {name=l297 lab=CKB}
C {devices/lab_pin.sym} 1320 1350 0 0 {name=l298 lab=VSS}
