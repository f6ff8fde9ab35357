// tb_tadlo_ctrl: self-checking Icarus bench of tadlo_ctrl, its decoder and its d_cosim wrapper.
//
// The loops are closed around a behavioural model of the analog blocks:
//   line delay     d(P) = t0 + P x 1.6 ps, taken from the registered codes themselves
//                  (TA = the even tap set, TB = the odd tap set, n = F bits set), so the
//                  decoder is in the loop;
//   even loop      FB's phase against the input: e = (tfix + d(P_E)) mod T, where tfix
//                  holds t0 and the receiver, divider and replica delays (the lock
//                  equation of the architecture page). The bang-bang detector reads
//                  LATE = 1 while the input is high at FB's rising edge, e in [0, D T);
//                  it answers 3 input periods after the code changes, so the value read
//                  at a CLK8 edge comes from the code set at the edge before;
//   odd loop       Delta = d(P_O) - d(P_E) + a line mismatch dm. CKOUT = DE xor DO
//                  inverted, with E and O complementary half-rate clocks, is the xor of E
//                  delayed by d_E and by d_O: its duty is the triangle |Delta| / T for
//                  |Delta| <= T, repeating every 2T (0% at Delta = 0, 100% at +-T). The
//                  stable point is Delta = +T/2 (the duty rises with Delta there); -T/2 is
//                  its unstable twin. The duty detector samples Delta in the middle of
//                  INT and sets HIGH = (duty > 50%) just after CMP rises; the controller
//                  reads it at the edge that ends CMP (one-CMP latency).
// Checks (one line each, PASS or FAIL): the decoder, exhaustively; no unknown output from
// reset on; lock from reset at 4.8 and 3.2 GHz with 20, 50 and 80% input duty (cycles
// counted and held to the specification's lock-time rows); the odd search's bisection
// (HALF) and its worst start; the force path; a +-20 ps input phase step; the saturation
// flags; loss of lock (clear in lock, through the phase steps and a slow drift; set by a
// frequency change beyond the line's reach, a phase ramp faster than the tracking and a
// stuck duty detector); two cases where calibration can't succeed; the wrapper.
// Ends with the figures reset_unknown_outputs and failures, and 'N passed, M failed'.
//
//   iverilog -g2012 -o build/logic/tb.vvp rtl/*.sv tb/tb_tadlo_ctrl.sv && vvp build/logic/tb.vvp

