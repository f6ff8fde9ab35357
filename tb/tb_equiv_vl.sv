// tb_equiv_vl: a cycle compare of two versions of the controller under Verilator on random
// stimulus. tadlo_ctrl is the tree's RTL; tadlo_ctrl_ref is an earlier version of it, the
// same files with every module renamed *_ref (scripts/equiv_compare.sh makes them from a
// commit). Both get the same inputs; every output of the two is compared after each CLK8
// edge, rising and falling, from the first reset on. Prints "equiv: N edges compared, M
// mismatches" and the first mismatches; exits non-zero on a mismatch.
//
// Stimulus, in segments of SEG CLK8 cycles, each opened by rst_n low for 3 cycles (asserted
// and released at a random point of the cycle): a random choice of force_en and the force
// positions (held through the segment, as the register block holds them), and a random mode:
//   0  pd_late and dd_high random at every half cycle;
//   1  ideal detectors from the positions, with rare flips: pd_late = 1 while pos_e is above
//      a target (0 .. 400, so some lie beyond the top end), dd_high = 1 while pos_o - pos_e
//      is above a second target (-100 .. 300); each target steps by a few positions now and then;
//   2  as 1, with one detector stuck at 0 or 1 from a random cycle on.
// en falls for 1 to 8 cycles now and then; each clear is pulsed high for 2 to 5 cycles now
// and then. +verilator+seed+N picks the run; the count of segments is the plusarg +segs=N.

`timescale 1ps/1ps

module tb_equiv_vl;
    localparam int NC = 28;
    localparam int SEG = 1500;
    localparam int HALF = 833;

    logic clk8 = 1'b0, rst_n = 1'b0, en = 1'b0, pd_late = 1'b0, dd_high = 1'b0;
    logic [5:0] clr = '0;
    logic force_en = 1'b0;
    logic [8:0] force_pos_e = '0, force_pos_o = '0;

    // The outputs of each version, and all of them in one vector.
`define TADLO_OUTS(P) \
    wire [NC-1:0] P``ce, P``co; wire [15:0] P``fe, P``fo; \
    wire P``pre, P``intg, P``cmp, P``lock_e, P``lock_o, P``lock, P``lol_e, P``lol_o, P``lol; \
    wire P``sat_e, P``sat_o, P``sat_e_sticky, P``sat_o_sticky, P``err, P``err_sticky, P``low_room; \
    wire [2:0] P``state; wire [1:0] P``err_cause, P``err_sticky_cause; wire [8:0] P``pos_e, P``pos_o; \
    wire [2*NC+32+3+3+6+4+1+2+1+2+1+18-1:0] P``all = {P``ce, P``fe, P``co, P``fo, P``pre, P``intg, \
        P``cmp, P``state, P``lock_e, P``lock_o, P``lock, P``lol_e, P``lol_o, P``lol, P``sat_e, \
        P``sat_o, P``sat_e_sticky, P``sat_o_sticky, P``err, P``err_cause, P``err_sticky, \
        P``err_sticky_cause, P``low_room, P``pos_e, P``pos_o};
