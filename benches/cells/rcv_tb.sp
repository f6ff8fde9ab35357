* rcv_tb: receiver bench (schematic, pre-layout). Needs -kit (the phase detector's LATE load).
* Run: tclsh scripts/run_deck.tcl -kit -corner CORNER -dir build/run/rcv_tb_CORNER benches/cells/rcv_tb.sp
* Six copies of the receiver run side by side in one transient at 4.8 GHz, each with its
* own supply so that its power is measured alone:
*   full swing (0 to vdd on each side) at 20, 80 and 50% duty
*   small swing (vdd/2 +-150 mV on each side) at 20, 80 and 50% duty
* Each side of the input comes from a pulse source with 15 ps edges (0 to 100%) through
* 100 ohm (scaled by rfac); INP and INN are complementary. The input pins carry what the
* design puts on them: the stated pin load (20 fF x cfac each, the wiring from the PHY's
* clock receiver, as in the loop bench) and the real phase detector (bbpd, its 32-fin input
* pair and its kickback), whose FB comes from the real replica (spice/replica.spice) driven
* by a copy of the phase mixer's last two stages (nfin 4/4, then 5/6) from a 2.4 GHz source
* with 12 ps edges through 100 ohm x rfac, timed so that FB rises at every other rising
* crossing of the input, as at lock (fb_skew_ps, at the measured crossing of the 50% copy);
* LATE drives a kit inverter. OUT drives the real div2, whose outputs carry copies of a
* line's input devices (the coarse section's first stage: an nfin=1 inverter into its
* loaded mid node and the stage's second inverter, E and O each) and E the real div4 (Q
* into a kit inverter). RSTB is released at 0.5 ns.
* Delays run from the crossing of INP over INN at the pins (a probe: E source of gain 1)
* to OUT's vdd/2 crossing; dr_* is the timing edge (OUT rising), df_* the falling one.
* Five more full-swing copies at 4.8 GHz have the input high for 16 to 32 ps (at the
* crossings): toggle_hN = 1 when div2's E made exactly 4 rising edges in 8 cycles.
* A last copy has both inputs held at vdd/2 (no clock) for the worst standing current.
.include header.spice
.include cells.spice
.options method=trap klu
.param per=208.333p tr=15p td0=100p
.param vh={vdd/2} lo={vdd/2-0.15} hi={vdd/2+0.15}
* measurement window: the input's rising crossing of cycle 10
.param trise={td0+tr/2+10*per}
.param tm={trise-20p}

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
.subckt chan sp sn inp inn out e o rstb sfb fb vr vdd vss
* source resistors, pin loads and the phase detector with its FB path, receiver (own
* supply vr), div2 with its loads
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
Xr inp inn out vr vss rcv
Xd out rstb e o vdd vss div2
Xle e vdd vss lineload
Xlo o vdd vss lineload
X4 e rstb q vdd vss div4
Xq vss vdd q qy INVx1_ASAP7_75t_L
.ends
VDD vdd 0 {vdd}
Vrst rs 0 PULSE(0 {vdd} 0.5n 20p 20p 100n 200n)
Rrst rs rstb {200*rfac}
* FB's source: the driver and the replica take about tfb from its mid-swing to FB's
.param tfb={vdd>0.72 ? 37p : vdd<0.68 ? 62p : 46p}
Vfb sfb 0 PULSE(0 {vdd} {td0+tr/2+2*per-tfb-6p} 12p 12p {per-12p} {2*per})
* pulse width = duty x period - edge, so that the crossings are duty x period apart
Vpa spa 0 PULSE(0 {vdd} {td0} {tr} {tr} {0.2*per-tr} {per})
Vna sna 0 PULSE({vdd} 0 {td0} {tr} {tr} {0.2*per-tr} {per})
VRa vra 0 {vdd}
Xa spa sna inpa inna outa ea oa rstb sfb fba vra vdd 0 chan
Edpa dpa 0 inpa inna 1
Vpb spb 0 PULSE({lo} {hi} {td0} {tr} {tr} {0.2*per-tr} {per})
Vnb snb 0 PULSE({hi} {lo} {td0} {tr} {tr} {0.2*per-tr} {per})
VRb vrb 0 {vdd}
Xb spb snb inpb innb outb eb ob rstb sfb fbb vrb vdd 0 chan
Edpb dpb 0 inpb innb 1
Vpc spc 0 PULSE(0 {vdd} {td0} {tr} {tr} {0.8*per-tr} {per})
Vnc snc 0 PULSE({vdd} 0 {td0} {tr} {tr} {0.8*per-tr} {per})
VRc vrc 0 {vdd}
Xc spc snc inpc innc outc ec oc rstb sfb fbc vrc vdd 0 chan
Edpc dpc 0 inpc innc 1
Vpd spd 0 PULSE({lo} {hi} {td0} {tr} {tr} {0.8*per-tr} {per})
Vnd snd 0 PULSE({hi} {lo} {td0} {tr} {tr} {0.8*per-tr} {per})
VRd vrd 0 {vdd}
Xd spd snd inpd innd outd ed od rstb sfb fbd vrd vdd 0 chan
Edpd dpd 0 inpd innd 1
Vpe spe 0 PULSE(0 {vdd} {td0} {tr} {tr} {0.5*per-tr} {per})
Vne sne 0 PULSE({vdd} 0 {td0} {tr} {tr} {0.5*per-tr} {per})
VRe vre 0 {vdd}
Xe spe sne inpe inne oute ee oe rstb sfb fbe vre vdd 0 chan
Edpe dpe 0 inpe inne 1
Vpf spf 0 PULSE({lo} {hi} {td0} {tr} {tr} {0.5*per-tr} {per})
Vnf snf 0 PULSE({hi} {lo} {td0} {tr} {tr} {0.5*per-tr} {per})
VRf vrf 0 {vdd}
Xf spf snf inpf innf outf ef of rstb sfb fbf vrf vdd 0 chan
Edpf dpf 0 inpf innf 1
Vph16 sph16 0 PULSE(0 {vdd} {td0} {tr} {tr} {16p-tr} {per})
Vnh16 snh16 0 PULSE({vdd} 0 {td0} {tr} {tr} {16p-tr} {per})
Xh16 sph16 snh16 inph16 innh16 outh16 eh16 oh16 rstb sfb fbh16 vdd vdd 0 chan
Vph20 sph20 0 PULSE(0 {vdd} {td0} {tr} {tr} {20p-tr} {per})
Vnh20 snh20 0 PULSE({vdd} 0 {td0} {tr} {tr} {20p-tr} {per})
Xh20 sph20 snh20 inph20 innh20 outh20 eh20 oh20 rstb sfb fbh20 vdd vdd 0 chan
Vph24 sph24 0 PULSE(0 {vdd} {td0} {tr} {tr} {24p-tr} {per})
Vnh24 snh24 0 PULSE({vdd} 0 {td0} {tr} {tr} {24p-tr} {per})
Xh24 sph24 snh24 inph24 innh24 outh24 eh24 oh24 rstb sfb fbh24 vdd vdd 0 chan
Vph28 sph28 0 PULSE(0 {vdd} {td0} {tr} {tr} {28p-tr} {per})
Vnh28 snh28 0 PULSE({vdd} 0 {td0} {tr} {tr} {28p-tr} {per})
Xh28 sph28 snh28 inph28 innh28 outh28 eh28 oh28 rstb sfb fbh28 vdd vdd 0 chan
Vph32 sph32 0 PULSE(0 {vdd} {td0} {tr} {tr} {32p-tr} {per})
Vnh32 snh32 0 PULSE({vdd} 0 {td0} {tr} {tr} {32p-tr} {per})
Xh32 sph32 snh32 inph32 innh32 outh32 eh32 oh32 rstb sfb fbh32 vdd vdd 0 chan
* both inputs held at vdd/2 (no clock): the worst-case standing current
Vq sq 0 {vh}
VRq vrq 0 {vdd}
Xq sq sq inpq innq outq eq oq rstb sfb fbq vrq vdd 0 chan

