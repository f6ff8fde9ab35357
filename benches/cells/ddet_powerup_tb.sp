* ddet_powerup_tb: the duty detector's state at power-up, with a fast and a slow supply ramp.
*
* Two supply domains, each ramped from 0 V as a chip starts (the run starts from every node
* at 0, uic): VDDF rises to {vdd} in 100 ps (the loop bench's ramp) and VDDS in 10 ns. Each
* domain holds four copies of the nominal ddet, every copy with its own drivers, all on the
* domain's supply:
*  - PRE, INT, CMP from kit inverters (INVx1_ASAP7_75t_L), as the controller drives them in
*    its reset: PRE high, INT and CMP low, until the release; then one duty sequence (PRE
*    one more CLK8 period, INT one period, CMP one period) at 4.8 GHz's CLK8 (1.6667 ns);
*  - CK from the output buffer (obuf, as CKOUT) into 20 fF, held at one level until the release, as CKOUT stands
*    while the dividers are in reset: CK low (copies l) or CK high (copies h); from the
*    release on a 4.8 GHz clock (10 ps edges at the inverter's input) of 30 % duty (l) or
*    70 % (h). ddet retimes INT to CK, so the compare after the release needs CK running; with
*    CK at 70 % the integrator charges CA more and the compare decides HIGH = 1, at 30 % 0;
*  - RSTB: copies r get the power-on reset, low through two kit inverters on the domain's
*    supply (as the loop bench's reset) until 1 ns after the ramp's end and high from then
*    on; copies n have RSTB tied to the domain's supply (no reset: the state is the one that
*    the power-up race and COX, COY leave);
*  - HIGH: the input of a kit inverter loaded by 0.59 fF (the logic's flip-flop pin).
*
* Prints, for each copy X = fr l, fr h, fn l, fn h (fast ramp) and sr l, sr h, sn l, sn h
* (slow ramp), HIGH as a fraction of the domain's supply:
*   up_X   at the ramp's end (100 ps or 10 ns)
*   rel_X  just before the release (1 ns after the ramp's end; the release is at that time
*          for every copy of a domain, reset or not)
*   cmp_X  at the end of the compare after the release (CMP's fall)
* and hmax_X, the highest HIGH from the time the supply passes 80 % of {vdd} to the release
* (below that the devices are near or under threshold and no node is driven).
* A copy with the reset must read up_X, rel_X and hmax_X near 0, and cmp_X 1 for h and 0 for l.
*
* Run from the project root (plain ngspice -b through the script that writes the corner's
* header and the cells):
*   tclsh scripts/run_deck.tcl -kit -corner ss -dir build/run/ddet_powerup_ss benches/cells/ddet_powerup_tb.sp
.include header.spice
.include cells.spice
.options method=trap rshunt=1e12
.param p8=1.6667n
.param tupf=100p trelf={tupf+1n}
.param tups=10n  trels={tups+1n}

VDDF VDDF 0 PWL(0 0 {tupf} {vdd})
VDDS VDDS 0 PWL(0 0 {tups} {vdd})
VSS VSS 0 0

* One copy: its supply VD, the release time trel (the controls' sequence starts there), CK's
* inverter input ckin until the release and ckrun from then on, RSTB's source rsrc (its two
* inverters' input).
.subckt pucell VD VSS HIGH ckin ckrun rsrc trel=1n
* controls: each source is the complement of its phase; a kit inverter follows
VPRE spre 0 PWL(0 0 {trel+p8-10p} 0 {trel+p8+10p} {vdd})
VINT sint 0 PWL(0 {vdd} {trel+p8-10p} {vdd} {trel+p8+10p} 0 {trel+2*p8-10p} 0 {trel+2*p8+10p} {vdd})
VCMP scmp 0 PWL(0 {vdd} {trel+2*p8-10p} {vdd} {trel+2*p8+10p} 0 {trel+3*p8-10p} 0 {trel+3*p8+10p} {vdd})
RP spre pr 100
XP VSS VD pr PRE INVx1_ASAP7_75t_L
RI sint ir 100
XI VSS VD ir INT INVx1_ASAP7_75t_L
RC scmp cr 100
XC VSS VD cr CMP INVx1_ASAP7_75t_L
BK ckx 0 V = time < {trel} ? v(ckin) : v(ckrun)
XK ckx CK VD VSS obuf
CCK CK VSS 20f
XR1 VSS VD rsrc rstb_b INVx1_ASAP7_75t_L
XR2 VSS VD rstb_b RSTB INVx1_ASAP7_75t_L
XDUT CK PRE INT CMP RSTB HIGH VD VSS ddet
XL VSS VD HIGH hl INVx1_ASAP7_75t_L
CL hl VSS 0.59f
.ends

* the power-on reset's source: low until the release, then high (20 ps edge)
VRF rf 0 PWL(0 0 {trelf} 0 {trelf+20p} {vdd})
VRS rs 0 PWL(0 0 {trels} 0 {trels+20p} {vdd})

* CK's inverter input from the release on: high for 70 % of the period (CK 30 %, copies l) or
* 30 % (CK 70 %, copies h), first rising 50 ps after the release (low before it, so that the
* h copies' switch makes no edge and the l copies' makes CK's first rise)
VC3F c3f 0 PULSE(0 {vdd} {trelf+50p} 10p 10p 135.833p 208.333p)
VC7F c7f 0 PULSE(0 {vdd} {trelf+50p} 10p 10p 52.5p 208.333p)
VC3S c3s 0 PULSE(0 {vdd} {trels+50p} 10p 10p 135.833p 208.333p)
VC7S c7s 0 PULSE(0 {vdd} {trels+50p} 10p 10p 52.5p 208.333p)

* fast ramp: r = reset, n = RSTB tied high; l = CK low until the release (inverter input
* high), h = CK high
Xfrl VDDF VSS Hfrl VDDF c3f rf pucell trel={trelf}
Xfrh VDDF VSS Hfrh VSS  c7f rf pucell trel={trelf}
Xfnl VDDF VSS Hfnl VDDF c3f VDDF pucell trel={trelf}
Xfnh VDDF VSS Hfnh VSS  c7f VDDF pucell trel={trelf}
* slow ramp
Xsrl VDDS VSS Hsrl VDDS c3s rs pucell trel={trels}
Xsrh VDDS VSS Hsrh VSS  c7s rs pucell trel={trels}
Xsnl VDDS VSS Hsnl VDDS c3s VDDS pucell trel={trels}
Xsnh VDDS VSS Hsnh VSS  c7s VDDS pucell trel={trels}

.control
set noaskquit
tran 2p 16.2n 0 5p uic
let vfin = v(vdds)[length(v(vdds))-1]
let p8 = 1.6667n
let tupf = 100p
let tups = 10n
let trelf = tupf + 1n
let trels = tups + 1n
let tcf = trelf + 3*p8
let tcs = trels + 3*p8
let t80f = 0.8*tupf
let t80s = 0.8*tups
foreach c frl frh fnl fnh
  meas tran up_$c FIND v(h$c) AT=$&tupf
  meas tran rel_$c FIND v(h$c) AT=$&trelf
  meas tran cmp_$c FIND v(h$c) AT=$&tcf
  meas tran hmax_$c MAX v(h$c) FROM=$&t80f TO=$&trelf
end
foreach c srl srh snl snh
  meas tran up_$c FIND v(h$c) AT=$&tups
  meas tran rel_$c FIND v(h$c) AT=$&trels
  meas tran cmp_$c FIND v(h$c) AT=$&tcs
  meas tran hmax_$c MAX v(h$c) FROM=$&t80s TO=$&trels
end
foreach c frl frh fnl fnh srl srh snl snh
  let f_up_$c = up_$c / vfin
  let f_rel_$c = rel_$c / vfin
  let f_cmp_$c = cmp_$c / vfin
  let f_hmax_$c = hmax_$c / vfin
  print f_up_$c f_rel_$c f_cmp_$c f_hmax_$c
end
wrdata waves.txt v(vddf) v(vdds) v(hfrl) v(hfrh) v(hfnl) v(hfnh) v(hsrl) v(hsrh) v(hsnl) v(hsnh) v(xsrh.rstb) v(xfrh.rstb)
echo bench-done
.endc
.end