`define TADLO_PORTS(P) \
    (.clk8, .rst_n, .en, .pd_late, .dd_high, .lol_e_clr(clr[0]), .lol_o_clr(clr[1]), \
     .sat_e_clr(clr[2]), .sat_o_clr(clr[3]), .err_clr(clr[4]), .low_room_clr(clr[5]), .force_en, \
     .force_pos_e, .force_pos_o, .ce(P``ce), .fe(P``fe), .co(P``co), .fo(P``fo), .pre(P``pre), \
     .intg(P``intg), .cmp(P``cmp), .state(P``state), .lock_e(P``lock_e), .lock_o(P``lock_o), \
     .lock(P``lock), .lol_e(P``lol_e), .lol_o(P``lol_o), .lol(P``lol), .sat_e(P``sat_e), \
     .sat_o(P``sat_o), .sat_e_sticky(P``sat_e_sticky), .sat_o_sticky(P``sat_o_sticky), \
     .err(P``err), .err_cause(P``err_cause), .err_sticky(P``err_sticky), \
     .err_sticky_cause(P``err_sticky_cause), .low_room(P``low_room), .pos_e(P``pos_e), \
     .pos_o(P``pos_o))
    `TADLO_OUTS(n_)
    `TADLO_OUTS(r_)
    tadlo_ctrl     dut  `TADLO_PORTS(n_);
    tadlo_ctrl_ref ref_ `TADLO_PORTS(r_);

    int segs, nedge = 0, nbad = 0, locks = 0, errs = 0, tracks = 0, lole = 0, lolo = 0, sats = 0;
    int mode, tgt_e, tgt_d, stuck_at, stuck_which, stuck_val;
    bit compare_on = 1'b0;

    function automatic int rnd(int lo, int hi);   // lo .. hi inclusive
        return lo + int'($urandom % (hi - lo + 1));
    endfunction

    task automatic check(string when);
        nedge++;
        if (n_all !== r_all) begin
            nbad++;
            if (nbad <= 5)
                $display("equiv: mismatch at %0t ps (%s): new %h ref %h", $time, when, n_all, r_all);
        end
    endtask

    // Detector answers for the next half cycle.
    task automatic detectors(int cyc);
        int pe, po;
        pe = int'(n_pos_e);
        po = int'(n_pos_o);
        if (mode == 0) begin
            pd_late = $urandom % 2;
            dd_high = $urandom % 2;
        end else begin
            pd_late = (pe > tgt_e) ^ ($urandom % 64 == 0);
            dd_high = (po - pe > tgt_d) ^ ($urandom % 64 == 0);
            if ($urandom % 200 == 0) tgt_e += rnd(-6, 6);
            if ($urandom % 200 == 0) tgt_d += rnd(-6, 6);
            if (mode == 2 && cyc >= stuck_at) begin
                if (stuck_which == 0) pd_late = stuck_val[0];
                else                  dd_high = stuck_val[0];
            end
        end
    endtask

    initial begin
        int en_low, clr_left [6];
        if (!$value$plusargs("segs=%d", segs)) segs = 20;
        for (int i = 0; i < 6; i++) clr_left[i] = 0;
        for (int sg = 0; sg < segs; sg++) begin
            mode = rnd(0, 2);
            tgt_e = rnd(0, 400);
            tgt_d = rnd(-100, 300);
            stuck_at = rnd(0, SEG);
            stuck_which = rnd(0, 1);
            stuck_val = rnd(0, 1);
            force_en = ($urandom % 3 == 0);
            force_pos_e = 9'(rnd(0, 511));
            force_pos_o = 9'(rnd(0, 511));
            en_low = 0;
            // rst_n low at a random point of the cycle, for 3 cycles.
            #(rnd(1, 2 * HALF - 1)) rst_n = 1'b0;
            compare_on = 1'b1;
            en = 1'b1;
            #(3 * 2 * HALF) rst_n = 1'b1;
            for (int cyc = 0; cyc < SEG; cyc++) begin
                // rising edge
                @(posedge clk8);
                #1 check("rise");
                if (n_lock) locks++;
                if (n_err) errs++;
                if (n_state == 3'd5) tracks++;
                if (n_lol_e) lole++;
                if (n_lol_o) lolo++;
                if (n_sat_e || n_sat_o) sats++;
                #(HALF / 2);
                detectors(cyc);
                if (en_low > 0) begin en_low--; en = (en_low == 0); end
                else if ($urandom % 500 == 0) begin en_low = rnd(1, 8); en = 1'b0; end
                for (int i = 0; i < 6; i++) begin
                    if (clr_left[i] > 0) begin clr_left[i]--; clr[i] = (clr_left[i] > 0); end
                    else if ($urandom % 300 == 0) begin clr_left[i] = rnd(2, 5); clr[i] = 1'b1; end
                end
                @(negedge clk8);
                #1 check("fall");
                #(HALF / 2);
                if (mode == 0) dd_high = $urandom % 2;
            end
        end
        $display("equiv: %0d edges compared, %0d mismatches (rising edges with lock %0d, in TRACK %0d, with err %0d, lol_e %0d, lol_o %0d, sat %0d)",
                 nedge, nbad, locks, tracks, errs, lole, lolo, sats);
        if (nbad != 0) $fatal(1, "equiv: the versions differ");
        $finish;
    end

    always #(HALF) clk8 = ~clk8;
endmodule