.tran 0.5p {trise+4*per} 0 0.5p


* the delays and edges (meas commands after run: with .meas cards, ngspice -b would run the
* transient a second time); receiver power; narrow input pulses: count E's rising edges
* over 8 input cycles
.control
run
let vh = v(vdd)[1]/2
let vdv = v(vdd)[1]
let v20 = 0.2*vdv
let v80 = 0.8*vdv
let tm = 2.170830e-09
let tm20 = tm + 4.166660e-11
let tm50 = tm + 1.041665e-10
let tm80 = tm + 1.666664e-10
meas tran dr_full_20 trig v(dpa) val=0 rise=1 td=$&tm targ v(outa) val=$&vh rise=1 td=$&tm
meas tran df_full_20 trig v(dpa) val=0 fall=1 td=$&tm20 targ v(outa) val=$&vh fall=1 td=$&tm20
meas tran out_high_full_20 trig v(outa) val=$&vh rise=1 td=$&tm targ v(outa) val=$&vh fall=1 td=$&tm
meas tran e_per8_full_20 trig v(ea) val=$&vh rise=1 td=0.6n targ v(ea) val=$&vh rise=5 td=0.6n
meas tran dr_small_20 trig v(dpb) val=0 rise=1 td=$&tm targ v(outb) val=$&vh rise=1 td=$&tm
meas tran df_small_20 trig v(dpb) val=0 fall=1 td=$&tm20 targ v(outb) val=$&vh fall=1 td=$&tm20
meas tran out_high_small_20 trig v(outb) val=$&vh rise=1 td=$&tm targ v(outb) val=$&vh fall=1 td=$&tm
meas tran e_per8_small_20 trig v(eb) val=$&vh rise=1 td=0.6n targ v(eb) val=$&vh rise=5 td=0.6n
meas tran dr_full_80 trig v(dpc) val=0 rise=1 td=$&tm targ v(outc) val=$&vh rise=1 td=$&tm
meas tran df_full_80 trig v(dpc) val=0 fall=1 td=$&tm80 targ v(outc) val=$&vh fall=1 td=$&tm80
meas tran out_low_full_80 trig v(outc) val=$&vh fall=1 td=$&tm80 targ v(outc) val=$&vh rise=1 td=$&tm80
meas tran e_per8_full_80 trig v(ec) val=$&vh rise=1 td=0.6n targ v(ec) val=$&vh rise=5 td=0.6n
meas tran dr_small_80 trig v(dpd) val=0 rise=1 td=$&tm targ v(outd) val=$&vh rise=1 td=$&tm
meas tran df_small_80 trig v(dpd) val=0 fall=1 td=$&tm80 targ v(outd) val=$&vh fall=1 td=$&tm80
meas tran out_low_small_80 trig v(outd) val=$&vh fall=1 td=$&tm80 targ v(outd) val=$&vh rise=1 td=$&tm80
meas tran e_per8_small_80 trig v(ed) val=$&vh rise=1 td=0.6n targ v(ed) val=$&vh rise=5 td=0.6n
meas tran dr_full_50 trig v(dpe) val=0 rise=1 td=$&tm targ v(oute) val=$&vh rise=1 td=$&tm
meas tran df_full_50 trig v(dpe) val=0 fall=1 td=$&tm50 targ v(oute) val=$&vh fall=1 td=$&tm50
meas tran out_tr20_80_full_50 trig v(oute) val=$&v20 rise=1 td=$&tm targ v(oute) val=$&v80 rise=1 td=$&tm
meas tran out_tf80_20_full_50 trig v(oute) val=$&v80 fall=1 td=$&tm targ v(oute) val=$&v20 fall=1 td=$&tm
meas tran e_per8_full_50 trig v(ee) val=$&vh rise=1 td=0.6n targ v(ee) val=$&vh rise=5 td=0.6n
meas tran dr_small_50 trig v(dpf) val=0 rise=1 td=$&tm targ v(outf) val=$&vh rise=1 td=$&tm
meas tran df_small_50 trig v(dpf) val=0 fall=1 td=$&tm50 targ v(outf) val=$&vh fall=1 td=$&tm50
meas tran out_tr20_80_small_50 trig v(outf) val=$&v20 rise=1 td=$&tm targ v(outf) val=$&v80 rise=1 td=$&tm
meas tran out_tf80_20_small_50 trig v(outf) val=$&v80 fall=1 td=$&tm targ v(outf) val=$&v20 fall=1 td=$&tm
meas tran e_per8_small_50 trig v(ef) val=$&vh rise=1 td=0.6n targ v(ef) val=$&vh rise=5 td=0.6n
* FB against the input crossing it is timed to (the 50% copy, the measured crossing)
meas tran tfbx when v(fbe)=$&vh rise=1 td=$&tm
meas tran tcxe when v(inpe)=v(inne) rise=1 td=$&tm
let fb_skew_ps = (tfbx - tcxe)*1e12
echo "fb_skew_ps = $&fb_skew_ps"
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
