v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rcv: plain CMOS differential-to-single-ended receiver, 10 transistors, no bias pin.
Stage 1, a self-biased complementary differential amplifier: MN1/MN2 (nmos, nfin=3) and
MP1/MP2 (pmos, nfin=3) take INP and INN; the tails MNT and MPT (nfin=5) are both gated by X,
the drain node of the INP side, so the stage biases itself and works from full-swing inputs
down to vdd/2 +-150 mV a side. Y, the drain node of the INN side, rises when INP crosses
above INN.
Stage 2: MP3/MN3 (nfin=2) then MP4/MN4 (nfin=3) restore full swing; two inversions keep OUT
non-inverting (OUT rises at the rising crossing of INP over INN).
Sizes: tails nfin=5 and pairs nfin=3 give the crossing current that holds the delay near
22 ps at ss and passes a 20 ps input pulse there; each input pin adds 6 fins of gate beside
the phase detector's 8. OUT at nfin=3 drives div2's clock NAND (7 fins), 3.2 ps edges at tt.
Away from the crossings one tail is cut off: no standing current while the input is switched.} -1500 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -400 -220 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=VSS}
C {sym/pfet.sym} 0 0 0 0 {name=MPT model=pmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=PT}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sym/pfet.sym} 240 0 0 0 {name=MP1 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l5 lab=X}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 260 30 0 1 {name=l7 lab=PT}
C {devices/lab_pin.sym} 260 0 0 1 {name=l8 lab=VDD}
C {sym/pfet.sym} 480 0 0 0 {name=MP2 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l9 lab=Y}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 500 30 0 1 {name=l11 lab=PT}
C {devices/lab_pin.sym} 500 0 0 1 {name=l12 lab=VDD}
C {sym/nfet.sym} 720 0 0 0 {name=MN1 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l13 lab=X}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=INP}
C {devices/lab_pin.sym} 740 30 0 1 {name=l15 lab=NT}
C {devices/lab_pin.sym} 740 0 0 1 {name=l16 lab=VSS}
C {sym/nfet.sym} 960 0 0 0 {name=MN2 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l17 lab=Y}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 lab=INN}
C {devices/lab_pin.sym} 980 30 0 1 {name=l19 lab=NT}
C {devices/lab_pin.sym} 980 0 0 1 {name=l20 lab=VSS}
C {sym/nfet.sym} 1200 0 0 0 {name=MNT model=nmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l21 lab=NT}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l24 lab=VSS}
C {sym/pfet.sym} 1440 0 0 0 {name=MP3 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l25 lab=Z}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 lab=Y}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l28 lab=VDD}
C {sym/nfet.sym} 1680 0 0 0 {name=MN3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l29 lab=Z}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l30 lab=Y}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l32 lab=VSS}
C {sym/pfet.sym} 0 140 0 0 {name=MP4 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 110 0 1 {name=l33 lab=OUT}
C {devices/lab_pin.sym} -20 140 0 0 {name=l34 lab=Z}
C {devices/lab_pin.sym} 20 170 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 140 0 1 {name=l36 lab=VDD}
C {sym/nfet.sym} 240 140 0 0 {name=MN4 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 260 110 0 1 {name=l37 lab=OUT}
C {devices/lab_pin.sym} 220 140 0 0 {name=l38 lab=Z}
C {devices/lab_pin.sym} 260 170 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 260 140 0 1 {name=l40 lab=VSS}
C {devices/capa.sym} 0 420 0 0 {name=CW1 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 390 0 0 {name=l41 lab=X}
C {devices/lab_pin.sym} 0 450 0 0 {name=l42 lab=VSS}
C {devices/capa.sym} 120 420 0 0 {name=CW2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 120 390 0 0 {name=l43 lab=Y}
C {devices/lab_pin.sym} 120 450 0 0 {name=l44 lab=VSS}
C {devices/capa.sym} 240 420 0 0 {name=CW3 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 240 390 0 0 {name=l45 lab=PT}
C {devices/lab_pin.sym} 240 450 0 0 {name=l46 lab=VSS}
C {devices/capa.sym} 360 420 0 0 {name=CW4 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 360 390 0 0 {name=l47 lab=NT}
C {devices/lab_pin.sym} 360 450 0 0 {name=l48 lab=VSS}
C {devices/capa.sym} 480 420 0 0 {name=CW5 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 480 390 0 0 {name=l49 lab=Z}
C {devices/lab_pin.sym} 480 450 0 0 {name=l50 lab=VSS}
C {devices/capa.sym} 600 420 0 0 {name=CW6 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 390 0 0 {name=l51 lab=OUT}
C {devices/lab_pin.sym} 600 450 0 0 {name=l52 lab=VSS}
