* rcv_tb: receiver bench (schematic, pre-layout)
* Six copies of the receiver run side by side in one transient at 4.8 GHz, each with its
* own supply so that its power is measured alone:
*   full swing (0 to vdd on each side) at 20, 80 and 50% duty
*   small swing (vdd/2 +-150 mV on each side) at 20, 80 and 50% duty
* Each side of the input comes from a pulse source with 15 ps edges (0 to 100%) through
* 100 ohm (scaled by rfac); INP and INN are complementary. Each input pin carries a copy
* of the phase detector's input devices (two nmos nfin=4 gates a side). OUT drives the
* real div2, whose outputs carry copies of their own loads (a line's NAND2 input on E and
* on O, div4's clock inverter on E). RSTB is released at 0.5 ns.
* Delays run from the crossing of INP over INN at the pins (a probe: E source of gain 1)
* to OUT's vdd/2 crossing; dr_* is the timing edge (OUT rising), df_* the falling one.
* Five more full-swing copies at 4.8 GHz have the input high for 16 to 32 ps (at the
* crossings): toggle_hN = 1 when div2's E made exactly 4 rising edges in 8 cycles.
* A last copy has both inputs held at vdd/2 (no clock) for the worst standing current.
.include header.spice
.include cells.spice
.options method=trap
.param per=208.333p tr=15p td0=100p
.param vh={vdd/2} lo={vdd/2-0.15} hi={vdd/2+0.15}
* measurement window: the input's rising crossing of cycle 10
.param trise={td0+tr/2+10*per}
.param tm={trise-20p}

.subckt lineload a vdd vss
* copy of a line's first NAND2 (nfin=3), other input high
Np1 y a vdd vdd pmos_lvt l=20n nfin=3
Np2 y vdd vdd vdd pmos_lvt l=20n nfin=3
Nn1 y a n1 vss nmos_lvt l=20n nfin=3
Nn2 n1 vdd vss vss nmos_lvt l=20n nfin=3
C1 y vss {cwire}
C2 n1 vss {cwire}
.ends
.subckt d4load a vdd vss
* copy of div4's clock input (its first inverter, nfin=1)
Np y a vdd vdd pmos_lvt l=20n nfin=1
Nn y a vss vss nmos_lvt l=20n nfin=1
C1 y vss {cwire}
.ends
.subckt pdload a vss
* copy of the phase detector's input devices on one input pin
Nn1 vss a vss vss nmos_lvt l=20n nfin=4
Nn2 vss a vss vss nmos_lvt l=20n nfin=4
.ends
.subckt chan sp sn inp inn out e o rstb vr vdd vss
* source resistors, detector load, receiver (own supply vr), div2 with its loads
Rp sp inp {100*rfac}
Rn sn inn {100*rfac}
Xlp inp vss pdload
Xln inn vss pdload
Xr inp inn out vr vss rcv
Xd out rstb e o vdd vss div2
Xle e vdd vss lineload
Xlo o vdd vss lineload
Xl4 e vdd vss d4load
.ends

VDD vdd 0 {vdd}
Vrst rs 0 PULSE(0 {vdd} 0.5n 20p 20p 100n 200n)
Rrst rs rstb {200*rfac}
* pulse width = duty x period - edge, so that the crossings are duty x period apart
Vpa spa 0 PULSE(0 {vdd} {td0} {tr} {tr} {0.2*per-tr} {per})
Vna sna 0 PULSE({vdd} 0 {td0} {tr} {tr} {0.2*per-tr} {per})
VRa vra 0 {vdd}
Xa spa sna inpa inna outa ea oa rstb vra vdd 0 chan
Edpa dpa 0 inpa inna 1
Vpb spb 0 PULSE({lo} {hi} {td0} {tr} {tr} {0.2*per-tr} {per})
Vnb snb 0 PULSE({hi} {lo} {td0} {tr} {tr} {0.2*per-tr} {per})
VRb vrb 0 {vdd}
Xb spb snb inpb innb outb eb ob rstb vrb vdd 0 chan
Edpb dpb 0 inpb innb 1
Vpc spc 0 PULSE(0 {vdd} {td0} {tr} {tr} {0.8*per-tr} {per})
Vnc snc 0 PULSE({vdd} 0 {td0} {tr} {tr} {0.8*per-tr} {per})
VRc vrc 0 {vdd}
Xc spc snc inpc innc outc ec oc rstb vrc vdd 0 chan
Edpc dpc 0 inpc innc 1
Vpd spd 0 PULSE({lo} {hi} {td0} {tr} {tr} {0.8*per-tr} {per})
Vnd snd 0 PULSE({hi} {lo} {td0} {tr} {tr} {0.8*per-tr} {per})
VRd vrd 0 {vdd}
Xd spd snd inpd innd outd ed od rstb vrd vdd 0 chan
Edpd dpd 0 inpd innd 1
Vpe spe 0 PULSE(0 {vdd} {td0} {tr} {tr} {0.5*per-tr} {per})
Vne sne 0 PULSE({vdd} 0 {td0} {tr} {tr} {0.5*per-tr} {per})
VRe vre 0 {vdd}
Xe spe sne inpe inne oute ee oe rstb vre vdd 0 chan
Edpe dpe 0 inpe inne 1
Vpf spf 0 PULSE({lo} {hi} {td0} {tr} {tr} {0.5*per-tr} {per})
Vnf snf 0 PULSE({hi} {lo} {td0} {tr} {tr} {0.5*per-tr} {per})
VRf vrf 0 {vdd}
Xf spf snf inpf innf outf ef of rstb vrf vdd 0 chan
Edpf dpf 0 inpf innf 1
Vph16 sph16 0 PULSE(0 {vdd} {td0} {tr} {tr} {16p-tr} {per})
Vnh16 snh16 0 PULSE({vdd} 0 {td0} {tr} {tr} {16p-tr} {per})
Xh16 sph16 snh16 inph16 innh16 outh16 eh16 oh16 rstb vdd vdd 0 chan
Vph20 sph20 0 PULSE(0 {vdd} {td0} {tr} {tr} {20p-tr} {per})
Vnh20 snh20 0 PULSE({vdd} 0 {td0} {tr} {tr} {20p-tr} {per})
Xh20 sph20 snh20 inph20 innh20 outh20 eh20 oh20 rstb vdd vdd 0 chan
Vph24 sph24 0 PULSE(0 {vdd} {td0} {tr} {tr} {24p-tr} {per})
Vnh24 snh24 0 PULSE({vdd} 0 {td0} {tr} {tr} {24p-tr} {per})
Xh24 sph24 snh24 inph24 innh24 outh24 eh24 oh24 rstb vdd vdd 0 chan
Vph28 sph28 0 PULSE(0 {vdd} {td0} {tr} {tr} {28p-tr} {per})
Vnh28 snh28 0 PULSE({vdd} 0 {td0} {tr} {tr} {28p-tr} {per})
Xh28 sph28 snh28 inph28 innh28 outh28 eh28 oh28 rstb vdd vdd 0 chan
Vph32 sph32 0 PULSE(0 {vdd} {td0} {tr} {tr} {32p-tr} {per})
Vnh32 snh32 0 PULSE({vdd} 0 {td0} {tr} {tr} {32p-tr} {per})
Xh32 sph32 snh32 inph32 innh32 outh32 eh32 oh32 rstb vdd vdd 0 chan
* both inputs held at vdd/2 (no clock): the worst-case standing current
Vq sq 0 {vh}
VRq vrq 0 {vdd}
Xq sq sq inpq innq outq eq oq rstb vrq vdd 0 chan

.tran 0.5p {trise+4*per} 0 0.5p

.meas tran dr_full_20 trig v(dpa) val=0 rise=1 td={tm} targ v(outa) val={vh} rise=1 td={tm}
.meas tran df_full_20 trig v(dpa) val=0 fall=1 td={tm+0.2*per} targ v(outa) val={vh} fall=1 td={tm+0.2*per}
.meas tran out_high_full_20 trig v(outa) val={vh} rise=1 td={tm} targ v(outa) val={vh} fall=1 td={tm}
.meas tran e_per8_full_20 trig v(ea) val={vh} rise=1 td=0.6n targ v(ea) val={vh} rise=5 td=0.6n
.meas tran dr_small_20 trig v(dpb) val=0 rise=1 td={tm} targ v(outb) val={vh} rise=1 td={tm}
.meas tran df_small_20 trig v(dpb) val=0 fall=1 td={tm+0.2*per} targ v(outb) val={vh} fall=1 td={tm+0.2*per}
.meas tran out_high_small_20 trig v(outb) val={vh} rise=1 td={tm} targ v(outb) val={vh} fall=1 td={tm}
.meas tran e_per8_small_20 trig v(eb) val={vh} rise=1 td=0.6n targ v(eb) val={vh} rise=5 td=0.6n
.meas tran dr_full_80 trig v(dpc) val=0 rise=1 td={tm} targ v(outc) val={vh} rise=1 td={tm}
.meas tran df_full_80 trig v(dpc) val=0 fall=1 td={tm+0.8*per} targ v(outc) val={vh} fall=1 td={tm+0.8*per}
.meas tran out_low_full_80 trig v(outc) val={vh} fall=1 td={tm+0.8*per} targ v(outc) val={vh} rise=1 td={tm+0.8*per}
.meas tran e_per8_full_80 trig v(ec) val={vh} rise=1 td=0.6n targ v(ec) val={vh} rise=5 td=0.6n
.meas tran dr_small_80 trig v(dpd) val=0 rise=1 td={tm} targ v(outd) val={vh} rise=1 td={tm}
.meas tran df_small_80 trig v(dpd) val=0 fall=1 td={tm+0.8*per} targ v(outd) val={vh} fall=1 td={tm+0.8*per}
.meas tran out_low_small_80 trig v(outd) val={vh} fall=1 td={tm+0.8*per} targ v(outd) val={vh} rise=1 td={tm+0.8*per}
.meas tran e_per8_small_80 trig v(ed) val={vh} rise=1 td=0.6n targ v(ed) val={vh} rise=5 td=0.6n
.meas tran dr_full_50 trig v(dpe) val=0 rise=1 td={tm} targ v(oute) val={vh} rise=1 td={tm}
.meas tran df_full_50 trig v(dpe) val=0 fall=1 td={tm+0.5*per} targ v(oute) val={vh} fall=1 td={tm+0.5*per}
.meas tran out_tr20_80_full_50 trig v(oute) val={0.2*vdd} rise=1 td={tm} targ v(oute) val={0.8*vdd} rise=1 td={tm}
.meas tran out_tf80_20_full_50 trig v(oute) val={0.8*vdd} fall=1 td={tm} targ v(oute) val={0.2*vdd} fall=1 td={tm}
.meas tran e_per8_full_50 trig v(ee) val={vh} rise=1 td=0.6n targ v(ee) val={vh} rise=5 td=0.6n
.meas tran dr_small_50 trig v(dpf) val=0 rise=1 td={tm} targ v(outf) val={vh} rise=1 td={tm}
.meas tran df_small_50 trig v(dpf) val=0 fall=1 td={tm+0.5*per} targ v(outf) val={vh} fall=1 td={tm+0.5*per}
.meas tran out_tr20_80_small_50 trig v(outf) val={0.2*vdd} rise=1 td={tm} targ v(outf) val={0.8*vdd} rise=1 td={tm}
.meas tran out_tf80_20_small_50 trig v(outf) val={0.8*vdd} fall=1 td={tm} targ v(outf) val={0.2*vdd} fall=1 td={tm}
.meas tran e_per8_small_50 trig v(ef) val={vh} rise=1 td=0.6n targ v(ef) val={vh} rise=5 td=0.6n

* receiver power; narrow input pulses: count E's rising edges over 8 input cycles
.control
run
let vh = v(vdd)[1]/2
let t1 = 0.1n + 4*208.333p
let t2 = t1 + 8*208.333p
let tw = time ge t1 and time lt t2
* receiver power from its own supply, over four whole input cycles
meas tran i_full_20 avg i(VRa) from=2.190830e-09 to=3.024162e-09
let p_uw_full_20 = -i_full_20*2*vh*1e6
echo "p_uw_full_20 = $&p_uw_full_20"
meas tran i_small_20 avg i(VRb) from=2.190830e-09 to=3.024162e-09
let p_uw_small_20 = -i_small_20*2*vh*1e6
echo "p_uw_small_20 = $&p_uw_small_20"
meas tran i_full_80 avg i(VRc) from=2.190830e-09 to=3.024162e-09
let p_uw_full_80 = -i_full_80*2*vh*1e6
echo "p_uw_full_80 = $&p_uw_full_80"
meas tran i_small_80 avg i(VRd) from=2.190830e-09 to=3.024162e-09
let p_uw_small_80 = -i_small_80*2*vh*1e6
echo "p_uw_small_80 = $&p_uw_small_80"
meas tran i_full_50 avg i(VRe) from=2.190830e-09 to=3.024162e-09
let p_uw_full_50 = -i_full_50*2*vh*1e6
echo "p_uw_full_50 = $&p_uw_full_50"
meas tran i_small_50 avg i(VRf) from=2.190830e-09 to=3.024162e-09
let p_uw_small_50 = -i_small_50*2*vh*1e6
echo "p_uw_small_50 = $&p_uw_small_50"
meas tran i_q avg i(VRq) from=2.190830e-09 to=3.024162e-09
let quiescent_ua_inputs_at_vdd2 = -i_q*1e6
echo "quiescent_ua_inputs_at_vdd2 = $&quiescent_ua_inputs_at_vdd2"
let hi = v(eh32) gt vh
let nn = length(hi)
let up = (hi[1,nn-1] - hi[0,nn-2]) gt 0.5
let upw = up * tw[1,nn-1]
let nrise_h32 = mean(upw)*length(upw)
echo "e_rises_in_8_cycles_h32 = $&nrise_h32"
let toggle_h32 = (nrise_h32 gt 3.5) and (nrise_h32 lt 4.5)
echo "toggle_h32 = $&toggle_h32"
let hi = v(eh28) gt vh
let nn = length(hi)
let up = (hi[1,nn-1] - hi[0,nn-2]) gt 0.5
let upw = up * tw[1,nn-1]
let nrise_h28 = mean(upw)*length(upw)
echo "e_rises_in_8_cycles_h28 = $&nrise_h28"
let toggle_h28 = (nrise_h28 gt 3.5) and (nrise_h28 lt 4.5)
echo "toggle_h28 = $&toggle_h28"
let hi = v(eh24) gt vh
let nn = length(hi)
let up = (hi[1,nn-1] - hi[0,nn-2]) gt 0.5
let upw = up * tw[1,nn-1]
let nrise_h24 = mean(upw)*length(upw)
echo "e_rises_in_8_cycles_h24 = $&nrise_h24"
let toggle_h24 = (nrise_h24 gt 3.5) and (nrise_h24 lt 4.5)
echo "toggle_h24 = $&toggle_h24"
let hi = v(eh20) gt vh
let nn = length(hi)
let up = (hi[1,nn-1] - hi[0,nn-2]) gt 0.5
let upw = up * tw[1,nn-1]
let nrise_h20 = mean(upw)*length(upw)
echo "e_rises_in_8_cycles_h20 = $&nrise_h20"
let toggle_h20 = (nrise_h20 gt 3.5) and (nrise_h20 lt 4.5)
echo "toggle_h20 = $&toggle_h20"
let hi = v(eh16) gt vh
let nn = length(hi)
let up = (hi[1,nn-1] - hi[0,nn-2]) gt 0.5
let upw = up * tw[1,nn-1]
let nrise_h16 = mean(upw)*length(upw)
echo "e_rises_in_8_cycles_h16 = $&nrise_h16"
let toggle_h16 = (nrise_h16 gt 3.5) and (nrise_h16 lt 4.5)
echo "toggle_h16 = $&toggle_h16"
.endc
.end
