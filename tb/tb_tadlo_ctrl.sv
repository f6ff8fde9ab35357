// tb_tadlo_ctrl: self-checking Icarus bench of tadlo_ctrl, its decoder and its d_cosim wrapper.
//
// The closed-loop checks (lock, the searches, tracking, loss of lock, the error cases) run
// in bench logic around the phase-domain model (tadlo.logicbench); this bench checks what
// needs no loop model:
//   the decoder, exhaustively;
//   the reset word, from unknown at time 0, and every flip-flop of the controller known in
//   reset (its state struct, its synchronisers and the output registers, read by name);
//   the sequencer's enable: RESET held while en is low, DIV at the third CLK8 edge after en
//   rises (two synchroniser flops), the force positions loaded there;
//   the time-out: an instance with NTO = 16 and NTF = 16 and a phase detector that never
//   answers ends in ERROR with cause 3 (no lock within 16 CLK8) on the safe code (P = 0 on
//   both lines), held, and cleared when en falls; in the normal flow (NTO) and in the force
//   path (NTF);
//   the wrapper: the reset word at 10 ps with rst_n high from time 0; the inverted 97-bit
//   word (ce[27] first, err last) in reset; FORCE / PRESET_E / PRESET_O loaded at the edge
//   that leaves RESET; 120 edges of seeded random detector outputs against a reference
//   controller with the wrapper's clock passing through x at every rise;
//   the force path's odd lock: around a model whose odd point outruns the odd loop, lock_o
//   only where the point is bracketed, none at the top end with the point beyond it;
//   no unknown output (status included) from the first reset on, sampled 0.5 ps after every
//   change and every 50 ps.
// Ends with the figures reset_unknown_outputs and failures, and 'N passed, M failed'.
//
//   iverilog -g2012 -o build/logic/tb.vvp rtl/*.sv tb/tb_tadlo_ctrl.sv && vvp build/logic/tb.vvp

