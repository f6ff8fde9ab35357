v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -360 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -600 -320 0 0 {name=p2 lab=B}
C {devices/opin.sym} -600 -280 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -600 -240 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -600 -200 0 0 {name=p5 lab=VSS}
T {xor: Y = A xor B, 12 transistors. A complementary static CMOS XOR (8 devices) whose complements AC and BC are made inside by one inverter per input.
Pull-down, which makes every falling edge of Y (every edge of A): branch T = MNA (gate A, on the output) over MNB (gate B); branch C = MNAC (gate AC, on the output) over MNBC (gate BC).
Pull-up, which makes every rising edge of Y (every edge of B): branch R = MPBC (gate BC, on the output) over MPA (gate A); branch F = MPB (gate B, on the output) over MPAC (gate AC).
Every output edge is made by one switching device on the output side of a two-high stack whose lower device is already on, so the four arcs share one structure.
Two arcs reach their switching device through an inverter (A falling while B is low, B rising while A is low). Their branches are sized up and the direct switching devices are one fin, so the inverter's delay is absorbed:
MNA 1 over MNB 2 against MNAC 2 over MNBC 3; MPB 1 over MPAC 2 against MPBC 2 over MPA 2; MNIB 2 (the B-rising arc goes through its pull-down), MPIB 1, MPIA 1, MNIA 1.
Gate load: A sees 5 fins, B 6 fins. Every net the cell drives carries cwire_out to VSS.} -600 -1200 0 0 0.25 0.25 {}
C {sym/pfet.sym} -300 -200 0 0 {name=MPIA model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -280 -230 0 1 {name=l1 lab=AC}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} -280 -170 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -280 -200 0 1 {name=l4 lab=VDD}
C {sym/nfet.sym} -300 0 0 0 {name=MNIA model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l5 lab=AC}
C {devices/lab_pin.sym} -320 0 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} -280 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -280 0 0 1 {name=l8 lab=VSS}
C {sym/pfet.sym} -300 200 0 0 {name=MPIB model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -280 170 0 1 {name=l9 lab=BC}
C {devices/lab_pin.sym} -320 200 0 0 {name=l10 lab=B}
C {devices/lab_pin.sym} -280 230 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} -280 200 0 1 {name=l12 lab=VDD}
C {sym/nfet.sym} -300 400 0 0 {name=MNIB model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -280 370 0 1 {name=l13 lab=BC}
C {devices/lab_pin.sym} -320 400 0 0 {name=l14 lab=B}
C {devices/lab_pin.sym} -280 430 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -280 400 0 1 {name=l16 lab=VSS}
C {sym/pfet.sym} 0 -400 0 0 {name=MPBC model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l17 lab=Y}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l18 lab=BC}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l19 lab=PR}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l20 lab=VDD}
C {sym/pfet.sym} 0 -200 0 0 {name=MPA model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l21 lab=PR}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l22 lab=A}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l24 lab=VDD}
C {sym/pfet.sym} 300 -400 0 0 {name=MPB model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l25 lab=Y}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l26 lab=B}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l27 lab=PF}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l28 lab=VDD}
C {sym/pfet.sym} 300 -200 0 0 {name=MPAC model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l29 lab=PF}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l30 lab=AC}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l32 lab=VDD}
C {sym/nfet.sym} 0 100 0 0 {name=MNA model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 70 0 1 {name=l33 lab=Y}
C {devices/lab_pin.sym} -20 100 0 0 {name=l34 lab=A}
C {devices/lab_pin.sym} 20 130 0 1 {name=l35 lab=NT}
C {devices/lab_pin.sym} 20 100 0 1 {name=l36 lab=VSS}
C {sym/nfet.sym} 0 300 0 0 {name=MNB model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 270 0 1 {name=l37 lab=NT}
C {devices/lab_pin.sym} -20 300 0 0 {name=l38 lab=B}
C {devices/lab_pin.sym} 20 330 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l40 lab=VSS}
C {sym/nfet.sym} 300 100 0 0 {name=MNAC model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 70 0 1 {name=l41 lab=Y}
C {devices/lab_pin.sym} 280 100 0 0 {name=l42 lab=AC}
C {devices/lab_pin.sym} 320 130 0 1 {name=l43 lab=NC}
C {devices/lab_pin.sym} 320 100 0 1 {name=l44 lab=VSS}
C {sym/nfet.sym} 300 300 0 0 {name=MNBC model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 320 270 0 1 {name=l45 lab=NC}
C {devices/lab_pin.sym} 280 300 0 0 {name=l46 lab=BC}
C {devices/lab_pin.sym} 320 330 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 320 300 0 1 {name=l48 lab=VSS}
C {devices/capa.sym} 720 0 0 0 {name=CW1 value=\{cwire_out\} m=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l49 lab=Y}
C {devices/lab_pin.sym} 720 30 0 0 {name=l50 lab=VSS}
C {devices/capa.sym} 840 0 0 0 {name=CW2 value=\{cwire_out\} m=1}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l51 lab=AC}
C {devices/lab_pin.sym} 840 30 0 0 {name=l52 lab=VSS}
C {devices/capa.sym} 960 0 0 0 {name=CW3 value=\{cwire_out\} m=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l53 lab=BC}
C {devices/lab_pin.sym} 960 30 0 0 {name=l54 lab=VSS}
C {devices/capa.sym} 1080 0 0 0 {name=CW4 value=\{cwire_out\} m=1}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l55 lab=PR}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l56 lab=VSS}
C {devices/capa.sym} 1200 0 0 0 {name=CW5 value=\{cwire_out\} m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l57 lab=PF}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l58 lab=VSS}
C {devices/capa.sym} 1320 0 0 0 {name=CW6 value=\{cwire_out\} m=1}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l59 lab=NT}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l60 lab=VSS}
C {devices/capa.sym} 1440 0 0 0 {name=CW7 value=\{cwire_out\} m=1}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l61 lab=NC}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l62 lab=VSS}
