* div2_reset_entry_tb: reset taken with the clock running (RSTB falling) at eight phases of
* CK and two input duties (schematic, pre-layout).
* Run: tclsh scripts/run_deck.tcl -corner CORNER -dir build/run/div2_reset_entry_CORNER benches/cells/div2_reset_entry_tb.sp
* Sixteen copies of div2, each with copies of a line's input devices on E and O (as
* div2_reset_tb), driven by an ideal 4.8 GHz CK (15 ps edges) of 20% or 80% duty. RSTB
* (200 ohm x rfac, 20 ps edges) is low to 0.3 ns (the cell starts from reset), high to
* the fall: in copy d{D}_k{K} it crosses vdd/2 at K/8 of a period after a rising edge of CK,
* six periods after the first. Prints, per copy: E and O at RSTB's falling crossing (e0,
* o0, V), E's highest and O's lowest level over the 500 ps after it (emax, omin) and over
* the 440 ps from 60 ps after it (emax_after60, omin_after60), and E and O 500 ps after it
* (eend, oend). A glitch on entry shows as emax above e0 with e0 low, or omin below o0 with
* o0 high; a slow reset as emax_after60 or omin_after60 far from 0 and vdd.
.include header.spice
.include cells.spice
.options method=trap klu
.param tp=208.333p tr=15p
.subckt lineload a vdd vss
* copy of a line's input devices: the coarse section's stage 0 (cells/coarse.sch, MP1_0 to
* MCT_0), as in div2_reset_tb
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
VDD vdd 0 {vdd}
Vc20 ck20 0 PULSE(0 {vdd} 100p {tr} {tr} {0.2*tp-tr} {tp})
Vc80 ck80 0 PULSE(0 {vdd} 100p {tr} {tr} {0.8*tp-tr} {tp})
Vr_d20_k0 rs_d20_k0 0 PWL(0 0 290p 0 310p {vdd} {100p+tr/2+6*tp+0*tp/8-10p} {vdd} {100p+tr/2+6*tp+0*tp/8+10p} 0)
Rr_d20_k0 rs_d20_k0 r_d20_k0 {200*rfac}
Xd20_k0 ck20 r_d20_k0 e_d20_k0 o_d20_k0 vdd 0 div2
Xle_d20_k0 e_d20_k0 vdd 0 lineload
Xlo_d20_k0 o_d20_k0 vdd 0 lineload
Vr_d20_k1 rs_d20_k1 0 PWL(0 0 290p 0 310p {vdd} {100p+tr/2+6*tp+1*tp/8-10p} {vdd} {100p+tr/2+6*tp+1*tp/8+10p} 0)
Rr_d20_k1 rs_d20_k1 r_d20_k1 {200*rfac}
Xd20_k1 ck20 r_d20_k1 e_d20_k1 o_d20_k1 vdd 0 div2
Xle_d20_k1 e_d20_k1 vdd 0 lineload
Xlo_d20_k1 o_d20_k1 vdd 0 lineload
Vr_d20_k2 rs_d20_k2 0 PWL(0 0 290p 0 310p {vdd} {100p+tr/2+6*tp+2*tp/8-10p} {vdd} {100p+tr/2+6*tp+2*tp/8+10p} 0)
Rr_d20_k2 rs_d20_k2 r_d20_k2 {200*rfac}
Xd20_k2 ck20 r_d20_k2 e_d20_k2 o_d20_k2 vdd 0 div2
Xle_d20_k2 e_d20_k2 vdd 0 lineload
Xlo_d20_k2 o_d20_k2 vdd 0 lineload
Vr_d20_k3 rs_d20_k3 0 PWL(0 0 290p 0 310p {vdd} {100p+tr/2+6*tp+3*tp/8-10p} {vdd} {100p+tr/2+6*tp+3*tp/8+10p} 0)
Rr_d20_k3 rs_d20_k3 r_d20_k3 {200*rfac}
Xd20_k3 ck20 r_d20_k3 e_d20_k3 o_d20_k3 vdd 0 div2
Xle_d20_k3 e_d20_k3 vdd 0 lineload
Xlo_d20_k3 o_d20_k3 vdd 0 lineload
Vr_d20_k4 rs_d20_k4 0 PWL(0 0 290p 0 310p {vdd} {100p+tr/2+6*tp+4*tp/8-10p} {vdd} {100p+tr/2+6*tp+4*tp/8+10p} 0)
Rr_d20_k4 rs_d20_k4 r_d20_k4 {200*rfac}
Xd20_k4 ck20 r_d20_k4 e_d20_k4 o_d20_k4 vdd 0 div2
Xle_d20_k4 e_d20_k4 vdd 0 lineload
Xlo_d20_k4 o_d20_k4 vdd 0 lineload
Vr_d20_k5 rs_d20_k5 0 PWL(0 0 290p 0 310p {vdd} {100p+tr/2+6*tp+5*tp/8-10p} {vdd} {100p+tr/2+6*tp+5*tp/8+10p} 0)
Rr_d20_k5 rs_d20_k5 r_d20_k5 {200*rfac}
Xd20_k5 ck20 r_d20_k5 e_d20_k5 o_d20_k5 vdd 0 div2
Xle_d20_k5 e_d20_k5 vdd 0 lineload
Xlo_d20_k5 o_d20_k5 vdd 0 lineload
Vr_d20_k6 rs_d20_k6 0 PWL(0 0 290p 0 310p {vdd} {100p+tr/2+6*tp+6*tp/8-10p} {vdd} {100p+tr/2+6*tp+6*tp/8+10p} 0)
Rr_d20_k6 rs_d20_k6 r_d20_k6 {200*rfac}
Xd20_k6 ck20 r_d20_k6 e_d20_k6 o_d20_k6 vdd 0 div2
Xle_d20_k6 e_d20_k6 vdd 0 lineload
Xlo_d20_k6 o_d20_k6 vdd 0 lineload
Vr_d20_k7 rs_d20_k7 0 PWL(0 0 290p 0 310p {vdd} {100p+tr/2+6*tp+7*tp/8-10p} {vdd} {100p+tr/2+6*tp+7*tp/8+10p} 0)
Rr_d20_k7 rs_d20_k7 r_d20_k7 {200*rfac}
Xd20_k7 ck20 r_d20_k7 e_d20_k7 o_d20_k7 vdd 0 div2
Xle_d20_k7 e_d20_k7 vdd 0 lineload
Xlo_d20_k7 o_d20_k7 vdd 0 lineload
Vr_d80_k0 rs_d80_k0 0 PWL(0 0 290p 0 310p {vdd} {100p+tr/2+6*tp+0*tp/8-10p} {vdd} {100p+tr/2+6*tp+0*tp/8+10p} 0)
Rr_d80_k0 rs_d80_k0 r_d80_k0 {200*rfac}
Xd80_k0 ck80 r_d80_k0 e_d80_k0 o_d80_k0 vdd 0 div2
Xle_d80_k0 e_d80_k0 vdd 0 lineload
Xlo_d80_k0 o_d80_k0 vdd 0 lineload
Vr_d80_k1 rs_d80_k1 0 PWL(0 0 290p 0 310p {vdd} {100p+tr/2+6*tp+1*tp/8-10p} {vdd} {100p+tr/2+6*tp+1*tp/8+10p} 0)
Rr_d80_k1 rs_d80_k1 r_d80_k1 {200*rfac}
Xd80_k1 ck80 r_d80_k1 e_d80_k1 o_d80_k1 vdd 0 div2
Xle_d80_k1 e_d80_k1 vdd 0 lineload
Xlo_d80_k1 o_d80_k1 vdd 0 lineload
Vr_d80_k2 rs_d80_k2 0 PWL(0 0 290p 0 310p {vdd} {100p+tr/2+6*tp+2*tp/8-10p} {vdd} {100p+tr/2+6*tp+2*tp/8+10p} 0)
Rr_d80_k2 rs_d80_k2 r_d80_k2 {200*rfac}
Xd80_k2 ck80 r_d80_k2 e_d80_k2 o_d80_k2 vdd 0 div2
Xle_d80_k2 e_d80_k2 vdd 0 lineload
Xlo_d80_k2 o_d80_k2 vdd 0 lineload
Vr_d80_k3 rs_d80_k3 0 PWL(0 0 290p 0 310p {vdd} {100p+tr/2+6*tp+3*tp/8-10p} {vdd} {100p+tr/2+6*tp+3*tp/8+10p} 0)
Rr_d80_k3 rs_d80_k3 r_d80_k3 {200*rfac}
Xd80_k3 ck80 r_d80_k3 e_d80_k3 o_d80_k3 vdd 0 div2
Xle_d80_k3 e_d80_k3 vdd 0 lineload
Xlo_d80_k3 o_d80_k3 vdd 0 lineload
Vr_d80_k4 rs_d80_k4 0 PWL(0 0 290p 0 310p {vdd} {100p+tr/2+6*tp+4*tp/8-10p} {vdd} {100p+tr/2+6*tp+4*tp/8+10p} 0)
Rr_d80_k4 rs_d80_k4 r_d80_k4 {200*rfac}
Xd80_k4 ck80 r_d80_k4 e_d80_k4 o_d80_k4 vdd 0 div2
Xle_d80_k4 e_d80_k4 vdd 0 lineload
Xlo_d80_k4 o_d80_k4 vdd 0 lineload
Vr_d80_k5 rs_d80_k5 0 PWL(0 0 290p 0 310p {vdd} {100p+tr/2+6*tp+5*tp/8-10p} {vdd} {100p+tr/2+6*tp+5*tp/8+10p} 0)
Rr_d80_k5 rs_d80_k5 r_d80_k5 {200*rfac}
Xd80_k5 ck80 r_d80_k5 e_d80_k5 o_d80_k5 vdd 0 div2
Xle_d80_k5 e_d80_k5 vdd 0 lineload
Xlo_d80_k5 o_d80_k5 vdd 0 lineload
Vr_d80_k6 rs_d80_k6 0 PWL(0 0 290p 0 310p {vdd} {100p+tr/2+6*tp+6*tp/8-10p} {vdd} {100p+tr/2+6*tp+6*tp/8+10p} 0)
Rr_d80_k6 rs_d80_k6 r_d80_k6 {200*rfac}
Xd80_k6 ck80 r_d80_k6 e_d80_k6 o_d80_k6 vdd 0 div2
Xle_d80_k6 e_d80_k6 vdd 0 lineload
Xlo_d80_k6 o_d80_k6 vdd 0 lineload
Vr_d80_k7 rs_d80_k7 0 PWL(0 0 290p 0 310p {vdd} {100p+tr/2+6*tp+7*tp/8-10p} {vdd} {100p+tr/2+6*tp+7*tp/8+10p} 0)
Rr_d80_k7 rs_d80_k7 r_d80_k7 {200*rfac}
Xd80_k7 ck80 r_d80_k7 e_d80_k7 o_d80_k7 vdd 0 div2
Xle_d80_k7 e_d80_k7 vdd 0 lineload
Xlo_d80_k7 o_d80_k7 vdd 0 lineload
.tran 0.5p 2.2n 0 0.5p
.control
run
let vh = v(vdd)[1]/2
foreach c d20_k0 d20_k1 d20_k2 d20_k3 d20_k4 d20_k5 d20_k6 d20_k7 d80_k0 d80_k1 d80_k2 d80_k3 d80_k4 d80_k5 d80_k6 d80_k7
meas tran tfall when v(r_$c)=$&vh fall=1
let t2 = tfall + 500p
meas tran e0 find v(e_$c) at=$&tfall
meas tran o0 find v(o_$c) at=$&tfall
meas tran emx max v(e_$c) from=$&tfall to=$&t2
meas tran omn min v(o_$c) from=$&tfall to=$&t2
meas tran eend find v(e_$c) at=$&t2
meas tran oend find v(o_$c) at=$&t2
let tl = tfall + 60p
meas tran emxl max v(e_$c) from=$&tl to=$&t2
meas tran omnl min v(o_$c) from=$&tl to=$&t2
echo "RES $c e0=$&e0 o0=$&o0 emax=$&emx omin=$&omn emax_after60=$&emxl omin_after60=$&omnl eend=$&eend oend=$&oend"
end
.endc
.end
