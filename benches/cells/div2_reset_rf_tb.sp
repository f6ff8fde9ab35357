* div2_reset_rf_tb: the reset synchroniser's timing in the tightest case (schematic,
* pre-layout). Needs -kit (Q's load).
* Run: tclsh scripts/run_deck.tcl -kit -corner ss -dir build/run/div2_reset_rf_ss benches/cells/div2_reset_rf_tb.sp
* One copy of div2_reset_tb's d80_k2 (4.8 GHz, 80% input duty, the real receiver, div2 with
* a line's input devices on E and O, div4 and its kit INVx1; RSTB rising a quarter period
* after CK's rising crossing, while CK is high). Prints, for the first low phase of CK after
* the release: its length (cklow, ps) and the CK high phase before the release (ckhigh),
* RF's vdd/2 and 90% crossings after CK's falling crossing (d_rf, d_rf9, ps), and the delay
* from CK's rising crossing to PHB's falling and PH's rising crossings at the first rising
* edge after RF rose and at the next one (d_phb1, d_phb2, d_ph1, d_ph2, ps): the first edge
* after a release must come as the next. Then the slave writers' shared header and footer
* nodes at those two rising crossings of CK (hw1, fw1 and hw2, fw2, mV), and the delays from
* CK's rising crossing to E's rise and O's fall at the first edge and at the edge after
* next, where they rise and fall again (d_e1, d_e3, d_o1, d_o3, ps).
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
Vp80 sp80 0 PULSE(0 {vdd} {td0} {tr} {tr} {0.8*tp-tr} {tp})
Vn80 sn80 0 PULSE({vdd} 0 {td0} {tr} {tr} {0.8*tp-tr} {tp})
Xd80_k2 sp80 sn80 ck_d80_k2 e_d80_k2 o_d80_k2 q_d80_k2 r_d80_k2 vdd 0 relcopy trl={tre+2*tp/8}
.tran 0.5p 1.5n 0 0.5p
.control
run
let vh = v(vdd)[1]/2
let v9 = 0.9*v(vdd)[1]
meas tran trel when v(r_d80_k2)=$&vh rise=1
meas tran tckf when v(ck_d80_k2)=$&vh fall=1 td=$&trel
meas tran tb when v(xd80_k2.xd.b)=$&vh fall=1
meas tran trf when v(xd80_k2.xd.rf)=$&vh rise=1 td=$&trel
meas tran trf9 when v(xd80_k2.xd.rf)=$&v9 rise=1 td=$&trel
meas tran tckr when v(ck_d80_k2)=$&vh rise=1 td=$&trel
meas tran tphb when v(xd80_k2.xd.phb)=$&vh fall=1 td=$&trel
meas tran tphb2 when v(xd80_k2.xd.phb)=$&vh fall=2 td=$&trel
meas tran tckr2 when v(ck_d80_k2)=$&vh rise=2 td=$&trel
meas tran tph when v(xd80_k2.xd.ph)=$&vh rise=1 td=$&trel
meas tran tph2 when v(xd80_k2.xd.ph)=$&vh rise=2 td=$&trel
meas tran tckr0 when v(ck_d80_k2)=$&vh rise=1 td=0.5n
meas tran tckf0 when v(ck_d80_k2)=$&vh fall=1 td=$&tckr0
let cklow = (tckr - tckf)*1e12
let ckhigh = (tckf0 - tckr0)*1e12


let d_rf = (trf - tckf)*1e12
let d_rf9 = (trf9 - tckf)*1e12
let d_phb1 = (tphb - tckr)*1e12
let d_phb2 = (tphb2 - tckr2)*1e12
let d_ph1 = (tph - tckr)*1e12
let d_ph2 = (tph2 - tckr2)*1e12
meas tran hw1 find v(xd80_k2.xd.hw) at=$&tckr
meas tran fw1 find v(xd80_k2.xd.fw) at=$&tckr
meas tran hw2 find v(xd80_k2.xd.hw) at=$&tckr2
meas tran fw2 find v(xd80_k2.xd.fw) at=$&tckr2
meas tran tckr3 when v(ck_d80_k2)=$&vh rise=3 td=$&trel
meas tran te1 when v(e_d80_k2)=$&vh rise=1 td=$&tckr
meas tran to1 when v(o_d80_k2)=$&vh fall=1 td=$&tckr
meas tran te3 when v(e_d80_k2)=$&vh rise=1 td=$&tckr3
meas tran to3 when v(o_d80_k2)=$&vh fall=1 td=$&tckr3
let d_e1 = (te1 - tckr)*1e12
let d_e3 = (te3 - tckr3)*1e12
let d_o1 = (to1 - tckr)*1e12
let d_o3 = (to3 - tckr3)*1e12
let hw1 = hw1*1e3
let fw1 = fw1*1e3
let hw2 = hw2*1e3
let fw2 = fw2*1e3
print cklow ckhigh d_rf d_rf9 d_phb1 d_phb2 d_ph1 d_ph2 hw1 fw1 hw2 fw2 d_e1 d_e3 d_o1 d_o3
.endc
.end
