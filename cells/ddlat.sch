v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ddlat: one static latch stage of the duty detector's retiming of INT (schematic, pre-layout), 12 transistors. Ports D EN ENB RSTB Q VDD VSS.} -700 -400 0 0 0.25 0.25 {}
T {Transparent while EN is high (ENB low): TG1 (MN1 gate EN, MP1 gate ENB) passes D to A; B = NAND(A, RSTB) (MP2/MP3/MN2/MN3); Q = not B (MP6/MN6) = D.} -700 -370 0 0 0.25 0.25 {}
T {Holds while EN is low: TG1 off, TG2 (MN5 gate ENB, MP5 gate EN) closes the loop A -> B -> F (MP4/MN4, F = not B) -> A. A static latch: it holds however long CK stops.} -700 -340 0 0 0.25 0.25 {}
T {RSTB low: B = 1, so Q = 0 and F = 0 (held through TG2), whatever D and the clocks (the power-on reset, while CK stands still).} -700 -310 0 0 0.25 0.25 {}
T {Sizes: every device one fin, but the output inverter MP6/MN6 nfin=3, the drive of the kit inverter (INVx1, nfin 3) that drives a pin of the detector: the last stage drives INT's load inside ddet (two NAND2 inputs a side, GD's and INTB's inverter).} -700 -280 0 0 0.25 0.25 {}
T {Every driven net carries {cwire} to VSS (CW1-CW5: A, B, NS, F, Q).} -700 -250 0 0 0.25 0.25 {}
C {devices/ipin.sym} -600 -150 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -600 -110 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} -600 -70 0 0 {name=p3 lab=ENB}
C {devices/ipin.sym} -600 -30 0 0 {name=p4 lab=RSTB}
C {devices/opin.sym} -600 10 0 0 {name=p5 lab=Q}
C {devices/iopin.sym} -600 50 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -600 90 0 0 {name=p7 lab=VSS}
C {sym/pfet.sym} 0 0 0 0 {name=MP1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=D}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ENB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sym/nfet.sym} 200 0 0 0 {name=MN1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=EN}
C {devices/lab_pin.sym} 220 0 0 1 {name=l6 lab=VSS}
C {sym/pfet.sym} 0 300 0 0 {name=MP2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 270 0 1 {name=l7 lab=B}
C {devices/lab_pin.sym} 20 330 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l9 lab=A}
C {devices/lab_pin.sym} 20 300 0 1 {name=l10 lab=VDD}
C {sym/pfet.sym} 200 300 0 0 {name=MP3 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 180 300 0 0 {name=l11 lab=RSTB}
C {devices/lab_pin.sym} 220 300 0 1 {name=l12 lab=VDD}
C {sym/nfet.sym} 400 300 0 0 {name=MN2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 330 0 1 {name=l13 lab=NS}
C {devices/lab_pin.sym} 380 300 0 0 {name=l14 lab=A}
C {devices/lab_pin.sym} 420 300 0 1 {name=l15 lab=VSS}
C {sym/nfet.sym} 600 300 0 0 {name=MN3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 270 0 1 {name=l16 lab=NS}
C {devices/lab_pin.sym} 620 330 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 580 300 0 0 {name=l18 lab=RSTB}
C {devices/lab_pin.sym} 620 300 0 1 {name=l19 lab=VSS}
C {sym/pfet.sym} 0 600 0 0 {name=MP4 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 570 0 1 {name=l20 lab=F}
C {devices/lab_pin.sym} 20 630 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l22 lab=B}
C {devices/lab_pin.sym} 20 600 0 1 {name=l23 lab=VDD}
C {sym/nfet.sym} 200 600 0 0 {name=MN4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 220 630 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 180 600 0 0 {name=l25 lab=B}
C {devices/lab_pin.sym} 220 600 0 1 {name=l26 lab=VSS}
C {sym/pfet.sym} 0 900 0 0 {name=MP5 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 870 0 1 {name=l27 lab=A}
C {devices/lab_pin.sym} 20 930 0 1 {name=l28 lab=F}
C {devices/lab_pin.sym} -20 900 0 0 {name=l29 lab=EN}
C {devices/lab_pin.sym} 20 900 0 1 {name=l30 lab=VDD}
C {sym/nfet.sym} 200 900 0 0 {name=MN5 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 180 900 0 0 {name=l31 lab=ENB}
C {devices/lab_pin.sym} 220 900 0 1 {name=l32 lab=VSS}
C {sym/pfet.sym} 0 1200 0 0 {name=MP6 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l33 lab=Q}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l35 lab=B}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l36 lab=VDD}
C {sym/nfet.sym} 200 1200 0 0 {name=MN6 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l38 lab=B}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l39 lab=VSS}
N 20 -30 220 -30 {lab=A}
N 20 30 220 30 {lab=D}
N 20 270 220 270 {lab=B}
N 20 330 220 330 {lab=VDD}
N 220 270 420 270 {lab=B}
N 20 570 220 570 {lab=F}
N 20 870 220 870 {lab=A}
N 20 930 220 930 {lab=F}
N 20 1170 220 1170 {lab=Q}
C {devices/capa.sym} 0 1500 0 0 {name=CW1 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l40 lab=A}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l41 lab=VSS}
C {devices/capa.sym} 150 1500 0 0 {name=CW2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 150 1470 0 0 {name=l42 lab=B}
C {devices/lab_pin.sym} 150 1530 0 0 {name=l43 lab=VSS}
C {devices/capa.sym} 300 1500 0 0 {name=CW3 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 1470 0 0 {name=l44 lab=NS}
C {devices/lab_pin.sym} 300 1530 0 0 {name=l45 lab=VSS}
C {devices/capa.sym} 450 1500 0 0 {name=CW4 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 450 1470 0 0 {name=l46 lab=F}
C {devices/lab_pin.sym} 450 1530 0 0 {name=l47 lab=VSS}
C {devices/capa.sym} 600 1500 0 0 {name=CW5 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l48 lab=Q}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l49 lab=VSS}
