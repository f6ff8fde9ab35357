* coarse_tb -- bench of the coarse section of a Tadlo delay line (cell coarse).
*
* Drive: IN is O of the real divider (cell div2), whose CK comes from a 4.8 GHz source with
* 15 ps edges through 100 ohm x rfac, so IN is the half-rate clock of a 4.8 GHz input with
* div2's own output edges (its output stage is nfin 4/3). div2's E drives the real div4 (Q
* into a kit inverter) and the even line's input, here a second real coarse section with
* static codes (C0 = C1 = 1); RSTB is released at 20 ps, before CK's first edge. CK's
* edges are placed tdiv earlier than the source's edges of the earlier bench (tdiv about
* div2's delay at the corner), so that IN's edges fall where they did.
* Each code input C0..C27 is driven by a kit inverter INVx1_ASAP7_75t_L (run with -kit).
* Load: TA and TB drive the real phase mixer (cell pmix, netlisted from cells/pmix.sch),
* whose 16 units put 16 NMOS and 16 PMOS nfin=1 gates on each of them; pmix's OUT drives the
* real xor (B held at VDD) into obuf and 20 fF, and the real replica (spice/replica.spice). The cell has its
* own supply source VDDC, so its power is its own.
*
* Codes follow the controller's zig-zag ("Architecture and the contracts between blocks",
* Line codes): segment s = 0..26 selects taps s and s+1 (the even one on TA, the odd one on
* TB) for 677.08 ps = 1.625 clock periods, so that the 26 code changes fall at eight
* different phases of the clock. From segment s-1 to segment s tap s is held and the other
* side moves from tap s-1 to tap s+1: the held output must not move.
*
* Prints (times in ps):
*   tapK_rise, tapK_fall      IN to TA (K even) or TB (K odd), rising / falling edges,
*                             measured in segment K (tap 27: segment 26)
*   tapK_rise_b, tapK_fall_b  the same tap in the other segment that selects it (K-1)
*   stepS_rise, stepS_fall    tap S+1 minus tap S, both measured in segment S
*   step_mean, step_min, step_max, step_spread_pct = (max - min) / mean * 100
*   span_rise, span_fall      tap 27 minus tap 0
*   rf_max                    largest |rise - fall| of IN to TA/TB over all taps
*   partner_max               largest |tapK - tapK_b|: what the other side's tap and its
*                             code change do to a selected tap
*   held_shift_S, held_shift_max  the output held across the code change at the start of
*                             segment S: its edges after the change against one period earlier
*   glitch_mv_S, glitch_max_mv  the same output's largest bump off the rail (mV) in the
*                             period after the change, against one period earlier
*   chain_stepK_rise/fall     cell node tap K minus tap K-1 (code of segment 26)
*   chain_rf_max, chain_rf_cum  largest per-stage |rise - fall|; (tap 27 - tap 0) rise
*                             minus fall on the cell nodes
*   slew_ta_rise/fall         TA 20-80% transition times; power_uw: the cell, 4 periods
* Each edge is matched to the IN edge that made it by walking back along the cell's tap
* nodes (xc.tK): each tap's edge is the first of its kind after the next tap's edge minus
* half a period.
.include header.spice
.include cells.spice
.options method=trap klu
.param tper=416.6667p
VDD VDD 0 {vdd}
VDDC VDDC 0 {vdd}
VSS VSS 0 0
.param tdiv={vdd>0.72 ? 16.5p : vdd<0.68 ? 26p : 20p}
VS S 0 PULSE(0 {vdd} {62.5p-tdiv-7.5p} 15p 15p {tper/4-15p} {tper/2})
RS S CK {100*rfac}
VR SR 0 PWL(0 0 10p 0 20p {vdd})
RR SR RSTB {200*rfac}
XDIV CK RSTB EN IN VDD VSS div2
XD4 EN RSTB Q VDD VSS div4
XQ VSS VDD Q QB INVx1_ASAP7_75t_L
* E's other load, the even line's input: a copy of the coarse section's stage 0 (an nfin=1
* inverter into its loaded mid node and the stage's second inverter), for the run's cost
NEP1 EM EN VDD VDD pmos_lvt l=20n nfin=1 asej={2.2e-16} adej={2.2e-16} psej={8.1e-8} pdej={8.1e-8}
NEN1 EM EN VSS VSS nmos_lvt l=20n nfin=1 asej={2.2e-16} adej={2.2e-16} psej={8.1e-8} pdej={8.1e-8}
NEP2 ET EM VDD VDD pmos_lvt l=20n nfin=1 asej={2.2e-16} adej={2.2e-16} psej={8.1e-8} pdej={8.1e-8}
NEN2 ET EM VSS VSS nmos_lvt l=20n nfin=1 asej={2.2e-16} adej={2.2e-16} psej={8.1e-8} pdej={8.1e-8}
NECM VSS EM VSS VSS nmos_lvt l=20n nfin=10 asej={2.2e-16*10} adej={2.2e-16*10} psej={8.1e-8*10} pdej={8.1e-8*10}
NEDM VDD EM VDD VDD pmos_lvt l=20n nfin=1 asej={2.2e-16} adej={2.2e-16} psej={8.1e-8} pdej={8.1e-8}
NECT VSS ET VSS VSS nmos_lvt l=20n nfin=9 asej={2.2e-16*9} adej={2.2e-16*9} psej={8.1e-8*9} pdej={8.1e-8*9}
CEM EM VSS {cwire}
CET ET VSS {cwire}
* code drivers; VCBk is the complement of Ck
VCB0 CB0 0 PWL(0 0 1510.42p 0 1530.42p {vdd})
XK0 VSS VDD CB0 C0 INVx1_ASAP7_75t_L
VCB1 CB1 0 PWL(0 0 2187.50p 0 2207.50p {vdd})
XK1 VSS VDD CB1 C1 INVx1_ASAP7_75t_L
VCB2 CB2 0 PWL(0 {vdd} 1510.42p {vdd} 1530.42p 0 2864.58p 0 2884.58p {vdd})
XK2 VSS VDD CB2 C2 INVx1_ASAP7_75t_L
VCB3 CB3 0 PWL(0 {vdd} 2187.50p {vdd} 2207.50p 0 3541.67p 0 3561.67p {vdd})
XK3 VSS VDD CB3 C3 INVx1_ASAP7_75t_L
VCB4 CB4 0 PWL(0 {vdd} 2864.58p {vdd} 2884.58p 0 4218.75p 0 4238.75p {vdd})
XK4 VSS VDD CB4 C4 INVx1_ASAP7_75t_L
VCB5 CB5 0 PWL(0 {vdd} 3541.67p {vdd} 3561.67p 0 4895.83p 0 4915.83p {vdd})
XK5 VSS VDD CB5 C5 INVx1_ASAP7_75t_L
VCB6 CB6 0 PWL(0 {vdd} 4218.75p {vdd} 4238.75p 0 5572.92p 0 5592.92p {vdd})
XK6 VSS VDD CB6 C6 INVx1_ASAP7_75t_L
VCB7 CB7 0 PWL(0 {vdd} 4895.83p {vdd} 4915.83p 0 6250.00p 0 6270.00p {vdd})
XK7 VSS VDD CB7 C7 INVx1_ASAP7_75t_L
VCB8 CB8 0 PWL(0 {vdd} 5572.92p {vdd} 5592.92p 0 6927.08p 0 6947.08p {vdd})
XK8 VSS VDD CB8 C8 INVx1_ASAP7_75t_L
VCB9 CB9 0 PWL(0 {vdd} 6250.00p {vdd} 6270.00p 0 7604.17p 0 7624.17p {vdd})
XK9 VSS VDD CB9 C9 INVx1_ASAP7_75t_L
VCB10 CB10 0 PWL(0 {vdd} 6927.08p {vdd} 6947.08p 0 8281.25p 0 8301.25p {vdd})
XK10 VSS VDD CB10 C10 INVx1_ASAP7_75t_L
VCB11 CB11 0 PWL(0 {vdd} 7604.17p {vdd} 7624.17p 0 8958.33p 0 8978.33p {vdd})
XK11 VSS VDD CB11 C11 INVx1_ASAP7_75t_L
VCB12 CB12 0 PWL(0 {vdd} 8281.25p {vdd} 8301.25p 0 9635.42p 0 9655.42p {vdd})
XK12 VSS VDD CB12 C12 INVx1_ASAP7_75t_L
VCB13 CB13 0 PWL(0 {vdd} 8958.33p {vdd} 8978.33p 0 10312.50p 0 10332.50p {vdd})
XK13 VSS VDD CB13 C13 INVx1_ASAP7_75t_L
VCB14 CB14 0 PWL(0 {vdd} 9635.42p {vdd} 9655.42p 0 10989.58p 0 11009.58p {vdd})
XK14 VSS VDD CB14 C14 INVx1_ASAP7_75t_L
VCB15 CB15 0 PWL(0 {vdd} 10312.50p {vdd} 10332.50p 0 11666.67p 0 11686.67p {vdd})
XK15 VSS VDD CB15 C15 INVx1_ASAP7_75t_L
VCB16 CB16 0 PWL(0 {vdd} 10989.58p {vdd} 11009.58p 0 12343.75p 0 12363.75p {vdd})
XK16 VSS VDD CB16 C16 INVx1_ASAP7_75t_L
VCB17 CB17 0 PWL(0 {vdd} 11666.67p {vdd} 11686.67p 0 13020.83p 0 13040.83p {vdd})
XK17 VSS VDD CB17 C17 INVx1_ASAP7_75t_L
VCB18 CB18 0 PWL(0 {vdd} 12343.75p {vdd} 12363.75p 0 13697.92p 0 13717.92p {vdd})
XK18 VSS VDD CB18 C18 INVx1_ASAP7_75t_L
VCB19 CB19 0 PWL(0 {vdd} 13020.83p {vdd} 13040.83p 0 14375.00p 0 14395.00p {vdd})
XK19 VSS VDD CB19 C19 INVx1_ASAP7_75t_L
VCB20 CB20 0 PWL(0 {vdd} 13697.92p {vdd} 13717.92p 0 15052.08p 0 15072.08p {vdd})
XK20 VSS VDD CB20 C20 INVx1_ASAP7_75t_L
VCB21 CB21 0 PWL(0 {vdd} 14375.00p {vdd} 14395.00p 0 15729.17p 0 15749.17p {vdd})
XK21 VSS VDD CB21 C21 INVx1_ASAP7_75t_L
VCB22 CB22 0 PWL(0 {vdd} 15052.08p {vdd} 15072.08p 0 16406.25p 0 16426.25p {vdd})
XK22 VSS VDD CB22 C22 INVx1_ASAP7_75t_L
VCB23 CB23 0 PWL(0 {vdd} 15729.17p {vdd} 15749.17p 0 17083.33p 0 17103.33p {vdd})
XK23 VSS VDD CB23 C23 INVx1_ASAP7_75t_L
VCB24 CB24 0 PWL(0 {vdd} 16406.25p {vdd} 16426.25p 0 17760.42p 0 17780.42p {vdd})
XK24 VSS VDD CB24 C24 INVx1_ASAP7_75t_L
VCB25 CB25 0 PWL(0 {vdd} 17083.33p {vdd} 17103.33p 0 18437.50p 0 18457.50p {vdd})
XK25 VSS VDD CB25 C25 INVx1_ASAP7_75t_L
VCB26 CB26 0 PWL(0 {vdd} 17760.42p {vdd} 17780.42p 0)
XK26 VSS VDD CB26 C26 INVx1_ASAP7_75t_L
VCB27 CB27 0 PWL(0 {vdd} 18437.50p {vdd} 18457.50p 0)
XK27 VSS VDD CB27 C27 INVx1_ASAP7_75t_L
XC IN C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19 C20 C21 C22 C23 C24 C25 C26 C27
+ TA TB VDDC VSS coarse
* load: the real phase mixer (cell pmix), code n = 8 (F0..F7 = 1), so that each of TA and TB
* drives 16 units' input devices with half of them enabled; pmix's OUT drives a kit inverter
* (changed: the real xor and replica, as DE drives them). pmix runs from VDD, not VDDC.
XM TA TB VDD VDD VDD VDD VDD VDD VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS OUT VDD VSS pmix
XX OUT VDD XY VDD VSS xor
XO XY CKO VDD VSS obuf
CLO CKO VSS 20f
XREP OUT FB VDD VSS replica
* operating-point guess for the chains: from all-zero, Newton needs gmin stepping. Every
* stage is two inverters, so each M node is the complement of the line's input and each T
* node equals it (div2 starts in reset: O = IN high)
.nodeset v(xc.m0)=0 v(xc.t0)={vdd} v(xc.m1)=0 v(xc.t1)={vdd} v(xc.m2)=0 v(xc.t2)={vdd} v(xc.m3)=0 v(xc.t3)={vdd} v(xc.m4)=0 v(xc.t4)={vdd}
.nodeset v(xc.m5)=0 v(xc.t5)={vdd} v(xc.m6)=0 v(xc.t6)={vdd} v(xc.m7)=0 v(xc.t7)={vdd} v(xc.m8)=0 v(xc.t8)={vdd} v(xc.m9)=0 v(xc.t9)={vdd}
.nodeset v(xc.m10)=0 v(xc.t10)={vdd} v(xc.m11)=0 v(xc.t11)={vdd} v(xc.m12)=0 v(xc.t12)={vdd} v(xc.m13)=0 v(xc.t13)={vdd} v(xc.m14)=0 v(xc.t14)={vdd}
.nodeset v(xc.m15)=0 v(xc.t15)={vdd} v(xc.m16)=0 v(xc.t16)={vdd} v(xc.m17)=0 v(xc.t17)={vdd} v(xc.m18)=0 v(xc.t18)={vdd} v(xc.m19)=0 v(xc.t19)={vdd}
.nodeset v(xc.m20)=0 v(xc.t20)={vdd} v(xc.m21)=0 v(xc.t21)={vdd} v(xc.m22)=0 v(xc.t22)={vdd} v(xc.m23)=0 v(xc.t23)={vdd} v(xc.m24)=0 v(xc.t24)={vdd}
.nodeset v(xc.m25)=0 v(xc.t25)={vdd} v(xc.m26)=0 v(xc.t26)={vdd} v(xc.m27)=0 v(xc.t27)={vdd} v(xc.m28)=0 v(xc.t28)={vdd}
* time step T/800, so that the linearized outputs repeat every 800 points; max step 0.5 ps
.tran 0.5208333p 20801p 0 0.5p
.control
run
set numdgt=7
let hv = v(vdd)[0]/2
let tper = 416.6667e-12
let th = tper/2
let t0 = 833.3333e-12
let w = 677.0833e-12
let dr = vector(28)*0
let df = vector(28)*0
let drb = vector(28)*0
let dfb = vector(28)*0
let sr = vector(27)*0
let sf = vector(27)*0
let tq = vector(4)*0
let s = 0
while s < 27
  let ws = t0 + s*w
  let tst = ws + 150e-12
  let q = 0
  while q < 2
    let k = s + q
    let kp = k - 2*floor(k/2)
    if kp = 0
      set outp = ta
    else
      set outp = tb
    end
    let ei = 0
    foreach edge rise fall
      meas tran zz when v($outp)=$&hv $edge=1 td=$&tst
      let tout = zz
      let tdw = tout - th
      meas tran zz when v(xc.t$&k)=$&hv $edge=1 td=$&tdw
      let tw = zz
      let j = k - 1
      while j >= 0
        let tdw = tw - th
        meas tran zz when v(xc.t$&j)=$&hv $edge=1 td=$&tdw
        let tw = zz
        let j = j - 1
      end
      let tdw = tw - th
      meas tran zz when v(in)=$&hv $edge=1 td=$&tdw
      let tq[2*q+ei] = (tout - zz)*1e12
      let ei = ei + 1
    end
    let q = q + 1
  end
  let dr[s] = tq[0]
  let df[s] = tq[1]
  if s < 26
    let drb[s+1] = tq[2]
    let dfb[s+1] = tq[3]
  else
    let dr[27] = tq[2]
    let df[27] = tq[3]
  end
  let sr[s] = tq[2] - tq[0]
  let sf[s] = tq[3] - tq[1]
  let s = s + 1
