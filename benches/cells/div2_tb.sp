* div2_tb: divide-by-2 bench (schematic, pre-layout). Needs -kit (div4's and LATE's loads).
* Run: tclsh scripts/run_deck.tcl -kit -corner CORNER -dir build/run/div2_tb_CORNER benches/cells/div2_tb.sp
* Four copies driven by the real receiver, full-swing differential input (15 ps edges,
* 100 ohm each side, scaled by rfac), with what the design puts on the input pins: the
* stated pin load (20 fF x cfac each) and the real phase detector (bbpd), whose FB comes from
* the real replica driven by a copy of the phase mixer's last two stages, FB rising at every
* other rising input crossing as at lock (the same FB path as rcv_tb.sp):
*   a 4.8 GHz 20% duty   b 4.8 GHz 80%   c 3.2 GHz 20%   d 3.2 GHz 80%
* Loads as in the design: in copies a and b, E drives the real coarse section of a line
* (cell coarse, codes C0 = C1 = 1: taps 0 and 1, its TA/TB unloaded) and the real div4
* (whose Q drives a kit INVx1), O drives another real coarse section; in copies c and d, E
* and O drive copies of a line's input devices (the coarse section's stage 0, as below) and
* E the real div4, for the cost of the run (a coarse section is 402 transistors).
* div2 has its own supply in each copy for its power.
* RSTB (200 ohm source, 20 ps edges) is low to 0.5 ns with the clock running, high to
* 3.2 ns, then low again (asynchronous reset with the clock running).
* Twelve more copies take CK straight from a pulse source (6 ps edges, 100 ohm x rfac) at
* 4.8 GHz with CK high for 9 to 20 ps (toggle_wN) or low for 10 to 25 ps (toggle_lN),
* at the vdd/2 crossings, to find the narrowest pulse that still toggles div2: each
* prints 1 when E made exactly 4 rising edges in 8 input cycles, else 0. These copies load
* E and O with copies of a line's input devices (the coarse section's stage 0) and E with
* the real div4, for the cost of the run (a coarse section is 402 transistors).
* Each driven copy also prints the bump and dip on resting E and O (mV) when the master
* opens at CK's falling edge.
* Delays are from CK's rising vdd/2 crossing (the receiver's output, at div2's pin) to
* E's or O's vdd/2 crossing.
.include header.spice
.include cells.spice
.options method=trap klu
.param tr=15p td0=100p vh={vdd/2} trst=3.2n tend=3.6n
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
.subckt drv in out vdd vss
* the phase mixer's last two stages (MP2/MN2 4/4, MP3/MN3 5/6), non-inverting
Np1 m in vdd vdd pmos_lvt l=20n nfin=4
Nn1 m in vss vss nmos_lvt l=20n nfin=4
Cm m vss {cwire}
Np out m vdd vdd pmos_lvt l=20n nfin=5
Nn out m vss vss nmos_lvt l=20n nfin=6
Cw out vss {cwire}
.ends drv
.subckt front sp sn ck e o q rstb sfb vd vdd vss
Rp sp inp {100*rfac}
Rn sn inn {100*rfac}
Cpp inp vss {20f*cfac}
Cpn inn vss {20f*cfac}
Rf sfb gf {100*rfac}
Xdf gf de vdd vss drv
Xrep de fb vdd vss replica
Xpd inp inn fb late vdd vss bbpd
Xll vss vdd late lateb INVx1_ASAP7_75t_L
Cll lateb vss 0.59f
Xr inp inn ck vdd vss rcv
Xd ck rstb e o vd vss div2
Xle e vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss tae tbe vdd vss coarse
Xlo o vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss tao tbo vdd vss coarse
X4 e rstb q vdd vss div4
Xq vss vdd q qy INVx1_ASAP7_75t_L
.ends
.subckt frontc sp sn ck e o q rstb sfb vd vdd vss
Rp sp inp {100*rfac}
Rn sn inn {100*rfac}
Cpp inp vss {20f*cfac}
Cpn inn vss {20f*cfac}
Rf sfb gf {100*rfac}
Xdf gf de vdd vss drv
Xrep de fb vdd vss replica
Xpd inp inn fb late vdd vss bbpd
Xll vss vdd late lateb INVx1_ASAP7_75t_L
Cll lateb vss 0.59f
Xr inp inn ck vdd vss rcv
Xd ck rstb e o vd vss div2
Xle e vdd vss lineload
Xlo o vdd vss lineload
X4 e rstb q vdd vss div4
Xq vss vdd q qy INVx1_ASAP7_75t_L
.ends
.subckt direct ck e o rstb vdd vss
Xd ck rstb e o vdd vss div2
Xle e vdd vss lineload
Xlo o vdd vss lineload
X4 e rstb q vdd vss div4
Xq vss vdd q qy INVx1_ASAP7_75t_L
.ends
VDD vdd 0 {vdd}
Vrst rs 0 PWL(0 0 0.5n 0 0.52n {vdd} {trst} {vdd} {trst+20p} 0)
Rrst rs rstb {200*rfac}
* FB's sources (4.8 and 3.2 GHz): FB rises at every other rising input crossing from the
* second on; the driver and the replica take about tfb from the source's mid-swing to FB's
.param tfb={vdd>0.72 ? 37p : vdd<0.68 ? 62p : 46p}
Vfb48 sfb48 0 PULSE(0 {vdd} {td0+tr/2+2*208.333p-tfb-6p} 12p 12p {208.333p-12p} {2*208.333p})
Vfb32 sfb32 0 PULSE(0 {vdd} {td0+tr/2+2*312.5p-tfb-6p} 12p 12p {312.5p-12p} {2*312.5p})

