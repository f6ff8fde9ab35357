* cosim_tb: tadlo_ctrl (Icarus, through d_cosim) behind kit inverters, normal flow
*
* What it shows, at the deck's corner (figures printed as name = value):
*  - start-up: d_cosim drives every output node ZERO from the DC point until the
*    Verilog reports its first change (the reset word, 1 ps after the wrapper's
*    power-on reset, plus the model's 1 ps delay). At the DC point and the first time
*    step the kit inverters therefore show every bit high: rst_bad_dc and
*    rst_bad_step1 count the bits that differ from the reset word there (all but the five
*    it holds high: 89 of 94 with 28 taps a line; a known miss, see the failure note
*    'd_cosim's start word'). t_rst_word (every bit
*    past vdd/2) and t_rst_clean (no bit between 10% and 90% of vdd) say when the reset
*    word is in place; from 50 ps to the end of reset no bit differs from it and none
*    is at mid-level (rst_bad_after = rst_mid_after = 0); no bit ever shows the dac's
*    unknown level after that (the mid count is in every per-edge check).
*  - the first CLK8 edge after reset is one edge: it is the controller's start edge
*    (no decision, PRE stays high), so INT rises just after edge 1, not edge 0
*    (intg_rise_after_edge1_ps, a few tens of ps); the adc_bridge's unknown band is
*    crossed at every clock edge and counts once.
*  - pd_late / dd_high patterns move the decoded positions P_E / P_O as specified
*    (coarse search, arming, fine search, lock_e and the transfer, odd coarse search of
*    +32 steps, the flip and the bisection, lock_o and lock, tracking votes applied to
*    both lines, odd tracking votes): pe_kNN / po_kNN are read 0.8 ns after CLK8 edge
*    NN; the table below gives the expected values.
*  cosim_errors counts every check that differs (0 = pass); cosim_checks must be 36.
*  The pin lists are those of 28 taps a line (CE0..CE27, CO0..CO27); the expected
*  positions of the table below are the controller's with the even search starting at 48,
*  and were not run again with the controller of 28 taps.
* Build the logic first:
*   iverilog -g2012 -o build/logic/tadlo_cosim.vvp rtl/*.sv
* Run from the project root:
*   tclsh scripts/run_deck.tcl -kit -dir build/run/logic_cosim benches/cells/cosim_tb.sp
* The .vvp path below is relative to that run folder.

.include header.spice
.include cells.spice
.options method=trap

VDD vdd 0 {vdd}
VSS vss 0 0

* Inputs: analog sources with 20 ps edges through 100 ohm into 0.5 fF, then adc_bridge.
* CLK8 is 600 MHz and stays low while rst_n is low (as div4's Q does in reset): rst_n is
* low for the first 2 ns (a power-on reset), the first CLK8 rise is at 2.5 ns.
* pd_late and dd_high change 0.3 CLK8 periods before the edge that reads them, away from
* CLK8's falling edge (failure note "The cosim deck crawled at the ff corner").
Vclk clk_s 0 PULSE(0 {vdd} 2.5000n 20p 20p 0.81333n 1.66667n)
Vrst rst_s 0 PWL(0 0 2n 0 2.02n {vdd})
Vlate late_s 0 PWL(0 0 3.6667n 0 3.6867n {vdd} 5.3333n {vdd} 5.3533n 0 8.6667n 0 8.6867n {vdd} 12.0000n {vdd} 12.0200n 0 17.0000n 0 17.0200n {vdd} 18.6667n {vdd} 18.6867n 0 20.3333n 0 20.3533n {vdd} 22.0000n {vdd} 22.0200n 0 23.6667n 0 23.6867n {vdd} 25.3333n {vdd} 25.3533n 0 27.0000n 0 27.0200n {vdd} 28.6667n {vdd} 28.6867n 0 30.3333n 0 30.3533n {vdd} 32.0000n {vdd} 32.0200n 0 33.6667n 0 33.6867n {vdd} 35.3333n {vdd} 35.3533n 0 37.0000n 0 37.0200n {vdd} 40.3333n {vdd} 40.3533n 0 42.0000n 0 42.0200n {vdd} 43.6667n {vdd} 43.6867n 0 45.3333n 0 45.3533n {vdd} 47.0000n {vdd} 47.0200n 0 48.6667n 0 48.6867n {vdd} 50.3333n {vdd} 50.3533n 0 52.0000n 0 52.0200n {vdd} 53.6667n {vdd} 53.6867n 0 55.3333n 0 55.3533n {vdd} 57.0000n {vdd} 57.0200n 0 58.6667n 0 58.6867n {vdd})
Vhigh high_s 0 PWL(0 0 7.0000n 0 7.0200n {vdd} 17.0000n {vdd} 17.0200n 0 22.0000n 0 22.0200n {vdd} 27.0000n {vdd} 27.0200n 0 32.0000n 0 32.0200n {vdd} 37.0000n {vdd} 37.0200n 0 42.0000n 0 42.0200n {vdd})
Rclk clk_s clk_a 100
Cclk clk_a 0 0.5f
Rrst rst_s rst_a 100
Crst rst_a 0 0.5f
Rlate late_s late_a 100
Clate late_a 0 0.5f
Rhigh high_s high_a 100
Chigh high_a 0 0.5f

* in_low and in_high 5% of vdd either side of vdd/2: a clock edge passes through the
* bridge's unknown band, which the wrapper reads as 0 (one edge, not two). 1 ps delays.
Aadc [clk_a rst_a late_a high_a] [clk8 rst_n late high] adcm
.model adcm adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)

* The logic. Port list MSB first: the first input node is din[3] = clk8, the first
* output node is dout[93] = the inverse of ce[27]. delay = 1 ps (the least d_cosim takes).
Actrl [clk8 rst_n late high] [d_ce27 d_ce26 d_ce25 d_ce24 d_ce23 d_ce22 d_ce21 d_ce20 d_ce19 d_ce18 d_ce17 d_ce16 d_ce15 d_ce14 d_ce13 d_ce12 d_ce11 d_ce10 d_ce9 d_ce8 d_ce7 d_ce6 d_ce5 d_ce4 d_ce3 d_ce2 d_ce1 d_ce0 d_fe15 d_fe14 d_fe13 d_fe12 d_fe11 d_fe10 d_fe9 d_fe8 d_fe7 d_fe6 d_fe5 d_fe4 d_fe3 d_fe2 d_fe1 d_fe0 d_co27 d_co26 d_co25 d_co24 d_co23 d_co22 d_co21 d_co20 d_co19 d_co18 d_co17 d_co16 d_co15 d_co14 d_co13 d_co12 d_co11 d_co10 d_co9 d_co8 d_co7 d_co6 d_co5 d_co4 d_co3 d_co2 d_co1 d_co0 d_fo15 d_fo14 d_fo13 d_fo12 d_fo11 d_fo10 d_fo9 d_fo8 d_fo7 d_fo6 d_fo5 d_fo4 d_fo3 d_fo2 d_fo1 d_fo0 d_pre d_intg d_cmp d_locke d_locko d_lock] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["../../logic/tadlo_cosim.vvp"] delay=1e-12

* Outputs: dac_bridge (10 ps edges, unknown at vdd/2) into one kit inverter each, loaded
* by 0.5 fF (about two gate inputs of the line's code pins) plus the net's wire load.
Adac [d_ce27 d_ce26 d_ce25 d_ce24 d_ce23 d_ce22 d_ce21 d_ce20 d_ce19 d_ce18 d_ce17 d_ce16 d_ce15 d_ce14 d_ce13 d_ce12 d_ce11 d_ce10 d_ce9 d_ce8 d_ce7 d_ce6 d_ce5 d_ce4 d_ce3 d_ce2 d_ce1 d_ce0 d_fe15 d_fe14 d_fe13 d_fe12 d_fe11 d_fe10 d_fe9 d_fe8 d_fe7 d_fe6 d_fe5 d_fe4 d_fe3 d_fe2 d_fe1 d_fe0 d_co27 d_co26 d_co25 d_co24 d_co23 d_co22 d_co21 d_co20 d_co19 d_co18 d_co17 d_co16 d_co15 d_co14 d_co13 d_co12 d_co11 d_co10 d_co9 d_co8 d_co7 d_co6 d_co5 d_co4 d_co3 d_co2 d_co1 d_co0 d_fo15 d_fo14 d_fo13 d_fo12 d_fo11 d_fo10 d_fo9 d_fo8 d_fo7 d_fo6 d_fo5 d_fo4 d_fo3 d_fo2 d_fo1 d_fo0 d_pre d_intg d_cmp d_locke d_locko d_lock] [a_ce23 a_ce22 a_ce21 a_ce20 a_ce19 a_ce18 a_ce17 a_ce16 a_ce15 a_ce14 a_ce13 a_ce12 a_ce11 a_ce10 a_ce9 a_ce8 a_ce7 a_ce6 a_ce5 a_ce4 a_ce3 a_ce2 a_ce1 a_ce0 a_fe15 a_fe14 a_fe13 a_fe12 a_fe11 a_fe10 a_fe9 a_fe8 a_fe7 a_fe6 a_fe5 a_fe4 a_fe3 a_fe2 a_fe1 a_fe0 a_co23 a_co22 a_co21 a_co20 a_co19 a_co18 a_co17 a_co16 a_co15 a_co14 a_co13 a_co12 a_co11 a_co10 a_co9 a_co8 a_co7 a_co6 a_co5 a_co4 a_co3 a_co2 a_co1 a_co0 a_fo15 a_fo14 a_fo13 a_fo12 a_fo11 a_fo10 a_fo9 a_fo8 a_fo7 a_fo6 a_fo5 a_fo4 a_fo3 a_fo2 a_fo1 a_fo0 a_pre a_intg a_cmp a_locke a_locko a_lock] dacm
.model dacm dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-16 t_rise=10e-12 t_fall=10e-12)
Xi_ce27 vss vdd a_ce27 ce27 INVx1_ASAP7_75t_L
Cl_ce27 ce27 0 {0.5f+cwire}
Xi_ce26 vss vdd a_ce26 ce26 INVx1_ASAP7_75t_L
Cl_ce26 ce26 0 {0.5f+cwire}
Xi_ce25 vss vdd a_ce25 ce25 INVx1_ASAP7_75t_L
Cl_ce25 ce25 0 {0.5f+cwire}
Xi_ce24 vss vdd a_ce24 ce24 INVx1_ASAP7_75t_L
Cl_ce24 ce24 0 {0.5f+cwire}
Xi_ce23 vss vdd a_ce23 ce23 INVx1_ASAP7_75t_L
Cl_ce23 ce23 0 {0.5f+cwire}
Xi_ce22 vss vdd a_ce22 ce22 INVx1_ASAP7_75t_L
Cl_ce22 ce22 0 {0.5f+cwire}
Xi_ce21 vss vdd a_ce21 ce21 INVx1_ASAP7_75t_L
Cl_ce21 ce21 0 {0.5f+cwire}
Xi_ce20 vss vdd a_ce20 ce20 INVx1_ASAP7_75t_L
Cl_ce20 ce20 0 {0.5f+cwire}
Xi_ce19 vss vdd a_ce19 ce19 INVx1_ASAP7_75t_L
Cl_ce19 ce19 0 {0.5f+cwire}
Xi_ce18 vss vdd a_ce18 ce18 INVx1_ASAP7_75t_L
Cl_ce18 ce18 0 {0.5f+cwire}
Xi_ce17 vss vdd a_ce17 ce17 INVx1_ASAP7_75t_L
Cl_ce17 ce17 0 {0.5f+cwire}
Xi_ce16 vss vdd a_ce16 ce16 INVx1_ASAP7_75t_L
Cl_ce16 ce16 0 {0.5f+cwire}
Xi_ce15 vss vdd a_ce15 ce15 INVx1_ASAP7_75t_L
Cl_ce15 ce15 0 {0.5f+cwire}
Xi_ce14 vss vdd a_ce14 ce14 INVx1_ASAP7_75t_L
Cl_ce14 ce14 0 {0.5f+cwire}
Xi_ce13 vss vdd a_ce13 ce13 INVx1_ASAP7_75t_L
Cl_ce13 ce13 0 {0.5f+cwire}
Xi_ce12 vss vdd a_ce12 ce12 INVx1_ASAP7_75t_L
Cl_ce12 ce12 0 {0.5f+cwire}
Xi_ce11 vss vdd a_ce11 ce11 INVx1_ASAP7_75t_L
Cl_ce11 ce11 0 {0.5f+cwire}
Xi_ce10 vss vdd a_ce10 ce10 INVx1_ASAP7_75t_L
Cl_ce10 ce10 0 {0.5f+cwire}
Xi_ce9 vss vdd a_ce9 ce9 INVx1_ASAP7_75t_L
Cl_ce9 ce9 0 {0.5f+cwire}
Xi_ce8 vss vdd a_ce8 ce8 INVx1_ASAP7_75t_L
Cl_ce8 ce8 0 {0.5f+cwire}
Xi_ce7 vss vdd a_ce7 ce7 INVx1_ASAP7_75t_L
Cl_ce7 ce7 0 {0.5f+cwire}
Xi_ce6 vss vdd a_ce6 ce6 INVx1_ASAP7_75t_L
Cl_ce6 ce6 0 {0.5f+cwire}
Xi_ce5 vss vdd a_ce5 ce5 INVx1_ASAP7_75t_L
Cl_ce5 ce5 0 {0.5f+cwire}
Xi_ce4 vss vdd a_ce4 ce4 INVx1_ASAP7_75t_L
Cl_ce4 ce4 0 {0.5f+cwire}
Xi_ce3 vss vdd a_ce3 ce3 INVx1_ASAP7_75t_L
Cl_ce3 ce3 0 {0.5f+cwire}
Xi_ce2 vss vdd a_ce2 ce2 INVx1_ASAP7_75t_L
Cl_ce2 ce2 0 {0.5f+cwire}
Xi_ce1 vss vdd a_ce1 ce1 INVx1_ASAP7_75t_L
Cl_ce1 ce1 0 {0.5f+cwire}
Xi_ce0 vss vdd a_ce0 ce0 INVx1_ASAP7_75t_L
Cl_ce0 ce0 0 {0.5f+cwire}
Xi_fe15 vss vdd a_fe15 fe15 INVx1_ASAP7_75t_L
Cl_fe15 fe15 0 {0.5f+cwire}
Xi_fe14 vss vdd a_fe14 fe14 INVx1_ASAP7_75t_L
Cl_fe14 fe14 0 {0.5f+cwire}
Xi_fe13 vss vdd a_fe13 fe13 INVx1_ASAP7_75t_L
Cl_fe13 fe13 0 {0.5f+cwire}
Xi_fe12 vss vdd a_fe12 fe12 INVx1_ASAP7_75t_L
Cl_fe12 fe12 0 {0.5f+cwire}
Xi_fe11 vss vdd a_fe11 fe11 INVx1_ASAP7_75t_L
Cl_fe11 fe11 0 {0.5f+cwire}
Xi_fe10 vss vdd a_fe10 fe10 INVx1_ASAP7_75t_L
Cl_fe10 fe10 0 {0.5f+cwire}
Xi_fe9 vss vdd a_fe9 fe9 INVx1_ASAP7_75t_L
Cl_fe9 fe9 0 {0.5f+cwire}
Xi_fe8 vss vdd a_fe8 fe8 INVx1_ASAP7_75t_L
Cl_fe8 fe8 0 {0.5f+cwire}
Xi_fe7 vss vdd a_fe7 fe7 INVx1_ASAP7_75t_L
Cl_fe7 fe7 0 {0.5f+cwire}
Xi_fe6 vss vdd a_fe6 fe6 INVx1_ASAP7_75t_L
Cl_fe6 fe6 0 {0.5f+cwire}
Xi_fe5 vss vdd a_fe5 fe5 INVx1_ASAP7_75t_L
Cl_fe5 fe5 0 {0.5f+cwire}
Xi_fe4 vss vdd a_fe4 fe4 INVx1_ASAP7_75t_L
Cl_fe4 fe4 0 {0.5f+cwire}
Xi_fe3 vss vdd a_fe3 fe3 INVx1_ASAP7_75t_L
Cl_fe3 fe3 0 {0.5f+cwire}
Xi_fe2 vss vdd a_fe2 fe2 INVx1_ASAP7_75t_L
Cl_fe2 fe2 0 {0.5f+cwire}
Xi_fe1 vss vdd a_fe1 fe1 INVx1_ASAP7_75t_L
Cl_fe1 fe1 0 {0.5f+cwire}
Xi_fe0 vss vdd a_fe0 fe0 INVx1_ASAP7_75t_L
Cl_fe0 fe0 0 {0.5f+cwire}
Xi_co27 vss vdd a_co27 co27 INVx1_ASAP7_75t_L
Cl_co27 co27 0 {0.5f+cwire}
Xi_co26 vss vdd a_co26 co26 INVx1_ASAP7_75t_L
Cl_co26 co26 0 {0.5f+cwire}
Xi_co25 vss vdd a_co25 co25 INVx1_ASAP7_75t_L
Cl_co25 co25 0 {0.5f+cwire}
Xi_co24 vss vdd a_co24 co24 INVx1_ASAP7_75t_L
Cl_co24 co24 0 {0.5f+cwire}
Xi_co23 vss vdd a_co23 co23 INVx1_ASAP7_75t_L
Cl_co23 co23 0 {0.5f+cwire}
Xi_co22 vss vdd a_co22 co22 INVx1_ASAP7_75t_L
Cl_co22 co22 0 {0.5f+cwire}
Xi_co21 vss vdd a_co21 co21 INVx1_ASAP7_75t_L
Cl_co21 co21 0 {0.5f+cwire}
Xi_co20 vss vdd a_co20 co20 INVx1_ASAP7_75t_L
Cl_co20 co20 0 {0.5f+cwire}
Xi_co19 vss vdd a_co19 co19 INVx1_ASAP7_75t_L
Cl_co19 co19 0 {0.5f+cwire}
Xi_co18 vss vdd a_co18 co18 INVx1_ASAP7_75t_L
Cl_co18 co18 0 {0.5f+cwire}
Xi_co17 vss vdd a_co17 co17 INVx1_ASAP7_75t_L
Cl_co17 co17 0 {0.5f+cwire}
Xi_co16 vss vdd a_co16 co16 INVx1_ASAP7_75t_L
Cl_co16 co16 0 {0.5f+cwire}
Xi_co15 vss vdd a_co15 co15 INVx1_ASAP7_75t_L
Cl_co15 co15 0 {0.5f+cwire}
Xi_co14 vss vdd a_co14 co14 INVx1_ASAP7_75t_L
Cl_co14 co14 0 {0.5f+cwire}
Xi_co13 vss vdd a_co13 co13 INVx1_ASAP7_75t_L
Cl_co13 co13 0 {0.5f+cwire}
Xi_co12 vss vdd a_co12 co12 INVx1_ASAP7_75t_L
Cl_co12 co12 0 {0.5f+cwire}
Xi_co11 vss vdd a_co11 co11 INVx1_ASAP7_75t_L
Cl_co11 co11 0 {0.5f+cwire}
Xi_co10 vss vdd a_co10 co10 INVx1_ASAP7_75t_L
Cl_co10 co10 0 {0.5f+cwire}
Xi_co9 vss vdd a_co9 co9 INVx1_ASAP7_75t_L
Cl_co9 co9 0 {0.5f+cwire}
Xi_co8 vss vdd a_co8 co8 INVx1_ASAP7_75t_L
Cl_co8 co8 0 {0.5f+cwire}
Xi_co7 vss vdd a_co7 co7 INVx1_ASAP7_75t_L
Cl_co7 co7 0 {0.5f+cwire}
Xi_co6 vss vdd a_co6 co6 INVx1_ASAP7_75t_L
Cl_co6 co6 0 {0.5f+cwire}
Xi_co5 vss vdd a_co5 co5 INVx1_ASAP7_75t_L
Cl_co5 co5 0 {0.5f+cwire}
Xi_co4 vss vdd a_co4 co4 INVx1_ASAP7_75t_L
Cl_co4 co4 0 {0.5f+cwire}
Xi_co3 vss vdd a_co3 co3 INVx1_ASAP7_75t_L
Cl_co3 co3 0 {0.5f+cwire}
Xi_co2 vss vdd a_co2 co2 INVx1_ASAP7_75t_L
Cl_co2 co2 0 {0.5f+cwire}
Xi_co1 vss vdd a_co1 co1 INVx1_ASAP7_75t_L
Cl_co1 co1 0 {0.5f+cwire}
Xi_co0 vss vdd a_co0 co0 INVx1_ASAP7_75t_L
Cl_co0 co0 0 {0.5f+cwire}
Xi_fo15 vss vdd a_fo15 fo15 INVx1_ASAP7_75t_L
Cl_fo15 fo15 0 {0.5f+cwire}
Xi_fo14 vss vdd a_fo14 fo14 INVx1_ASAP7_75t_L
Cl_fo14 fo14 0 {0.5f+cwire}
Xi_fo13 vss vdd a_fo13 fo13 INVx1_ASAP7_75t_L
Cl_fo13 fo13 0 {0.5f+cwire}
Xi_fo12 vss vdd a_fo12 fo12 INVx1_ASAP7_75t_L
Cl_fo12 fo12 0 {0.5f+cwire}
Xi_fo11 vss vdd a_fo11 fo11 INVx1_ASAP7_75t_L
Cl_fo11 fo11 0 {0.5f+cwire}
Xi_fo10 vss vdd a_fo10 fo10 INVx1_ASAP7_75t_L
Cl_fo10 fo10 0 {0.5f+cwire}
Xi_fo9 vss vdd a_fo9 fo9 INVx1_ASAP7_75t_L
Cl_fo9 fo9 0 {0.5f+cwire}
Xi_fo8 vss vdd a_fo8 fo8 INVx1_ASAP7_75t_L
Cl_fo8 fo8 0 {0.5f+cwire}
Xi_fo7 vss vdd a_fo7 fo7 INVx1_ASAP7_75t_L
Cl_fo7 fo7 0 {0.5f+cwire}
Xi_fo6 vss vdd a_fo6 fo6 INVx1_ASAP7_75t_L
Cl_fo6 fo6 0 {0.5f+cwire}
Xi_fo5 vss vdd a_fo5 fo5 INVx1_ASAP7_75t_L
Cl_fo5 fo5 0 {0.5f+cwire}
Xi_fo4 vss vdd a_fo4 fo4 INVx1_ASAP7_75t_L
Cl_fo4 fo4 0 {0.5f+cwire}
Xi_fo3 vss vdd a_fo3 fo3 INVx1_ASAP7_75t_L
Cl_fo3 fo3 0 {0.5f+cwire}
Xi_fo2 vss vdd a_fo2 fo2 INVx1_ASAP7_75t_L
Cl_fo2 fo2 0 {0.5f+cwire}
Xi_fo1 vss vdd a_fo1 fo1 INVx1_ASAP7_75t_L
Cl_fo1 fo1 0 {0.5f+cwire}
Xi_fo0 vss vdd a_fo0 fo0 INVx1_ASAP7_75t_L
Cl_fo0 fo0 0 {0.5f+cwire}
Xi_pre vss vdd a_pre pre INVx1_ASAP7_75t_L
Cl_pre pre 0 {0.5f+cwire}
Xi_intg vss vdd a_intg intg INVx1_ASAP7_75t_L
Cl_intg intg 0 {0.5f+cwire}
Xi_cmp vss vdd a_cmp cmp INVx1_ASAP7_75t_L
Cl_cmp cmp 0 {0.5f+cwire}
Xi_locke vss vdd a_locke locke INVx1_ASAP7_75t_L
Cl_locke locke 0 {0.5f+cwire}
Xi_locko vss vdd a_locko locko INVx1_ASAP7_75t_L
Cl_locko locko 0 {0.5f+cwire}
Xi_lock vss vdd a_lock lock INVx1_ASAP7_75t_L
Cl_lock lock 0 {0.5f+cwire}

.tran 1p 61n

* Expected, edge by edge (edge 0 is the start edge at 2.5 ns; pd_late is read at every
* edge from 1 on, dd_high at the edges that end CMP: 3, 6, 9, ...; the values come from
* the same patterns given to the Icarus model of the wrapper, at the same instants):
*  edge  pd_late dd_high  P_E  P_O  flags      what the controller does
*     0        -       -    0    0  --- pre   start edge: loads P = 0, PRE stays high, no decision
*     1        1       -   16    0  --- intg  1 read before any 0: not a flip (start inside the high phase), +16
*     2        0       -   32    0  --- cmp   first 0: the coarse search is armed, +16
*     3        0       1   48    0  --- pre   +16 (dd_high ignored: odd loop idle)
*     4        1       -   47    0  --- intg  0 -> 1 flip: fine search, -1
*     5        1       -   46    0  --- cmp   -1
*     6        0       1   46   46  E-- pre   1 -> 0 flip: lock_e, no step; P_O := P_E (transfer at the end of CMP)
*     7        0       -   46   46  E-- intg  tracking vote +1
*     8        0       -   47   47  E-- cmp   vote +2: P_E +1, applied to P_O too
*     9        1       0   47   79  E-- pre   odd coarse: dd_high 0 arms, P_O +32 (OS)
*    10        0       -   47   79  E-- intg
*    11        1       -   47   79  E-- cmp
*    12        0       1   47   63  E-- pre   dd_high 0 -> 1: the flip, P_O -16 (OS/2), bisection
*    13        1       -   47   63  E-- intg
*    14        0       -   47   63  E-- cmp
*    15        1       0   47   71  E-- pre   bisection: dd_high 0, +8
*    16        0       -   47   71  E-- intg
*    17        1       -   47   71  E-- cmp
*    18        0       1   47   67  E-- pre   bisection: dd_high 1, -4
*    19        1       -   47   67  E-- intg
*    20        0       -   47   67  E-- cmp
*    21        1       0   47   69  E-- pre   bisection: dd_high 0, +2
*    22        1       -   46   68  E-- intg  even votes -1 -1: P_E -1, P_O -1
*    23        0       -   46   68  E-- cmp
*    24        1       1   46   67  E-- pre   bisection: dd_high 1, -1
*    25        0       -   46   67  E-- intg
*    26        1       -   46   67  E-- cmp
*    27        0       1   46   67  EOL pre   the decision after the +-1 move: lock_o, lock, no step
*    28        1       -   46   67  EOL intg
*    29        0       -   46   67  EOL cmp
*    30        1       1   46   67  EOL pre   odd tracking vote -1
*    31        0       -   46   67  EOL intg
*    32        1       -   46   67  EOL cmp
*    33        0       1   46   66  EOL pre   odd vote -2: P_O -1
*    34        1       -   46   66  EOL intg

.control
set noaskquit
run
* Logic levels of the 94 inverter outputs (threshold vdd/2), and mid-level bits
* (between 10% and 90% of vdd).
let vd = v(vdd)
let th = 0.5*vd
let b_ce27 = v(ce27) gt th
let b_ce26 = v(ce26) gt th
let b_ce25 = v(ce25) gt th
let b_ce24 = v(ce24) gt th
let b_ce23 = v(ce23) gt th
let b_ce22 = v(ce22) gt th
let b_ce21 = v(ce21) gt th
let b_ce20 = v(ce20) gt th
let b_ce19 = v(ce19) gt th
let b_ce18 = v(ce18) gt th
let b_ce17 = v(ce17) gt th
let b_ce16 = v(ce16) gt th
let b_ce15 = v(ce15) gt th
let b_ce14 = v(ce14) gt th
let b_ce13 = v(ce13) gt th
let b_ce12 = v(ce12) gt th
let b_ce11 = v(ce11) gt th
let b_ce10 = v(ce10) gt th
let b_ce9 = v(ce9) gt th
let b_ce8 = v(ce8) gt th
let b_ce7 = v(ce7) gt th
let b_ce6 = v(ce6) gt th
let b_ce5 = v(ce5) gt th
let b_ce4 = v(ce4) gt th
let b_ce3 = v(ce3) gt th
let b_ce2 = v(ce2) gt th
let b_ce1 = v(ce1) gt th
let b_ce0 = v(ce0) gt th
let b_fe15 = v(fe15) gt th
let b_fe14 = v(fe14) gt th
let b_fe13 = v(fe13) gt th
let b_fe12 = v(fe12) gt th
let b_fe11 = v(fe11) gt th
let b_fe10 = v(fe10) gt th
let b_fe9 = v(fe9) gt th
let b_fe8 = v(fe8) gt th
let b_fe7 = v(fe7) gt th
let b_fe6 = v(fe6) gt th
let b_fe5 = v(fe5) gt th
let b_fe4 = v(fe4) gt th
let b_fe3 = v(fe3) gt th
let b_fe2 = v(fe2) gt th
let b_fe1 = v(fe1) gt th
let b_fe0 = v(fe0) gt th
let b_co27 = v(co27) gt th
let b_co26 = v(co26) gt th
let b_co25 = v(co25) gt th
let b_co24 = v(co24) gt th
let b_co23 = v(co23) gt th
let b_co22 = v(co22) gt th
let b_co21 = v(co21) gt th
let b_co20 = v(co20) gt th
let b_co19 = v(co19) gt th
let b_co18 = v(co18) gt th
let b_co17 = v(co17) gt th
let b_co16 = v(co16) gt th
let b_co15 = v(co15) gt th
let b_co14 = v(co14) gt th
let b_co13 = v(co13) gt th
let b_co12 = v(co12) gt th
let b_co11 = v(co11) gt th
let b_co10 = v(co10) gt th
let b_co9 = v(co9) gt th
let b_co8 = v(co8) gt th
let b_co7 = v(co7) gt th
let b_co6 = v(co6) gt th
let b_co5 = v(co5) gt th
let b_co4 = v(co4) gt th
let b_co3 = v(co3) gt th
let b_co2 = v(co2) gt th
let b_co1 = v(co1) gt th
let b_co0 = v(co0) gt th
let b_fo15 = v(fo15) gt th
let b_fo14 = v(fo14) gt th
let b_fo13 = v(fo13) gt th
let b_fo12 = v(fo12) gt th
let b_fo11 = v(fo11) gt th
let b_fo10 = v(fo10) gt th
let b_fo9 = v(fo9) gt th
let b_fo8 = v(fo8) gt th
let b_fo7 = v(fo7) gt th
let b_fo6 = v(fo6) gt th
let b_fo5 = v(fo5) gt th
let b_fo4 = v(fo4) gt th
let b_fo3 = v(fo3) gt th
let b_fo2 = v(fo2) gt th
let b_fo1 = v(fo1) gt th
let b_fo0 = v(fo0) gt th
let b_pre = v(pre) gt th
let b_intg = v(intg) gt th
let b_cmp = v(cmp) gt th
let b_locke = v(locke) gt th
let b_locko = v(locko) gt th
let b_lock = v(lock) gt th
let mid = 0*vd
let mid = mid + (v(ce27) gt 0.1*vd)*(v(ce27) lt 0.9*vd)
let mid = mid + (v(ce26) gt 0.1*vd)*(v(ce26) lt 0.9*vd)
let mid = mid + (v(ce25) gt 0.1*vd)*(v(ce25) lt 0.9*vd)
let mid = mid + (v(ce24) gt 0.1*vd)*(v(ce24) lt 0.9*vd)
let mid = mid + (v(ce23) gt 0.1*vd)*(v(ce23) lt 0.9*vd)
let mid = mid + (v(ce22) gt 0.1*vd)*(v(ce22) lt 0.9*vd)
let mid = mid + (v(ce21) gt 0.1*vd)*(v(ce21) lt 0.9*vd)
let mid = mid + (v(ce20) gt 0.1*vd)*(v(ce20) lt 0.9*vd)
let mid = mid + (v(ce19) gt 0.1*vd)*(v(ce19) lt 0.9*vd)
let mid = mid + (v(ce18) gt 0.1*vd)*(v(ce18) lt 0.9*vd)
let mid = mid + (v(ce17) gt 0.1*vd)*(v(ce17) lt 0.9*vd)
let mid = mid + (v(ce16) gt 0.1*vd)*(v(ce16) lt 0.9*vd)
let mid = mid + (v(ce15) gt 0.1*vd)*(v(ce15) lt 0.9*vd)
let mid = mid + (v(ce14) gt 0.1*vd)*(v(ce14) lt 0.9*vd)
let mid = mid + (v(ce13) gt 0.1*vd)*(v(ce13) lt 0.9*vd)
let mid = mid + (v(ce12) gt 0.1*vd)*(v(ce12) lt 0.9*vd)
let mid = mid + (v(ce11) gt 0.1*vd)*(v(ce11) lt 0.9*vd)
let mid = mid + (v(ce10) gt 0.1*vd)*(v(ce10) lt 0.9*vd)
let mid = mid + (v(ce9) gt 0.1*vd)*(v(ce9) lt 0.9*vd)
let mid = mid + (v(ce8) gt 0.1*vd)*(v(ce8) lt 0.9*vd)
let mid = mid + (v(ce7) gt 0.1*vd)*(v(ce7) lt 0.9*vd)
let mid = mid + (v(ce6) gt 0.1*vd)*(v(ce6) lt 0.9*vd)
let mid = mid + (v(ce5) gt 0.1*vd)*(v(ce5) lt 0.9*vd)
let mid = mid + (v(ce4) gt 0.1*vd)*(v(ce4) lt 0.9*vd)
let mid = mid + (v(ce3) gt 0.1*vd)*(v(ce3) lt 0.9*vd)
let mid = mid + (v(ce2) gt 0.1*vd)*(v(ce2) lt 0.9*vd)
let mid = mid + (v(ce1) gt 0.1*vd)*(v(ce1) lt 0.9*vd)
let mid = mid + (v(ce0) gt 0.1*vd)*(v(ce0) lt 0.9*vd)
let mid = mid + (v(fe15) gt 0.1*vd)*(v(fe15) lt 0.9*vd)
let mid = mid + (v(fe14) gt 0.1*vd)*(v(fe14) lt 0.9*vd)
let mid = mid + (v(fe13) gt 0.1*vd)*(v(fe13) lt 0.9*vd)
let mid = mid + (v(fe12) gt 0.1*vd)*(v(fe12) lt 0.9*vd)
let mid = mid + (v(fe11) gt 0.1*vd)*(v(fe11) lt 0.9*vd)
let mid = mid + (v(fe10) gt 0.1*vd)*(v(fe10) lt 0.9*vd)
let mid = mid + (v(fe9) gt 0.1*vd)*(v(fe9) lt 0.9*vd)
let mid = mid + (v(fe8) gt 0.1*vd)*(v(fe8) lt 0.9*vd)
let mid = mid + (v(fe7) gt 0.1*vd)*(v(fe7) lt 0.9*vd)
let mid = mid + (v(fe6) gt 0.1*vd)*(v(fe6) lt 0.9*vd)
let mid = mid + (v(fe5) gt 0.1*vd)*(v(fe5) lt 0.9*vd)
let mid = mid + (v(fe4) gt 0.1*vd)*(v(fe4) lt 0.9*vd)
let mid = mid + (v(fe3) gt 0.1*vd)*(v(fe3) lt 0.9*vd)
let mid = mid + (v(fe2) gt 0.1*vd)*(v(fe2) lt 0.9*vd)
let mid = mid + (v(fe1) gt 0.1*vd)*(v(fe1) lt 0.9*vd)
let mid = mid + (v(fe0) gt 0.1*vd)*(v(fe0) lt 0.9*vd)
let mid = mid + (v(co27) gt 0.1*vd)*(v(co27) lt 0.9*vd)
let mid = mid + (v(co26) gt 0.1*vd)*(v(co26) lt 0.9*vd)
let mid = mid + (v(co25) gt 0.1*vd)*(v(co25) lt 0.9*vd)
let mid = mid + (v(co24) gt 0.1*vd)*(v(co24) lt 0.9*vd)
let mid = mid + (v(co23) gt 0.1*vd)*(v(co23) lt 0.9*vd)
let mid = mid + (v(co22) gt 0.1*vd)*(v(co22) lt 0.9*vd)
let mid = mid + (v(co21) gt 0.1*vd)*(v(co21) lt 0.9*vd)
let mid = mid + (v(co20) gt 0.1*vd)*(v(co20) lt 0.9*vd)
let mid = mid + (v(co19) gt 0.1*vd)*(v(co19) lt 0.9*vd)
let mid = mid + (v(co18) gt 0.1*vd)*(v(co18) lt 0.9*vd)
let mid = mid + (v(co17) gt 0.1*vd)*(v(co17) lt 0.9*vd)
let mid = mid + (v(co16) gt 0.1*vd)*(v(co16) lt 0.9*vd)
let mid = mid + (v(co15) gt 0.1*vd)*(v(co15) lt 0.9*vd)
let mid = mid + (v(co14) gt 0.1*vd)*(v(co14) lt 0.9*vd)
let mid = mid + (v(co13) gt 0.1*vd)*(v(co13) lt 0.9*vd)
let mid = mid + (v(co12) gt 0.1*vd)*(v(co12) lt 0.9*vd)
let mid = mid + (v(co11) gt 0.1*vd)*(v(co11) lt 0.9*vd)
let mid = mid + (v(co10) gt 0.1*vd)*(v(co10) lt 0.9*vd)
let mid = mid + (v(co9) gt 0.1*vd)*(v(co9) lt 0.9*vd)
let mid = mid + (v(co8) gt 0.1*vd)*(v(co8) lt 0.9*vd)
let mid = mid + (v(co7) gt 0.1*vd)*(v(co7) lt 0.9*vd)
let mid = mid + (v(co6) gt 0.1*vd)*(v(co6) lt 0.9*vd)
let mid = mid + (v(co5) gt 0.1*vd)*(v(co5) lt 0.9*vd)
let mid = mid + (v(co4) gt 0.1*vd)*(v(co4) lt 0.9*vd)
let mid = mid + (v(co3) gt 0.1*vd)*(v(co3) lt 0.9*vd)
let mid = mid + (v(co2) gt 0.1*vd)*(v(co2) lt 0.9*vd)
let mid = mid + (v(co1) gt 0.1*vd)*(v(co1) lt 0.9*vd)
let mid = mid + (v(co0) gt 0.1*vd)*(v(co0) lt 0.9*vd)
let mid = mid + (v(fo15) gt 0.1*vd)*(v(fo15) lt 0.9*vd)
let mid = mid + (v(fo14) gt 0.1*vd)*(v(fo14) lt 0.9*vd)
let mid = mid + (v(fo13) gt 0.1*vd)*(v(fo13) lt 0.9*vd)
let mid = mid + (v(fo12) gt 0.1*vd)*(v(fo12) lt 0.9*vd)
let mid = mid + (v(fo11) gt 0.1*vd)*(v(fo11) lt 0.9*vd)
let mid = mid + (v(fo10) gt 0.1*vd)*(v(fo10) lt 0.9*vd)
let mid = mid + (v(fo9) gt 0.1*vd)*(v(fo9) lt 0.9*vd)
let mid = mid + (v(fo8) gt 0.1*vd)*(v(fo8) lt 0.9*vd)
let mid = mid + (v(fo7) gt 0.1*vd)*(v(fo7) lt 0.9*vd)
let mid = mid + (v(fo6) gt 0.1*vd)*(v(fo6) lt 0.9*vd)
let mid = mid + (v(fo5) gt 0.1*vd)*(v(fo5) lt 0.9*vd)
let mid = mid + (v(fo4) gt 0.1*vd)*(v(fo4) lt 0.9*vd)
let mid = mid + (v(fo3) gt 0.1*vd)*(v(fo3) lt 0.9*vd)
let mid = mid + (v(fo2) gt 0.1*vd)*(v(fo2) lt 0.9*vd)
let mid = mid + (v(fo1) gt 0.1*vd)*(v(fo1) lt 0.9*vd)
let mid = mid + (v(fo0) gt 0.1*vd)*(v(fo0) lt 0.9*vd)
let mid = mid + (v(pre) gt 0.1*vd)*(v(pre) lt 0.9*vd)
let mid = mid + (v(intg) gt 0.1*vd)*(v(intg) lt 0.9*vd)
let mid = mid + (v(cmp) gt 0.1*vd)*(v(cmp) lt 0.9*vd)
let mid = mid + (v(locke) gt 0.1*vd)*(v(locke) lt 0.9*vd)
let mid = mid + (v(locko) gt 0.1*vd)*(v(locko) lt 0.9*vd)
let mid = mid + (v(lock) gt 0.1*vd)*(v(lock) lt 0.9*vd)
* Line e: even tap index, odd tap index, counts, F units, decoded position.
let ke_e = 0*b_ce0 + 2*b_ce2 + 4*b_ce4 + 6*b_ce6 + 8*b_ce8 + 10*b_ce10 + 12*b_ce12 + 14*b_ce14 + 16*b_ce16 + 18*b_ce18 + 20*b_ce20 + 22*b_ce22 + 24*b_ce24 + 26*b_ce26
let ko_e = 1*b_ce1 + 3*b_ce3 + 5*b_ce5 + 7*b_ce7 + 9*b_ce9 + 11*b_ce11 + 13*b_ce13 + 15*b_ce15 + 17*b_ce17 + 19*b_ce19 + 21*b_ce21 + 23*b_ce23 + 25*b_ce25 + 27*b_ce27
let ne_e = b_ce0 + b_ce2 + b_ce4 + b_ce6 + b_ce8 + b_ce10 + b_ce12 + b_ce14 + b_ce16 + b_ce18 + b_ce20 + b_ce22 + b_ce24 + b_ce26
let no_e = b_ce1 + b_ce3 + b_ce5 + b_ce7 + b_ce9 + b_ce11 + b_ce13 + b_ce15 + b_ce17 + b_ce19 + b_ce21 + b_ce23 + b_ce25 + b_ce27
let nf_e = b_fe0 + b_fe1 + b_fe2 + b_fe3 + b_fe4 + b_fe5 + b_fe6 + b_fe7 + b_fe8 + b_fe9 + b_fe10 + b_fe11 + b_fe12 + b_fe13 + b_fe14 + b_fe15
let th_e = b_fe1*(1-b_fe0) + b_fe2*(1-b_fe1) + b_fe3*(1-b_fe2) + b_fe4*(1-b_fe3) + b_fe5*(1-b_fe4) + b_fe6*(1-b_fe5) + b_fe7*(1-b_fe6) + b_fe8*(1-b_fe7) + b_fe9*(1-b_fe8) + b_fe10*(1-b_fe9) + b_fe11*(1-b_fe10) + b_fe12*(1-b_fe11) + b_fe13*(1-b_fe12) + b_fe14*(1-b_fe13) + b_fe15*(1-b_fe14)
let sev_e = ke_e lt ko_e
let seg_e = sev_e*ke_e + (1-sev_e)*ko_e
let pe = 16*seg_e + sev_e*nf_e + (1-sev_e)*(16-nf_e)
let bad_e = (ne_e ne 1) + (no_e ne 1) + (abs(ke_e-ko_e) ne 1) + (th_e gt 0)
* Line o: even tap index, odd tap index, counts, F units, decoded position.
let ke_o = 0*b_co0 + 2*b_co2 + 4*b_co4 + 6*b_co6 + 8*b_co8 + 10*b_co10 + 12*b_co12 + 14*b_co14 + 16*b_co16 + 18*b_co18 + 20*b_co20 + 22*b_co22 + 24*b_co24 + 26*b_co26
let ko_o = 1*b_co1 + 3*b_co3 + 5*b_co5 + 7*b_co7 + 9*b_co9 + 11*b_co11 + 13*b_co13 + 15*b_co15 + 17*b_co17 + 19*b_co19 + 21*b_co21 + 23*b_co23 + 25*b_co25 + 27*b_co27
let ne_o = b_co0 + b_co2 + b_co4 + b_co6 + b_co8 + b_co10 + b_co12 + b_co14 + b_co16 + b_co18 + b_co20 + b_co22 + b_co24 + b_co26
let no_o = b_co1 + b_co3 + b_co5 + b_co7 + b_co9 + b_co11 + b_co13 + b_co15 + b_co17 + b_co19 + b_co21 + b_co23 + b_co25 + b_co27
let nf_o = b_fo0 + b_fo1 + b_fo2 + b_fo3 + b_fo4 + b_fo5 + b_fo6 + b_fo7 + b_fo8 + b_fo9 + b_fo10 + b_fo11 + b_fo12 + b_fo13 + b_fo14 + b_fo15
let th_o = b_fo1*(1-b_fo0) + b_fo2*(1-b_fo1) + b_fo3*(1-b_fo2) + b_fo4*(1-b_fo3) + b_fo5*(1-b_fo4) + b_fo6*(1-b_fo5) + b_fo7*(1-b_fo6) + b_fo8*(1-b_fo7) + b_fo9*(1-b_fo8) + b_fo10*(1-b_fo9) + b_fo11*(1-b_fo10) + b_fo12*(1-b_fo11) + b_fo13*(1-b_fo12) + b_fo14*(1-b_fo13) + b_fo15*(1-b_fo14)
let sev_o = ke_o lt ko_o
let seg_o = sev_o*ke_o + (1-sev_o)*ko_o
let po = 16*seg_o + sev_o*nf_o + (1-sev_o)*(16-nf_o)
let bad_o = (ne_o ne 1) + (no_o ne 1) + (abs(ke_o-ko_o) ne 1) + (th_o gt 0)
* Distance from the reset word (ce0 ce1 co0 co1 pre high, every other bit low).
let err_rst = b_ce27 + b_ce26 + b_ce25 + b_ce24 + b_ce23 + b_ce22 + b_ce21 + b_ce20 + b_ce19 + b_ce18 + b_ce17 + b_ce16 + b_ce15 + b_ce14 + b_ce13 + b_ce12 + b_ce11 + b_ce10 + b_ce9 + b_ce8 + b_ce7 + b_ce6 + b_ce5 + b_ce4 + b_ce3 + b_ce2 + (1-b_ce1) + (1-b_ce0) + b_fe15 + b_fe14 + b_fe13 + b_fe12 + b_fe11 + b_fe10 + b_fe9 + b_fe8 + b_fe7 + b_fe6 + b_fe5 + b_fe4 + b_fe3 + b_fe2 + b_fe1 + b_fe0 + b_co27 + b_co26 + b_co25 + b_co24 + b_co23 + b_co22 + b_co21 + b_co20 + b_co19 + b_co18 + b_co17 + b_co16 + b_co15 + b_co14 + b_co13 + b_co12 + b_co11 + b_co10 + b_co9 + b_co8 + b_co7 + b_co6 + b_co5 + b_co4 + b_co3 + b_co2 + (1-b_co1) + (1-b_co0) + b_fo15 + b_fo14 + b_fo13 + b_fo12 + b_fo11 + b_fo10 + b_fo9 + b_fo8 + b_fo7 + b_fo6 + b_fo5 + b_fo4 + b_fo3 + b_fo2 + b_fo1 + b_fo0 + (1-b_pre) + b_intg + b_cmp + b_locke + b_locko + b_lock
let rst_bad_dc = err_rst[0]
let rst_bad_step1 = err_rst[1]
let t_step1 = time[1]
echo "rst_bad_dc = $&rst_bad_dc"
echo "rst_bad_step1 = $&rst_bad_step1"
echo "t_step1_ps = $&t_step1"
meas tran t_rst_word when err_rst=0.5 fall=last from=0 to=2.4n
meas tran rst_bad_after max err_rst from=50p to=2.45n
meas tran rst_mid_before max mid from=0 to=50p
meas tran rst_mid_after max mid from=50p to=2.45n
* The first CLK8 edge (2.5 ns) is the start edge: INT must rise only after edge 1.
meas tran t_intg_rise when v(intg)=th rise=1
let intg_rise_after_edge1_ps = (t_intg_rise - 4.166667e-09)*1e12
echo "intg_rise_after_edge1_ps = $&intg_rise_after_edge1_ps"
meas tran t_rst_clean when mid=0.5 fall=last from=0 to=2.4n
* Every check below adds to n_checked in the same line as its result: a check whose
* measurement did not run cannot count as passed (a failed .meas keeps no value here).
let badall = bad_e + bad_o + mid
let cosim_errors = 0
let n_checked = 0
let cosim_errors = cosim_errors + (rst_bad_after gt 0) + (rst_mid_after gt 0) + (t_intg_rise lt 4.1667e-9) + (t_rst_clean gt 50e-12)
let n_checked = n_checked + 1 + 0*rst_bad_after + 0*rst_mid_after + 0*t_intg_rise + 0*t_rst_clean
meas tran pe_k00 find pe at=3.300000e-09
meas tran po_k00 find po at=3.300000e-09
meas tran bad_k00 find badall at=3.300000e-09
let flv00 = b_locke + b_locko + b_lock + (1-b_pre) + b_intg + b_cmp
meas tran fl_k00 find flv00 at=3.300000e-09
let cosim_errors = cosim_errors + (abs(pe_k00-0) gt 0.5) + (abs(po_k00-0) gt 0.5) + (bad_k00 gt 0) + (fl_k00 gt 0)
let n_checked = n_checked + 1 + 0*pe_k00 + 0*po_k00 + 0*bad_k00 + 0*fl_k00
meas tran pe_k01 find pe at=4.966667e-09
meas tran po_k01 find po at=4.966667e-09
meas tran bad_k01 find badall at=4.966667e-09
let flv01 = b_locke + b_locko + b_lock + b_pre + (1-b_intg) + b_cmp
meas tran fl_k01 find flv01 at=4.966667e-09
let cosim_errors = cosim_errors + (abs(pe_k01-16) gt 0.5) + (abs(po_k01-0) gt 0.5) + (bad_k01 gt 0) + (fl_k01 gt 0)
let n_checked = n_checked + 1 + 0*pe_k01 + 0*po_k01 + 0*bad_k01 + 0*fl_k01
meas tran pe_k02 find pe at=6.633333e-09
meas tran po_k02 find po at=6.633333e-09
meas tran bad_k02 find badall at=6.633333e-09
let flv02 = b_locke + b_locko + b_lock + b_pre + b_intg + (1-b_cmp)
meas tran fl_k02 find flv02 at=6.633333e-09
let cosim_errors = cosim_errors + (abs(pe_k02-32) gt 0.5) + (abs(po_k02-0) gt 0.5) + (bad_k02 gt 0) + (fl_k02 gt 0)
let n_checked = n_checked + 1 + 0*pe_k02 + 0*po_k02 + 0*bad_k02 + 0*fl_k02
meas tran pe_k03 find pe at=8.300000e-09
meas tran po_k03 find po at=8.300000e-09
meas tran bad_k03 find badall at=8.300000e-09
let flv03 = b_locke + b_locko + b_lock + (1-b_pre) + b_intg + b_cmp
meas tran fl_k03 find flv03 at=8.300000e-09
let cosim_errors = cosim_errors + (abs(pe_k03-48) gt 0.5) + (abs(po_k03-0) gt 0.5) + (bad_k03 gt 0) + (fl_k03 gt 0)
let n_checked = n_checked + 1 + 0*pe_k03 + 0*po_k03 + 0*bad_k03 + 0*fl_k03
meas tran pe_k04 find pe at=9.966667e-09
meas tran po_k04 find po at=9.966667e-09
meas tran bad_k04 find badall at=9.966667e-09
let flv04 = b_locke + b_locko + b_lock + b_pre + (1-b_intg) + b_cmp
meas tran fl_k04 find flv04 at=9.966667e-09
let cosim_errors = cosim_errors + (abs(pe_k04-47) gt 0.5) + (abs(po_k04-0) gt 0.5) + (bad_k04 gt 0) + (fl_k04 gt 0)
let n_checked = n_checked + 1 + 0*pe_k04 + 0*po_k04 + 0*bad_k04 + 0*fl_k04
meas tran pe_k05 find pe at=1.163333e-08
meas tran po_k05 find po at=1.163333e-08
meas tran bad_k05 find badall at=1.163333e-08
let flv05 = b_locke + b_locko + b_lock + b_pre + b_intg + (1-b_cmp)
meas tran fl_k05 find flv05 at=1.163333e-08
let cosim_errors = cosim_errors + (abs(pe_k05-46) gt 0.5) + (abs(po_k05-0) gt 0.5) + (bad_k05 gt 0) + (fl_k05 gt 0)
let n_checked = n_checked + 1 + 0*pe_k05 + 0*po_k05 + 0*bad_k05 + 0*fl_k05
meas tran pe_k06 find pe at=1.330000e-08
meas tran po_k06 find po at=1.330000e-08
meas tran bad_k06 find badall at=1.330000e-08
let flv06 = (1-b_locke) + b_locko + b_lock + (1-b_pre) + b_intg + b_cmp
meas tran fl_k06 find flv06 at=1.330000e-08
let cosim_errors = cosim_errors + (abs(pe_k06-46) gt 0.5) + (abs(po_k06-46) gt 0.5) + (bad_k06 gt 0) + (fl_k06 gt 0)
let n_checked = n_checked + 1 + 0*pe_k06 + 0*po_k06 + 0*bad_k06 + 0*fl_k06
meas tran pe_k07 find pe at=1.496667e-08
meas tran po_k07 find po at=1.496667e-08
meas tran bad_k07 find badall at=1.496667e-08
let flv07 = (1-b_locke) + b_locko + b_lock + b_pre + (1-b_intg) + b_cmp
meas tran fl_k07 find flv07 at=1.496667e-08
let cosim_errors = cosim_errors + (abs(pe_k07-46) gt 0.5) + (abs(po_k07-46) gt 0.5) + (bad_k07 gt 0) + (fl_k07 gt 0)
let n_checked = n_checked + 1 + 0*pe_k07 + 0*po_k07 + 0*bad_k07 + 0*fl_k07
meas tran pe_k08 find pe at=1.663333e-08
meas tran po_k08 find po at=1.663333e-08
meas tran bad_k08 find badall at=1.663333e-08
let flv08 = (1-b_locke) + b_locko + b_lock + b_pre + b_intg + (1-b_cmp)
meas tran fl_k08 find flv08 at=1.663333e-08
let cosim_errors = cosim_errors + (abs(pe_k08-47) gt 0.5) + (abs(po_k08-47) gt 0.5) + (bad_k08 gt 0) + (fl_k08 gt 0)
let n_checked = n_checked + 1 + 0*pe_k08 + 0*po_k08 + 0*bad_k08 + 0*fl_k08
meas tran pe_k09 find pe at=1.830000e-08
meas tran po_k09 find po at=1.830000e-08
meas tran bad_k09 find badall at=1.830000e-08
let flv09 = (1-b_locke) + b_locko + b_lock + (1-b_pre) + b_intg + b_cmp
meas tran fl_k09 find flv09 at=1.830000e-08
let cosim_errors = cosim_errors + (abs(pe_k09-47) gt 0.5) + (abs(po_k09-79) gt 0.5) + (bad_k09 gt 0) + (fl_k09 gt 0)
let n_checked = n_checked + 1 + 0*pe_k09 + 0*po_k09 + 0*bad_k09 + 0*fl_k09
meas tran pe_k10 find pe at=1.996667e-08
meas tran po_k10 find po at=1.996667e-08
meas tran bad_k10 find badall at=1.996667e-08
let flv10 = (1-b_locke) + b_locko + b_lock + b_pre + (1-b_intg) + b_cmp
meas tran fl_k10 find flv10 at=1.996667e-08
let cosim_errors = cosim_errors + (abs(pe_k10-47) gt 0.5) + (abs(po_k10-79) gt 0.5) + (bad_k10 gt 0) + (fl_k10 gt 0)
let n_checked = n_checked + 1 + 0*pe_k10 + 0*po_k10 + 0*bad_k10 + 0*fl_k10
meas tran pe_k11 find pe at=2.163333e-08
meas tran po_k11 find po at=2.163333e-08
meas tran bad_k11 find badall at=2.163333e-08
let flv11 = (1-b_locke) + b_locko + b_lock + b_pre + b_intg + (1-b_cmp)
meas tran fl_k11 find flv11 at=2.163333e-08
let cosim_errors = cosim_errors + (abs(pe_k11-47) gt 0.5) + (abs(po_k11-79) gt 0.5) + (bad_k11 gt 0) + (fl_k11 gt 0)
let n_checked = n_checked + 1 + 0*pe_k11 + 0*po_k11 + 0*bad_k11 + 0*fl_k11
meas tran pe_k12 find pe at=2.330000e-08
meas tran po_k12 find po at=2.330000e-08
meas tran bad_k12 find badall at=2.330000e-08
let flv12 = (1-b_locke) + b_locko + b_lock + (1-b_pre) + b_intg + b_cmp
meas tran fl_k12 find flv12 at=2.330000e-08
let cosim_errors = cosim_errors + (abs(pe_k12-47) gt 0.5) + (abs(po_k12-63) gt 0.5) + (bad_k12 gt 0) + (fl_k12 gt 0)
let n_checked = n_checked + 1 + 0*pe_k12 + 0*po_k12 + 0*bad_k12 + 0*fl_k12
meas tran pe_k13 find pe at=2.496667e-08
meas tran po_k13 find po at=2.496667e-08
meas tran bad_k13 find badall at=2.496667e-08
let flv13 = (1-b_locke) + b_locko + b_lock + b_pre + (1-b_intg) + b_cmp
meas tran fl_k13 find flv13 at=2.496667e-08
let cosim_errors = cosim_errors + (abs(pe_k13-47) gt 0.5) + (abs(po_k13-63) gt 0.5) + (bad_k13 gt 0) + (fl_k13 gt 0)
let n_checked = n_checked + 1 + 0*pe_k13 + 0*po_k13 + 0*bad_k13 + 0*fl_k13
meas tran pe_k14 find pe at=2.663333e-08
meas tran po_k14 find po at=2.663333e-08
meas tran bad_k14 find badall at=2.663333e-08
let flv14 = (1-b_locke) + b_locko + b_lock + b_pre + b_intg + (1-b_cmp)
meas tran fl_k14 find flv14 at=2.663333e-08
let cosim_errors = cosim_errors + (abs(pe_k14-47) gt 0.5) + (abs(po_k14-63) gt 0.5) + (bad_k14 gt 0) + (fl_k14 gt 0)
let n_checked = n_checked + 1 + 0*pe_k14 + 0*po_k14 + 0*bad_k14 + 0*fl_k14
meas tran pe_k15 find pe at=2.830000e-08
meas tran po_k15 find po at=2.830000e-08
meas tran bad_k15 find badall at=2.830000e-08
let flv15 = (1-b_locke) + b_locko + b_lock + (1-b_pre) + b_intg + b_cmp
meas tran fl_k15 find flv15 at=2.830000e-08
let cosim_errors = cosim_errors + (abs(pe_k15-47) gt 0.5) + (abs(po_k15-71) gt 0.5) + (bad_k15 gt 0) + (fl_k15 gt 0)
let n_checked = n_checked + 1 + 0*pe_k15 + 0*po_k15 + 0*bad_k15 + 0*fl_k15
meas tran pe_k16 find pe at=2.996667e-08
meas tran po_k16 find po at=2.996667e-08
meas tran bad_k16 find badall at=2.996667e-08
let flv16 = (1-b_locke) + b_locko + b_lock + b_pre + (1-b_intg) + b_cmp
meas tran fl_k16 find flv16 at=2.996667e-08
let cosim_errors = cosim_errors + (abs(pe_k16-47) gt 0.5) + (abs(po_k16-71) gt 0.5) + (bad_k16 gt 0) + (fl_k16 gt 0)
let n_checked = n_checked + 1 + 0*pe_k16 + 0*po_k16 + 0*bad_k16 + 0*fl_k16
meas tran pe_k17 find pe at=3.163333e-08
meas tran po_k17 find po at=3.163333e-08
meas tran bad_k17 find badall at=3.163333e-08
let flv17 = (1-b_locke) + b_locko + b_lock + b_pre + b_intg + (1-b_cmp)
meas tran fl_k17 find flv17 at=3.163333e-08
let cosim_errors = cosim_errors + (abs(pe_k17-47) gt 0.5) + (abs(po_k17-71) gt 0.5) + (bad_k17 gt 0) + (fl_k17 gt 0)
let n_checked = n_checked + 1 + 0*pe_k17 + 0*po_k17 + 0*bad_k17 + 0*fl_k17
meas tran pe_k18 find pe at=3.330000e-08
meas tran po_k18 find po at=3.330000e-08
meas tran bad_k18 find badall at=3.330000e-08
let flv18 = (1-b_locke) + b_locko + b_lock + (1-b_pre) + b_intg + b_cmp
meas tran fl_k18 find flv18 at=3.330000e-08
let cosim_errors = cosim_errors + (abs(pe_k18-47) gt 0.5) + (abs(po_k18-67) gt 0.5) + (bad_k18 gt 0) + (fl_k18 gt 0)
let n_checked = n_checked + 1 + 0*pe_k18 + 0*po_k18 + 0*bad_k18 + 0*fl_k18
meas tran pe_k19 find pe at=3.496667e-08
meas tran po_k19 find po at=3.496667e-08
meas tran bad_k19 find badall at=3.496667e-08
let flv19 = (1-b_locke) + b_locko + b_lock + b_pre + (1-b_intg) + b_cmp
meas tran fl_k19 find flv19 at=3.496667e-08
let cosim_errors = cosim_errors + (abs(pe_k19-47) gt 0.5) + (abs(po_k19-67) gt 0.5) + (bad_k19 gt 0) + (fl_k19 gt 0)
let n_checked = n_checked + 1 + 0*pe_k19 + 0*po_k19 + 0*bad_k19 + 0*fl_k19
meas tran pe_k20 find pe at=3.663333e-08
meas tran po_k20 find po at=3.663333e-08
meas tran bad_k20 find badall at=3.663333e-08
let flv20 = (1-b_locke) + b_locko + b_lock + b_pre + b_intg + (1-b_cmp)
meas tran fl_k20 find flv20 at=3.663333e-08
let cosim_errors = cosim_errors + (abs(pe_k20-47) gt 0.5) + (abs(po_k20-67) gt 0.5) + (bad_k20 gt 0) + (fl_k20 gt 0)
let n_checked = n_checked + 1 + 0*pe_k20 + 0*po_k20 + 0*bad_k20 + 0*fl_k20
meas tran pe_k21 find pe at=3.830000e-08
meas tran po_k21 find po at=3.830000e-08
meas tran bad_k21 find badall at=3.830000e-08
let flv21 = (1-b_locke) + b_locko + b_lock + (1-b_pre) + b_intg + b_cmp
meas tran fl_k21 find flv21 at=3.830000e-08
let cosim_errors = cosim_errors + (abs(pe_k21-47) gt 0.5) + (abs(po_k21-69) gt 0.5) + (bad_k21 gt 0) + (fl_k21 gt 0)
let n_checked = n_checked + 1 + 0*pe_k21 + 0*po_k21 + 0*bad_k21 + 0*fl_k21
meas tran pe_k22 find pe at=3.996667e-08
meas tran po_k22 find po at=3.996667e-08
meas tran bad_k22 find badall at=3.996667e-08
let flv22 = (1-b_locke) + b_locko + b_lock + b_pre + (1-b_intg) + b_cmp
meas tran fl_k22 find flv22 at=3.996667e-08
let cosim_errors = cosim_errors + (abs(pe_k22-46) gt 0.5) + (abs(po_k22-68) gt 0.5) + (bad_k22 gt 0) + (fl_k22 gt 0)
let n_checked = n_checked + 1 + 0*pe_k22 + 0*po_k22 + 0*bad_k22 + 0*fl_k22
meas tran pe_k23 find pe at=4.163333e-08
meas tran po_k23 find po at=4.163333e-08
meas tran bad_k23 find badall at=4.163333e-08
let flv23 = (1-b_locke) + b_locko + b_lock + b_pre + b_intg + (1-b_cmp)
meas tran fl_k23 find flv23 at=4.163333e-08
let cosim_errors = cosim_errors + (abs(pe_k23-46) gt 0.5) + (abs(po_k23-68) gt 0.5) + (bad_k23 gt 0) + (fl_k23 gt 0)
let n_checked = n_checked + 1 + 0*pe_k23 + 0*po_k23 + 0*bad_k23 + 0*fl_k23
meas tran pe_k24 find pe at=4.330000e-08
meas tran po_k24 find po at=4.330000e-08
meas tran bad_k24 find badall at=4.330000e-08
let flv24 = (1-b_locke) + b_locko + b_lock + (1-b_pre) + b_intg + b_cmp
meas tran fl_k24 find flv24 at=4.330000e-08
let cosim_errors = cosim_errors + (abs(pe_k24-46) gt 0.5) + (abs(po_k24-67) gt 0.5) + (bad_k24 gt 0) + (fl_k24 gt 0)
let n_checked = n_checked + 1 + 0*pe_k24 + 0*po_k24 + 0*bad_k24 + 0*fl_k24
meas tran pe_k25 find pe at=4.496667e-08
meas tran po_k25 find po at=4.496667e-08
meas tran bad_k25 find badall at=4.496667e-08
let flv25 = (1-b_locke) + b_locko + b_lock + b_pre + (1-b_intg) + b_cmp
meas tran fl_k25 find flv25 at=4.496667e-08
let cosim_errors = cosim_errors + (abs(pe_k25-46) gt 0.5) + (abs(po_k25-67) gt 0.5) + (bad_k25 gt 0) + (fl_k25 gt 0)
let n_checked = n_checked + 1 + 0*pe_k25 + 0*po_k25 + 0*bad_k25 + 0*fl_k25
meas tran pe_k26 find pe at=4.663333e-08
meas tran po_k26 find po at=4.663333e-08
meas tran bad_k26 find badall at=4.663333e-08
let flv26 = (1-b_locke) + b_locko + b_lock + b_pre + b_intg + (1-b_cmp)
meas tran fl_k26 find flv26 at=4.663333e-08
let cosim_errors = cosim_errors + (abs(pe_k26-46) gt 0.5) + (abs(po_k26-67) gt 0.5) + (bad_k26 gt 0) + (fl_k26 gt 0)
let n_checked = n_checked + 1 + 0*pe_k26 + 0*po_k26 + 0*bad_k26 + 0*fl_k26
meas tran pe_k27 find pe at=4.830000e-08
meas tran po_k27 find po at=4.830000e-08
meas tran bad_k27 find badall at=4.830000e-08
let flv27 = (1-b_locke) + (1-b_locko) + (1-b_lock) + (1-b_pre) + b_intg + b_cmp
meas tran fl_k27 find flv27 at=4.830000e-08
let cosim_errors = cosim_errors + (abs(pe_k27-46) gt 0.5) + (abs(po_k27-67) gt 0.5) + (bad_k27 gt 0) + (fl_k27 gt 0)
let n_checked = n_checked + 1 + 0*pe_k27 + 0*po_k27 + 0*bad_k27 + 0*fl_k27
meas tran pe_k28 find pe at=4.996667e-08
meas tran po_k28 find po at=4.996667e-08
meas tran bad_k28 find badall at=4.996667e-08
let flv28 = (1-b_locke) + (1-b_locko) + (1-b_lock) + b_pre + (1-b_intg) + b_cmp
meas tran fl_k28 find flv28 at=4.996667e-08
let cosim_errors = cosim_errors + (abs(pe_k28-46) gt 0.5) + (abs(po_k28-67) gt 0.5) + (bad_k28 gt 0) + (fl_k28 gt 0)
let n_checked = n_checked + 1 + 0*pe_k28 + 0*po_k28 + 0*bad_k28 + 0*fl_k28
meas tran pe_k29 find pe at=5.163333e-08
meas tran po_k29 find po at=5.163333e-08
meas tran bad_k29 find badall at=5.163333e-08
let flv29 = (1-b_locke) + (1-b_locko) + (1-b_lock) + b_pre + b_intg + (1-b_cmp)
meas tran fl_k29 find flv29 at=5.163333e-08
let cosim_errors = cosim_errors + (abs(pe_k29-46) gt 0.5) + (abs(po_k29-67) gt 0.5) + (bad_k29 gt 0) + (fl_k29 gt 0)
let n_checked = n_checked + 1 + 0*pe_k29 + 0*po_k29 + 0*bad_k29 + 0*fl_k29
meas tran pe_k30 find pe at=5.330000e-08
meas tran po_k30 find po at=5.330000e-08
meas tran bad_k30 find badall at=5.330000e-08
let flv30 = (1-b_locke) + (1-b_locko) + (1-b_lock) + (1-b_pre) + b_intg + b_cmp
meas tran fl_k30 find flv30 at=5.330000e-08
let cosim_errors = cosim_errors + (abs(pe_k30-46) gt 0.5) + (abs(po_k30-67) gt 0.5) + (bad_k30 gt 0) + (fl_k30 gt 0)
let n_checked = n_checked + 1 + 0*pe_k30 + 0*po_k30 + 0*bad_k30 + 0*fl_k30
meas tran pe_k31 find pe at=5.496667e-08
meas tran po_k31 find po at=5.496667e-08
meas tran bad_k31 find badall at=5.496667e-08
let flv31 = (1-b_locke) + (1-b_locko) + (1-b_lock) + b_pre + (1-b_intg) + b_cmp
meas tran fl_k31 find flv31 at=5.496667e-08
let cosim_errors = cosim_errors + (abs(pe_k31-46) gt 0.5) + (abs(po_k31-67) gt 0.5) + (bad_k31 gt 0) + (fl_k31 gt 0)
let n_checked = n_checked + 1 + 0*pe_k31 + 0*po_k31 + 0*bad_k31 + 0*fl_k31
meas tran pe_k32 find pe at=5.663333e-08
meas tran po_k32 find po at=5.663333e-08
meas tran bad_k32 find badall at=5.663333e-08
let flv32 = (1-b_locke) + (1-b_locko) + (1-b_lock) + b_pre + b_intg + (1-b_cmp)
meas tran fl_k32 find flv32 at=5.663333e-08
let cosim_errors = cosim_errors + (abs(pe_k32-46) gt 0.5) + (abs(po_k32-67) gt 0.5) + (bad_k32 gt 0) + (fl_k32 gt 0)
let n_checked = n_checked + 1 + 0*pe_k32 + 0*po_k32 + 0*bad_k32 + 0*fl_k32
meas tran pe_k33 find pe at=5.830000e-08
meas tran po_k33 find po at=5.830000e-08
meas tran bad_k33 find badall at=5.830000e-08
let flv33 = (1-b_locke) + (1-b_locko) + (1-b_lock) + (1-b_pre) + b_intg + b_cmp
meas tran fl_k33 find flv33 at=5.830000e-08
let cosim_errors = cosim_errors + (abs(pe_k33-46) gt 0.5) + (abs(po_k33-66) gt 0.5) + (bad_k33 gt 0) + (fl_k33 gt 0)
let n_checked = n_checked + 1 + 0*pe_k33 + 0*po_k33 + 0*bad_k33 + 0*fl_k33
meas tran pe_k34 find pe at=5.996667e-08
meas tran po_k34 find po at=5.996667e-08
meas tran bad_k34 find badall at=5.996667e-08
let flv34 = (1-b_locke) + (1-b_locko) + (1-b_lock) + b_pre + (1-b_intg) + b_cmp
meas tran fl_k34 find flv34 at=5.996667e-08
let cosim_errors = cosim_errors + (abs(pe_k34-46) gt 0.5) + (abs(po_k34-66) gt 0.5) + (bad_k34 gt 0) + (fl_k34 gt 0)
let n_checked = n_checked + 1 + 0*pe_k34 + 0*po_k34 + 0*bad_k34 + 0*fl_k34
let cosim_errors = cosim_errors + (n_checked ne 36)
echo "cosim_checks = $&n_checked"
echo "cosim_errors = $&cosim_errors"
.endc
.end