end
let k = 0
let rfmax = 0
let pmax = 0
while k < 28
  set kk = "$&k"
  let x = dr[k]
  let y = df[k]
  echo "tap{$kk}_rise = $&x"
  echo "tap{$kk}_fall = $&y"
  let x = abs(dr[k] - df[k])
  if x > rfmax
    let rfmax = x
  end
  if k > 0
    if k < 27
      let x = drb[k]
      let y = dfb[k]
      echo "tap{$kk}_rise_b = $&x"
      echo "tap{$kk}_fall_b = $&y"
      let x = abs(drb[k] - dfb[k])
      if x > rfmax
        let rfmax = x
      end
      let x = abs(dr[k] - drb[k])
      if x > pmax
        let pmax = x
      end
      let x = abs(df[k] - dfb[k])
      if x > pmax
        let pmax = x
      end
    end
  end
  let k = k + 1
end
let k = 0
while k < 27
  set kk = "$&k"
  let x = sr[k]
  let y = sf[k]
  echo "step{$kk}_rise = $&x"
  echo "step{$kk}_fall = $&y"
  let k = k + 1
end
let smean = (mean(sr) + mean(sf))/2
let smin = vecmin(sr)
let x = vecmin(sf)
if x < smin
  let smin = x
end
let smax = vecmax(sr)
let x = vecmax(sf)
if x > smax
  let smax = x