`timescale 1ps/1fs

module tb_tadlo_ctrl;
    localparam int  NC    = 28;
    localparam int  PMAX  = 16 * (NC - 1);
    localparam int  NST   = 3200;    // CLK8 edges of the status bench's odd fallback run

    int n_pass = 0, n_fail = 0;

    task automatic check(input bit ok, input string name, input string detail);
        if (ok) n_pass++; else n_fail++;
        $display("%s  %-58s %s", ok ? "PASS" : "FAIL", name, detail);
    endtask

    function automatic bit code_valid(input logic [NC-1:0] c, input logic [15:0] f);
        int ne, no, ke, ko;
        bit therm;
        if ($isunknown(c) || $isunknown(f)) return 1'b0;
        ne = 0; no = 0; ke = -1; ko = -1;
        for (int k = 0; k < NC; k++) if (c[k]) begin
            if (k % 2 == 0) begin ne++; ke = k; end else begin no++; ko = k; end
        end
        therm = 1'b1;
        for (int i = 1; i < 16; i++) if (f[i] && !f[i-1]) therm = 1'b0;
        return (ne == 1) && (no == 1) && (ke - ko == 1 || ko - ke == 1) && therm;
    endfunction

    function automatic real pos_of(input logic [NC-1:0] c, input logic [15:0] f);
        int ke, ko, n;
        if (!code_valid(c, f)) return -1.0;
        ke = 0; ko = 0;
        for (int k = 0; k < NC; k++) if (c[k]) begin
            if (k % 2 == 0) ke = k; else ko = k;
        end
        n = 0;
        for (int i = 0; i < 16; i++) if (f[i]) n++;
        return 16.0 * ke + n * (ko - ke);     // TA = even tap, TB = odd tap
    endfunction

    // ------------------------------------------------------------------ DUT
    logic          clk8 = 1'b0, rst_n, en = 1'b1, pd_late, dd_high;
    logic          lol_e_clr = 1'b0, lol_o_clr = 1'b0, sat_e_clr = 1'b0, sat_o_clr = 1'b0, err_clr = 1'b0;
    logic          force_en = 1'b0;
    logic [8:0]    force_pos_e = '0, force_pos_o = '0;
    logic [NC-1:0] ce, co;
    logic [15:0]   fe, fo;
    logic          pre, intg, cmp, lock_e, lock_o, lock, lol_e, lol_o, lol, sat_e, sat_o, err;
    logic          sat_e_sticky, sat_o_sticky, err_sticky, low_room;
    logic [2:0]    state;
    logic [1:0]    err_cause, err_sticky_cause;
    logic [8:0]    pos_e, pos_o;

    tadlo_ctrl #(.NC(NC), .NTO(16), .NTF(16)) dut (
        .clk8, .rst_n, .en, .pd_late, .dd_high, .lol_e_clr, .lol_o_clr, .sat_e_clr, .sat_o_clr,
        .err_clr, .low_room_clr (1'b0), .force_en, .force_pos_e, .force_pos_o,
        .ce, .fe, .co, .fo, .pre, .intg, .cmp, .state, .lock_e, .lock_o, .lock,
        .lol_e, .lol_o, .lol, .sat_e, .sat_o, .sat_e_sticky, .sat_o_sticky, .err, .err_cause,
        .err_sticky, .err_sticky_cause, .low_room, .pos_e, .pos_o);

    wire [2*NC+40:0] outs = {ce, fe, co, fo, pre, intg, cmp, lock_e, lock_o, lock, lol_e, lol_o, err};
    wire [31:0] stat = {state, low_room, lol, sat_e, sat_o, sat_e_sticky, sat_o_sticky, err_sticky,
                        err_sticky_cause, err_cause, pos_e, pos_o};
    localparam logic [2*NC+40:0] RESET_WORD = {NC'(3), 16'h0000, NC'(3), 16'h0000,
                                          1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0};

    bit x_armed = 1'b0;
    int reset_unknown = 0;
    always @(outs or stat) begin
        #(0.5);
        if (x_armed && ($isunknown(outs) || $isunknown(stat))) reset_unknown++;
    end
    always #(50.0) if (x_armed && ($isunknown(outs) || $isunknown(stat))) reset_unknown++;

    task automatic edges(input int n);
        for (int i = 0; i < n; i++) begin
            #(833.0);  clk8 = 1'b1;
            #(833.0);  clk8 = 1'b0;
        end
    endtask

    // ------------------------------------------------------------------ decoder, exhaustive
    logic [8:0]    dp;
    logic [NC-1:0] dc;
    logic [15:0]   df;
    tadlo_dec #(.NC(NC)) u_dec (.p(dp), .c(dc), .f(df));

    task automatic decoder_test();
        int bad_one = 0, bad_adj = 0, bad_therm = 0, bad_delay = 0, bad_mono = 0, bad_top = 0;
        real prev = -1.0, d;
        logic [NC-1:0] ctop;
        logic [15:0]   ftop;
        for (int p = 0; p <= PMAX; p++) begin
            int ne, no, ke, ko, n;
            dp = 9'(p);
            #1;
            ne = 0; no = 0; ke = -9; ko = -9; n = 0;
            for (int k = 0; k < NC; k++) if (dc[k] === 1'b1) begin
                if (k % 2 == 0) begin ne++; ke = k; end else begin no++; ko = k; end
            end
            if ($isunknown(dc) || ne != 1 || no != 1) bad_one++;
            else if (!(ke - ko == 1 || ko - ke == 1)) bad_adj++;
            for (int i = 0; i < 16; i++) begin
                if (df[i] === 1'b1) n++;
                if (i > 0 && df[i] === 1'b1 && df[i-1] !== 1'b1) bad_therm++;
            end
            if ($isunknown(df)) bad_therm++;
            // Delay model: taps 16 positions apart, output n/16 of the way from TA to TB.
            d = 16.0 * ke + n * (ko - ke);
            if (d != real'(p)) bad_delay++;
            if (prev >= 0.0 && !(d > prev)) bad_mono++;
            prev = d;
            if (p == PMAX) begin ctop = dc; ftop = df; end
        end
        for (int p = PMAX + 1; p < 512; p++) begin
            dp = 9'(p);
            #1;
            if (dc !== ctop || df !== ftop) bad_top++;
        end
        check(bad_one == 0, $sformatf("decoder: one even and one odd C bit, P = 0..%0d", PMAX),
              $sformatf("(%0d positions wrong)", bad_one));
        check(bad_adj == 0, "decoder: the two C bits on adjacent taps",
              $sformatf("(%0d positions wrong)", bad_adj));
        check(bad_therm == 0, "decoder: F is a thermometer F0..F(n-1)",
              $sformatf("(%0d faults)", bad_therm));
        check(bad_delay == 0, "decoder: delay model = P fine steps exactly",
              $sformatf("(%0d positions wrong)", bad_delay));
        check(bad_mono == 0, "decoder: delay strictly monotonic in P",
              $sformatf("(%0d non-increasing steps)", bad_mono));
        check(ctop[NC-1] && ctop[NC-2] && ftop == 16'hffff,
              $sformatf("decoder: top end P = %0d is taps %0d/%0d, all F set (TB = tap %0d)", PMAX, NC - 2,
                        NC - 1, NC - 1), "");
        check(bad_top == 0, $sformatf("decoder: P above %0d decodes as the top end", PMAX),
              $sformatf("(%0d words differ)", bad_top));
    endtask


    // ------------------------------------------------------------------ reset, enable, time-out
    task automatic reset_test();
        int unk;
        rst_n = 1'bx;  pd_late = 1'bx;  dd_high = 1'bx;
        #(1.0);  rst_n = 1'b0;
        #(1.0);  x_armed = 1'b1;
        check(outs === RESET_WORD && stat === '0, "reset word 1 ps after rst_n falls (from unknown)",
              $sformatf("(outputs %h, status %h)", outs, stat));
        unk = 0;
        for (int i = 0; i < $bits(dut.s); i++) if ($isunknown(dut.s[i])) unk++;
        for (int i = 0; i < $bits(dut.y); i++) if ($isunknown(dut.y[i])) unk++;
        if ($isunknown(dut.dd_s1)) unk++;
        if ($isunknown(dut.rs)) unk++;
        if ($isunknown({dut.u_code_e.pq, dut.u_code_e.half, dut.u_code_o.pq, dut.u_code_o.half})) unk++;
        check(unk == 0 && dut.s === '0 && dut.y === '0 && dut.dd_s1 === 1'b0 && dut.rs === 2'b00 &&
              {dut.u_code_e.pq, dut.u_code_e.half, dut.u_code_o.pq, dut.u_code_o.half} === '0,
              "reset: every flip-flop of the controller known and at its reset value",
              $sformatf("(%0d unknown bits; state %h, synchronisers %h)", unk, dut.s, dut.y));
    endtask

    task automatic enable_test();
        int k_div;
        bit held;
        en = 1'b0;  force_en = 1'b1;  force_pos_e = 9'd100;  force_pos_o = 9'd170;
        pd_late = 1'b0;  dd_high = 1'b0;
        #(100.0);  rst_n = 1'b1;
        held = 1'b1;
        for (int i = 0; i < 10; i++) begin
            edges(1);  #(1.0);
            if (state !== 3'd0 || pos_e !== 9'd0 || pre !== 1'b1) held = 1'b0;
        end
        check(held, "enable low: RESET held over 10 CLK8, P = 0, PRE high",
              $sformatf("(state %0d, P_E %0d)", state, pos_e));
        #(100.0);  en = 1'b1;
        k_div = -1;
        for (int i = 1; i <= 6 && k_div < 0; i++) begin
            edges(1);  #(1.0);
            if (state === 3'd1) k_div = i;
        end
        check(k_div == 3 && pos_e == 9'd100 && pos_o == 9'd170 && pos_of(ce, fe) == 100.0 &&
              pos_of(co, fo) == 170.0,
              "enable rises: DIV at the 3rd CLK8 edge, force positions loaded",
              $sformatf("(DIV at edge %0d; P_E %0d, P_O %0d, codes %.0f / %.0f)", k_div, pos_e, pos_o,
                        pos_of(ce, fe), pos_of(co, fo)));
        en = 1'b0;
        edges(3);  #(1.0);
        check(state === 3'd0 && pos_e === 9'd0 && pos_of(ce, fe) == 0.0 && !lock && !err,
              "enable falls: back to RESET at the 3rd CLK8 edge, P = 0",
              $sformatf("(state %0d, P_E %0d)", state, pos_e));
    endtask

    task automatic timeout_test();
        int k_err;
        bit held;
        // The normal flow with a phase detector that never answers 1: the even search keeps
        // adding 16 every third edge; NTO = 16 ends it long before the top end.
        force_en = 1'b0;  pd_late = 1'b0;  dd_high = 1'b0;
        en = 1'b1;
        k_err = -1;
        for (int i = 1; i <= 40 && k_err < 0; i++) begin
            edges(1);  #(1.0);
            if (err === 1'b1) k_err = i;
        end
        check(k_err == 3 + 16 && err_cause == 2'd3 && state == 3'd6 && !sat_e && pos_e == 9'd0 &&
              pos_of(ce, fe) == 0.0 && pos_of(co, fo) == 0.0 && pre && !lock,
              "time-out: ERROR, cause 3, 16 CLK8 after DIV (edge 3), on the safe code P = 0",
              $sformatf("(err at edge %0d, cause %0d, state %0d, P_E %0d, P_O %0d, sat_e %b)",
                        k_err, err_cause, state, pos_e, pos_o, sat_e));
        held = 1'b1;
        for (int i = 0; i < 20; i++) begin
            pd_late = i[0];  dd_high = i[1];
            edges(1);  #(1.0);
            if (!err || state != 3'd6 || pos_e != 0 || pos_o != 0 || !pre || intg || cmp) held = 1'b0;
        end
        check(held, "time-out: the error and the safe code held over 20 CLK8, PRE high",
              $sformatf("(err %b, state %0d)", err, state));
        en = 1'b0;
        edges(3);  #(1.0);
        check(!err && err_cause == 2'd0 && state == 3'd0, "time-out: cleared when en falls",
              $sformatf("(err %b, cause %0d, state %0d)", err, err_cause, state));
        // The force path's own time-out, NTF: its linear search from (100, 170) with the phase
        // detector low climbs one step every third edge; NTF = 16 ends it.
        force_en = 1'b1;  force_pos_e = 9'd100;  force_pos_o = 9'd170;
        en = 1'b1;
        k_err = -1;
        for (int i = 1; i <= 40 && k_err < 0; i++) begin
            edges(1);  #(1.0);
            if (err === 1'b1) k_err = i;
        end
        check(k_err == 3 + 16 && err_cause == 2'd3 && state == 3'd6 && pos_e == 9'd0 && pos_o == 9'd0 &&
              pos_of(ce, fe) == 0.0 && pos_of(co, fo) == 0.0 && pre && !lock,
              "time-out, force path (NTF): ERROR, cause 3, 16 CLK8 after DIV, on the safe code P = 0",
              $sformatf("(err at edge %0d, cause %0d, state %0d, P_E %0d, P_O %0d)", k_err, err_cause, state,
                        pos_e, pos_o));
        en = 1'b0;  force_en = 1'b0;  force_pos_e = 9'd0;  force_pos_o = 9'd0;
        edges(3);  #(1.0);
        en = 1'b1;
    endtask
    // ------------------------------------------------------------------ code registers
    // tadlo_codes alone, every +-1 step from every position and a few large moves: the word
    // after each edge, the order of a boundary step's halves, the flag.
    logic [8:0]    kp = 9'd0;
    logic          krst_n = 1'b1;
    logic [NC-1:0] kc;
    logic [15:0]   kf;
    logic          khalf;
    tadlo_codes #(.NC(NC)) u_codes (.clk8 (clk8), .rst_n (krst_n), .p (kp), .c (kc), .f (kf),
                                    .half (khalf));

    task automatic codes_test();
        int bad_word = 0, bad_up = 0, bad_dn = 0, bad_inside = 0, bad_large = 0, n_x = 0;
        int a, b;
        bit xb;
        logic [NC-1:0] c0;
        logic [15:0]   f0;
        krst_n = 1'b0;  #(1.0);  krst_n = 1'b1;
        for (int q = 0; q < PMAX; q++) begin
            xb = ((q + 1) % 16 == 0) && (q + 1 != PMAX);
            kp = 9'(q);  edges(2);
            c0 = kc;  f0 = kf;
            kp = 9'(q + 1);  edges(1);
            if (!code_valid(kc, kf)) bad_word++;
            if (xb) begin
                n_x++;
                // Up: C held, F of the new position: the new position's delay at once.
                if (!(khalf && kc == c0 && pos_of(kc, kf) == real'(q + 1))) bad_up++;
                edges(1);
                if (!(!khalf && pos_of(kc, kf) == real'(q + 1) && code_valid(kc, kf) && kf != f0))
                    bad_up++;
            end else if (khalf || pos_of(kc, kf) != real'(q + 1)) bad_inside++;
            c0 = kc;  f0 = kf;
            kp = 9'(q);  edges(1);
            if (!code_valid(kc, kf)) bad_word++;
            if (xb) begin
                // Down: C of the new position, F held: the old position's delay still.
                if (!(khalf && kf == f0 && kc != c0 && pos_of(kc, kf) == real'(q + 1))) bad_dn++;
                edges(1);
                if (!(!khalf && pos_of(kc, kf) == real'(q) && code_valid(kc, kf))) bad_dn++;
            end else if (khalf || pos_of(kc, kf) != real'(q)) bad_inside++;
        end
        // Large moves across boundaries: both halves at once.
        for (int i = 0; i < 6; i++) begin
            a = (i == 0) ? 79 : (i == 1) ? 96 : (i == 2) ? 0 : (i == 3) ? 200 : (i == 4) ? 95 : PMAX;
            b = (i == 0) ? 96 : (i == 1) ? 79 : (i == 2) ? 16 : (i == 3) ? 0 : (i == 4) ? 97 : PMAX - 16;
            kp = 9'(a);  edges(2);
            kp = 9'(b);  edges(1);
            if (khalf || pos_of(kc, kf) != real'(b)) bad_large++;
        end
        check(bad_word == 0, "code registers: every word valid after every edge",
              $sformatf("(%0d invalid)", bad_word));
        check(n_x == NC - 2 && bad_up == 0,
              "code registers: boundary step up: F first (new delay), then C; flag between",
              $sformatf("(%0d boundaries, %0d wrong)", n_x, bad_up));
        check(bad_dn == 0, "code registers: boundary step down: C first (old delay), then F",
              $sformatf("(%0d wrong)", bad_dn));
        check(bad_inside == 0 && bad_large == 0,
              "code registers: steps inside a segment and large moves load at once",
              $sformatf("(%0d inside, %0d large wrong)", bad_inside, bad_large));
    endtask

    // ------------------------------------------------------------------ status
    // A second controller (default NTO) closed around a simple model: pd_late = P_E at or
    // above 150 (from its pins), dd_high = P_O - P_E at or above 66; each detector can be
    // held at a value.
    logic          srst_n = 1'b1, sen = 1'b1, sfe = 1'b0;
    logic [8:0]    sfpe = '0, sfpo = '0;
    logic          spd_hold = 1'b0, spd_val = 1'b0, sdd_hold = 1'b0, sdd_val = 1'b0;
    logic          c_lole = 1'b0, c_lolo = 1'b0, c_sate = 1'b0, c_sato = 1'b0, c_err = 1'b0;
    logic [NC-1:0] sce, sco;
    logic [15:0]   sfe_w, sfo;
    logic          spre, sintg, scmp, sle, slo, sl, slole, slolo, slol, ssate, ssato, serr;
    logic          ssates, ssatos, serrs, slowr;
    logic [2:0]    sstate;
    logic [1:0]    scause, scauses;
    logic [8:0]    spe, spo;
    wire           spd = spd_hold ? spd_val : (pos_of(sce, sfe_w) >= 150.0);
    wire           sdd = sdd_hold ? sdd_val : ((pos_of(sco, sfo) - pos_of(sce, sfe_w)) >= 66.0);

    tadlo_ctrl #(.NC(NC)) u_st (
        .clk8 (clk8), .rst_n (srst_n), .en (sen), .pd_late (spd), .dd_high (sdd),
        .lol_e_clr (c_lole), .lol_o_clr (c_lolo), .sat_e_clr (c_sate), .sat_o_clr (c_sato),
        .err_clr (c_err), .low_room_clr (1'b0), .force_en (sfe), .force_pos_e (sfpe), .force_pos_o (sfpo),
        .ce (sce), .fe (sfe_w), .co (sco), .fo (sfo), .pre (spre), .intg (sintg), .cmp (scmp),
        .state (sstate), .lock_e (sle), .lock_o (slo), .lock (sl), .lol_e (slole), .lol_o (slolo),
        .lol (slol), .sat_e (ssate), .sat_o (ssato), .sat_e_sticky (ssates), .sat_o_sticky (ssatos),
        .err (serr), .err_cause (scause), .err_sticky (serrs), .err_sticky_cause (scauses),
        .low_room (slowr), .pos_e (spe), .pos_o (spo));

    wire [8:0] sticky = {slole, slolo, ssates, ssatos, serrs, scauses, ssate, ssato};

    // Edges until lock is set (at most n); returns the count, or -1.
    task automatic until_lock(input int n, output int k);
        k = -1;
        for (int i = 1; i <= n && k < 0; i++) begin
            edges(1);  #(1.0);
            if (sl === 1'b1) k = i;
        end
    endtask

    task automatic status_test();
        int  k_rel, k, k1, k2;
        bit  ok, held;
        int  k_sat, k_fb;
        logic [2:0] st_prev;
        // -- rst_n: asserted at once, released at the 2nd edge (the synchroniser), DIV at the 5th
        srst_n = 1'b0;  #(1.0);
        ok = (u_st.rst_i === 1'b0) && (spre === 1'b1) && (sstate === 3'd0);
        edges(2);  #(100.0);  srst_n = 1'b1;
        k_rel = -1;  k = -1;
        for (int i = 1; i <= 8; i++) begin
            edges(1);  #(1.0);
            if (u_st.rst_i === 1'b1 && k_rel < 0) k_rel = i;
            if (sstate === 3'd1 && k < 0) k = i;
        end
        check(ok && k_rel == 2 && k == 5,
              "rst_n: reset at once; released at the 2nd CLK8 edge, DIV at the 5th",
              $sformatf("(reset asserted %b; released at edge %0d, DIV at edge %0d)", ok, k_rel, k));
        until_lock(400, k);
        check(k > 0 && sticky === '0, "status bench: the model's loops lock from reset",
              $sformatf("(lock at edge %0d after DIV, sticky %b)", k, sticky));
        // -- loss of lock of each loop: lock_e / lock_o fall, lol_e / lol_o set
        spd_hold = 1'b1;  spd_val = 1'b0;
        k = -1;
        for (int i = 1; i <= 400 && k < 0; i++) begin edges(1);  #(1.0);  if (slole === 1'b1) k = i; end
        check(k > 0 && sle === 1'b0 && sl === 1'b0 && slolo === 1'b0 && slol === 1'b1,
              "status: phase detector held low: lock_e falls and lol_e sets (lol_o not)",
              $sformatf("(lol_e at edge %0d, lock_e %b)", k, sle));
        spd_hold = 1'b0;
        until_lock(600, k);
        sdd_hold = 1'b1;  sdd_val = 1'b1;
        k = -1;
        for (int i = 1; i <= 200 && k < 0; i++) begin edges(1);  #(1.0);  if (slolo === 1'b1) k = i; end
        check(k > 0 && slo === 1'b0 && slole === 1'b1,
              "status: duty detector held high: lock_o falls and lol_o sets",
              $sformatf("(lol_o at edge %0d, lock_o %b)", k, slo));
        sdd_hold = 1'b0;
        until_lock(400, k);
        // -- en low keeps the sticky bits
        sen = 1'b0;  edges(6);  #(1.0);
        check(sstate === 3'd0 && sl === 1'b0 && slole === 1'b1 && slolo === 1'b1 && slol === 1'b1,
              "status: en low (RESET) keeps lol_e and lol_o",
              $sformatf("(state %0d, lol_e %b, lol_o %b)", sstate, slole, slolo));
        sen = 1'b1;
        until_lock(400, k);
        // -- each clear clears its own bit, through its synchroniser (2 flops, then the state)
        c_lole = 1'b1;  k = -1;
        for (int i = 1; i <= 4; i++) begin
            edges(1);  #(1.0);
            if (slole === 1'b0 && k < 0) k = i;
        end
        c_lole = 1'b0;
        check(k == 3 && slolo === 1'b1, "status: lol_e_clr clears lol_e at the 3rd edge, lol_o kept",
              $sformatf("(lol_e clear at edge %0d, lol_o %b)", k, slolo));
        c_lolo = 1'b1;  k = -1;
        for (int i = 1; i <= 4; i++) begin
            edges(1);  #(1.0);
            if (slolo === 1'b0 && k < 0) k = i;
        end
        check(k == 3 && slol === 1'b0, "status: lol_o_clr clears lol_o at the 3rd edge, lol low",
              $sformatf("(lol_o clear at edge %0d, lol %b)", k, slol));
        // -- a clear acts once: lol_o_clr still high (it acted above) through a later loss of
        //    lock, which sets lol_o, and lol_o stays set
        edges(2);
        sdd_hold = 1'b1;  sdd_val = 1'b1;
        k = -1;  k1 = 0;
        for (int i = 1; i <= 200; i++) begin
            edges(1);  #(1.0);
            if (slolo === 1'b1) begin k1++;  if (k < 0) k = i; end
        end
        c_lolo = 1'b0;  sdd_hold = 1'b0;
        check(k > 0 && k1 == 201 - k, "status: a clear acts once: lol_o set by a later loss of lock is kept with lol_o_clr high",
              $sformatf("(lol_o set at edge %0d, high for %0d of the %0d edges after it with the clear held)", k, k1,
                        201 - k));
        until_lock(400, k);
        c_lolo = 1'b1;  edges(4);  c_lolo = 1'b0;  edges(1);
        // -- saturation and error, even: the force path 2 below the top end with the phase
        //    detector held low. The linear search climbs to the top end, escapes from it (no
        //    clipped request), walks down the whole span and asks beyond the bottom end: error 1
        //    about 1330 CLK8 later (432 steps, 3 CLK8 apart, and the landings).
        sen = 1'b0;  edges(4);
        sfe = 1'b1;  sfpe = 9'(PMAX - 2);  sfpo = 9'(PMAX);  spd_hold = 1'b1;  spd_val = 1'b0;
        sdd_hold = 1'b1;  sdd_val = 1'b1;
        sen = 1'b1;
        k = -1;  k1 = -1;
        for (int i = 1; i <= 1800 && k < 0; i++) begin
            edges(1);  #(1.0);
            if (serr === 1'b1) k = i;
            if (ssates === 1'b1 && k1 < 0) k1 = i;
        end
        // (sat_o_sticky is not judged here: the odd line, its detector held too, walks to the
        // bottom end with the even line's common moves, and a common move there is clipped.)
        check(k > 1000 && scause === 2'd1 && serrs === 1'b1 && scauses === 2'd1 && ssates === 1'b1 &&
              k1 == k - 1,
              "status: force path, even escapes the top end, asks beyond the bottom end: error 1, err_sticky; sat_e_sticky only at that request",
              $sformatf("(error at edge %0d, cause %0d, sticky %b / cause %0d, sat_e_sticky %b from edge %0d)", k,
                        scause, serrs, scauses, ssates, k1));
        sen = 1'b0;  edges(5);  #(1.0);
        check(sstate === 3'd0 && serr === 1'b0 && ssate === 1'b0 && serrs === 1'b1 && scauses === 2'd1 &&
              ssates === 1'b1,
              "status: en low clears the live err and sat_e, keeps err_sticky (cause 1) and sat_e_sticky",
              $sformatf("(err %b sat_e %b; err_sticky %b cause %0d, sat_e_sticky %b)", serr, ssate, serrs,
                        scauses, ssates));
        c_sate = 1'b1;  edges(3);  #(1.0);  c_sate = 1'b0;
        ok = (ssates === 1'b0) && (serrs === 1'b1);
        c_err = 1'b1;  edges(3);  #(1.0);  c_err = 1'b0;
        check(ok && serrs === 1'b0 && scauses === 2'd0, "status: sat_e_clr clears sat_e_sticky, err_clr err_sticky and its cause",
              $sformatf("(sat_e_sticky %b, err_sticky %b cause %0d)", ssates, serrs, scauses));
        // -- odd: the force path with P_O at the top end and the duty detector asking up;
        //    err_clr and sat_o_clr raised before and held high throughout: each acts once,
        //    before the run, and each set is kept. The force path's odd search escapes from the
        //    top end, walks down the span and finds no 50% point from the even lock (P_E 149); it
        //    falls back to the normal calibration, whose odd search ends at the top end twice
        //    (before and after its restart from P = 0): error 2, about 2100 CLK8 after the release.
        sdd_val = 1'b0;  spd_hold = 1'b0;  sfpe = 9'd150;  sfpo = 9'(PMAX);
        c_err = 1'b1;  c_sato = 1'b1;
        edges(3);
        sen = 1'b1;
        k = -1;  k1 = 0;  held = 1'b0;  k_sat = 0;  k_fb = -1;  st_prev = sstate;
        for (int i = 1; i <= NST; i++) begin
            edges(1);  #(1.0);
            if (sstate === 3'd1 && st_prev === 3'd7 && k_fb < 0) k_fb = i;
            st_prev = sstate;
            if (serr === 1'b1 && k < 0) begin k = i;  held = (serrs === 1'b1) && (scauses === 2'd2); end
            if (serrs === 1'b1) k1++;
            if (ssatos === 1'b1) k_sat = i;
        end
        check(k > 0 && k_fb > 0 && k_fb < k && scause === 2'd2 && held && k1 == NST + 1 - k,
              "status: odd search beyond the top end: the force path falls back, error 2; err_clr held high acted before it, err_sticky kept",
              $sformatf("(fallback to DIV at edge %0d, error at edge %0d, cause %0d; err_sticky high %0d of the %0d edges from it)",
                        k_fb, k, scause, k1, NST + 1 - k));
        check(k_sat == NST && ssatos === 1'b1 && ssato === 1'b1,
              "status: sat_o_sticky set at the clipped request after sat_o_clr acted, kept with sat_o_clr high",
              $sformatf("(sat_o_sticky high at the last edge: %b; live sat_o %b)", ssatos, ssato));
        c_err = 1'b0;  c_sato = 1'b0;
        // -- the clear's one edge against the set's: the same run again, err_clr rising so
        //    that it acts (its 3rd edge) one edge before the error's edge k, at it, and one
        //    edge after it: err_sticky kept, kept (the set wins on its edge), cleared
        ok = 1'b1;
        for (int d = -1; d <= 1; d++) begin
            sen = 1'b0;  c_err = 1'b0;  edges(3);                               // the clear low first
            c_err = 1'b1;  edges(4);  c_err = 1'b0;  edges(2);                  // err_sticky cleared
            ok = ok && (serrs === 1'b0);
            sen = 1'b1;
            k2 = -1;
            for (int i = 1; i <= k + 4; i++) begin
                edges(1);  #(1.0);
                if (serr === 1'b1 && k2 < 0) k2 = i;
                if (i == k + d - 3) c_err = 1'b1;
            end
            ok = ok && (k2 == k) && (serrs === (d <= 0 ? 1'b1 : 1'b0));
            $display("  (clear acting at edge %0d, the error at edge %0d: err_sticky %b at the end)", k + d, k2,
                     serrs);
            c_err = 1'b0;
        end
        check(ok, "status: a clear acts at one edge: a set one edge after it or on it is kept, a set one edge before it cleared",
              $sformatf("(error at edge %0d in each run)", k));
        sen = 1'b0;  sfe = 1'b0;  sdd_hold = 1'b0;
        edges(4);
    endtask

    // ------------------------------------------------------------------ force path: odd lock
    // A controller in the force path around a model whose odd point moves twice as fast as
    // P_E: pd_late = P_E >= 150 (the even lock near 149), dd_high = P_O >= 2 P_E + fc. From
    // (100, fc + 200) the odd loop reverses at once (o_rev) and then, every even move applied
    // to P_O as well, falls behind its point by a step every 12 CLK8 (its own step every 4,
    // the point's extra every 3): at lock_e it has made many same-way decisions, its point not
    // bracketed. fc = 142: the point ends at 440, beyond the top end (432), and the odd line
    // near it; fc = 100: at 398, inside. lock_o may be set only where the point is bracketed
    // (|P_O - point| <= 2, the point inside the span); beyond the span the force path falls
    // back to the normal calibration (DIV again) with lock_o never set before it.
    logic          frst_n = 1'b0;
    int            fc = 142;
    logic [NC-1:0] fce, fco;
    logic [15:0]   ffe, ffo;
    logic          fle, flo, fl, fsato, ferr;
    logic [2:0]    fstate;
    logic [8:0]    fpe, fpo;
    wire           fpd = (fpe >= 9'd150);
    wire           fdd = (int'(fpo) >= 2 * int'(fpe) + fc);
    tadlo_ctrl #(.NC(NC)) u_fo (
        .clk8 (clk8), .rst_n (frst_n), .en (1'b1), .pd_late (fpd), .dd_high (fdd),
        .lol_e_clr (1'b0), .lol_o_clr (1'b0), .sat_e_clr (1'b0), .sat_o_clr (1'b0), .err_clr (1'b0),
        .low_room_clr (1'b0), .force_en (1'b1), .force_pos_e (9'd100), .force_pos_o (9'(fc + 200)),
        .ce (fce), .fe (ffe), .co (fco), .fo (ffo), .pre (), .intg (), .cmp (), .state (fstate),
        .lock_e (fle), .lock_o (flo), .lock (fl), .lol_e (), .lol_o (), .lol (), .sat_e (), .sat_o (fsato),
        .sat_e_sticky (), .sat_o_sticky (), .err (ferr), .err_cause (), .err_sticky (), .err_sticky_cause (),
        .low_room (), .pos_e (fpe), .pos_o (fpo));

    task automatic force_odd_lock_test();
        int k_lo, k_fb, p_lo, pt_lo, n_unbr;
        logic flo_p;
        logic [2:0] st_p;
        for (int r = 0; r < 2; r++) begin
            fc = (r == 0) ? 142 : 100;
            frst_n = 1'b0;  #(1.0);  edges(2);  frst_n = 1'b1;
            k_lo = -1;  k_fb = -1;  n_unbr = 0;  p_lo = -1;  pt_lo = -1;  flo_p = 1'b0;  st_p = 3'd0;
            for (int i = 1; i <= 2400; i++) begin
                edges(1);  #(1.0);
                if (flo === 1'b1 && flo_p !== 1'b1) begin
                    if (k_lo < 0) begin k_lo = i;  p_lo = fpo;  pt_lo = 2 * fpe + fc; end
                    if (2 * int'(fpe) + fc > PMAX || int'(fpo) - (2 * int'(fpe) + fc) > 2 ||
                        (2 * int'(fpe) + fc) - int'(fpo) > 2) n_unbr++;
                end
                if (fstate === 3'd1 && st_p === 3'd7 && k_fb < 0) k_fb = i;
                flo_p = flo;  st_p = fstate;
            end
            if (r == 0)
                check(n_unbr == 0 && k_fb > 0 && (k_lo < 0 || k_lo > k_fb),
                      "force path: odd point beyond the top end, odd line near it after same-way decisions: no lock_o, the fallback to DIV",
                      $sformatf("(lock_o first at edge %0d, P_O %0d, its point %0d; fallback to DIV at edge %0d; %0d unbracketed lock_o)",
                                k_lo, p_lo, pt_lo, k_fb, n_unbr));
            else
                check(n_unbr == 0 && k_lo > 0,
                      "force path: odd point inside, the odd loop behind it at lock_e: lock_o only once it is bracketed",
                      $sformatf("(lock_o first at edge %0d, P_O %0d, its point %0d; %0d unbracketed lock_o)",
                                k_lo, p_lo, pt_lo, n_unbr));
        end
        frst_n = 1'b0;
    endtask

    // ------------------------------------------------------------------ wrapper
    logic       wclk = 1'b0, wclk_x = 1'b0, wlate = 1'b0, whigh = 1'b0;
    logic       wrst;      // unknown until the wrapper test drives it low (a real edge)
    logic [0:0]  w1_top, w0_top;
    logic [31:0] w1_hi, w0_hi;
    logic [31:0] w1_mid, w1_lo, w0_mid, w0_lo;
    logic [NC-1:0] rce, rco;
    logic [15:0]   rfe, rfo;
    logic          rpre, rintg, rcmp, rle, rlo, rl, rlole, rlolo, rlol, rsate, rsato, rerr;
    logic          rsates, rsatos, rerrs;
    logic [2:0]    rstate;
    logic [1:0]    rcause, rcauses;
    logic [8:0]    rpe, rpo;

    // FORCE = 1 wrapper with presets, its CLK8 passing through x at every rise.
    tadlo_cosim #(.FORCE(1), .PRESET_E(71), .PRESET_O(130)) u_w1 (
        .din ({wclk_x, wrst, wlate, whigh}), .dout_top (w1_top), .dout_hi (w1_hi), .dout_mid (w1_mid),
        .dout_lo (w1_lo));
    // Reference controller on the clean clock.
    tadlo_ctrl #(.NC(NC)) u_ref (
        .clk8 (wclk), .rst_n (wrst), .en (1'b1), .pd_late (wlate), .dd_high (whigh),
        .lol_e_clr (1'b0), .lol_o_clr (1'b0), .sat_e_clr (1'b0), .sat_o_clr (1'b0), .err_clr (1'b0),
        .low_room_clr (1'b0), .force_en (1'b1), .force_pos_e (9'd71), .force_pos_o (9'd130),
        .ce (rce), .fe (rfe), .co (rco), .fo (rfo), .pre (rpre), .intg (rintg), .cmp (rcmp),
        .state (rstate), .lock_e (rle), .lock_o (rlo), .lock (rl), .lol_e (rlole), .lol_o (rlolo),
        .lol (rlol), .sat_e (rsate), .sat_o (rsato), .sat_e_sticky (rsates), .sat_o_sticky (rsatos),
        .err (rerr), .err_cause (rcause), .err_sticky (rerrs), .err_sticky_cause (rcauses),
        .low_room (), .pos_e (rpe), .pos_o (rpo));
    // FORCE = 0 wrapper whose rst_n input is high from time 0 and never clocked.
    tadlo_cosim u_w0 (.din (4'b0100), .dout_top (w0_top), .dout_hi (w0_hi), .dout_mid (w0_mid),
                      .dout_lo (w0_lo));

    // u_w0: the reset word at 10 ps although its rst_n input was never low.
    initial begin
        #(10.0);
        check({w0_top, w0_hi, w0_mid, w0_lo} === ~RESET_WORD,
              "wrapper: reset word at 10 ps with rst_n high from time 0",
              $sformatf("(dout = %h)", {w0_top, w0_hi, w0_mid, w0_lo}));
    end

    task automatic wrapper_test();
        int mism = 0, seed = 7, moves = 0;
        logic [2*NC+40:0] prevw;
        // u_w1 against the reference, 120 CLK8 edges of seeded random detector outputs.
        wrst = 1'b0;
        #(2000.0);
        check({w1_top, w1_hi, w1_mid, w1_lo} === ~RESET_WORD,
              "wrapper: dout = ~reset word in reset (inverted, ce[27] first)", "");
        wrst = 1'b1;
        #(500.0);
        prevw = {w1_top, w1_hi, w1_mid, w1_lo};
        for (int i = 0; i < 120; i++) begin
            // 0 -> x -> 1 on the wrapper's clock, a clean rise on the reference's.
            wclk_x = 1'bx;  #(5.0);  wclk = 1'b1;  wclk_x = 1'b1;
            #(400.0);
            if ({w1_top, w1_hi, w1_mid, w1_lo} !== ~{rce, rfe, rco, rfo, rpre, rintg, rcmp, rle, rlo, rl,
                                                     rlole, rlolo, rerr})
                mism++;
            if ({w1_top, w1_hi, w1_mid, w1_lo} !== prevw) moves++;
            if (i == 4) begin
                logic [2*NC+40:0] w;
                w = ~{w1_top, w1_hi, w1_mid, w1_lo};
                check(pos_of(w[96:69], w[68:53]) == 71.0 && pos_of(w[52:25], w[24:9]) == 130.0,
                      "wrapper: FORCE and PRESET_E/O load at the 5th CLK8 edge (reset and enable synchronisers)",
                      $sformatf("(decoded from dout: P_E %.0f, P_O %.0f)",
                                pos_of(w[96:69], w[68:53]), pos_of(w[52:25], w[24:9])));
            end
            prevw = {w1_top, w1_hi, w1_mid, w1_lo};
            wlate = $random(seed);  whigh = $random(seed);
            #(428.0);  wclk = 1'b0;  wclk_x = 1'b0;
            #(833.0);
        end
        check(mism == 0 && moves > 20,
              "wrapper: FORCE=1 dout = ~ctrl outputs, x on CLK8 rise = one edge",
              $sformatf("(%0d mismatches in 120 edges, word changed at %0d)", mism, moves));
    endtask


    initial begin
        reset_test();
        decoder_test();
        enable_test();
        timeout_test();
        codes_test();
        status_test();
        force_odd_lock_test();
        wrapper_test();
        check(reset_unknown == 0, "no unknown output from reset on (every run)",
              $sformatf("(%0d unknown samples)", reset_unknown));
        $display("reset_unknown_outputs = %0d", reset_unknown);
        $display("failures = %0d", n_fail);
        $display("%0d passed, %0d failed", n_pass, n_fail);
        $finish;
    end
endmodule