Vpa spa 0 PULSE(0 {vdd} {td0} {tr} {tr} {0.2*208.333p-tr} 208.333p)
Vna sna 0 PULSE({vdd} 0 {td0} {tr} {tr} {0.2*208.333p-tr} 208.333p)
VSa vsa 0 {vdd}
Xa spa sna cka ea oa qa rstb sfb48 vsa vdd 0 front
Vpb spb 0 PULSE(0 {vdd} {td0} {tr} {tr} {0.8*208.333p-tr} 208.333p)
Vnb snb 0 PULSE({vdd} 0 {td0} {tr} {tr} {0.8*208.333p-tr} 208.333p)
VSb vsb 0 {vdd}
Xb spb snb ckb eb ob qb rstb sfb48 vsb vdd 0 front
Vpc spc 0 PULSE(0 {vdd} {td0} {tr} {tr} {0.2*312.5p-tr} 312.5p)
Vnc snc 0 PULSE({vdd} 0 {td0} {tr} {tr} {0.2*312.5p-tr} 312.5p)
VSc vsc 0 {vdd}
Xc spc snc ckc ec oc qc rstb sfb32 vsc vdd 0 frontc
Vpd spd 0 PULSE(0 {vdd} {td0} {tr} {tr} {0.8*312.5p-tr} 312.5p)
Vnd snd 0 PULSE({vdd} 0 {td0} {tr} {tr} {0.8*312.5p-tr} 312.5p)
VSd vsd 0 {vdd}
Xd spd snd ckd ed od qd rstb sfb32 vsd vdd 0 frontc
Vw9 sw9 0 PULSE(0 {vdd} {td0} 6p 6p {9p-6p} 208.333p)
Rw9 sw9 ckw9 {100*rfac}
Xw9 ckw9 ew9 ow9 rstb vdd 0 direct
Vw10 sw10 0 PULSE(0 {vdd} {td0} 6p 6p {10p-6p} 208.333p)
Rw10 sw10 ckw10 {100*rfac}
Xw10 ckw10 ew10 ow10 rstb vdd 0 direct
Vw11 sw11 0 PULSE(0 {vdd} {td0} 6p 6p {11p-6p} 208.333p)
Rw11 sw11 ckw11 {100*rfac}
Xw11 ckw11 ew11 ow11 rstb vdd 0 direct
Vw12 sw12 0 PULSE(0 {vdd} {td0} 6p 6p {12p-6p} 208.333p)
Rw12 sw12 ckw12 {100*rfac}
Xw12 ckw12 ew12 ow12 rstb vdd 0 direct
Vw13 sw13 0 PULSE(0 {vdd} {td0} 6p 6p {13p-6p} 208.333p)
Rw13 sw13 ckw13 {100*rfac}
Xw13 ckw13 ew13 ow13 rstb vdd 0 direct
Vw14 sw14 0 PULSE(0 {vdd} {td0} 6p 6p {14p-6p} 208.333p)
Rw14 sw14 ckw14 {100*rfac}
Xw14 ckw14 ew14 ow14 rstb vdd 0 direct
Vw16 sw16 0 PULSE(0 {vdd} {td0} 6p 6p {16p-6p} 208.333p)
Rw16 sw16 ckw16 {100*rfac}
Xw16 ckw16 ew16 ow16 rstb vdd 0 direct
Vw20 sw20 0 PULSE(0 {vdd} {td0} 6p 6p {20p-6p} 208.333p)
Rw20 sw20 ckw20 {100*rfac}
Xw20 ckw20 ew20 ow20 rstb vdd 0 direct
Vl10 sl10 0 PULSE({vdd} 0 {td0} 6p 6p {10p-6p} 208.333p)
Rl10 sl10 ckl10 {100*rfac}
Xl10 ckl10 el10 ol10 rstb vdd 0 direct
Vl14 sl14 0 PULSE({vdd} 0 {td0} 6p 6p {14p-6p} 208.333p)
Rl14 sl14 ckl14 {100*rfac}
Xl14 ckl14 el14 ol14 rstb vdd 0 direct
Vl18 sl18 0 PULSE({vdd} 0 {td0} 6p 6p {18p-6p} 208.333p)
Rl18 sl18 ckl18 {100*rfac}
Xl18 ckl18 el18 ol18 rstb vdd 0 direct
Vl25 sl25 0 PULSE({vdd} 0 {td0} 6p 6p {25p-6p} 208.333p)
Rl25 sl25 ckl25 {100*rfac}
Xl25 ckl25 el25 ol25 rstb vdd 0 direct
* the coarse chains at the reset state (E = 0, O = 1): every stage is non-inverting, so each
* M node is the complement of the input and each T node equals it
.nodeset v(xa.xle.m0)={vdd} v(xa.xle.t0)=0 v(xa.xle.m1)={vdd} v(xa.xle.t1)=0 v(xa.xle.m2)={vdd} v(xa.xle.t2)=0 v(xa.xle.m3)={vdd} v(xa.xle.t3)=0 v(xa.xle.m4)={vdd} v(xa.xle.t4)=0
.nodeset v(xa.xle.m5)={vdd} v(xa.xle.t5)=0 v(xa.xle.m6)={vdd} v(xa.xle.t6)=0 v(xa.xle.m7)={vdd} v(xa.xle.t7)=0 v(xa.xle.m8)={vdd} v(xa.xle.t8)=0 v(xa.xle.m9)={vdd} v(xa.xle.t9)=0
.nodeset v(xa.xle.m10)={vdd} v(xa.xle.t10)=0 v(xa.xle.m11)={vdd} v(xa.xle.t11)=0 v(xa.xle.m12)={vdd} v(xa.xle.t12)=0 v(xa.xle.m13)={vdd} v(xa.xle.t13)=0 v(xa.xle.m14)={vdd} v(xa.xle.t14)=0
.nodeset v(xa.xle.m15)={vdd} v(xa.xle.t15)=0 v(xa.xle.m16)={vdd} v(xa.xle.t16)=0 v(xa.xle.m17)={vdd} v(xa.xle.t17)=0 v(xa.xle.m18)={vdd} v(xa.xle.t18)=0 v(xa.xle.m19)={vdd} v(xa.xle.t19)=0
.nodeset v(xa.xle.m20)={vdd} v(xa.xle.t20)=0 v(xa.xle.m21)={vdd} v(xa.xle.t21)=0 v(xa.xle.m22)={vdd} v(xa.xle.t22)=0 v(xa.xle.m23)={vdd} v(xa.xle.t23)=0 v(xa.xle.m24)={vdd}
.nodeset v(xa.xlo.m0)=0 v(xa.xlo.t0)={vdd} v(xa.xlo.m1)=0 v(xa.xlo.t1)={vdd} v(xa.xlo.m2)=0 v(xa.xlo.t2)={vdd} v(xa.xlo.m3)=0 v(xa.xlo.t3)={vdd} v(xa.xlo.m4)=0 v(xa.xlo.t4)={vdd}
.nodeset v(xa.xlo.m5)=0 v(xa.xlo.t5)={vdd} v(xa.xlo.m6)=0 v(xa.xlo.t6)={vdd} v(xa.xlo.m7)=0 v(xa.xlo.t7)={vdd} v(xa.xlo.m8)=0 v(xa.xlo.t8)={vdd} v(xa.xlo.m9)=0 v(xa.xlo.t9)={vdd}
.nodeset v(xa.xlo.m10)=0 v(xa.xlo.t10)={vdd} v(xa.xlo.m11)=0 v(xa.xlo.t11)={vdd} v(xa.xlo.m12)=0 v(xa.xlo.t12)={vdd} v(xa.xlo.m13)=0 v(xa.xlo.t13)={vdd} v(xa.xlo.m14)=0 v(xa.xlo.t14)={vdd}
.nodeset v(xa.xlo.m15)=0 v(xa.xlo.t15)={vdd} v(xa.xlo.m16)=0 v(xa.xlo.t16)={vdd} v(xa.xlo.m17)=0 v(xa.xlo.t17)={vdd} v(xa.xlo.m18)=0 v(xa.xlo.t18)={vdd} v(xa.xlo.m19)=0 v(xa.xlo.t19)={vdd}
.nodeset v(xa.xlo.m20)=0 v(xa.xlo.t20)={vdd} v(xa.xlo.m21)=0 v(xa.xlo.t21)={vdd} v(xa.xlo.m22)=0 v(xa.xlo.t22)={vdd} v(xa.xlo.m23)=0 v(xa.xlo.t23)={vdd} v(xa.xlo.m24)=0
.nodeset v(xb.xle.m0)={vdd} v(xb.xle.t0)=0 v(xb.xle.m1)={vdd} v(xb.xle.t1)=0 v(xb.xle.m2)={vdd} v(xb.xle.t2)=0 v(xb.xle.m3)={vdd} v(xb.xle.t3)=0 v(xb.xle.m4)={vdd} v(xb.xle.t4)=0
.nodeset v(xb.xle.m5)={vdd} v(xb.xle.t5)=0 v(xb.xle.m6)={vdd} v(xb.xle.t6)=0 v(xb.xle.m7)={vdd} v(xb.xle.t7)=0 v(xb.xle.m8)={vdd} v(xb.xle.t8)=0 v(xb.xle.m9)={vdd} v(xb.xle.t9)=0
.nodeset v(xb.xle.m10)={vdd} v(xb.xle.t10)=0 v(xb.xle.m11)={vdd} v(xb.xle.t11)=0 v(xb.xle.m12)={vdd} v(xb.xle.t12)=0 v(xb.xle.m13)={vdd} v(xb.xle.t13)=0 v(xb.xle.m14)={vdd} v(xb.xle.t14)=0
.nodeset v(xb.xle.m15)={vdd} v(xb.xle.t15)=0 v(xb.xle.m16)={vdd} v(xb.xle.t16)=0 v(xb.xle.m17)={vdd} v(xb.xle.t17)=0 v(xb.xle.m18)={vdd} v(xb.xle.t18)=0 v(xb.xle.m19)={vdd} v(xb.xle.t19)=0
.nodeset v(xb.xle.m20)={vdd} v(xb.xle.t20)=0 v(xb.xle.m21)={vdd} v(xb.xle.t21)=0 v(xb.xle.m22)={vdd} v(xb.xle.t22)=0 v(xb.xle.m23)={vdd} v(xb.xle.t23)=0 v(xb.xle.m24)={vdd}
.nodeset v(xb.xlo.m0)=0 v(xb.xlo.t0)={vdd} v(xb.xlo.m1)=0 v(xb.xlo.t1)={vdd} v(xb.xlo.m2)=0 v(xb.xlo.t2)={vdd} v(xb.xlo.m3)=0 v(xb.xlo.t3)={vdd} v(xb.xlo.m4)=0 v(xb.xlo.t4)={vdd}
.nodeset v(xb.xlo.m5)=0 v(xb.xlo.t5)={vdd} v(xb.xlo.m6)=0 v(xb.xlo.t6)={vdd} v(xb.xlo.m7)=0 v(xb.xlo.t7)={vdd} v(xb.xlo.m8)=0 v(xb.xlo.t8)={vdd} v(xb.xlo.m9)=0 v(xb.xlo.t9)={vdd}
.nodeset v(xb.xlo.m10)=0 v(xb.xlo.t10)={vdd} v(xb.xlo.m11)=0 v(xb.xlo.t11)={vdd} v(xb.xlo.m12)=0 v(xb.xlo.t12)={vdd} v(xb.xlo.m13)=0 v(xb.xlo.t13)={vdd} v(xb.xlo.m14)=0 v(xb.xlo.t14)={vdd}
.nodeset v(xb.xlo.m15)=0 v(xb.xlo.t15)={vdd} v(xb.xlo.m16)=0 v(xb.xlo.t16)={vdd} v(xb.xlo.m17)=0 v(xb.xlo.t17)={vdd} v(xb.xlo.m18)=0 v(xb.xlo.t18)={vdd} v(xb.xlo.m19)=0 v(xb.xlo.t19)={vdd}
.nodeset v(xb.xlo.m20)=0 v(xb.xlo.t20)={vdd} v(xb.xlo.m21)=0 v(xb.xlo.t21)={vdd} v(xb.xlo.m22)=0 v(xb.xlo.t22)={vdd} v(xb.xlo.m23)=0 v(xb.xlo.t23)={vdd} v(xb.xlo.m24)=0
.tran 0.5p {tend} 0 0.5p
.control
run
let vdv = v(vdd)[1]
let vh = vdv/2
* copy a: 48_20
meas tran ter_48_20 when v(ea)=$&vh rise=1 td=1.1417e-09
let tq = ter_48_20 - 1.0417e-10
meas tran tck1_48_20 when v(cka)=$&vh rise=1 td=$&tq
meas tran tof_48_20 when v(oa)=$&vh fall=1 td=$&tq
let tq2 = ter_48_20 + 1.0417e-10
meas tran tck2_48_20 when v(cka)=$&vh rise=1 td=$&tq2
meas tran tef_48_20 when v(ea)=$&vh fall=1 td=$&tq2
meas tran tor_48_20 when v(oa)=$&vh rise=1 td=$&tq2
meas tran ter2_48_20 when v(ea)=$&vh rise=1 td=$&tq2
meas tran tor0_48_20 when v(oa)=$&vh rise=1 td=7.2500e-10
let ck_e_rise_ps_48_20 = (ter_48_20 - tck1_48_20)*1e12
let ck_o_fall_ps_48_20 = (tof_48_20 - tck1_48_20)*1e12
let ck_e_fall_ps_48_20 = (tef_48_20 - tck2_48_20)*1e12
let ck_o_rise_ps_48_20 = (tor_48_20 - tck2_48_20)*1e12
let skew_erise_ofall_ps_48_20 = (ter_48_20 - tof_48_20)*1e12
let skew_efall_orise_ps_48_20 = (tef_48_20 - tor_48_20)*1e12
let e_duty_pct_48_20 = 100*(tef_48_20 - ter_48_20)/(ter2_48_20 - ter_48_20)
let e_period_err_ps_48_20 = (ter2_48_20 - ter_48_20 - 4.166660e-10)*1e12
meas tran tor1_48_20 when v(oa)=$&vh rise=1 td=$&tq2
meas tran tof2_48_20 when v(oa)=$&vh fall=1 td=$&tor1_48_20
meas tran tor2_48_20 when v(oa)=$&vh rise=1 td=$&tof2_48_20
let o_duty_pct_48_20 = 100*(tof2_48_20 - tor1_48_20)/(tor2_48_20 - tor1_48_20)
let tb1 = tef_48_20 + 10p
let tb2 = ter2_48_20 - 10p
meas tran emax_low_48_20 max v(ea) from=$&tb1 to=$&tb2
let tb3 = ter_48_20 + 10p
let tb4 = tef_48_20 - 10p
meas tran emin_high_48_20 min v(ea) from=$&tb3 to=$&tb4
let tb5 = tof2_48_20 + 10p
let tb6 = tor2_48_20 - 10p
meas tran omax_low_48_20 max v(oa) from=$&tb5 to=$&tb6
let tb7 = tor1_48_20 + 10p
let tb8 = tof2_48_20 - 10p
meas tran omin_high_48_20 min v(oa) from=$&tb7 to=$&tb8
let e_bump_low_mv_48_20 = emax_low_48_20*1e3
let e_dip_high_mv_48_20 = (vdv - emin_high_48_20)*1e3
let o_bump_low_mv_48_20 = omax_low_48_20*1e3
let o_dip_high_mv_48_20 = (vdv - omin_high_48_20)*1e3
echo "ck_e_rise_ps_48_20 = $&ck_e_rise_ps_48_20"
echo "ck_e_fall_ps_48_20 = $&ck_e_fall_ps_48_20"
echo "ck_o_rise_ps_48_20 = $&ck_o_rise_ps_48_20"
echo "ck_o_fall_ps_48_20 = $&ck_o_fall_ps_48_20"
echo "skew_erise_ofall_ps_48_20 = $&skew_erise_ofall_ps_48_20"
echo "skew_efall_orise_ps_48_20 = $&skew_efall_orise_ps_48_20"
echo "e_duty_pct_48_20 = $&e_duty_pct_48_20"
echo "o_duty_pct_48_20 = $&o_duty_pct_48_20"
echo "e_period_err_ps_48_20 = $&e_period_err_ps_48_20"
echo "e_bump_low_mv_48_20 = $&e_bump_low_mv_48_20"
echo "e_dip_high_mv_48_20 = $&e_dip_high_mv_48_20"
echo "o_bump_low_mv_48_20 = $&o_bump_low_mv_48_20"
echo "o_dip_high_mv_48_20 = $&o_dip_high_mv_48_20"
let vl = 0.2*vdv
let vu = 0.8*vdv
meas tran e_tr20_80_48_20 trig v(ea) val=$&vl rise=1 td=$&tq targ v(ea) val=$&vu rise=1 td=$&tq
meas tran e_tf80_20_48_20 trig v(ea) val=$&vu fall=1 td=$&tq2 targ v(ea) val=$&vl fall=1 td=$&tq2
meas tran o_tr20_80_48_20 trig v(oa) val=$&vl rise=1 td=$&tq2 targ v(oa) val=$&vu rise=1 td=$&tq2
meas tran o_tf80_20_48_20 trig v(oa) val=$&vu fall=1 td=$&tq targ v(oa) val=$&vl fall=1 td=$&tq
meas tran ck_tr20_80_48_20 trig v(cka) val=$&vl rise=1 td=$&tq targ v(cka) val=$&vu rise=1 td=$&tq
meas tran ck_tf80_20_48_20 trig v(cka) val=$&vu fall=1 td=$&tck1_48_20 targ v(cka) val=$&vl fall=1 td=$&tck1_48_20
meas tran ck_high_ps_48_20 trig v(cka) val=$&vh rise=1 td=$&tq targ v(cka) val=$&vh fall=1 td=$&tck1_48_20
meas tran id_48_20 avg i(VSa) from=1.1417e-09 to=1.9750e-09
let div2_power_uw_48_20 = -id_48_20*vdv*1e6
echo "div2_power_uw_48_20 = $&div2_power_uw_48_20"
meas tran e_max_rst0_48_20 max v(ea) from=0.2n to=0.5n
meas tran o_min_rst0_48_20 min v(oa) from=0.2n to=0.5n
meas tran e_max_rst1_48_20 max v(ea) from=3.3n to=3.6n
meas tran o_min_rst1_48_20 min v(oa) from=3.3n to=3.6n
meas tran q_max_rst1_48_20 max v(qa) from=3.3n to=3.6n
* copy b: 48_80
meas tran ter_48_80 when v(eb)=$&vh rise=1 td=1.1417e-09
let tq = ter_48_80 - 1.0417e-10
meas tran tck1_48_80 when v(ckb)=$&vh rise=1 td=$&tq
meas tran tof_48_80 when v(ob)=$&vh fall=1 td=$&tq
let tq2 = ter_48_80 + 1.0417e-10
meas tran tck2_48_80 when v(ckb)=$&vh rise=1 td=$&tq2
meas tran tef_48_80 when v(eb)=$&vh fall=1 td=$&tq2
meas tran tor_48_80 when v(ob)=$&vh rise=1 td=$&tq2
meas tran ter2_48_80 when v(eb)=$&vh rise=1 td=$&tq2
meas tran tor0_48_80 when v(ob)=$&vh rise=1 td=7.2500e-10
let ck_e_rise_ps_48_80 = (ter_48_80 - tck1_48_80)*1e12
let ck_o_fall_ps_48_80 = (tof_48_80 - tck1_48_80)*1e12
let ck_e_fall_ps_48_80 = (tef_48_80 - tck2_48_80)*1e12
let ck_o_rise_ps_48_80 = (tor_48_80 - tck2_48_80)*1e12
let skew_erise_ofall_ps_48_80 = (ter_48_80 - tof_48_80)*1e12
let skew_efall_orise_ps_48_80 = (tef_48_80 - tor_48_80)*1e12
let e_duty_pct_48_80 = 100*(tef_48_80 - ter_48_80)/(ter2_48_80 - ter_48_80)
let e_period_err_ps_48_80 = (ter2_48_80 - ter_48_80 - 4.166660e-10)*1e12
meas tran tor1_48_80 when v(ob)=$&vh rise=1 td=$&tq2
meas tran tof2_48_80 when v(ob)=$&vh fall=1 td=$&tor1_48_80
meas tran tor2_48_80 when v(ob)=$&vh rise=1 td=$&tof2_48_80
let o_duty_pct_48_80 = 100*(tof2_48_80 - tor1_48_80)/(tor2_48_80 - tor1_48_80)
let tb1 = tef_48_80 + 10p
let tb2 = ter2_48_80 - 10p
meas tran emax_low_48_80 max v(eb) from=$&tb1 to=$&tb2
let tb3 = ter_48_80 + 10p
let tb4 = tef_48_80 - 10p
meas tran emin_high_48_80 min v(eb) from=$&tb3 to=$&tb4
let tb5 = tof2_48_80 + 10p
let tb6 = tor2_48_80 - 10p
meas tran omax_low_48_80 max v(ob) from=$&tb5 to=$&tb6
let tb7 = tor1_48_80 + 10p
let tb8 = tof2_48_80 - 10p
meas tran omin_high_48_80 min v(ob) from=$&tb7 to=$&tb8
let e_bump_low_mv_48_80 = emax_low_48_80*1e3
let e_dip_high_mv_48_80 = (vdv - emin_high_48_80)*1e3
let o_bump_low_mv_48_80 = omax_low_48_80*1e3
let o_dip_high_mv_48_80 = (vdv - omin_high_48_80)*1e3
echo "ck_e_rise_ps_48_80 = $&ck_e_rise_ps_48_80"
echo "ck_e_fall_ps_48_80 = $&ck_e_fall_ps_48_80"
echo "ck_o_rise_ps_48_80 = $&ck_o_rise_ps_48_80"
echo "ck_o_fall_ps_48_80 = $&ck_o_fall_ps_48_80"
echo "skew_erise_ofall_ps_48_80 = $&skew_erise_ofall_ps_48_80"
echo "skew_efall_orise_ps_48_80 = $&skew_efall_orise_ps_48_80"
echo "e_duty_pct_48_80 = $&e_duty_pct_48_80"
echo "o_duty_pct_48_80 = $&o_duty_pct_48_80"
echo "e_period_err_ps_48_80 = $&e_period_err_ps_48_80"
echo "e_bump_low_mv_48_80 = $&e_bump_low_mv_48_80"
echo "e_dip_high_mv_48_80 = $&e_dip_high_mv_48_80"
echo "o_bump_low_mv_48_80 = $&o_bump_low_mv_48_80"
echo "o_dip_high_mv_48_80 = $&o_dip_high_mv_48_80"
let vl = 0.2*vdv
let vu = 0.8*vdv
meas tran e_tr20_80_48_80 trig v(eb) val=$&vl rise=1 td=$&tq targ v(eb) val=$&vu rise=1 td=$&tq
meas tran e_tf80_20_48_80 trig v(eb) val=$&vu fall=1 td=$&tq2 targ v(eb) val=$&vl fall=1 td=$&tq2
meas tran o_tr20_80_48_80 trig v(ob) val=$&vl rise=1 td=$&tq2 targ v(ob) val=$&vu rise=1 td=$&tq2
meas tran o_tf80_20_48_80 trig v(ob) val=$&vu fall=1 td=$&tq targ v(ob) val=$&vl fall=1 td=$&tq
meas tran ck_tr20_80_48_80 trig v(ckb) val=$&vl rise=1 td=$&tq targ v(ckb) val=$&vu rise=1 td=$&tq
meas tran ck_tf80_20_48_80 trig v(ckb) val=$&vu fall=1 td=$&tck1_48_80 targ v(ckb) val=$&vl fall=1 td=$&tck1_48_80
meas tran ck_high_ps_48_80 trig v(ckb) val=$&vh rise=1 td=$&tq targ v(ckb) val=$&vh fall=1 td=$&tck1_48_80
meas tran id_48_80 avg i(VSb) from=1.1417e-09 to=1.9750e-09
let div2_power_uw_48_80 = -id_48_80*vdv*1e6
echo "div2_power_uw_48_80 = $&div2_power_uw_48_80"
meas tran e_max_rst0_48_80 max v(eb) from=0.2n to=0.5n
meas tran o_min_rst0_48_80 min v(ob) from=0.2n to=0.5n
meas tran e_max_rst1_48_80 max v(eb) from=3.3n to=3.6n
meas tran o_min_rst1_48_80 min v(ob) from=3.3n to=3.6n
meas tran q_max_rst1_48_80 max v(qb) from=3.3n to=3.6n
* copy c: 32_20
meas tran ter_32_20 when v(ec)=$&vh rise=1 td=1.6625e-09
let tq = ter_32_20 - 1.5625e-10
meas tran tck1_32_20 when v(ckc)=$&vh rise=1 td=$&tq
meas tran tof_32_20 when v(oc)=$&vh fall=1 td=$&tq
let tq2 = ter_32_20 + 1.5625e-10
meas tran tck2_32_20 when v(ckc)=$&vh rise=1 td=$&tq2
meas tran tef_32_20 when v(ec)=$&vh fall=1 td=$&tq2
meas tran tor_32_20 when v(oc)=$&vh rise=1 td=$&tq2
meas tran ter2_32_20 when v(ec)=$&vh rise=1 td=$&tq2
meas tran tor0_32_20 when v(oc)=$&vh rise=1 td=1.0375e-09
let ck_e_rise_ps_32_20 = (ter_32_20 - tck1_32_20)*1e12
let ck_o_fall_ps_32_20 = (tof_32_20 - tck1_32_20)*1e12
let ck_e_fall_ps_32_20 = (tef_32_20 - tck2_32_20)*1e12
let ck_o_rise_ps_32_20 = (tor_32_20 - tck2_32_20)*1e12
let skew_erise_ofall_ps_32_20 = (ter_32_20 - tof_32_20)*1e12
let skew_efall_orise_ps_32_20 = (tef_32_20 - tor_32_20)*1e12
let e_duty_pct_32_20 = 100*(tef_32_20 - ter_32_20)/(ter2_32_20 - ter_32_20)
let e_period_err_ps_32_20 = (ter2_32_20 - ter_32_20 - 6.250000e-10)*1e12
meas tran tor1_32_20 when v(oc)=$&vh rise=1 td=$&tq2
meas tran tof2_32_20 when v(oc)=$&vh fall=1 td=$&tor1_32_20
meas tran tor2_32_20 when v(oc)=$&vh rise=1 td=$&tof2_32_20
let o_duty_pct_32_20 = 100*(tof2_32_20 - tor1_32_20)/(tor2_32_20 - tor1_32_20)
let tb1 = tef_32_20 + 10p
let tb2 = ter2_32_20 - 10p
meas tran emax_low_32_20 max v(ec) from=$&tb1 to=$&tb2
let tb3 = ter_32_20 + 10p
let tb4 = tef_32_20 - 10p
meas tran emin_high_32_20 min v(ec) from=$&tb3 to=$&tb4
let tb5 = tof2_32_20 + 10p
let tb6 = tor2_32_20 - 10p
meas tran omax_low_32_20 max v(oc) from=$&tb5 to=$&tb6
let tb7 = tor1_32_20 + 10p
let tb8 = tof2_32_20 - 10p
meas tran omin_high_32_20 min v(oc) from=$&tb7 to=$&tb8
let e_bump_low_mv_32_20 = emax_low_32_20*1e3
let e_dip_high_mv_32_20 = (vdv - emin_high_32_20)*1e3
let o_bump_low_mv_32_20 = omax_low_32_20*1e3
let o_dip_high_mv_32_20 = (vdv - omin_high_32_20)*1e3
echo "ck_e_rise_ps_32_20 = $&ck_e_rise_ps_32_20"
echo "ck_e_fall_ps_32_20 = $&ck_e_fall_ps_32_20"
echo "ck_o_rise_ps_32_20 = $&ck_o_rise_ps_32_20"
echo "ck_o_fall_ps_32_20 = $&ck_o_fall_ps_32_20"
echo "skew_erise_ofall_ps_32_20 = $&skew_erise_ofall_ps_32_20"
echo "skew_efall_orise_ps_32_20 = $&skew_efall_orise_ps_32_20"
echo "e_duty_pct_32_20 = $&e_duty_pct_32_20"
echo "o_duty_pct_32_20 = $&o_duty_pct_32_20"
echo "e_period_err_ps_32_20 = $&e_period_err_ps_32_20"
echo "e_bump_low_mv_32_20 = $&e_bump_low_mv_32_20"
echo "e_dip_high_mv_32_20 = $&e_dip_high_mv_32_20"
echo "o_bump_low_mv_32_20 = $&o_bump_low_mv_32_20"
echo "o_dip_high_mv_32_20 = $&o_dip_high_mv_32_20"
meas tran e_max_rst0_32_20 max v(ec) from=0.2n to=0.5n
meas tran o_min_rst0_32_20 min v(oc) from=0.2n to=0.5n
meas tran e_max_rst1_32_20 max v(ec) from=3.3n to=3.6n
meas tran o_min_rst1_32_20 min v(oc) from=3.3n to=3.6n
meas tran q_max_rst1_32_20 max v(qc) from=3.3n to=3.6n
* copy d: 32_80
meas tran ter_32_80 when v(ed)=$&vh rise=1 td=1.6625e-09
let tq = ter_32_80 - 1.5625e-10
meas tran tck1_32_80 when v(ckd)=$&vh rise=1 td=$&tq
meas tran tof_32_80 when v(od)=$&vh fall=1 td=$&tq
let tq2 = ter_32_80 + 1.5625e-10
meas tran tck2_32_80 when v(ckd)=$&vh rise=1 td=$&tq2
meas tran tef_32_80 when v(ed)=$&vh fall=1 td=$&tq2
meas tran tor_32_80 when v(od)=$&vh rise=1 td=$&tq2
meas tran ter2_32_80 when v(ed)=$&vh rise=1 td=$&tq2
meas tran tor0_32_80 when v(od)=$&vh rise=1 td=1.0375e-09
let ck_e_rise_ps_32_80 = (ter_32_80 - tck1_32_80)*1e12
let ck_o_fall_ps_32_80 = (tof_32_80 - tck1_32_80)*1e12
let ck_e_fall_ps_32_80 = (tef_32_80 - tck2_32_80)*1e12
let ck_o_rise_ps_32_80 = (tor_32_80 - tck2_32_80)*1e12
let skew_erise_ofall_ps_32_80 = (ter_32_80 - tof_32_80)*1e12
let skew_efall_orise_ps_32_80 = (tef_32_80 - tor_32_80)*1e12
let e_duty_pct_32_80 = 100*(tef_32_80 - ter_32_80)/(ter2_32_80 - ter_32_80)
let e_period_err_ps_32_80 = (ter2_32_80 - ter_32_80 - 6.250000e-10)*1e12
meas tran tor1_32_80 when v(od)=$&vh rise=1 td=$&tq2
meas tran tof2_32_80 when v(od)=$&vh fall=1 td=$&tor1_32_80
meas tran tor2_32_80 when v(od)=$&vh rise=1 td=$&tof2_32_80
let o_duty_pct_32_80 = 100*(tof2_32_80 - tor1_32_80)/(tor2_32_80 - tor1_32_80)
let tb1 = tef_32_80 + 10p
let tb2 = ter2_32_80 - 10p
meas tran emax_low_32_80 max v(ed) from=$&tb1 to=$&tb2
let tb3 = ter_32_80 + 10p
let tb4 = tef_32_80 - 10p
meas tran emin_high_32_80 min v(ed) from=$&tb3 to=$&tb4
let tb5 = tof2_32_80 + 10p
let tb6 = tor2_32_80 - 10p
meas tran omax_low_32_80 max v(od) from=$&tb5 to=$&tb6
let tb7 = tor1_32_80 + 10p
let tb8 = tof2_32_80 - 10p
meas tran omin_high_32_80 min v(od) from=$&tb7 to=$&tb8
let e_bump_low_mv_32_80 = emax_low_32_80*1e3
let e_dip_high_mv_32_80 = (vdv - emin_high_32_80)*1e3
let o_bump_low_mv_32_80 = omax_low_32_80*1e3
let o_dip_high_mv_32_80 = (vdv - omin_high_32_80)*1e3
echo "ck_e_rise_ps_32_80 = $&ck_e_rise_ps_32_80"
echo "ck_e_fall_ps_32_80 = $&ck_e_fall_ps_32_80"
echo "ck_o_rise_ps_32_80 = $&ck_o_rise_ps_32_80"
echo "ck_o_fall_ps_32_80 = $&ck_o_fall_ps_32_80"
echo "skew_erise_ofall_ps_32_80 = $&skew_erise_ofall_ps_32_80"
echo "skew_efall_orise_ps_32_80 = $&skew_efall_orise_ps_32_80"
echo "e_duty_pct_32_80 = $&e_duty_pct_32_80"
echo "o_duty_pct_32_80 = $&o_duty_pct_32_80"
echo "e_period_err_ps_32_80 = $&e_period_err_ps_32_80"
echo "e_bump_low_mv_32_80 = $&e_bump_low_mv_32_80"
echo "e_dip_high_mv_32_80 = $&e_dip_high_mv_32_80"
echo "o_bump_low_mv_32_80 = $&o_bump_low_mv_32_80"
echo "o_dip_high_mv_32_80 = $&o_dip_high_mv_32_80"
meas tran e_max_rst0_32_80 max v(ed) from=0.2n to=0.5n
meas tran o_min_rst0_32_80 min v(od) from=0.2n to=0.5n
meas tran e_max_rst1_32_80 max v(ed) from=3.3n to=3.6n
meas tran o_min_rst1_32_80 min v(od) from=3.3n to=3.6n
meas tran q_max_rst1_32_80 max v(qd) from=3.3n to=3.6n
* narrowest CK high time that toggles div2: E must rise exactly 4 times in 8 cycles
let t1 = 0.1n + 4*208.333p
let t2 = t1 + 8*208.333p
let tw = time ge t1 and time lt t2
let hi = v(ew20) gt vh
let nn = length(hi)
let up = (hi[1,nn-1] - hi[0,nn-2]) gt 0.5
let upw = up * tw[1,nn-1]
let nrise_w20 = mean(upw)*length(upw)
echo "e_rises_in_8_cycles_w20 = $&nrise_w20"
let toggle_w20 = (nrise_w20 gt 3.5) and (nrise_w20 lt 4.5)
echo "toggle_w20 = $&toggle_w20"
let hi = v(ew16) gt vh
let nn = length(hi)
let up = (hi[1,nn-1] - hi[0,nn-2]) gt 0.5
let upw = up * tw[1,nn-1]
let nrise_w16 = mean(upw)*length(upw)
echo "e_rises_in_8_cycles_w16 = $&nrise_w16"
let toggle_w16 = (nrise_w16 gt 3.5) and (nrise_w16 lt 4.5)
echo "toggle_w16 = $&toggle_w16"
let hi = v(ew14) gt vh
let nn = length(hi)
let up = (hi[1,nn-1] - hi[0,nn-2]) gt 0.5
let upw = up * tw[1,nn-1]
let nrise_w14 = mean(upw)*length(upw)
echo "e_rises_in_8_cycles_w14 = $&nrise_w14"
let toggle_w14 = (nrise_w14 gt 3.5) and (nrise_w14 lt 4.5)
echo "toggle_w14 = $&toggle_w14"
let hi = v(ew13) gt vh
let nn = length(hi)
let up = (hi[1,nn-1] - hi[0,nn-2]) gt 0.5
let upw = up * tw[1,nn-1]
let nrise_w13 = mean(upw)*length(upw)
echo "e_rises_in_8_cycles_w13 = $&nrise_w13"
let toggle_w13 = (nrise_w13 gt 3.5) and (nrise_w13 lt 4.5)
echo "toggle_w13 = $&toggle_w13"
let hi = v(ew12) gt vh
let nn = length(hi)
let up = (hi[1,nn-1] - hi[0,nn-2]) gt 0.5
let upw = up * tw[1,nn-1]
let nrise_w12 = mean(upw)*length(upw)
echo "e_rises_in_8_cycles_w12 = $&nrise_w12"
let toggle_w12 = (nrise_w12 gt 3.5) and (nrise_w12 lt 4.5)
echo "toggle_w12 = $&toggle_w12"
let hi = v(ew11) gt vh
let nn = length(hi)
let up = (hi[1,nn-1] - hi[0,nn-2]) gt 0.5
let upw = up * tw[1,nn-1]
let nrise_w11 = mean(upw)*length(upw)
echo "e_rises_in_8_cycles_w11 = $&nrise_w11"
let toggle_w11 = (nrise_w11 gt 3.5) and (nrise_w11 lt 4.5)
echo "toggle_w11 = $&toggle_w11"
let hi = v(ew10) gt vh
let nn = length(hi)
let up = (hi[1,nn-1] - hi[0,nn-2]) gt 0.5
let upw = up * tw[1,nn-1]
let nrise_w10 = mean(upw)*length(upw)
echo "e_rises_in_8_cycles_w10 = $&nrise_w10"
let toggle_w10 = (nrise_w10 gt 3.5) and (nrise_w10 lt 4.5)
echo "toggle_w10 = $&toggle_w10"
let hi = v(ew9) gt vh
let nn = length(hi)
let up = (hi[1,nn-1] - hi[0,nn-2]) gt 0.5
let upw = up * tw[1,nn-1]
let nrise_w9 = mean(upw)*length(upw)
echo "e_rises_in_8_cycles_w9 = $&nrise_w9"
let toggle_w9 = (nrise_w9 gt 3.5) and (nrise_w9 lt 4.5)
echo "toggle_w9 = $&toggle_w9"
let hi = v(el25) gt vh
let nn = length(hi)
let up = (hi[1,nn-1] - hi[0,nn-2]) gt 0.5
let upw = up * tw[1,nn-1]
let nrise_l25 = mean(upw)*length(upw)
echo "e_rises_in_8_cycles_l25 = $&nrise_l25"
let toggle_l25 = (nrise_l25 gt 3.5) and (nrise_l25 lt 4.5)
echo "toggle_l25 = $&toggle_l25"
let hi = v(el18) gt vh
let nn = length(hi)
let up = (hi[1,nn-1] - hi[0,nn-2]) gt 0.5
let upw = up * tw[1,nn-1]
let nrise_l18 = mean(upw)*length(upw)
echo "e_rises_in_8_cycles_l18 = $&nrise_l18"
let toggle_l18 = (nrise_l18 gt 3.5) and (nrise_l18 lt 4.5)
echo "toggle_l18 = $&toggle_l18"
let hi = v(el14) gt vh
let nn = length(hi)
let up = (hi[1,nn-1] - hi[0,nn-2]) gt 0.5
let upw = up * tw[1,nn-1]
let nrise_l14 = mean(upw)*length(upw)
echo "e_rises_in_8_cycles_l14 = $&nrise_l14"
let toggle_l14 = (nrise_l14 gt 3.5) and (nrise_l14 lt 4.5)
echo "toggle_l14 = $&toggle_l14"
let hi = v(el10) gt vh
let nn = length(hi)
let up = (hi[1,nn-1] - hi[0,nn-2]) gt 0.5
let upw = up * tw[1,nn-1]
let nrise_l10 = mean(upw)*length(upw)
echo "e_rises_in_8_cycles_l10 = $&nrise_l10"
let toggle_l10 = (nrise_l10 gt 3.5) and (nrise_l10 lt 4.5)
echo "toggle_l10 = $&toggle_l10"
.endc
.end