end
let sspread = (smax - smin)/smean*100
let spanr = dr[27] - dr[0]
let spanf = df[27] - df[0]
echo "step_mean = $&smean"
echo "step_min = $&smin"
echo "step_max = $&smax"
echo "step_spread_pct = $&sspread"
echo "span_rise = $&spanr"
echo "span_fall = $&spanf"
echo "rf_max = $&rfmax"
echo "partner_max = $&pmax"
* cell nodes, with the code of segment 26 held
let tp = t0 + 27*w
let csr = vector(28)*0
let csf = vector(28)*0
let ei = 0
foreach edge rise fall
  meas tran zz when v(in)=$&hv $edge=1 td=$&tp
  meas tran zz when v(xc.t0)=$&hv $edge=1 td=$&zz
  let tw = zz
  let ta0 = zz
  let k = 1
  while k < 28
    meas tran zz when v(xc.t$&k)=$&hv $edge=1 td=$&tw
    if ei = 0
      let csr[k] = (zz - tw)*1e12
    else
      let csf[k] = (zz - tw)*1e12
    end
    let tw = zz
    let k = k + 1
  end
  if ei = 0
    let cspan_r = (tw - ta0)*1e12
  else
    let cspan_f = (tw - ta0)*1e12
  end
  let ei = ei + 1
