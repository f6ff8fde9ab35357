v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -360 0 0 {name=p1 lab=A}
C {devices/opin.sym} -600 -320 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -600 -280 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -600 -240 0 0 {name=p4 lab=VSS}
T {obuf: Y = not A into the 20 fF load, 6 transistors. Three tapered static CMOS inverters, nMOS/pMOS fins 3/3, 8/10, 32/40.
The last stage is sized for a 20-80% edge under 10 ps into 20 fF at tt; its pMOS is a quarter wider than its nMOS so that the rising and falling edges and delays match.
Taper: an input is about 0.06 fF a fin, so the stages drive fanouts of about 3, 4 and 5; the 6-fin input keeps the XOR's load light.
Every net the cell drives carries cwire_out to VSS.} -600 -1000 0 0 0.25 0.25 {}
C {sym/pfet.sym} -200 -100 0 0 {name=MP1 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l1 lab=X1}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l4 lab=VDD}
C {sym/nfet.sym} -200 100 0 0 {name=MN1 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} -180 70 0 1 {name=l5 lab=X1}
C {devices/lab_pin.sym} -220 100 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} -180 130 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -180 100 0 1 {name=l8 lab=VSS}
C {sym/pfet.sym} 100 -100 0 0 {name=MP2 model=pmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l9 lab=X2}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l10 lab=X1}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l12 lab=VDD}
C {sym/nfet.sym} 100 100 0 0 {name=MN2 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 120 70 0 1 {name=l13 lab=X2}
C {devices/lab_pin.sym} 80 100 0 0 {name=l14 lab=X1}
C {devices/lab_pin.sym} 120 130 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 120 100 0 1 {name=l16 lab=VSS}
C {sym/pfet.sym} 400 -100 0 0 {name=MP3 model=pmos_lvt l=20n nfin=40}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l17 lab=Y}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l18 lab=X2}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l20 lab=VDD}
C {sym/nfet.sym} 400 100 0 0 {name=MN3 model=nmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 420 70 0 1 {name=l21 lab=Y}
C {devices/lab_pin.sym} 380 100 0 0 {name=l22 lab=X2}
C {devices/lab_pin.sym} 420 130 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 100 0 1 {name=l24 lab=VSS}
C {devices/capa.sym} 720 0 0 0 {name=CW1 value=\{cwire_out\} m=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l25 lab=X1}
C {devices/lab_pin.sym} 720 30 0 0 {name=l26 lab=VSS}
C {devices/capa.sym} 840 0 0 0 {name=CW2 value=\{cwire_out\} m=1}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l27 lab=X2}
C {devices/lab_pin.sym} 840 30 0 0 {name=l28 lab=VSS}
C {devices/capa.sym} 960 0 0 0 {name=CW3 value=\{cwire_out\} m=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l29 lab=Y}
C {devices/lab_pin.sym} 960 30 0 0 {name=l30 lab=VSS}
