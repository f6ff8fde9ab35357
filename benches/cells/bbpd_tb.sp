* bbpd_tb.sp -- bench of the bang-bang phase detector (bbpd), schematic, one corner.
*
* Run: tclsh scripts/run_deck.tcl -kit -corner CORNER -dir build/run/bbpd_tb_CORNER benches/cells/bbpd_tb.sp
*
* Every channel is one bbpd with its real surroundings (subckt chan below):
*   - INP/INN: complementary 0..vdd clocks with 15 ps edges, each from a 100 ohm ({rfac})
*     source resistor, loaded by a copy of the receiver's input pair (nfin=2 per side)
*     and the stated pin load, 20 fF x cfac on each pin net (the wiring from the PHY's
*     clock receiver and the input devices' own pins, as the other benches state it);
*   - FB: made as in the loop by the replica's output buffer, a copy of the obuf cell into
*     20 fF, whose input comes through 100 ohm from a source with 12 ps edges (the
*     replica's XOR); the buffer inverts, so the sources are the complement of FB. The
*     buffer's delay is measured first and the FB sources are advanced by it;
*   - LATE: loaded by the controller's input gate, a kit INVx1_ASAP7_75t_L.
* The offset d of a compare is t(FB rises through vdd/2 at the bbpd pin) minus
* t(INP rises through INN at the pins), both measured here, never taken from the sources.
* FB runs at slightly more or less than half the input rate, so each compare sees the
* offset of the one before plus a fixed step.
*   A: 4.8 GHz, 50% duty, d from -6 ps to +2 ps in +0.25 ps steps (33 compares)
*   B: 4.8 GHz, 50% duty, d from +2 ps to -6 ps in -0.25 ps steps (hysteresis)
*   C: 4.8 GHz, 20% duty (input high 41.7 ps), d from -30 ps to +30 ps in 2.5 ps steps
*   D: 4.8 GHz, 80% duty (input low 41.7 ps),  d from -30 ps to +30 ps in 2.5 ps steps
*      (C and D start at -28 ps at the sources: the pin load's RC, about 2 ps at tt, makes
*      the span at the pins about -30 to +30 ps; with -30 ps there it read -32.1 to +27.9 ps
*      at tt, short of the check's +29 ps)
*   E: 3.2 GHz, 50% duty, d from -6 ps to +2 ps in 0.5 ps steps
*   M: 4.8 GHz, 50% duty, FB at 2.4 GHz alternating d = -20 ps / +20 ps: LATE toggles at
*      every compare (power with the output toggling); then, in short runs, one compare
*      after a presetting one, for a bisection of the threshold and the metastability test
* In each sweep LATE must change exactly once (0 -> 1 going up in d, 1 -> 0 going down),
* stay below 10% / above 90% of vdd everywhere else (no glitch, no change during
* precharge), and settle within the FB high phase. A broken check prints an Error line,
* which fails the run.

.include header.spice
.include cells.spice
.options method=trap

.param t48=208.3333p t32=312.5p tr=15p tfb=12p
* the buffer's delay from its source's mid-swing to FB at the detector's pin (measured first)
.param tob=24p
* input rising crossings (at the sources) at tx + m*T, m = 0, 1, ...
.param tx={50p+tr/2}
* sweep A/B/C/D/E: first compare at crossing m = 4
.param stpa=0.25p stpb=-0.25p stpc=2.5p stpe=0.5p
.param d0a=-6p d0b=2p d0c=-28p d0e=-6p
.param pera={2*t48+stpa} perb={2*t48+stpb} perc={2*t48+stpc} pere={2*t32+stpe}
* channel M: presetting compare at crossing 2 (offset dpre), tested one at crossing 4 (dfb)
.param dpre=-20p dfb=20p dutym=0.5

.subckt chan SP SN SF LATE VDDC VDD VSS
* source impedance of the input pins and of FB's driver
RP SP INP {100*rfac}
RN SN INN {100*rfac}
RF SF FX {100*rfac}
* the replica's output buffer into its 20 fF, then an ammeter into the detector's FB
XOB FX FBO VDD VSS obuf
CLD FBO VSS 20f
VFBI FBO FB 0
CP INP VSS {20f*cfac}
CN INN VSS {20f*cfac}
* copy of the receiver's input pair (its load on the pins)
NRP RA INP RT VSS nmos_lvt l=20n nfin=2
NRN RB INN RT VSS nmos_lvt l=20n nfin=2
NRL1 RA RA VDD VDD pmos_lvt l=20n nfin=2
NRL2 RB RA VDD VDD pmos_lvt l=20n nfin=2
NRT RT VDD VSS VSS nmos_lvt l=20n nfin=2
* the detector, on its own supply VDDC (its power)
XPD INP INN FB LATE VDDC VSS bbpd
* the controller's input gate
XL VSS VDD LATE Y INVx1_ASAP7_75t_L
CY Y VSS {cwire}
.ends

VDD VDD 0 {vdd}
VSS VSS 0 0
VDDA VDDA 0 {vdd}
VDDM VDDM 0 {vdd}

* A: 4.8 GHz 50%, ascending
VPA SPA 0 PULSE(0 {vdd} 50p {tr} {tr} {0.5*t48-tr} {t48})
VNA SNA 0 PULSE({vdd} 0 50p {tr} {tr} {0.5*t48-tr} {t48})
VFA SFA 0 PULSE({vdd} 0 {tx+4*t48+d0a-tob-tfb/2} {tfb} {tfb} {pera/2-tfb} {pera})
XA SPA SNA SFA LATEA VDDA VDD VSS chan
* B: 4.8 GHz 50%, descending
VPB SPB 0 PULSE(0 {vdd} 50p {tr} {tr} {0.5*t48-tr} {t48})
VNB SNB 0 PULSE({vdd} 0 50p {tr} {tr} {0.5*t48-tr} {t48})
VFB SFB 0 PULSE({vdd} 0 {tx+4*t48+d0b-tob-tfb/2} {tfb} {tfb} {perb/2-tfb} {perb})
XB SPB SNB SFB LATEB VDD VDD VSS chan
* C: 4.8 GHz 20%
VPC SPC 0 PULSE(0 {vdd} 50p {tr} {tr} {0.2*t48-tr} {t48})
VNC SNC 0 PULSE({vdd} 0 50p {tr} {tr} {0.2*t48-tr} {t48})
VFC SFC 0 PULSE({vdd} 0 {tx+4*t48+d0c-tob-tfb/2} {tfb} {tfb} {perc/2-tfb} {perc})
XC SPC SNC SFC LATEC VDD VDD VSS chan
* D: 4.8 GHz 80%
VPD SPD 0 PULSE(0 {vdd} 50p {tr} {tr} {0.8*t48-tr} {t48})
VND SND 0 PULSE({vdd} 0 50p {tr} {tr} {0.8*t48-tr} {t48})
VFD SFD 0 PULSE({vdd} 0 {tx+4*t48+d0c-tob-tfb/2} {tfb} {tfb} {perc/2-tfb} {perc})
XD SPD SND SFD LATED VDD VDD VSS chan
* E: 3.2 GHz 50%
VPE SPE 0 PULSE(0 {vdd} 50p {tr} {tr} {0.5*t32-tr} {t32})
VNE SNE 0 PULSE({vdd} 0 50p {tr} {tr} {0.5*t32-tr} {t32})
VFE SFE 0 PULSE({vdd} 0 {tx+4*t32+d0e-tob-tfb/2} {tfb} {tfb} {pere/2-tfb} {pere})
XE SPE SNE SFE LATEE VDD VDD VSS chan
* M: FB at 2.4 GHz made of two (inverted) pulse trains in series (period 4T): compares at crossing
*    1 + 4j with offset dpre and at crossing 3 + 4j with offset dfb. In the long run
*    dpre = -20 ps, dfb = +20 ps: LATE toggles at every compare (power with a toggling
*    output). In the short runs of the bisection the first compare presets LATE and the
*    second one is tested.
VPM SPM 0 PULSE(0 {vdd} 50p {tr} {tr} {dutym*t48-tr} {t48})
VNM SNM 0 PULSE({vdd} 0 50p {tr} {tr} {dutym*t48-tr} {t48})
VFM1 SFM1 0 PULSE({vdd} 0 {tx+1*t48+dpre-tob-tfb/2} {tfb} {tfb} {t48-tfb} {4*t48})
VFM2 SFM SFM1 PULSE(0 {-vdd} {tx+3*t48+dfb-tob-tfb/2} {tfb} {tfb} {t48-tfb} {4*t48})
XM SPM SNM SFM LATEM VDDM VDD VSS chan

* Initial guess for the operating point (FB low: precharge; every SR latch holding
* LATE = 0). Without it the runs with a shifted threshold need source stepping.
.nodeset v(latea)=0 v(xa.xpd.lateb)={vdd} v(xa.xpd.a)={vdd} v(xa.xpd.b)={vdd} v(xa.xpd.dp)={vdd} v(xa.xpd.dn)={vdd} v(xa.fb)=0
.nodeset v(lateb)=0 v(xb.xpd.lateb)={vdd} v(xb.xpd.a)={vdd} v(xb.xpd.b)={vdd} v(xb.xpd.dp)={vdd} v(xb.xpd.dn)={vdd} v(xb.fb)=0
.nodeset v(latec)=0 v(xc.xpd.lateb)={vdd} v(xc.xpd.a)={vdd} v(xc.xpd.b)={vdd} v(xc.xpd.dp)={vdd} v(xc.xpd.dn)={vdd} v(xc.fb)=0
.nodeset v(lated)=0 v(xd.xpd.lateb)={vdd} v(xd.xpd.a)={vdd} v(xd.xpd.b)={vdd} v(xd.xpd.dp)={vdd} v(xd.xpd.dn)={vdd} v(xd.fb)=0
.nodeset v(latee)=0 v(xe.xpd.lateb)={vdd} v(xe.xpd.a)={vdd} v(xe.xpd.b)={vdd} v(xe.xpd.dp)={vdd} v(xe.xpd.dn)={vdd} v(xe.fb)=0
.nodeset v(latem)=0 v(xm.xpd.lateb)={vdd} v(xm.xpd.a)={vdd} v(xm.xpd.b)={vdd} v(xm.xpd.dp)={vdd} v(xm.xpd.dn)={vdd} v(xm.fb)=0

.control
set noaskquit
* ---------------------------------------------------------------- the buffer's delay
* A short run with tob = 0: FB's first rise at the pin of A against its source's mid-swing.
alterparam tob = 0
reset
tran 0.5p 1.1n 0 1p
let vh0 = v(vdd)[1]/2
meas tran ob_ts when v(sfa)=$&vh0 fall=1
meas tran ob_tf when v(xa.fb)=$&vh0 rise=1
let tob_meas = ob_tf - ob_ts
echo "fb_buffer_delay_ps = $&tob_meas"
setplot const
let tob_c = tran1.tob_meas
alterparam tob = $&tob_c
reset
* ---------------------------------------------------------------- the sweeps
tran 0.5p 15n 0 1p
let vdd = v(vdd)[1]
let vh = vdd/2
let lo10 = 0.1*vdd
let hi90 = 0.9*vdd

* ---- sweep A (ascending, 0.25 ps)
meas tran a_tf1 when v(xa.fb)=$&vh rise=1
meas tran a_tc1 when v(xa.inp)=v(xa.inn) rise=5
let a_d1 = a_tf1 - a_tc1
let td = a_tf1 + 150e-12
meas tran a_tflip when v(latea)=$&vh rise=1 td=$&td
let a_per = 2*208.3333e-12 + 0.25e-12
let a_k = floor((a_tflip - a_tf1)/a_per)
let kf = a_k + 1
let kp = a_k
let mf = 5 + 2*a_k
let mp = 3 + 2*a_k
meas tran a_tfk when v(xa.fb)=$&vh rise=$&kf
meas tran a_tck when v(xa.inp)=v(xa.inn) rise=$&mf
meas tran a_tfp when v(xa.fb)=$&vh rise=$&kp
meas tran a_tcp when v(xa.inp)=v(xa.inn) rise=$&mp
let a_dhi = a_tfk - a_tck
let a_dlo = a_tfp - a_tcp
let a_thr = (a_dhi + a_dlo)/2
let a_width = a_dhi - a_dlo
let a_tres = a_tflip - a_tfk
let t1 = a_tfk - 1e-12
meas tran a_max0 max v(latea) from=$&td to=$&t1
let t2 = a_tflip + 60e-12
let t3 = a_tf1 + 32*a_per + 150e-12
meas tran a_min1 min v(latea) from=$&t2 to=$&t3
* the crossing shift that the compare kicks back onto the pins (at the flip compare)
let mn = mf - 1
let mx = mf + 1
meas tran a_tcn when v(xa.inp)=v(xa.inn) rise=$&mn
meas tran a_tcx when v(xa.inp)=v(xa.inn) rise=$&mx
let a_kick = a_tck - (a_tcn + a_tcx)/2
* power: 20 compares all at LATE = 0 (static output), and FB's input charge per rise
let t4 = a_tf1 - 20e-12
let t5 = t4 + 20*a_per
meas tran a_iavg avg i(vdda) from=$&t4 to=$&t5
let a_power_uw = -1e6*a_iavg*vdd
let t6 = a_tf1 - 10e-12
let t7 = a_tf1 + 30e-12
meas tran a_qfb integ i(v.xa.vfbi) from=$&t6 to=$&t7
let a_cfb_ff = 1e15*a_qfb/vdd

* ---- sweep B (descending, 0.25 ps)
meas tran b_tf1 when v(xb.fb)=$&vh rise=1
meas tran b_tc1 when v(xb.inp)=v(xb.inn) rise=5
let b_d1 = b_tf1 - b_tc1
let td = b_tf1 + 150e-12
meas tran b_tflip when v(lateb)=$&vh fall=1 td=$&td
let b_per = 2*208.3333e-12 - 0.25e-12
let b_k = floor((b_tflip - b_tf1)/b_per)
let kf = b_k + 1
let kp = b_k
let mf = 5 + 2*b_k
let mp = 3 + 2*b_k
meas tran b_tfk when v(xb.fb)=$&vh rise=$&kf
meas tran b_tck when v(xb.inp)=v(xb.inn) rise=$&mf
meas tran b_tfp when v(xb.fb)=$&vh rise=$&kp
meas tran b_tcp when v(xb.inp)=v(xb.inn) rise=$&mp
let b_dlo = b_tfk - b_tck
let b_dhi = b_tfp - b_tcp
let b_thr = (b_dhi + b_dlo)/2
let b_width = b_dhi - b_dlo
let b_tres = b_tflip - b_tfk
let t1 = b_tfk - 1e-12
meas tran b_min1 min v(lateb) from=$&td to=$&t1
let t2 = b_tflip + 60e-12
let t3 = b_tf1 + 32*b_per + 150e-12
meas tran b_max0 max v(lateb) from=$&t2 to=$&t3

* ---- sweeps C (20% duty) and D (80% duty), 2.5 ps steps over -30 .. +30 ps
let c_per = 2*208.3333e-12 + 2.5e-12
meas tran c_tf1 when v(xc.fb)=$&vh rise=1
meas tran c_tc1 when v(xc.inp)=v(xc.inn) rise=5
let c_d1 = c_tf1 - c_tc1
let td = c_tf1 + 150e-12
meas tran c_tflip when v(latec)=$&vh rise=1 td=$&td
let c_k = floor((c_tflip - c_tf1)/c_per)
let kf = c_k + 1
let mf = 5 + 2*c_k
meas tran c_tfk when v(xc.fb)=$&vh rise=$&kf
meas tran c_tck when v(xc.inp)=v(xc.inn) rise=$&mf
let c_dhi = c_tfk - c_tck
let c_dlo = c_dhi - 2.5e-12
let c_tres = c_tflip - c_tfk
let t1 = c_tfk - 1e-12
meas tran c_max0 max v(latec) from=$&td to=$&t1
let t2 = c_tflip + 60e-12
let t3 = c_tf1 + 24*c_per + 150e-12
meas tran c_min1 min v(latec) from=$&t2 to=$&t3
let c_dlast = c_d1 + 24*2.5e-12

meas tran d_tf1 when v(xd.fb)=$&vh rise=1
meas tran d_tc1 when v(xd.inp)=v(xd.inn) rise=5
let d_d1 = d_tf1 - d_tc1
let td = d_tf1 + 150e-12
meas tran d_tflip when v(lated)=$&vh rise=1 td=$&td
let d_k = floor((d_tflip - d_tf1)/c_per)
let kf = d_k + 1
let mf = 5 + 2*d_k
meas tran d_tfk when v(xd.fb)=$&vh rise=$&kf
meas tran d_tck when v(xd.inp)=v(xd.inn) rise=$&mf
let d_dhi = d_tfk - d_tck
let d_dlo = d_dhi - 2.5e-12
let d_tres = d_tflip - d_tfk
let t1 = d_tfk - 1e-12
meas tran d_max0 max v(lated) from=$&td to=$&t1
let t2 = d_tflip + 60e-12
let t3 = d_tf1 + 24*c_per + 150e-12
meas tran d_min1 min v(lated) from=$&t2 to=$&t3
let d_dlast = d_d1 + 24*2.5e-12

* ---- sweep E (3.2 GHz, 0.5 ps)
let e_per = 2*312.5e-12 + 0.5e-12
meas tran e_tf1 when v(xe.fb)=$&vh rise=1
meas tran e_tc1 when v(xe.inp)=v(xe.inn) rise=5
let e_d1 = e_tf1 - e_tc1
let td = e_tf1 + 150e-12
meas tran e_tflip when v(latee)=$&vh rise=1 td=$&td
let e_k = floor((e_tflip - e_tf1)/e_per)
let kf = e_k + 1
let mf = 5 + 2*e_k
meas tran e_tfk when v(xe.fb)=$&vh rise=$&kf
meas tran e_tck when v(xe.inp)=v(xe.inn) rise=$&mf
let e_dhi = e_tfk - e_tck
let e_dlo = e_dhi - 0.5e-12
let e_thr = (e_dhi + e_dlo)/2
let t1 = e_tfk - 1e-12
meas tran e_max0 max v(latee) from=$&td to=$&t1
let t2 = e_tflip + 60e-12
let t3 = e_tf1 + 16*e_per + 150e-12
meas tran e_min1 min v(latee) from=$&t2 to=$&t3

* ---- M: LATE toggling at every compare, 2.4 GHz FB; power over 12 periods of 4T
meas tran p_tf1 when v(xm.fb)=$&vh rise=1
let t4 = p_tf1 + 4*208.3333e-12 - 20e-12
let t5 = t4 + 48*208.3333e-12
meas tran p_iavg avg i(vddm) from=$&t4 to=$&t5
meas tran p_nrise when v(latem)=$&vh rise=12 td=$&t4
meas tran p_nfall when v(latem)=$&vh fall=12 td=$&t4
let p_power_uw = -1e6*p_iavg*vdd

* ---------------------------------------------------------------- the checks
let bad = 0
if a_max0 > lo10
  echo "Error: sweep A: LATE rose above 10% of vdd before the threshold"
  let bad = bad + 1
end
if a_min1 < hi90
  echo "Error: sweep A: LATE fell below 90% of vdd after the threshold"
  let bad = bad + 1
end
if b_min1 < hi90
  echo "Error: sweep B: LATE fell below 90% of vdd before the threshold"
  let bad = bad + 1
end
if b_max0 > lo10
  echo "Error: sweep B: LATE rose above 10% of vdd after the threshold"
  let bad = bad + 1
end
if c_max0 > lo10
  echo "Error: sweep C (20% duty): LATE high below the threshold"
  let bad = bad + 1
end
if c_min1 < hi90
  echo "Error: sweep C (20% duty): LATE low above the threshold"
  let bad = bad + 1
end
if d_max0 > lo10
  echo "Error: sweep D (80% duty): LATE high below the threshold"
  let bad = bad + 1
end
if d_min1 < hi90
  echo "Error: sweep D (80% duty): LATE low above the threshold"
  let bad = bad + 1
end
if e_max0 > lo10
  echo "Error: sweep E (3.2 GHz): LATE high below the threshold"
  let bad = bad + 1
end
if e_min1 < hi90
  echo "Error: sweep E (3.2 GHz): LATE low above the threshold"
  let bad = bad + 1
end
if c_d1 > -29e-12
  echo "Error: sweep C does not start at -30 ps or earlier"
  let bad = bad + 1
end
if c_dlast < 29e-12
  echo "Error: sweep C does not reach +30 ps"
  let bad = bad + 1
end
if d_d1 > -29e-12
  echo "Error: sweep D does not start at -30 ps or earlier"
  let bad = bad + 1
end
if d_dlast < 29e-12
  echo "Error: sweep D does not reach +30 ps"
  let bad = bad + 1
end
let tmax = 100e-12
if a_tres > tmax
  echo "Error: sweep A: LATE settled later than 100 ps after FB"
  let bad = bad + 1
end
if b_tres > tmax
  echo "Error: sweep B: LATE settled later than 100 ps after FB"
  let bad = bad + 1
end

* ---------------------------------------------------------------- report
let a_thr_ps = 1e12*a_thr
let a_width_ps = 1e12*a_width
let a_tres_ps = 1e12*a_tres
let a_kick_ps = 1e12*a_kick
let b_thr_ps = 1e12*b_thr
let b_width_ps = 1e12*b_width
let b_tres_ps = 1e12*b_tres
let offset_ps = 1e12*(a_thr + b_thr)/2
let hyst_ps = 1e12*(b_thr - a_thr)
let c_dlo_ps = 1e12*c_dlo
let c_dhi_ps = 1e12*c_dhi
let c_tres_ps = 1e12*c_tres
let c_span_lo_ps = 1e12*c_d1
let c_span_hi_ps = 1e12*c_dlast
let d_dlo_ps = 1e12*d_dlo
let d_dhi_ps = 1e12*d_dhi
let d_tres_ps = 1e12*d_tres
let d_span_lo_ps = 1e12*d_d1
let d_span_hi_ps = 1e12*d_dlast
let e_thr_ps = 1e12*e_thr
let dlo_a_ps = 1e12*a_dlo
let dhi_a_ps = 1e12*a_dhi
echo "sweep_a_last0_ps = $&dlo_a_ps"
echo "sweep_a_first1_ps = $&dhi_a_ps"
echo "sweep_a_thr_ps = $&a_thr_ps"
echo "sweep_a_width_ps = $&a_width_ps"
echo "sweep_a_clk_to_late_ps = $&a_tres_ps"
echo "sweep_b_thr_ps = $&b_thr_ps"
echo "sweep_b_width_ps = $&b_width_ps"
echo "sweep_b_clk_to_late_ps = $&b_tres_ps"
echo "offset_ps = $&offset_ps"
echo "hysteresis_ps = $&hyst_ps"
echo "duty20_span_from_ps = $&c_span_lo_ps"
echo "duty20_span_to_ps = $&c_span_hi_ps"
echo "duty20_last0_ps = $&c_dlo_ps"
echo "duty20_first1_ps = $&c_dhi_ps"
echo "duty20_clk_to_late_ps = $&c_tres_ps"
echo "duty80_span_from_ps = $&d_span_lo_ps"
echo "duty80_span_to_ps = $&d_span_hi_ps"
echo "duty80_last0_ps = $&d_dlo_ps"
echo "duty80_first1_ps = $&d_dhi_ps"
echo "duty80_clk_to_late_ps = $&d_tres_ps"
echo "f32_thr_ps = $&e_thr_ps"
echo "kickback_crossing_shift_ps = $&a_kick_ps"
echo "fb_input_cap_ff = $&a_cfb_ff"
echo "power_static_uw = $&a_power_uw"
echo "power_toggling_uw = $&p_power_uw"
echo "sweep_checks_bad = $&bad"

* ---------------------------------------------------------------- metastability (channel M)
* Bisection of the threshold of one compare (the second FB rise of M, at crossing 3),
* once after a presetting compare at -12 ps that leaves LATE = 0 and once after one at
* +6 ps that leaves LATE = 1 (so the precharge before the tested compare lasts about
* 200 ps, as in the loop), starting from the brackets of sweeps A and B widened by 0.2 ps;
* then compares 0.1 ps and 0.01 ps past each threshold, and the time from FB to LATE for each. Offsets are set at
* the source and turned into offsets at the pins by the source-to-pin difference of A.
* The loop's vectors live in the const plot, which every later run sees.
let src2pin = a_d1 + 6e-12
let blo0 = a_dlo - src2pin - 0.2e-12
let bhi0 = a_dhi - src2pin + 0.2e-12
let blo1 = b_dlo - src2pin - 0.2e-12
let bhi1 = b_dhi - src2pin + 0.2e-12
setplot const
let vh = tran2.vh
let lo10 = tran2.lo10
let hi90 = tran2.hi90
let src2pin = tran2.src2pin
let m_lo0 = tran2.blo0
let m_hi0 = tran2.bhi0
let m_lo1 = tran2.blo1
let m_hi1 = tran2.bhi1
let pre = 0
while pre < 2
  if pre = 0
    alterparam dpre = -12p
    let lo = m_lo0
    let hi = m_hi0
  else
    alterparam dpre = 6p
    let lo = m_lo1
    let hi = m_hi1
  end
  let lo_start = lo
  let hi_start = hi
  let n = 0
  while n < 9
    let mid = (lo + hi)/2
    alterparam dfb = $&mid
    reset
    tran 0.5p 0.87n 0 0.5p
    meas tran m_lv find v(latem) at=0.86n
    if m_lv > vh
      let hi = mid
    else
      let lo = mid
    end
    let n = n + 1
  end
  if lo = lo_start
    echo "Error: bisection: the threshold is below the bracket of the sweeps"
  end
  if hi = hi_start
    echo "Error: bisection: the threshold is above the bracket of the sweeps"
  end
  if pre = 0
    let m_lo0 = lo
    let m_hi0 = hi
  else
    let m_lo1 = lo
    let m_hi1 = hi
  end
  let pre = pre + 1
end
let m_thr0_ps = 1e12*((m_hi0 + m_lo0)/2 + src2pin)
let m_thr1_ps = 1e12*((m_hi1 + m_lo1)/2 + src2pin)
let m_step_ps = 1e12*(m_hi0 - m_lo0)
let m_hyst_ps = m_thr1_ps - m_thr0_ps
echo "bisect_thr_after0_ps = $&m_thr0_ps"
echo "bisect_thr_after1_ps = $&m_thr1_ps"
echo "bisect_hysteresis_ps = $&m_hyst_ps"
echo "bisect_resolution_ps = $&m_step_ps"
* compares 0.1 ps and 0.01 ps past each threshold: LATE must flip before FB falls
setplot const
let k = 0
while k < 4
  if k = 0
    alterparam dpre = -12p
    let x = m_hi0 + 0.1e-12
  end
  if k = 1
    alterparam dpre = -12p
    let x = m_hi0 + 0.01e-12
  end
  if k = 2
    alterparam dpre = 6p
    let x = m_lo1 - 0.1e-12
  end
  if k = 3
    alterparam dpre = 6p
    let x = m_lo1 - 0.01e-12
  end
  alterparam dfb = $&x
  reset
  tran 0.5p 0.87n 0 0.5p
  meas tran m_tf when v(xm.fb)=$&vh rise=2
  if k < 2
    meas tran m_tl when v(latem)=$&vh rise=1 td=$&m_tf
  else
    meas tran m_tl when v(latem)=$&vh fall=1 td=$&m_tf
  end
  meas tran m_lv find v(latem) at=0.86n
  let r_ps = 1e12*(m_tl - m_tf)
  if k = 0
    echo "late_rise_ps_at_thr_plus_0p1ps = $&r_ps"
    if m_lv < hi90
      echo "Error: metastability: LATE not high 175 ps after FB at +0.1 ps"
    end
  end
  if k = 1
    echo "late_rise_ps_at_thr_plus_0p01ps = $&r_ps"
    if m_lv < hi90
      echo "Error: metastability: LATE not high 175 ps after FB at +0.01 ps"
    end
  end
  if k = 2
    echo "late_fall_ps_at_thr_minus_0p1ps = $&r_ps"
    if m_lv > lo10
      echo "Error: metastability: LATE not low 175 ps after FB at -0.1 ps"
    end
  end
  if k = 3
    echo "late_fall_ps_at_thr_minus_0p01ps = $&r_ps"
    if m_lv > lo10
      echo "Error: metastability: LATE not low 175 ps after FB at -0.01 ps"
    end
  end
  let k = k + 1
end
* ---------------------------------------------------------------- duty cycle (channel M)
* The same bisection (after a compare that leaves LATE = 0) at 20% and at 80% input duty.
setplot const
let jd = 0
while jd < 2
  if jd = 0
    alterparam dutym = 0.2
  else
    alterparam dutym = 0.8
  end
  alterparam dpre = -12p
  let lo = m_hi0 - 0.6e-12
  let hi = m_hi0 + 0.6e-12
  let lo_start = lo
  let hi_start = hi
  let n = 0
  while n < 9
    let mid = (lo + hi)/2
    alterparam dfb = $&mid
    reset
    tran 0.5p 0.87n 0 0.5p
    meas tran m_lv find v(latem) at=0.86n
    if m_lv > vh
      let hi = mid
    else
      let lo = mid
    end
    let n = n + 1
  end
  if lo = lo_start
    echo "Error: duty bisection: threshold below its bracket"
  end
  if hi = hi_start
    echo "Error: duty bisection: threshold above its bracket"
  end
  let thr_d = 1e12*((lo + hi)/2 + src2pin)
  if jd = 0
    echo "bisect_thr_duty20_ps = $&thr_d"
  else
    echo "bisect_thr_duty80_ps = $&thr_d"
  end
  let jd = jd + 1
end
alterparam dutym = 0.5

* ---------------------------------------------------------------- mismatch sensitivity (channel M)
* The threshold after a compare that leaves LATE = 0, with one group of transistors of the
* detector at a time given a threshold shift delvtrand = +5 mV: a device, or all the
* parallel instances of one (MT1a to MT1h, ...). Times 3, the threshold's shift is the
* group's for a 15 mV shift of all its instances; divided by the root of their number, it
* is the group's share for independent 15 mV draws of each instance (the mismatch
* convention). The root of the sum of squares is the estimate of the offset's sigma (a
* linear estimate, not a Monte Carlo run). The precharge devices and the SR latch are left
* out: they are off, or not yet switching, while the race is decided.
setplot const
let ssq = 0
alterparam dpre = -12p
* group m1: nm1
let lo = m_lo0 - 0.3e-12
let hi = m_hi0 + 0.3e-12
let lo_start = lo
let hi_start = hi
let n = 0
while n < 8
  let mid = (lo + hi)/2
  alterparam dfb = $&mid
  reset
  alter n.xm.xpd.nm1 delvtrand=5m
  tran 0.5p 0.87n 0 0.5p
  meas tran m_lv find v(latem) at=0.86n
  if m_lv > vh
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
end
if lo = lo_start
  echo "Error: sensitivity bisection (m1): threshold below its bracket"
end
if hi = hi_start
  echo "Error: sensitivity bisection (m1): threshold above its bracket"
end
let sh = 3e12*((lo + hi)/2 - (m_lo0 + m_hi0)/2)/sqrt(1)
let ssq = ssq + sh*sh
echo "sens_ps_per_15mv_m1 = $&sh"
* group m2: nm2
let lo = m_lo0 - 0.3e-12
let hi = m_hi0 + 0.3e-12
let lo_start = lo
let hi_start = hi
let n = 0
while n < 8
  let mid = (lo + hi)/2
  alterparam dfb = $&mid
  reset
  alter n.xm.xpd.nm2 delvtrand=5m
  tran 0.5p 0.87n 0 0.5p
  meas tran m_lv find v(latem) at=0.86n
  if m_lv > vh
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
end
if lo = lo_start
  echo "Error: sensitivity bisection (m2): threshold below its bracket"
end
if hi = hi_start
  echo "Error: sensitivity bisection (m2): threshold above its bracket"
end
let sh = 3e12*((lo + hi)/2 - (m_lo0 + m_hi0)/2)/sqrt(1)
let ssq = ssq + sh*sh
echo "sens_ps_per_15mv_m2 = $&sh"
* group mys: nmys
let lo = m_lo0 - 0.3e-12
let hi = m_hi0 + 0.3e-12
let lo_start = lo
let hi_start = hi
let n = 0
while n < 8
  let mid = (lo + hi)/2
  alterparam dfb = $&mid
  reset
  alter n.xm.xpd.nmys delvtrand=5m
  tran 0.5p 0.87n 0 0.5p
  meas tran m_lv find v(latem) at=0.86n
  if m_lv > vh
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
end
if lo = lo_start
  echo "Error: sensitivity bisection (mys): threshold below its bracket"
end
if hi = hi_start
  echo "Error: sensitivity bisection (mys): threshold above its bracket"
end
let sh = 3e12*((lo + hi)/2 - (m_lo0 + m_hi0)/2)/sqrt(1)
let ssq = ssq + sh*sh
echo "sens_ps_per_15mv_mys = $&sh"
* group mt1: nmt1a nmt1b nmt1c nmt1d nmt1e nmt1f nmt1g nmt1h
let lo = m_lo0 - 0.3e-12
let hi = m_hi0 + 0.3e-12
let lo_start = lo
let hi_start = hi
let n = 0
while n < 8
  let mid = (lo + hi)/2
  alterparam dfb = $&mid
  reset
  alter n.xm.xpd.nmt1a delvtrand=5m
  alter n.xm.xpd.nmt1b delvtrand=5m
  alter n.xm.xpd.nmt1c delvtrand=5m
  alter n.xm.xpd.nmt1d delvtrand=5m
  alter n.xm.xpd.nmt1e delvtrand=5m
  alter n.xm.xpd.nmt1f delvtrand=5m
  alter n.xm.xpd.nmt1g delvtrand=5m
  alter n.xm.xpd.nmt1h delvtrand=5m
  tran 0.5p 0.87n 0 0.5p
  meas tran m_lv find v(latem) at=0.86n
  if m_lv > vh
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
end
if lo = lo_start
  echo "Error: sensitivity bisection (mt1): threshold below its bracket"
end
if hi = hi_start
  echo "Error: sensitivity bisection (mt1): threshold above its bracket"
end
let sh = 3e12*((lo + hi)/2 - (m_lo0 + m_hi0)/2)/sqrt(8)
let ssq = ssq + sh*sh
echo "sens_ps_per_15mv_mt1 = $&sh"
* group mt2: nmt2a nmt2b nmt2c nmt2d nmt2e nmt2f nmt2g nmt2h
let lo = m_lo0 - 0.3e-12
let hi = m_hi0 + 0.3e-12
let lo_start = lo
let hi_start = hi
let n = 0
while n < 8
  let mid = (lo + hi)/2
  alterparam dfb = $&mid
  reset
  alter n.xm.xpd.nmt2a delvtrand=5m
  alter n.xm.xpd.nmt2b delvtrand=5m
  alter n.xm.xpd.nmt2c delvtrand=5m
  alter n.xm.xpd.nmt2d delvtrand=5m
  alter n.xm.xpd.nmt2e delvtrand=5m
  alter n.xm.xpd.nmt2f delvtrand=5m
  alter n.xm.xpd.nmt2g delvtrand=5m
  alter n.xm.xpd.nmt2h delvtrand=5m
  tran 0.5p 0.87n 0 0.5p
  meas tran m_lv find v(latem) at=0.86n
  if m_lv > vh
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
end
if lo = lo_start
  echo "Error: sensitivity bisection (mt2): threshold below its bracket"
end
if hi = hi_start
  echo "Error: sensitivity bisection (mt2): threshold above its bracket"
end
let sh = 3e12*((lo + hi)/2 - (m_lo0 + m_hi0)/2)/sqrt(8)
let ssq = ssq + sh*sh
echo "sens_ps_per_15mv_mt2 = $&sh"
* group m3: nm3a nm3b nm3c nm3d
let lo = m_lo0 - 0.3e-12
let hi = m_hi0 + 0.3e-12
let lo_start = lo
let hi_start = hi
let n = 0
while n < 8
  let mid = (lo + hi)/2
  alterparam dfb = $&mid
  reset
  alter n.xm.xpd.nm3a delvtrand=5m
  alter n.xm.xpd.nm3b delvtrand=5m
  alter n.xm.xpd.nm3c delvtrand=5m
  alter n.xm.xpd.nm3d delvtrand=5m
  tran 0.5p 0.87n 0 0.5p
  meas tran m_lv find v(latem) at=0.86n
  if m_lv > vh
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
end
if lo = lo_start
  echo "Error: sensitivity bisection (m3): threshold below its bracket"
end
if hi = hi_start
  echo "Error: sensitivity bisection (m3): threshold above its bracket"
end
let sh = 3e12*((lo + hi)/2 - (m_lo0 + m_hi0)/2)/sqrt(4)
let ssq = ssq + sh*sh
echo "sens_ps_per_15mv_m3 = $&sh"
* group m4: nm4a nm4b nm4c nm4d
let lo = m_lo0 - 0.3e-12
let hi = m_hi0 + 0.3e-12
let lo_start = lo
let hi_start = hi
let n = 0
while n < 8
  let mid = (lo + hi)/2
  alterparam dfb = $&mid
  reset
  alter n.xm.xpd.nm4a delvtrand=5m
  alter n.xm.xpd.nm4b delvtrand=5m
  alter n.xm.xpd.nm4c delvtrand=5m
  alter n.xm.xpd.nm4d delvtrand=5m
  tran 0.5p 0.87n 0 0.5p
  meas tran m_lv find v(latem) at=0.86n
  if m_lv > vh
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
end
if lo = lo_start
  echo "Error: sensitivity bisection (m4): threshold below its bracket"
end
if hi = hi_start
  echo "Error: sensitivity bisection (m4): threshold above its bracket"
end
let sh = 3e12*((lo + hi)/2 - (m_lo0 + m_hi0)/2)/sqrt(4)
let ssq = ssq + sh*sh
echo "sens_ps_per_15mv_m4 = $&sh"
* group m5: nm5
let lo = m_lo0 - 0.3e-12
let hi = m_hi0 + 0.3e-12
let lo_start = lo
let hi_start = hi
let n = 0
while n < 8
  let mid = (lo + hi)/2
  alterparam dfb = $&mid
  reset
  alter n.xm.xpd.nm5 delvtrand=5m
  tran 0.5p 0.87n 0 0.5p
  meas tran m_lv find v(latem) at=0.86n
  if m_lv > vh
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
end
if lo = lo_start
  echo "Error: sensitivity bisection (m5): threshold below its bracket"
end
if hi = hi_start
  echo "Error: sensitivity bisection (m5): threshold above its bracket"
end
let sh = 3e12*((lo + hi)/2 - (m_lo0 + m_hi0)/2)/sqrt(1)
let ssq = ssq + sh*sh
echo "sens_ps_per_15mv_m5 = $&sh"
* group m6: nm6
let lo = m_lo0 - 0.3e-12
let hi = m_hi0 + 0.3e-12
let lo_start = lo
let hi_start = hi
let n = 0
while n < 8
  let mid = (lo + hi)/2
  alterparam dfb = $&mid
  reset
  alter n.xm.xpd.nm6 delvtrand=5m
  tran 0.5p 0.87n 0 0.5p
  meas tran m_lv find v(latem) at=0.86n
  if m_lv > vh
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
end
if lo = lo_start
  echo "Error: sensitivity bisection (m6): threshold below its bracket"
end
if hi = hi_start
  echo "Error: sensitivity bisection (m6): threshold above its bracket"
end
let sh = 3e12*((lo + hi)/2 - (m_lo0 + m_hi0)/2)/sqrt(1)
let ssq = ssq + sh*sh
echo "sens_ps_per_15mv_m6 = $&sh"
let sigma = sqrt(ssq)
echo "offset_sigma_estimate_ps = $&sigma"
.endc
.end