end
let crf = 0
let k = 1
while k < 28
  set kk = "$&k"
  let x = csr[k]
  let y = csf[k]
  echo "chain_step{$kk}_rise = $&x"
  echo "chain_step{$kk}_fall = $&y"
  let x = abs(csr[k] - csf[k])
  if x > crf
    let crf = x
  end
  let k = k + 1
end
let ccum = cspan_r - cspan_f
echo "chain_rf_max = $&crf"
echo "chain_rf_cum = $&ccum"
let vlo = 0.2*v(vdd)[0]
let vhi = 0.8*v(vdd)[0]
meas tran zz when v(ta)=$&vlo rise=1 td=$&tp
meas tran z2 when v(ta)=$&vhi rise=1 td=$&zz
let x = (z2 - zz)*1e12
echo "slew_ta_rise = $&x"
meas tran zz when v(ta)=$&vhi fall=1 td=$&tp
meas tran z2 when v(ta)=$&vlo fall=1 td=$&zz
let x = (z2 - zz)*1e12
echo "slew_ta_fall = $&x"
let t1 = tp + 4*tper
meas tran iavg avg i(vddc) from=$&tp to=$&t1
let x = -iavg*v(vdd)[0]*1e6
echo "power_uw = $&x"
* held output across each code change at ws = start of segment S (tap S held):
*   held_shift: its first edge after ws minus its last edge before ws, less a whole number
*   of periods (an edge that falls on ws itself may be counted on either side)
*   glitch_mv: max |v(t) - v(t - T)| over the period after ws, on the points where the
*   output one period earlier sat within 10 mV of a rail (a bump that crosses no threshold)
let hmax = 0
let s = 1
while s < 27
  set kk = "$&s"
  let kp = s - 2*floor(s/2)
  if kp = 0
    set outp = ta
  else
    set outp = tb
  end
  let ws = t0 + s*w
  let wb = ws - tper
  let hs = 0
  foreach edge rise fall
    meas tran zz when v($outp)=$&hv $edge=1 td=$&wb
    let tb4 = zz
    meas tran zz when v($outp)=$&hv $edge=1 td=$&ws
    let x = zz - tb4
    let x = abs(x - tper*floor(x/tper + 0.5))*1e12
    if x > hs
      let hs = x
    end
  end
  echo "held_shift_{$kk} = $&hs"
  if hs > hmax
    let hmax = hs
  end
  let s = s + 1
end
echo "held_shift_max = $&hmax"
* (linearize makes a new current plot: the constants are set again in it)
linearize v(ta) v(tb) v(vdd)
let t0 = 833.3333e-12
let w = 677.0833e-12
let vd = v(vdd)[0]
let gmax = 0
let s = 1
while s < 27
  set kk = "$&s"
  let i0 = floor((t0 + s*w - time[0])/0.5208333e-12)
  let i1 = i0 + 799
  let i2 = i0 - 800
  let i3 = i0 - 1
  let kp = s - 2*floor(s/2)
  if kp = 0
    set outp = ta
  else
    set outp = tb
  end
  let va = v($outp)[i0,i1]
  let vb = v($outp)[i2,i3]
  let fl = (abs(vb) lt 0.01) + (abs(vb - vd) lt 0.01)
  let g = vecmax(abs(va - vb)*fl)*1000
  echo "glitch_mv_{$kk} = $&g"
  if g > gmax
    let gmax = g
  end
  let s = s + 1
end
echo "glitch_max_mv = $&gmax"
.endc
.end
