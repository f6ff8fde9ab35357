* div2_reset_rf_tb: the reset synchroniser's timing in its tightest cases, and the first
* edges after a release against steady-state ones (schematic, pre-layout). Needs -kit (Q's load).
* Run: tclsh scripts/run_deck.tcl -kit -corner ss -dir build/run/div2_reset_rf_ss benches/cells/div2_reset_rf_tb.sp
* Two copies of div2_reset_tb (4.8 GHz, the real receiver, div2 with a line's input devices
* on E and O, div4 and its kit INVx1):
*   d20_k4: 20% input duty, RSTB rising about half a period after CK's rising crossing,
*     while CK is low: B falls in that low phase and RF must rise in the 42 ps CK high phase
*     that follows (the synchroniser's tightest case: RF's stage is open while CK is high).
*   d80_k2: 80% input duty, RSTB rising a quarter period after CK's rising crossing (CK
*     high); the first low phase of CK after the release is 42 ps, the shortest steady one.
* Prints, for each copy ($c below): the CK high phase in which RF rises (ckhigh_$c, ps); RF's
* vdd/2 and 90% crossings and RFB's vdd/2 and 10% crossings after CK's rising crossing
* (d_rf_$c, d_rf9_$c, d_rfb_$c, d_rfb1_$c, ps); the delay from CK's falling crossing to
* PHB's first rising crossing after the release and to the next one (d_phbr1_$c,
* d_phbr2_$c, ps): the master must open at the first low phase as at the next; then, at the
* first rising edge of E after the release (CK's rising crossing before it) and at the edge
* two periods later, where E rises again: the slave writers' shared header and footer nodes
* (hw1_$c, fw1_$c, hw3_$c, fw3_$c, mV), the delays from CK to PHB's fall (d_phb1_$c,
* d_phb3_$c, ps) and to E's rise and O's fall (d_e1_$c, d_e3_$c, d_o1_$c, d_o3_$c, ps).
* The first edge after a release must come as a steady one: d_e1 = d_e3 and d_o1 = d_o3
* within 0.5 ps, hw1/fw1 as hw3/fw3.
.include header.spice
.include cells.spice
.options method=trap klu
.param tr=15p td0=100p tp=208.333p
* the receiver's delay from the input's rising crossing to CK's at div2's pin, as in
* div2_reset_tb
.param trcv={vdd>0.72 ? 16p : vdd<0.68 ? 26p : 20p}
.param tre={td0+tr/2+3*tp+trcv} tend={td0+21*tp}
.subckt lineload a vdd vss
* copy of a line's input devices: the coarse section's stage 0 (cells/coarse.sch, MP1_0 to
* MCT_0), an nfin=1 inverter into M0 (the second inverter, MCM nfin=10, MDM), then T0 (MCT
* nfin=9), with the cell's junction areas and wire loads
Np1 m a vdd vdd pmos_lvt l=20n nfin=1 asej={2.2e-16} adej={2.2e-16} psej={8.1e-8} pdej={8.1e-8}
Nn1 m a vss vss nmos_lvt l=20n nfin=1 asej={2.2e-16} adej={2.2e-16} psej={8.1e-8} pdej={8.1e-8}
Np2 t m vdd vdd pmos_lvt l=20n nfin=1 asej={2.2e-16} adej={2.2e-16} psej={8.1e-8} pdej={8.1e-8}
Nn2 t m vss vss nmos_lvt l=20n nfin=1 asej={2.2e-16} adej={2.2e-16} psej={8.1e-8} pdej={8.1e-8}
Ncm vss m vss vss nmos_lvt l=20n nfin=10 asej={2.2e-16*10} adej={2.2e-16*10} psej={8.1e-8*10} pdej={8.1e-8*10}
Ndm vdd m vdd vdd pmos_lvt l=20n nfin=1 asej={2.2e-16} adej={2.2e-16} psej={8.1e-8} pdej={8.1e-8}
Nct vss t vss vss nmos_lvt l=20n nfin=9 asej={2.2e-16*9} adej={2.2e-16*9} psej={8.1e-8*9} pdej={8.1e-8*9}
C1 m vss {cwire}
C2 t vss {cwire}
.ends
.subckt relcopy sp sn ck e o q r vdd vss trl=1n
Rp sp inp {100*rfac}
Rn sn inn {100*rfac}
Cpp inp vss {20f*cfac}
Cpn inn vss {20f*cfac}
Xr inp inn ck vdd vss rcv
Vr rs vss PWL(0 0 {trl-10p} 0 {trl+10p} {vdd})
Rr rs r {200*rfac}
Xd ck r e o vdd vss div2
Xle e vdd vss lineload
Xlo o vdd vss lineload
X4 e r q vdd vss div4
Xq vss vdd q qy INVx1_ASAP7_75t_L
.ends
VDD vdd 0 {vdd}
Vp20 sp20 0 PULSE(0 {vdd} {td0} {tr} {tr} {0.2*tp-tr} {tp})
Vn20 sn20 0 PULSE({vdd} 0 {td0} {tr} {tr} {0.2*tp-tr} {tp})
Vp80 sp80 0 PULSE(0 {vdd} {td0} {tr} {tr} {0.8*tp-tr} {tp})
Vn80 sn80 0 PULSE({vdd} 0 {td0} {tr} {tr} {0.8*tp-tr} {tp})
Xd20_k4 sp20 sn20 ck_d20_k4 e_d20_k4 o_d20_k4 q_d20_k4 r_d20_k4 vdd 0 relcopy trl={tre+4*tp/8}
Xd80_k2 sp80 sn80 ck_d80_k2 e_d80_k2 o_d80_k2 q_d80_k2 r_d80_k2 vdd 0 relcopy trl={tre+2*tp/8}
.tran 0.5p 2.1n 0 0.5p
.control
run
let vh = v(vdd)[1]/2
let v9 = 0.9*v(vdd)[1]
let v1 = 0.1*v(vdd)[1]
let tp = 208.333e-12
* copy d20_k4
meas tran trel when v(r_d20_k4)=$&vh rise=1
meas tran trf when v(xd20_k4.xd.rf)=$&vh rise=1 td=$&trel
meas tran trf9 when v(xd20_k4.xd.rf)=$&v9 rise=1 td=$&trel
meas tran trfb when v(xd20_k4.xd.rfb)=$&vh fall=1 td=$&trel
meas tran trfb1 when v(xd20_k4.xd.rfb)=$&v1 fall=1 td=$&trel
* CK's rising crossing before RF's rise, and the falling one after it
let tb = trf - 100p
meas tran tckr0 when v(ck_d20_k4)=$&vh rise=1 td=$&tb
meas tran tckf0 when v(ck_d20_k4)=$&vh fall=1 td=$&tckr0
let ckhigh_d20_k4 = (tckf0 - tckr0)*1e12
let d_rf_d20_k4 = (trf - tckr0)*1e12
let d_rf9_d20_k4 = (trf9 - tckr0)*1e12
let d_rfb_d20_k4 = (trfb - tckr0)*1e12
let d_rfb1_d20_k4 = (trfb1 - tckr0)*1e12
* the master opening: PHB's rise after the falling edge that ends RF's high phase, and the next
meas tran tphbr1 when v(xd20_k4.xd.phb)=$&vh rise=1 td=$&tckf0
meas tran tckfb when v(ck_d20_k4)=$&vh fall=1 td=$&tphbr1
meas tran tphbr2 when v(xd20_k4.xd.phb)=$&vh rise=1 td=$&tckfb
let d_phbr1_d20_k4 = (tphbr1 - tckf0)*1e12
let d_phbr2_d20_k4 = (tphbr2 - tckfb)*1e12
* the first edge of E after the release and the one two periods later
meas tran te1 when v(e_d20_k4)=$&vh rise=1 td=$&trel
meas tran to1 when v(o_d20_k4)=$&vh fall=1 td=$&trel
let tb = te1 - 60p
meas tran tck1 when v(ck_d20_k4)=$&vh rise=1 td=$&tb
let tb = tck1 + 1.5*tp
meas tran tck3 when v(ck_d20_k4)=$&vh rise=1 td=$&tb
meas tran te3 when v(e_d20_k4)=$&vh rise=1 td=$&tck3
meas tran to3 when v(o_d20_k4)=$&vh fall=1 td=$&tck3
meas tran tphb1 when v(xd20_k4.xd.phb)=$&vh fall=1 td=$&tck1
meas tran tphb3 when v(xd20_k4.xd.phb)=$&vh fall=1 td=$&tck3
meas tran hw1 find v(xd20_k4.xd.hw) at=$&tck1
meas tran fw1 find v(xd20_k4.xd.fw) at=$&tck1
meas tran hw3 find v(xd20_k4.xd.hw) at=$&tck3
meas tran fw3 find v(xd20_k4.xd.fw) at=$&tck3
let hw1_d20_k4 = hw1*1e3
let fw1_d20_k4 = fw1*1e3
let hw3_d20_k4 = hw3*1e3
let fw3_d20_k4 = fw3*1e3
let d_phb1_d20_k4 = (tphb1 - tck1)*1e12
let d_phb3_d20_k4 = (tphb3 - tck3)*1e12
let d_e1_d20_k4 = (te1 - tck1)*1e12
let d_e3_d20_k4 = (te3 - tck3)*1e12
let d_o1_d20_k4 = (to1 - tck1)*1e12
let d_o3_d20_k4 = (to3 - tck3)*1e12
print ckhigh_d20_k4 d_rf_d20_k4 d_rf9_d20_k4 d_rfb_d20_k4 d_rfb1_d20_k4 d_phbr1_d20_k4 d_phbr2_d20_k4 hw1_d20_k4 fw1_d20_k4 hw3_d20_k4 fw3_d20_k4 d_phb1_d20_k4 d_phb3_d20_k4 d_e1_d20_k4 d_e3_d20_k4 d_o1_d20_k4 d_o3_d20_k4
* copy d80_k2
meas tran trel when v(r_d80_k2)=$&vh rise=1
meas tran trf when v(xd80_k2.xd.rf)=$&vh rise=1 td=$&trel
meas tran trf9 when v(xd80_k2.xd.rf)=$&v9 rise=1 td=$&trel
meas tran trfb when v(xd80_k2.xd.rfb)=$&vh fall=1 td=$&trel
meas tran trfb1 when v(xd80_k2.xd.rfb)=$&v1 fall=1 td=$&trel
* CK's rising crossing before RF's rise, and the falling one after it
let tb = trf - 100p
meas tran tckr0 when v(ck_d80_k2)=$&vh rise=1 td=$&tb
meas tran tckf0 when v(ck_d80_k2)=$&vh fall=1 td=$&tckr0
let ckhigh_d80_k2 = (tckf0 - tckr0)*1e12
let d_rf_d80_k2 = (trf - tckr0)*1e12
let d_rf9_d80_k2 = (trf9 - tckr0)*1e12
let d_rfb_d80_k2 = (trfb - tckr0)*1e12
let d_rfb1_d80_k2 = (trfb1 - tckr0)*1e12
* the master opening: PHB's rise after the falling edge that ends RF's high phase, and the next
meas tran tphbr1 when v(xd80_k2.xd.phb)=$&vh rise=1 td=$&tckf0
meas tran tckfb when v(ck_d80_k2)=$&vh fall=1 td=$&tphbr1
meas tran tphbr2 when v(xd80_k2.xd.phb)=$&vh rise=1 td=$&tckfb
let d_phbr1_d80_k2 = (tphbr1 - tckf0)*1e12
let d_phbr2_d80_k2 = (tphbr2 - tckfb)*1e12
* the first edge of E after the release and the one two periods later
meas tran te1 when v(e_d80_k2)=$&vh rise=1 td=$&trel
meas tran to1 when v(o_d80_k2)=$&vh fall=1 td=$&trel
let tb = te1 - 60p
meas tran tck1 when v(ck_d80_k2)=$&vh rise=1 td=$&tb
let tb = tck1 + 1.5*tp
meas tran tck3 when v(ck_d80_k2)=$&vh rise=1 td=$&tb
meas tran te3 when v(e_d80_k2)=$&vh rise=1 td=$&tck3
meas tran to3 when v(o_d80_k2)=$&vh fall=1 td=$&tck3
meas tran tphb1 when v(xd80_k2.xd.phb)=$&vh fall=1 td=$&tck1
meas tran tphb3 when v(xd80_k2.xd.phb)=$&vh fall=1 td=$&tck3
meas tran hw1 find v(xd80_k2.xd.hw) at=$&tck1
meas tran fw1 find v(xd80_k2.xd.fw) at=$&tck1
meas tran hw3 find v(xd80_k2.xd.hw) at=$&tck3
meas tran fw3 find v(xd80_k2.xd.fw) at=$&tck3
let hw1_d80_k2 = hw1*1e3
let fw1_d80_k2 = fw1*1e3
let hw3_d80_k2 = hw3*1e3
let fw3_d80_k2 = fw3*1e3
let d_phb1_d80_k2 = (tphb1 - tck1)*1e12
let d_phb3_d80_k2 = (tphb3 - tck3)*1e12
let d_e1_d80_k2 = (te1 - tck1)*1e12
let d_e3_d80_k2 = (te3 - tck3)*1e12
let d_o1_d80_k2 = (to1 - tck1)*1e12
let d_o3_d80_k2 = (to3 - tck3)*1e12
print ckhigh_d80_k2 d_rf_d80_k2 d_rf9_d80_k2 d_rfb_d80_k2 d_rfb1_d80_k2 d_phbr1_d80_k2 d_phbr2_d80_k2 hw1_d80_k2 fw1_d80_k2 hw3_d80_k2 fw3_d80_k2 d_phb1_d80_k2 d_phb3_d80_k2 d_e1_d80_k2 d_e3_d80_k2 d_o1_d80_k2 d_o3_d80_k2
.endc
.end
