* div4_tb: divide-by-4 bench (schematic, pre-layout). Needs -kit (Q's load).
* Copies a (4.8 GHz input) and b (3.2 GHz input) run the real chain: full-swing
* differential input (15 ps edges, 100 ohm a side scaled by rfac, the phase detector's
* input devices on the pins) -> rcv -> div2 -> E -> div4, with div2's other loads (a
* line's NAND2 input on E and on O). Q drives a kit INVx1_ASAP7_75t_L, the controller's
* clock input. div4 has its own supply in copy a for its power.
* Copies c and d drive div4's CK straight from a pulse source (6 ps edges, 100 ohm) at
* 4.8 and 7.2 GHz, two and three times the working rate, for margin: q_rises_* counts
* Q's rising edges over 16 CK cycles (4 expected).
* RSTB (200 ohm source, 20 ps edges) is low to 0.5 ns with the clocks running, high to
* 4.3 ns, then low again: Q must stay low in both windows.
* Copies e0..e7: release from reset at eight phases of CK. One CK (2.4 GHz, the working
* rate of E, 15 ps edges, 100 ohm) drives eight div4s, each with its own RSTB (200 ohm,
* 20 ps edges) rising k/8 of a period after a rising crossing of CK (k = 0..7: k = 0 at
* CK's rising edge, 1..3 while CK is high, 4 at its falling edge, 5..7 while it is low).
* Q must change only a clock-to-Q delay after a rising edge of CK: for each copy the
* first rising and falling edges of Q after the release are compared with the second ones
* (q_release_rise_dev_ps_k, q_release_fall_dev_ps_k, in ps; 0 for a Q that follows the
* clock from the release), Q's highest level between the release and the CK edge that
* makes its first rise is q_release_glitch_mv_k, and q_release_edges_k counts the rising
* edges of CK from the release to Q's first rise (2, or 3 when the release falls within a
* flip-flop's recovery time before an edge). q_release_dev_ps and q_release_glitch_mv are
* the worst of the eight copies.
.include header.spice
.include cells.spice
.options method=trap
.param tr=15p td0=100p vh={vdd/2} trst=4.3n tend=4.6n
.subckt lineload a vdd vss
* copy of a line's first NAND2 (nfin=3), other input high
Np1 y a vdd vdd pmos_lvt l=20n nfin=3
Np2 y vdd vdd vdd pmos_lvt l=20n nfin=3
Nn1 y a n1 vss nmos_lvt l=20n nfin=3
Nn2 n1 vdd vss vss nmos_lvt l=20n nfin=3
C1 y vss {cwire}
C2 n1 vss {cwire}
.ends
.subckt pdload a vss
* copy of the phase detector's input devices on one input pin
Nn1 vss a vss vss nmos_lvt l=20n nfin=4
Nn2 vss a vss vss nmos_lvt l=20n nfin=4
.ends
.subckt chain sp sn e q rstb v4 vdd vss
Rp sp inp {100*rfac}
Rn sn inn {100*rfac}
Xlp inp vss pdload
Xln inn vss pdload
Xr inp inn ck vdd vss rcv
Xd ck rstb e o vdd vss div2
Xle e vdd vss lineload
Xlo o vdd vss lineload
X4 e rstb q v4 vss div4
Xq vss vdd q qy INVx1_ASAP7_75t_L
.ends
VDD vdd 0 {vdd}
Vrst rs 0 PWL(0 0 0.5n 0 0.52n {vdd} {trst} {vdd} {trst+20p} 0)
Rrst rs rstb {200*rfac}
Vpa spa 0 PULSE(0 {vdd} {td0} {tr} {tr} {0.5*208.333p-tr} 208.333p)
Vna sna 0 PULSE({vdd} 0 {td0} {tr} {tr} {0.5*208.333p-tr} 208.333p)
V4a v4a 0 {vdd}
Xa spa sna ea qa rstb v4a vdd 0 chain
Vpb spb 0 PULSE(0 {vdd} {td0} {tr} {tr} {0.5*312.5p-tr} 312.5p)
Vnb snb 0 PULSE({vdd} 0 {td0} {tr} {tr} {0.5*312.5p-tr} 312.5p)
Xb spb snb eb qb rstb vdd vdd 0 chain
Vc sc 0 PULSE(0 {vdd} {td0} 6p 6p {104.167p-6p} 208.333p)
Rc sc ckc {100*rfac}
Xc ckc rstb qc vdd 0 div4
Xqc 0 vdd qc qcy INVx1_ASAP7_75t_L
Vd sd 0 PULSE(0 {vdd} {td0} 6p 6p {69.444p-6p} 138.889p)
Rd sd ckd {100*rfac}
Xd ckd rstb qd vdd 0 div4
Xqd 0 vdd qd qdy INVx1_ASAP7_75t_L
* copies e0..e7: CK rises through vdd/2 at td0 + 7.5 ps + n*Te; RSTB k crosses vdd/2 at
* about tre + k*Te/8 (its ramp starts 10 ps before), tre = td0 + 7.5 ps + Te
.param te=416.667p tre={td0+7.5p+te}
Ve se 0 PULSE(0 {vdd} {td0} {tr} {tr} {0.5*te-tr} {te})
Re se cke {100*rfac}
.subckt relcopy ck r q vdd vss trl=1n
Vr rs vss PWL(0 0 {trl-10p} 0 {trl+10p} {vdd})
Rr rs r {200*rfac}
X4 ck r q vdd vss div4
Xq vss vdd q qy INVx1_ASAP7_75t_L
.ends
Xe0 cke re0 qe0 vdd 0 relcopy trl={tre}
Xe1 cke re1 qe1 vdd 0 relcopy trl={tre+1*te/8}
Xe2 cke re2 qe2 vdd 0 relcopy trl={tre+2*te/8}
Xe3 cke re3 qe3 vdd 0 relcopy trl={tre+3*te/8}
Xe4 cke re4 qe4 vdd 0 relcopy trl={tre+4*te/8}
Xe5 cke re5 qe5 vdd 0 relcopy trl={tre+5*te/8}
Xe6 cke re6 qe6 vdd 0 relcopy trl={tre+6*te/8}
Xe7 cke re7 qe7 vdd 0 relcopy trl={tre+7*te/8}
.tran 0.5p {tend} 0 0.5p
.control
run
let vh = v(vdd)[1]/2
* copy a: input 4.8 GHz, CK = E at half that rate
meas tran tqr_48 when v(qa)=$&vh rise=1 td=1.0000e-09
let tq = tqr_48 - 2.0833e-10
meas tran tckr_48 when v(ea)=$&vh rise=1 td=$&tq
meas tran tqf_48 when v(qa)=$&vh fall=1 td=$&tqr_48
let tq2 = tqf_48 - 2.0833e-10
meas tran tckf_48 when v(ea)=$&vh rise=1 td=$&tq2
meas tran tqr2_48 when v(qa)=$&vh rise=1 td=$&tqf_48
let ck_q_rise_ps_48 = (tqr_48 - tckr_48)*1e12
let ck_q_fall_ps_48 = (tqf_48 - tckf_48)*1e12
let q_duty_pct_48 = 100*(tqf_48 - tqr_48)/(tqr2_48 - tqr_48)
let q_period_err_ps_48 = (tqr2_48 - tqr_48 - 1.666664e-09)*1e12
echo "ck_q_rise_ps_48 = $&ck_q_rise_ps_48"
echo "ck_q_fall_ps_48 = $&ck_q_fall_ps_48"
echo "q_duty_pct_48 = $&q_duty_pct_48"
echo "q_period_err_ps_48 = $&q_period_err_ps_48"
meas tran q_max_rst0_48 max v(qa) from=0.2n to=0.5n
meas tran q_max_rst1_48 max v(qa) from=4.4n to=4.6n
meas tran tq_first_48 when v(qa)=$&vh rise=1 td=0.5n
let q_first_rise_ns_48 = tq_first_48*1e9
echo "q_first_rise_ns_48 = $&q_first_rise_ns_48"
* copy b: input 3.2 GHz, CK = E at half that rate
meas tran tqr_32 when v(qb)=$&vh rise=1 td=9.0000e-10
let tq = tqr_32 - 3.1250e-10
meas tran tckr_32 when v(eb)=$&vh rise=1 td=$&tq
meas tran tqf_32 when v(qb)=$&vh fall=1 td=$&tqr_32
let tq2 = tqf_32 - 3.1250e-10
meas tran tckf_32 when v(eb)=$&vh rise=1 td=$&tq2
meas tran tqr2_32 when v(qb)=$&vh rise=1 td=$&tqf_32
let ck_q_rise_ps_32 = (tqr_32 - tckr_32)*1e12
let ck_q_fall_ps_32 = (tqf_32 - tckf_32)*1e12
let q_duty_pct_32 = 100*(tqf_32 - tqr_32)/(tqr2_32 - tqr_32)
let q_period_err_ps_32 = (tqr2_32 - tqr_32 - 2.500000e-09)*1e12
echo "ck_q_rise_ps_32 = $&ck_q_rise_ps_32"
echo "ck_q_fall_ps_32 = $&ck_q_fall_ps_32"
echo "q_duty_pct_32 = $&q_duty_pct_32"
echo "q_period_err_ps_32 = $&q_period_err_ps_32"
meas tran q_max_rst0_32 max v(qb) from=0.2n to=0.5n
meas tran q_max_rst1_32 max v(qb) from=4.4n to=4.6n
meas tran tq_first_32 when v(qb)=$&vh rise=1 td=0.5n
let q_first_rise_ns_32 = tq_first_32*1e9
echo "q_first_rise_ns_32 = $&q_first_rise_ns_32"
meas tran i4_48 avg i(V4a) from=1.0n to=4.3333n
let div4_power_uw_48 = -i4_48*2*vh*1e6
echo "div4_power_uw_48 = $&div4_power_uw_48"
* direct drive at two and three times the working rate: Q rises 4 times in 16 CK cycles
let t1 = 1.0000e-09
let t2 = 4.333328e-09
let tw = time ge t1 and time lt t2
let hi = v(qc) gt vh
let nn = length(hi)
let up = (hi[1,nn-1] - hi[0,nn-2]) gt 0.5
let upw = up * tw[1,nn-1]
let q_rises_ck48 = mean(upw)*length(upw)
echo "q_rises_in_16_ck_cycles_ck48 = $&q_rises_ck48"
let t1 = 1.0000e-09
let t2 = 3.222224e-09
let tw = time ge t1 and time lt t2
let hi = v(qd) gt vh
let nn = length(hi)
let up = (hi[1,nn-1] - hi[0,nn-2]) gt 0.5
let upw = up * tw[1,nn-1]
let q_rises_ck72 = mean(upw)*length(upw)
echo "q_rises_in_16_ck_cycles_ck72 = $&q_rises_ck72"
* release at eight phases of CK (copies e0..e7)
let te = 416.667e-12
meas tran tck1 when v(cke)=$&vh rise=1
let devmax = 0
let glmax = 0
foreach k 0 1 2 3 4 5 6 7
meas tran trel when v(re$k)=$&vh rise=1
meas tran tq1 when v(qe$k)=$&vh rise=1 td=$&trel
meas tran tq2 when v(qe$k)=$&vh rise=2 td=$&trel
meas tran tf1 when v(qe$k)=$&vh fall=1 td=$&trel
meas tran tf2 when v(qe$k)=$&vh fall=2 td=$&trel
* each Q edge's delay after the last rising crossing of CK before it
let nrel = floor((trel - tck1)/te)
let nq1 = floor((tq1 - tck1)/te)
let dq1 = tq1 - tck1 - nq1*te
let dq2 = tq2 - tck1 - floor((tq2 - tck1)/te)*te
let df1 = tf1 - tck1 - floor((tf1 - tck1)/te)*te
let df2 = tf2 - tck1 - floor((tf2 - tck1)/te)*te
let ph = (trel - tck1 - nrel*te)/te
let edges = nq1 - nrel
let devr = (dq1 - dq2)*1e12
let devf = (df1 - df2)*1e12
* Q's highest level from the release to 5 ps after the CK edge that makes its first rise
let tg = tck1 + nq1*te + 5e-12
if tg le trel
let tg = trel + 1e-12
end
meas tran qg max v(qe$k) from=$&trel to=$&tg
let glmv = qg*1e3
echo "q_release_phase_$k = $&ph"
echo "q_release_edges_$k = $&edges"
echo "q_release_rise_dev_ps_$k = $&devr"
echo "q_release_fall_dev_ps_$k = $&devf"
echo "q_release_glitch_mv_$k = $&glmv"
if abs(devr) gt devmax
let devmax = abs(devr)
end
if abs(devf) gt devmax
let devmax = abs(devf)
end
if glmv gt glmax
let glmax = glmv
end
end
echo "q_release_dev_ps = $&devmax"
echo "q_release_glitch_mv = $&glmax"
.endc
.end