`timescale 1ps/1fs

module tb_tadlo_ctrl;
    localparam int  NC    = 24;
    localparam int  PMAX  = 16 * (NC - 1);
    real            STEP  = 1.6;              // ps per position (model; one case shortens it)
    localparam real T48   = 1.0e6 / 4800.0;   // 208.333 ps
    localparam real T32   = 1.0e6 / 3200.0;   // 312.5 ps
    localparam real SPEC_EVEN = 600.0;        // input cycles, even line from reset
    localparam real SPEC_ODD  = 400.0;        // input cycles, odd line after the transfer
    real            TOL   = 3.2;              // locked: within two fine steps (2 x STEP)

    int n_pass = 0, n_fail = 0;

    task automatic check(input bit ok, input string name, input string detail);
        if (ok) n_pass++; else n_fail++;
        $display("%s  %-58s %s", ok ? "PASS" : "FAIL", name, detail);
    endtask

    // ------------------------------------------------------------------ DUT
    logic          clk8 = 1'b0, rst_n, pd_late, dd_high, force_en = 1'b0;
    logic [8:0]    force_pos_e = '0, force_pos_o = '0;
    logic [NC-1:0] ce, co;
    logic [15:0]   fe, fo;
    logic          pre, intg, cmp, lock_e, lock_o, lock;
    logic          sat_e, sat_o, lol_e, lol_o, lol;
    localparam int LR = 64;                   // loss of lock: equal votes in a row

    localparam int OS = 32;                   // odd coarse step
    tadlo_ctrl #(.NC(NC), .KE(2), .KO(2), .OS(OS), .LR(LR)) dut (
        .clk8, .rst_n, .pd_late, .dd_high, .force_en, .force_pos_e, .force_pos_o,
        .ce, .fe, .co, .fo, .pre, .intg, .cmp, .lock_e, .lock_o, .lock,
        .sat_e, .sat_o, .lol_e, .lol_o, .lol);

    // ------------------------------------------------------------------ model state
    real T     = T48;    // input period
    real D     = 0.5;    // input duty
    real tfix  = 100.0;  // fixed part of the even loop's delay
    real dm    = 0.0;    // odd line's extra delay at equal codes (mismatch)
    bit  clk_run  = 1'b0;
    bit  dd_stuck = 1'b0;      // duty detector output stuck (calibration fails)
    bit  dd_stuck_val = 1'b0;
    real delta_int = 0.0;      // Delta sampled during INT
    bit  dd_spurious = 1'b0;   // HIGH reads 1 until the odd loop's first decision
    int  le_edge = -1;         // edge at which lock_e (the transfer) was seen
    int  first_odd_gap = -1;   // edges from the transfer to the first odd-loop move

    // Position seen by the model in the codes: 16 kA + n (kB - kA); -1 if invalid.
    function automatic bit code_valid(input logic [NC-1:0] c, input logic [15:0] f);
        int ne, no, ke, ko, n;
        bit therm;
        if ($isunknown(c) || $isunknown(f)) return 1'b0;
        ne = 0; no = 0; ke = -1; ko = -1;
        for (int k = 0; k < NC; k++) if (c[k]) begin
            if (k % 2 == 0) begin ne++; ke = k; end else begin no++; ko = k; end
        end
        n = 0; therm = 1'b1;
        for (int i = 0; i < 16; i++) begin
            if (f[i]) n++;
            if (i > 0 && f[i] && !f[i-1]) therm = 1'b0;
        end
        return (ne == 1) && (no == 1) && (ke - ko == 1 || ko - ke == 1) && therm;
    endfunction

    function automatic real pos_of(input logic [NC-1:0] c, input logic [15:0] f);
        int ke, ko, n;
        if (!code_valid(c, f)) return -1.0;
        for (int k = 0; k < NC; k++) if (c[k]) begin
            if (k % 2 == 0) ke = k; else ko = k;
        end
        n = 0;
        for (int i = 0; i < 16; i++) if (f[i]) n++;
        return 16.0 * ke + n * (ko - ke);     // TA = even tap, TB = odd tap
    endfunction

    function automatic real fmodp(input real x, input real m);   // in [0, m)
        return x - m * $floor(x / m);
    endfunction

    function automatic real e_phase();       // FB against the input's rising edge, [0, T)
        return fmodp(tfix + STEP * pos_of(ce, fe), T);
    endfunction

    function automatic real e_wrapped();     // (-T/2, T/2]
        real e;
        e = e_phase();
        return (e > T / 2.0) ? e - T : e;
    endfunction

    function automatic real delta_now();
        return STEP * (pos_of(co, fo) - pos_of(ce, fe)) + dm;
    endfunction

    function automatic real duty_of(input real delta);   // CKOUT duty, 0 .. 1
        real x;
        x = fmodp(delta + T, 2.0 * T) - T;                // Delta folded into [-T, T)
        return (x < 0.0 ? -x : x) / T;
    endfunction

    function automatic real delta_err();     // Delta - T/2, wrapped to the nearest stable point
        return fmodp(delta_now() - T / 2.0 + T, 2.0 * T) - T;
    endfunction

    function automatic real absr(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    // ------------------------------------------------------------------ clock and model
    // CLK8 stays low while clk_run is 0 (as div4's Q does in reset).
    always begin
        wait (clk_run);
        #(4.0 * T) clk8 = 1'b1;
        #(4.0 * T) clk8 = 1'b0;
    end

    // Bang-bang phase detector: answers 3 input periods after the edge.
    always @(posedge clk8) begin
        #(3.0 * T);
        pd_late = (e_phase() < D * T);
    end

    // Duty detector: Delta sampled mid-INT, HIGH set just after CMP rises.
    always @(posedge clk8) begin
        #(1.0);
        if (intg) begin
            #(4.0 * T - 1.0);
            delta_int = delta_now();
        end else if (cmp) begin
            #(10.0);
            if (dd_stuck)
                dd_high = dd_stuck_val;
            else if (dd_spurious && first_odd_gap < 0)
                dd_high = 1'b1;       // HIGH until the odd loop's first decision has used it
            else
                dd_high = (duty_of(delta_int) > 0.5);
        end
    end

    // ------------------------------------------------------------------ monitors
    bit x_armed = 1'b0;        // set once reset has been applied
    int reset_unknown = 0;     // output samples found unknown after reset
    bit code_armed = 1'b0;
    int bad_codes = 0;         // invalid codes seen at CLK8 edges in closed loop
    int n_edges = 0;
    real pe_prev = 0.0, po_prev = 0.0;
    int  e_moves_max = 0;      // largest |P_E step| since reset (in the force path)
    int  gap_min = 1000;       // least P_O - P_E since reset
    // Sign flips of the detector values read by the controller's decisions (the start
    // edge takes none): the lock rules count these.
    int  e_flips = 0, o_flips = 0, e_flips_at_lock = -1, o_flips_at_lock = -1;
    logic pd_prev_read, dd_prev_read;
    bit  dd_seen = 1'b0;
    // Odd moves at the duty decisions after the transfer (P_O - P_E before and after).
    int  odd_moves[$];
    int  flip_idx = -1;        // index in odd_moves of the coarse flip's move (-8)
    int  lock_o_idx = -1;      // index of the decision that set lock_o
    int  xfer_phase = -1;      // 0 PRE, 1 INT, 2 CMP: the phase that followed the transfer edge
    // Runs of equal tracking votes read by the controller (TRACK: lock flag set before the edge).
    int  run_e = 0, run_e_max = 0, run_o = 0, run_o_max = 0;
    logic ve_last, vo_last;
    bit  any_sat = 1'b0, any_lol = 1'b0;      // seen since the last clear

    wire [85:0] outs = {ce, fe, co, fo, pre, intg, cmp, lock_e, lock_o, lock};
    wire [4:0]  stat = {sat_e, sat_o, lol_e, lol_o, lol};

    // Unknown outputs: sampled 0.5 ps after every change and every 50 ps.
    always @(outs or stat) begin
        #(0.5);
        if (x_armed && ($isunknown(outs) || $isunknown(stat))) reset_unknown++;
    end
    always #(50.0) if (x_armed && ($isunknown(outs) || $isunknown(stat))) reset_unknown++;

    always @(posedge clk8) begin
        logic pd_read, dd_read, ends_cmp, le_before, lo_before;
        real  gap_before;
        pd_read = pd_late;  dd_read = dd_high;  ends_cmp = cmp;   // values before the edge
        le_before = lock_e;  lo_before = lock_o;
        gap_before = pos_of(co, fo) - pos_of(ce, fe);
        n_edges++;
        if (le_before === 1'b1) begin
            run_e = (run_e > 0 && pd_read === ve_last) ? run_e + 1 : 1;
            ve_last = pd_read;
            if (run_e > run_e_max) run_e_max = run_e;
        end
        if (lo_before === 1'b1 && ends_cmp === 1'b1) begin
            run_o = (run_o > 0 && dd_read === vo_last) ? run_o + 1 : 1;
            vo_last = dd_read;
            if (run_o > run_o_max) run_o_max = run_o;
        end
        if (code_armed && n_edges >= 2) begin
            if (n_edges > 2 && pd_read !== pd_prev_read) e_flips++;
            pd_prev_read = pd_read;
            if (ends_cmp) begin
                if (dd_seen && dd_read !== dd_prev_read) o_flips++;
                dd_prev_read = dd_read;  dd_seen = 1'b1;
            end
        end
        #(2.0);
        if (code_armed) begin
            real pe_now, po_now;
            int  d;
            if (!code_valid(ce, fe) || !code_valid(co, fo)) bad_codes++;
            pe_now = pos_of(ce, fe);  po_now = pos_of(co, fo);
            d = int'(pe_now - pe_prev);
            if (d < 0 ? -d > e_moves_max : d > e_moves_max) e_moves_max = d < 0 ? -d : d;
            if (int'(po_now - pe_now) < gap_min) gap_min = int'(po_now - pe_now);
            if (lock_e && e_flips_at_lock < 0) e_flips_at_lock = e_flips;
            if (lock_e && le_edge < 0) le_edge = n_edges;
            else if (le_edge >= 0 && first_odd_gap < 0 && int'(po_now - po_prev) != d)
                first_odd_gap = n_edges - le_edge;
            if (lock_o && o_flips_at_lock < 0) o_flips_at_lock = o_flips;
            if (le_edge == n_edges) xfer_phase = pre ? 0 : intg ? 1 : 2;
            if (le_edge >= 0 && le_edge < n_edges && ends_cmp && !lo_before) begin
                odd_moves.push_back(int'((po_now - pe_now) - gap_before));
                if (odd_moves[$] == -OS / 2 && flip_idx < 0) flip_idx = odd_moves.size() - 1;
                if (lock_o && lock_o_idx < 0) lock_o_idx = odd_moves.size() - 1;
            end
            if (sat_e || sat_o) any_sat = 1'b1;
            if (lol) any_lol = 1'b1;
            pe_prev = pe_now;  po_prev = po_now;
        end
    end

    // ------------------------------------------------------------------ helpers
    task automatic do_reset(input bit frc, input int pe0, input int po0);
        clk_run = 1'b0;
        wait (clk8 == 1'b0);
        #(5.0 * T);
        force_en = frc;  force_pos_e = 9'(pe0);  force_pos_o = 9'(po0);
        rst_n = 1'b0;
        // The detectors' outputs are unknown while the analog blocks are in reset.
        pd_late = 1'bx;  dd_high = 1'bx;
        #(2000.0);
        pd_late = 1'b0;  dd_high = 1'b0;
        #(100.0);
        rst_n = 1'b1;
        n_edges = 0;  e_moves_max = 0;  gap_min = 1000;
        le_edge = -1;  first_odd_gap = -1;
        odd_moves.delete();  flip_idx = -1;  lock_o_idx = -1;  xfer_phase = -1;
        run_e = 0;  run_e_max = 0;  run_o = 0;  run_o_max = 0;  any_sat = 1'b0;  any_lol = 1'b0;
        e_flips = 0;  o_flips = 0;  e_flips_at_lock = -1;  o_flips_at_lock = -1;  dd_seen = 1'b0;
        pe_prev = frc ? pe0 : 0;  po_prev = frc ? po0 : 0;
        #(500.0);
        clk_run = 1'b1;
    endtask

    // Waits for a flag with a limit in CLK8 edges; returns the time it rose (or -1).
    task automatic wait_flag(input int which, input int max_edges, output real t_at);
        t_at = -1.0;
        for (int i = 0; i < max_edges; i++) begin
            @(posedge clk8);
            #(1.0);
            if ((which == 0 && lock_e) || (which == 1 && lock_o) || (which == 2 && lock)) begin
                t_at = $realtime;
                return;
            end
        end
    endtask

    // Runs n edges after lock and checks that the loop stays locked and close.
    task automatic hold_check(input int n, output real worst_e, output real worst_d,
                              output bit held);
        worst_e = 0.0;  worst_d = 0.0;  held = 1'b1;
        for (int i = 0; i < n; i++) begin
            @(posedge clk8);
            #(2.0 * T);
            if (absr(e_wrapped()) > worst_e) worst_e = absr(e_wrapped());
            if (absr(delta_err()) > worst_d) worst_d = absr(delta_err());
            if (lock !== 1'b1) held = 1'b0;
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
        check(bad_one == 0, "decoder: one even and one odd C bit, P = 0..368",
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
              "decoder: top end P = 368 is taps 22/23, all F set (TB = tap 23)", "");
        check(bad_top == 0, "decoder: P above 368 decodes as the top end",
              $sformatf("(%0d words differ)", bad_top));
    endtask

    // ------------------------------------------------------------------ wrapper
    logic       wclk = 1'b0, wclk_x = 1'b0, wlate = 1'b0, whigh = 1'b0;
    logic       wrst;      // unknown until the wrapper test drives it low (a real edge)
    logic [21:0] w1_hi, w0_hi;
    logic [31:0] w1_mid, w1_lo, w0_mid, w0_lo;
    logic [NC-1:0] rce, rco;
    logic [15:0]   rfe, rfo;
    logic          rpre, rintg, rcmp, rle, rlo, rl;

    // FORCE = 1 wrapper with presets, its CLK8 passing through x at every rise.
    tadlo_cosim #(.FORCE(1), .PRESET_E(71), .PRESET_O(130)) u_w1 (
        .din ({wclk_x, wrst, wlate, whigh}), .dout_hi (w1_hi), .dout_mid (w1_mid), .dout_lo (w1_lo));
    // Reference controller on the clean clock.
    tadlo_ctrl #(.NC(NC)) u_ref (
        .clk8 (wclk), .rst_n (wrst), .pd_late (wlate), .dd_high (whigh), .force_en (1'b1),
        .force_pos_e (9'd71), .force_pos_o (9'd130),
        .ce (rce), .fe (rfe), .co (rco), .fo (rfo), .pre (rpre), .intg (rintg), .cmp (rcmp),
        .lock_e (rle), .lock_o (rlo), .lock (rl));
    // FORCE = 0 wrapper whose rst_n input is high from time 0 and never clocked.
    tadlo_cosim u_w0 (.din (4'b0100), .dout_hi (w0_hi), .dout_mid (w0_mid), .dout_lo (w0_lo));

    localparam logic [85:0] RESET_WORD =
        {24'h000003, 16'h0000, 24'h000003, 16'h0000, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0};

    // u_w0: the reset word at 10 ps although its rst_n input was never low.
    initial begin
        #(10.0);
        check({w0_hi, w0_mid, w0_lo} === ~RESET_WORD,
              "wrapper: reset word at 10 ps with rst_n high from time 0",
              $sformatf("(dout = %h)", {w0_hi, w0_mid, w0_lo}));
    end

    task automatic wrapper_test();
        int mism = 0, seed = 7, moves = 0;
        logic [85:0] prevw;
        // u_w1 against the reference, 120 CLK8 edges of seeded random detector outputs.
        wrst = 1'b0;
        #(2000.0);
        check({w1_hi, w1_mid, w1_lo} === ~RESET_WORD,
              "wrapper: dout = ~reset word in reset (inverted, ce[23] first)", "");
        wrst = 1'b1;
        #(500.0);
        prevw = {w1_hi, w1_mid, w1_lo};
        for (int i = 0; i < 120; i++) begin
            // 0 -> x -> 1 on the wrapper's clock, a clean rise on the reference's.
            wclk_x = 1'bx;  #(5.0);  wclk = 1'b1;  wclk_x = 1'b1;
            #(400.0);
            if ({w1_hi, w1_mid, w1_lo} !== ~{rce, rfe, rco, rfo, rpre, rintg, rcmp, rle, rlo, rl})
                mism++;
            if ({w1_hi, w1_mid, w1_lo} !== prevw) moves++;
            if (i == 0) begin
                logic [85:0] w;
                w = ~{w1_hi, w1_mid, w1_lo};
                check(pos_of(w[85:62], w[61:46]) == 71.0 && pos_of(w[45:22], w[21:6]) == 130.0,
                      "wrapper: FORCE and PRESET_E/O load at the first CLK8 edge",
                      $sformatf("(decoded from dout: P_E %.0f, P_O %.0f)",
                                pos_of(w[85:62], w[61:46]), pos_of(w[45:22], w[21:6])));
            end
            prevw = {w1_hi, w1_mid, w1_lo};
            wlate = $random(seed);  whigh = $random(seed);
            #(428.0);  wclk = 1'b0;  wclk_x = 1'b0;
            #(833.0);
        end
        check(mism == 0 && moves > 20,
              "wrapper: FORCE=1 dout = ~ctrl outputs, x on CLK8 rise = one edge",
              $sformatf("(%0d mismatches in 120 edges, word changed at %0d)", mism, moves));
    endtask

    // The odd search: +OS per decision (or 0 before the first fresh sequence), then at its
    // flip -OS/2, then +-OS/4, ..., +-1, then the lock decision with no step. half_ok
    // returns 1 if odd_moves shows exactly that.
    function automatic string moves_text();
        string s;
        s = "";
        foreach (odd_moves[i]) s = {s, $sformatf("%0d ", odd_moves[i])};
        return s;
    endfunction

    function automatic bit half_ok();
        bit ok;
        int n, h;
        n = $clog2(OS);                       // decisions from the flip to the lock
        ok = (flip_idx >= 0) && (lock_o_idx == flip_idx + n);
        for (int i = 0; ok && i < flip_idx; i++) if (odd_moves[i] != OS && odd_moves[i] != 0) ok = 1'b0;
        if (ok) ok = (odd_moves[flip_idx] == -OS / 2) && (odd_moves[flip_idx + n] == 0);
        h = OS / 4;
        for (int i = flip_idx + 1; ok && i < flip_idx + n; i++) begin
            if (odd_moves[i] != h && odd_moves[i] != -h) ok = 1'b0;
            h = h / 2;
        end
        return ok;
    endfunction

    // Lock from reset in the normal flow: times in input cycles (-1 if no lock), and the
    // loop's closeness over 64 CLK8 after lock.
    task automatic lock_run(output real ev, output real od, output real we, output real wd,
                            output bit held);
        real t_rel, t_le, t_lo;
        code_armed = 1'b0;
        do_reset(1'b0, 0, 0);
        t_rel = $realtime - 500.0;
        code_armed = 1'b1;
        wait_flag(0, 200, t_le);
        if (t_le > 0) wait_flag(1, 300, t_lo); else t_lo = -1.0;
        ev = (t_le > 0) ? (t_le - t_rel) / T : -1.0;
        od = (t_lo > 0) ? (t_lo - t_le) / T : -1.0;
        hold_check(64, we, wd, held);
    endtask

    // ------------------------------------------------------------------ the run
    initial begin : main
        real t_rel, t_le, t_lo, ev, od, we, wd, worst_even48, worst_odd48, worst_even32, worst_odd32;
        int  gap_least, half_bad;
        bit held, ok, sat_seen, lol_seen;
        real cfg_T[6], cfg_D[6], cfg_tfix[6], cfg_dm[6];
        cfg_T    = '{T48, T48, T48, T32, T32, T32};
        cfg_D    = '{0.2, 0.5, 0.8, 0.2, 0.5, 0.8};
        cfg_tfix = '{100.0, 100.0, 150.0, 100.0, 100.0, 150.0};
        cfg_dm   = '{3.0, -3.0, 3.0, -3.0, 3.0, -3.0};
        worst_even48 = 0.0; worst_odd48 = 0.0; worst_even32 = 0.0; worst_odd32 = 0.0;
        gap_least = 1000;  half_bad = 0;  sat_seen = 1'b0;  lol_seen = 1'b0;

        rst_n = 1'bx;  pd_late = 1'bx;  dd_high = 1'bx;
        #(1.0);
        x_armed = 1'b1;     // from here on, every output must be known
        rst_n = 1'b0;
        #(1.0);
        check(!$isunknown(outs) && outs === RESET_WORD && stat === 5'b0,
              "reset: reset word 1 ps after rst_n falls, status flags 0",
              $sformatf("(outputs %h, sat_e sat_o lol_e lol_o lol %b)", outs, stat));

        decoder_test();

        // ---------------------------------------------- lock from reset
        for (int c = 0; c < 6; c++) begin
            T = cfg_T[c];  D = cfg_D[c];  tfix = cfg_tfix[c];  dm = cfg_dm[c];
            dd_stuck = 1'b0;
            code_armed = 1'b0;
            do_reset(1'b0, 0, 0);
            t_rel = $realtime - 500.0;
            code_armed = 1'b1;
            wait_flag(0, 200, t_le);
            if (t_le > 0) wait_flag(1, 300, t_lo); else t_lo = -1.0;
            ev = (t_le > 0) ? (t_le - t_rel) / T : -1.0;
            od = (t_lo > 0) ? (t_lo - t_le) / T : -1.0;
            hold_check(64, we, wd, held);
            if (first_odd_gap < gap_least) gap_least = first_odd_gap;
            if (!half_ok()) begin
                half_bad++;
                $display("      odd moves at the duty decisions: %s", moves_text());
            end
            if (any_sat) sat_seen = 1'b1;
            if (any_lol) lol_seen = 1'b1;
            ok = (t_le > 0) && (t_lo > 0) && held && (we <= TOL) && (wd <= TOL);
            check(ok, $sformatf("lock from reset %.1f GHz, duty %0d%%, dm %+.0f ps",
                                1000.0 / T, int'(D * 100), dm),
                  $sformatf("(even %.0f, odd %.0f input cycles; |e| %.2f ps, |Delta-T/2| %.2f ps over 64 CLK8)",
                            ev, od, we, wd));
            if (T == T48) begin
                if (ev < 0 || ev > worst_even48) worst_even48 = (ev < 0) ? 1e9 : ev;
                if (od < 0 || od > worst_odd48)  worst_odd48  = (od < 0) ? 1e9 : od;
            end else begin
                if (ev < 0 || ev > worst_even32) worst_even32 = (ev < 0) ? 1e9 : ev;
                if (od < 0 || od > worst_odd32)  worst_odd32  = (od < 0) ? 1e9 : od;
            end
        end
        // The duty detector reads HIGH at the odd loop's first decision (as a compare of
        // the old odd code would: with P_O = 0 and P_E near 67, |Delta| is near T/2). A 1
        // before any 0 must not count as the flip, or the odd loop would lock at Delta = 0.
        T = T48;  D = 0.5;  tfix = 100.0;  dm = 3.0;  dd_spurious = 1'b1;
        code_armed = 1'b0;
        do_reset(1'b0, 0, 0);
        code_armed = 1'b1;
        wait_flag(2, 300, t_lo);
        hold_check(64, we, wd, held);
        dd_spurious = 1'b0;
        check(t_lo > 0 && held && we <= TOL && wd <= TOL,
              "odd search: a HIGH before any LOW is not the flip",
              $sformatf("(locked %s; |e| %.2f ps, |Delta-T/2| %.2f ps)", t_lo > 0 ? "yes" : "no", we, wd));

        // A duty decision must come from an INT that began after the transfer: the first
        // odd move is at least one whole PRE, INT, CMP sequence (3 CLK8) after it.
        check(gap_least >= 3, "transfer: first duty decision from an INT after the transfer",
              $sformatf("(least gap %0d CLK8 edges over the 6 cases)", gap_least));
        check(worst_even48 <= SPEC_EVEN && worst_even32 <= SPEC_EVEN,
              "spec row: even line locked within 600 input cycles",
              $sformatf("(worst %.0f at 4.8 GHz, %.0f at 3.2 GHz)", worst_even48, worst_even32));
        check(worst_odd48 <= SPEC_ODD, "spec row: odd line within 400 cycles of transfer, 4.8 GHz",
              $sformatf("(worst %.0f input cycles)", worst_odd48));
        check(worst_odd32 <= SPEC_ODD, "spec row: odd line within 400 cycles of transfer, 3.2 GHz",
              $sformatf("(worst %.0f input cycles)", worst_odd32));
        check(half_bad == 0, "odd search: +32 until the flip, -16, +-8 .. +-1, lock, no step",
              $sformatf("(%0d of the 6 cases otherwise)", half_bad));
        check(!sat_seen && !lol_seen, "status: no saturation, no loss of lock in the 6 cases",
              $sformatf("(sat seen %b, lol seen %b, from reset to 64 CLK8 after lock)", sat_seen, lol_seen));

        // The odd search's worst start: the 50% point one step above a coarse boundary, so
        // that the coarse search reads the most LOWs (at 3.2 GHz, dm = +2 ps puts it at
        // P_E + 97 = 3 x 32 + 1; at 4.8 GHz, dm = +1 ps at P_E + 65 = 2 x 32 + 1), with
        // tfix stepped from 80 to 120 ps so that the transfer meets each phase of PRE, INT,
        // CMP (the wait for a fresh sequence is 3 to 5 CLK8).
        for (int f = 0; f < 2; f++) begin
            real worst_w, worst_d;
            int  phases, bad;
            worst_w = 0.0;  worst_d = 0.0;  phases = 0;  bad = 0;
            for (int c = 0; c < 9; c++) begin
                T = (f == 0) ? T32 : T48;  D = 0.5;  dm = (f == 0) ? 2.0 : 1.0;
                tfix = 80.0 + 5.0 * c;  dd_stuck = 1'b0;
                lock_run(ev, od, we, wd, held);
                if (xfer_phase >= 0) phases = phases | (1 << xfer_phase);
                if (!(od > 0 && held && wd <= TOL && half_ok() && flip_idx >= ((f == 0) ? 4 : 3))) begin
                    bad++;
                    $display("      tfix %.0f: odd %.0f cycles, |Delta-T/2| %.2f ps, moves %s", tfix, od, wd, moves_text());
                end
                if (od < 0 || od > worst_w) worst_w = (od < 0) ? 1e9 : od;
                if (wd > worst_d) worst_d = wd;
            end
            check(bad == 0 && phases == 7 && worst_w <= SPEC_ODD,
                  $sformatf("odd search, worst start at %.1f GHz (dm %+.0f ps, tfix 80 to 120 ps)",
                            (f == 0) ? 3.2 : 4.8, (f == 0) ? 2.0 : 1.0),
                  $sformatf("(worst %.0f input cycles, %.0f%% of the 400; PRE/INT/CMP met: %b; |Delta-T/2| <= %.2f ps)",
                            worst_w, 100.0 * worst_w / SPEC_ODD, phases[2:0], worst_d));
        end

        // A shorter line step, 0.94 ps (the span row's least: 345 ps over 368 positions),
        // takes more coarse decisions: at 3.2 GHz T/2 is 166 positions.
        STEP = 0.94;  TOL = 2.0 * STEP;
        for (int f = 0; f < 2; f++) begin
            T = (f == 0) ? T32 : T48;  D = 0.5;  dm = 2.0;  tfix = (f == 0) ? 200.0 : 100.0;
            lock_run(ev, od, we, wd, held);
            check(od > 0 && od <= SPEC_ODD && held && we <= TOL && wd <= TOL && half_ok(),
                  $sformatf("odd search, line step 0.94 ps at %.1f GHz", (f == 0) ? 3.2 : 4.8),
                  $sformatf("(even %.0f, odd %.0f input cycles; |e| %.2f ps, |Delta-T/2| %.2f ps)",
                            ev, od, we, wd));
        end
        STEP = 1.6;  TOL = 2.0 * STEP;

        // ---------------------------------------------- force path
        // Lock at 4.8 GHz, 50%, tfix 100, dm +3: P_E* = (T - 100) / 1.6 = 67.7,
        // P_O* = P_E* + (T/2 - 3) / 1.6 = 130.9. Presets 3 steps long and 4 steps short.
        T = T48;  D = 0.5;  tfix = 100.0;  dm = 3.0;  dd_stuck = 1'b0;
        code_armed = 1'b0;
        do_reset(1'b1, 71, 130);
        check(outs === RESET_WORD, "force: reset word in reset (presets load at the first edge)", "");
        code_armed = 1'b1;
        @(posedge clk8);  #(2.0);
        check(pos_of(ce, fe) == 71.0 && pos_of(co, fo) == 130.0 && pre,
              "force: first CLK8 edge loads P_E = 71, P_O = 130",
              $sformatf("(P_E %.0f, P_O %.0f)", pos_of(ce, fe), pos_of(co, fo)));
        wait_flag(2, 100, t_lo);
        #(5.0);     // let the edge monitor record the flips of this edge
        check(t_lo > 0 && n_edges <= 60, "force: lock within a few tens of CLK8 cycles",
              $sformatf("(lock at CLK8 edge %0d)", n_edges));
        check(e_moves_max <= 2 && gap_min > 40, "force: no coarse step, no transfer",
              $sformatf("(largest P_E step %0d, least P_O - P_E %0d)", e_moves_max, gap_min));
        check(e_flips_at_lock == 2 && o_flips_at_lock == 1,
              "force: lock_e at the 2nd flip of pd_late, lock_o at the 1st of dd_high",
              $sformatf("(flips read when the flags rose: even %0d, odd %0d)",
                        e_flips_at_lock, o_flips_at_lock));
        hold_check(64, we, wd, held);
        check(held && we <= TOL && wd <= TOL, "force: locked and close over 64 CLK8",
              $sformatf("(|e| %.2f ps, |Delta-T/2| %.2f ps)", we, wd));

        // ---------------------------------------------- 20 ps input phase steps
        for (int s = 0; s < 2; s++) begin
            int  k_settle, run, k, moves20;
            real wd_max, p_last;
            bit  lost;
            tfix = tfix + (s == 0 ? 20.0 : -20.0);
            k_settle = -1;  run = 0;  wd_max = 0.0;  lost = 1'b0;  moves20 = 0;
            p_last = pos_of(ce, fe);
            for (k = 1; k <= 200 && run < 32; k++) begin
                @(posedge clk8);
                #(2.0 * T);
                if (k <= 20 && pos_of(ce, fe) != p_last) moves20++;
                p_last = pos_of(ce, fe);
                if (lock !== 1'b1) lost = 1'b1;
                if (absr(delta_err()) > wd_max) wd_max = absr(delta_err());
                if (absr(e_wrapped()) <= TOL) begin
                    if (run == 0) k_settle = k;
                    run++;
                end else begin
                    run = 0;  k_settle = -1;
                end
            end
            check(run >= 32 && k_settle <= 50 && !lost && wd_max <= TOL,
                  $sformatf("phase step %s20 ps at 4.8 GHz: settles, lock held", s == 0 ? "+" : "-"),
                  $sformatf("(within 2 steps after %0d CLK8 = %.1f ns; |Delta-T/2| <= %.2f ps; lock %s)",
                            k_settle, k_settle * 8.0 * T / 1000.0, wd_max, lost ? "lost" : "held"));
            // The detector says the same thing for the first 20 decisions after a 20 ps
            // step (12.5 steps of error), so the vote filter (KE = 2) moves one step per 2
            // of them: 10 moves, or 9 when the counter held a vote of the other sign from
            // the dither before the step. An unfiltered or uncleared counter moves ~19.
            check(moves20 >= 9 && moves20 <= 10, $sformatf("tracking filter: one step per KE = 2 votes (%s step)",
                                           s == 0 ? "+" : "-"),
                  $sformatf("(%0d moves of P_E in the first 20 CLK8 after the step)", moves20));
        end
        // The tb's phase step moves tfix and stays: a lasting change of the loop's delay,
        // harder than an input phase step, which a DLL sees only for the line's delay.
        check(!lol && !sat_e && !sat_o && run_e_max < LR,
              "loss of lock: clear through the +-20 ps steps",
              $sformatf("(longest run of equal pd_late votes %0d, LR = %0d; lol %b, sat %b%b)",
                        run_e_max, LR, lol, sat_e, sat_o));

        // ---------------------------------------------- loss of lock and saturation
        // A locked dither over 1024 CLK8: no loss of lock.
        run_e_max = 0;  run_o_max = 0;
        hold_check(1024, we, wd, held);
        check(held && !lol && !sat_e && !sat_o && we <= TOL && wd <= TOL,
              "loss of lock: clear over 1024 CLK8 of locked dither",
              $sformatf("(longest runs of equal votes: even %0d, odd %0d; |e| %.2f ps; lol %b)",
                        run_e_max, run_o_max, we, lol));
        // A slow phase drift, 0.4 ps per CLK8 for 256 CLK8 (102 ps), half the tracking's
        // top rate (one step of 1.6 ps per KE = 2 CLK8): tracked, no loss of lock.
        run_e_max = 0;
        for (int i = 0; i < 256; i++) begin
            @(posedge clk8);  #(1.0);
            tfix = tfix - 0.4;
        end
        hold_check(16, we, wd, held);
        check(held && !lol && we <= TOL && wd <= TOL,
              "loss of lock: clear while tracking a 0.4 ps/CLK8 drift",
              $sformatf("(102 ps drift, P_E at %.0f; longest run %0d; |e| %.2f ps after; lol %b)",
                        pos_of(ce, fe), run_e_max, we, lol));
        // A phase ramp of 2 ps per CLK8, faster than the tracking's 0.8: run-away.
        begin
            int k_lol;
            k_lol = -1;
            for (int i = 1; i <= 300 && k_lol < 0; i++) begin
                @(posedge clk8);  #(1.0);
                tfix = tfix - 2.0;
                if (lol_e === 1'b1) k_lol = i;
            end
            // The run may start with up to KE = 2 votes of the dither before the ramp.
            check(k_lol >= LR - 2 && k_lol <= LR + 16 && lol && !lol_o && lock,
                  "loss of lock: set by a 2 ps/CLK8 phase ramp (run-away)",
                  $sformatf("(lol_e after %0d CLK8 of the ramp; lol %b, lol_o %b; lock left %b)",
                            k_lol, lol, lol_o, lock));
        end
        // A frequency change beyond the line's reach after lock: 4.8 GHz to 1.25 GHz (800 ps
        // input period). FB now lies inside the input's high phase at every position, so
        // the loop runs to P_E = 0 and stays: loss of lock, then saturation.
        T = T48;  D = 0.5;  tfix = 100.0;  dm = 3.0;
        do_reset(1'b1, 71, 130);
        wait_flag(2, 100, t_lo);
        hold_check(16, we, wd, held);
        begin
            int k_lol, k_sat;
            k_lol = -1;  k_sat = -1;
            T = 800.0;
            for (int i = 1; i <= 300; i++) begin
                @(posedge clk8);  #(2.0);
                if (lol_e === 1'b1 && k_lol < 0) k_lol = i;
                if (sat_e === 1'b1 && k_sat < 0) k_sat = i;
            end
            check(held && k_lol >= LR && k_lol <= LR + 8 && k_sat > k_lol && lol && sat_e && pos_of(ce, fe) == 0.0,
                  "loss of lock: set by a frequency step beyond the line's reach",
                  $sformatf("(lol_e after %0d CLK8, sat_e after %0d with P_E at %.0f; lol %b)",
                            k_lol, k_sat, pos_of(ce, fe), lol));
        end
        // The duty detector sticks high after lock: the odd votes stay equal, lol_o.
        T = T48;  D = 0.5;  tfix = 100.0;  dm = 3.0;
        do_reset(1'b1, 71, 130);
        wait_flag(2, 100, t_lo);
        begin
            int k_lol;
            k_lol = -1;
            dd_stuck = 1'b1;  dd_stuck_val = 1'b1;
            for (int i = 1; i <= 260 && k_lol < 0; i++) begin
                @(posedge clk8);  #(2.0);
                if (lol_o === 1'b1) k_lol = i;
            end
            dd_stuck = 1'b0;
            check(t_lo > 0 && k_lol >= 3 * LR - 3 && k_lol <= 3 * LR + 6 && lol && !lol_e,
                  "loss of lock: duty detector stuck after lock sets lol_o",
                  $sformatf("(lol_o after %0d CLK8 = %0d duty decisions; lol_e %b)",
                            k_lol, k_lol / 3, lol_e));
        end
        // Saturation set and cleared: P_E preset at the top end with the lock point beyond
        // it (tfix 150 ps: FB early there), then the loop's delay shortened (tfix 100 ps)
        // so that a lock point lies below the end.
        T = T48;  D = 0.5;  tfix = 150.0;  dm = 3.0;
        do_reset(1'b1, PMAX, 200);
        begin
            bit held_top, cleared;
            int k_clr;
            held_top = 1'b1;  k_clr = -1;
            repeat (2) @(posedge clk8);
            for (int i = 0; i < 20; i++) begin
                @(posedge clk8);  #(2.0);
                if (sat_e !== 1'b1 || pos_of(ce, fe) != PMAX) held_top = 1'b0;
            end
            tfix = 100.0;
            for (int i = 1; i <= 120; i++) begin
                @(posedge clk8);  #(2.0);
                if (sat_e === 1'b0 && k_clr < 0) k_clr = i;
            end
            check(held_top && k_clr > 0 && k_clr <= 3 && !sat_e && lock_e,
                  "saturation: sat_e held at the top end, cleared once the loop moves in",
                  $sformatf("(sat_e held over 20 CLK8 at P_E = 368: %s; cleared %0d CLK8 after the change; P_E %.0f, lock_e %b)",
                            held_top ? "yes" : "no", k_clr, pos_of(ce, fe), lock_e));
        end

        // ---------------------------------------------- calibration can't succeed
        // A period (800 ps) beyond the line's reach: no rising edge within the span.
        T = 800.0;  D = 0.5;  tfix = 100.0;  dm = 3.0;
        do_reset(1'b0, 0, 0);
        begin
            bit any_lock;
            any_lock = 1'b0;
            for (int i = 0; i < 300; i++) begin
                @(posedge clk8); #(2.0);
                if (lock_e || lock) any_lock = 1'b1;
            end
            check(!any_lock && pos_of(ce, fe) == PMAX,
                  "no calibration: period 800 ps beyond the span, no lock",
                  $sformatf("(P_E held at %.0f, lock_e never set: %s)", pos_of(ce, fe),
                            any_lock ? "no" : "yes"));
            check(sat_e && !sat_o && !lol, "saturation: sat_e with the search held at the top end",
                  $sformatf("(sat_e %b, sat_o %b, lol %b)", sat_e, sat_o, lol));
        end
        // The duty detector stuck high: the odd search never arms, lock_o never set.
        T = T48;  D = 0.5;  tfix = 100.0;  dm = 3.0;  dd_stuck = 1'b1;  dd_stuck_val = 1'b1;
        do_reset(1'b0, 0, 0);
        begin
            bit any_lock;
            any_lock = 1'b0;
            for (int i = 0; i < 300; i++) begin
                @(posedge clk8); #(2.0);
                if (lock_o || lock) any_lock = 1'b1;
            end
            // P_O sits at the top end; the even loop's common moves dither it by one step.
            check(!any_lock && lock_e && pos_of(co, fo) >= PMAX - 1,
                  "no calibration: duty detector stuck high, no lock",
                  $sformatf("(lock_e %b, P_O held at %.0f)", lock_e, pos_of(co, fo)));
            check(sat_o && !sat_e, "saturation: sat_o with the odd search held at the top end",
                  $sformatf("(sat_o %b, sat_e %b; the even loop's dither moves P_O by one step)", sat_o, sat_e));
        end
        dd_stuck = 1'b0;
        clk_run = 1'b0;

        check(bad_codes == 0, "codes valid at every CLK8 edge of the closed-loop runs",
              $sformatf("(%0d invalid)", bad_codes));

        wrapper_test();

        check(reset_unknown == 0, "no unknown output from reset on (every run)",
              $sformatf("(%0d unknown samples)", reset_unknown));
        $display("reset_unknown_outputs = %0d", reset_unknown);
        $display("failures = %0d", n_fail);
        $display("%0d passed, %0d failed", n_pass, n_fail);
        $finish;
    end
endmodule
