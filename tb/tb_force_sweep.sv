// tb_force_sweep: tadlo_ctrl's force path from a grid of start positions, with ideal detectors
// on lines of measured delay, in one simulation with a reset before each run (Verilator).
//
// The configurations come from a file (+cfg=PATH, written by tadlo.logicbench): each gives an
// input period T and duty d, the fixed delay of the even loop t_fix = t_rd + t_rep, the odd
// arc's extra delay dm, and both lines' delays D_E(P), D_O(P) at every position 0 .. PMAX, 432 (fs,
// whole numbers); then the list of start positions, used for both lines (grid of starts).
// The detectors answer from the lines' code pins, as in tb_sweep:
//   pd_late = 1 while the input is high at FB's edge: (t_fix + D_E(P_E)) mod T < d T (the
//       input rises at every multiple of T), at once;
//   dd_high = 1 when CKOUT's duty exceeds 50% over the INT period just ended, held until the
//       next INT ends: with x = (D_O(P_O) + dm - D_E(P_E)) mod 2T, the duty is x / T for
//       x <= T and 2 - x / T above (CKOUT = DE xnor DO, both of period 2T), so dd_high =
//       (T/2 < x < 3T/2).
// Each run (force_en high, force_pos_e = SE, force_pos_o = SO; rst_n low 2 CLK8 periods, en
// high) is judged against what the line's geometry allows:
//   the even line's lock points: L with pd(L) = 0 and pd(L + 1) = 1 (a rising input edge
//       between them). None in the span: the run must end in ERROR with cause 1, never locked.
//   otherwise the force path's even lock (P_E where lock_e first rises) must be the one its
//       linear search meets: from SE in the direction of its first answer (down where pd(SE)
//       = 1) the nearest point that way, or, escaping from the end, the nearest on the other
//       side of SE; at L or L + 1.
//   the odd points for a P_E: Q with dd(Q) = 0 and dd(Q + 1) = 1. The force path falls back
//       to the normal calibration (DIV entered a second time) only where its even lock has no
//       odd point; a run may end in ERROR with cause 2 only where no even lock it made (each
//       rise of lock_e) has an odd point; every other run must lock (TRACK, lock) within the
//       force path's time-out (TRACK by edge NTF - 1 after the DIV that began it; by NTO - 1
//       after the fallback's DIV) and hold it HOLD edges with no loss of lock, no saturation
//       and no error, both lines at their points at the end: the even line's phase within two
//       of its fine steps of a rising input edge, CKOUT's high time within two fine steps of
//       each line of T/2.
//   A run that ends in error 2 although some even lock point of the span has an odd point is
//       counted apart (err2_with_lock): the normal calibration's own reach (its search from
//       ESTART and its restart from P = 0), not the force path's.
// Cadence monitors over every edge, as tb_sweep's: P_E moves only at the even decision slots
// (from the edge that leaves DIV, every 3rd, one later for each even landing), each slot's
// sample (the pins after the edge three before it) gives P_E's position; no INT begins where
// the odd line's second half lands; no line moves where its second half lands (RESET, the
// fallback's and the error's loads excepted: large moves loaded whole); every code valid.
// Prints:
//   force_cfg I runs = N ok = N locked = N err1 = N err2 = N fallback = N err2_with_lock = N
//       escape_e = N escape_o = N      (one line a configuration; up to 10 "bad_force ..." lines
//       in all for the runs that fail)
//   force_monitor even_moves_off_slot = N even_stale_reads = N int_at_landing = N
//       moves_at_landing = N invalid_codes = N
//   force_longest lock_edges = N error_edges = N fallback_lock_edges = N  (CLK8 edges from the
//       DIV that began the force path to TRACK, and to ERROR; from the fallback's DIV to TRACK)
//   force_longest_runs lock: ...; error: ...; fallback lock: ...  (the runs that gave them)
//   force_edges = N
//   done
//
// Bench logic builds it (tadlo.logicbench, force_sweep_test) with Verilator's --binary
// --timing, top tb_force_sweep, from rtl/tadlo_ctrl.sv, rtl/tadlo_codes.sv, rtl/tadlo_dec.sv and
// this file, and runs it with +cfg= the configuration it wrote.

`timescale 1ps/1ps

module tb_force_sweep;
    localparam int NC   = 28;
    localparam int PMAX = 16 * (NC - 1);
    localparam int MAXC = 64;        // configurations at most
    localparam int MAXS = 64;        // start positions at most
    localparam int HOLD = 24;        // edges run on after both loops are locked

    logic          clk8 = 1'b0, rst_n = 1'b1;
    logic          pd_late, dd_high = 1'b0, force_en = 1'b1;
    logic [8:0]    fpe = '0, fpo = '0;
    logic [NC-1:0] ce, co;
    logic [15:0]   fe, fo;
    logic          pre, intg, cmp, lock_e, lock_o, lock, lol_e, lol_o, lol, sat_e, sat_o, err;
    logic          sat_e_sticky, sat_o_sticky, err_sticky, low_room;
    logic [2:0]    state;
    logic [1:0]    err_cause, err_sticky_cause;
    logic [8:0]    pos_e, pos_o;

    tadlo_ctrl #(.NC(NC)) dut (
        .clk8, .rst_n, .en (1'b1), .pd_late, .dd_high, .lol_e_clr (1'b0), .lol_o_clr (1'b0),
        .sat_e_clr (1'b0), .sat_o_clr (1'b0), .err_clr (1'b0), .low_room_clr (1'b0), .force_en,
        .force_pos_e (fpe), .force_pos_o (fpo),
        .ce, .fe, .co, .fo, .pre, .intg, .cmp, .state, .lock_e, .lock_o, .lock,
        .lol_e, .lol_o, .lol, .sat_e, .sat_o, .sat_e_sticky, .sat_o_sticky, .err, .err_cause,
        .err_sticky, .err_sticky_cause, .low_room, .pos_e, .pos_o);

    // ---- the configuration in use
    longint de_fs [0:PMAX];
    longint do_fs [0:PMAX];
    longint t_fs, duty_pm, tfix_fs, dm_fs;
    int     starts [0:MAXS-1];
    int     n_start;
    int     cur_cfg = 0;

    function automatic longint modp(input longint a, input longint m);
        longint r;
        r = a % m;
        return (r < 0) ? r + m : r;
    endfunction

    function automatic bit pd_at(input int p);
        return modp(tfix_fs + de_fs[p], t_fs) * 1000 < duty_pm * t_fs;
    endfunction

    function automatic bit dd_at(input int q, input int p);
        longint x;
        x = modp(do_fs[q] + dm_fs - de_fs[p], 2 * t_fs);
        return (2 * x > t_fs) && (2 * x < 3 * t_fs);
    endfunction

    function automatic bit even_point(input int l);      // a rising input edge between l and l + 1
        return (l >= 0) && (l < PMAX) && !pd_at(l) && pd_at(l + 1);
    endfunction

    function automatic bit odd_point_for(input int p);   // an odd point in the span for P_E = p
        for (int q = 0; q < PMAX; q++) if (!dd_at(q, p) && dd_at(q + 1, p)) return 1'b1;
        return 1'b0;
    endfunction

    // The even lock the force path's linear search meets from s: -1 when the span has none.
    function automatic int expected_even(input int s);
        int best;
        best = -1;
        if (pd_at(s)) begin
            for (int l = s - 1; l >= 0 && best < 0; l--) if (even_point(l)) best = l;
            for (int l = s; l < PMAX && best < 0; l++) if (even_point(l)) best = l;
        end else begin
            for (int l = s; l < PMAX && best < 0; l++) if (even_point(l)) best = l;
            for (int l = s - 1; l >= 0 && best < 0; l--) if (even_point(l)) best = l;
        end
        return best;
    endfunction

    // A line's fine step at p (fs): the larger of its two neighbours' differences.
    function automatic longint step_of(input longint a, input longint b, input longint c);
        longint x, y;
        x = (b > a) ? b - a : a - b;
        y = (c > b) ? c - b : b - c;
        return (x > y) ? x : y;
    endfunction

    function automatic longint step_e(input int p);
        return step_of(de_fs[(p > 0) ? p - 1 : p + 1], de_fs[p], de_fs[(p < PMAX) ? p + 1 : p - 1]);
    endfunction

    function automatic longint step_o(input int p);
        return step_of(do_fs[(p > 0) ? p - 1 : p + 1], do_fs[p], do_fs[(p < PMAX) ? p + 1 : p - 1]);
    endfunction

    // A line's position from its pins (as tb_sweep); -1000 for an invalid code.
    function automatic int pin_pos(input logic [NC-1:0] c, input logic [15:0] f);
        int ne, no, ke, ko, n;
        ne = 0;  no = 0;  ke = 0;  ko = 0;  n = 0;
        if ($isunknown(c) || $isunknown(f)) return -1000;
        for (int k = 0; k < NC; k++) if (c[k]) begin
            if (k % 2 == 0) begin ne++;  ke = k; end else begin no++;  ko = k; end
        end
        for (int i = 0; i < 16; i++) if (f[i]) n++;
        for (int i = 1; i < 16; i++) if (f[i] && !f[i-1]) return -1000;
        if (ne != 1 || no != 1 || (ke - ko != 1 && ko - ke != 1)) return -1000;
        return 16 * ke + n * (ko - ke);
    endfunction

    int pe_pin, po_pin;
    assign pe_pin = pin_pos(ce, fe);
    assign po_pin = pin_pos(co, fo);
    assign pd_late = (pe_pin >= 0) ? pd_at(pe_pin) : 1'b0;

    int m_off_slot = 0, m_stale = 0, m_int_landing = 0, m_move_landing = 0, bad_code = 0;
    int edges_all = 0, n_bad_print = 0;
    int lock_edges_max = 0, err_edges_max = 0, fb_lock_edges_max = 0;
    string lock_at = "none", err_at = "none", fb_at = "none";

    // One run from reset. Outputs: ok and the figures of the run.
    task automatic run(input int se, input int so, output bit ok, output bit locked, output int cause,
                       output bit fell_back, output bit err2_lock, output bit esc_e, output bit esc_o);
        localparam int MAXE = 8400;      // beyond the force path's and the fallback's time-outs (7956 + 216)
        int    pins_e [0:MAXE];
        int    k_div, k_div2, k_lock, k_err, eph, n_div, pe_first, want;
        int    lock_pos [0:7];
        int    n_lock_pos;
        bit    slots, ever_err, any_point, lost, sat_end, le_prev, ok_e, ok_fb, ok_err, ok_end;
        string why;
        logic  pre_intg;
        fpe = 9'(se);  fpo = 9'(so);
        #(1);
        rst_n = 1'b0;  dd_high = 1'b0;
        #(2000);
        rst_n = 1'b1;
        #(1000);
        k_div = -1;  k_div2 = -1;  k_lock = -1;  k_err = -1;  eph = 0;  n_div = 0;  slots = 1'b0;
        ever_err = 1'b0;  cause = 0;  lost = 1'b0;  le_prev = 1'b0;  n_lock_pos = 0;  pe_first = -1;
        esc_e = 1'b0;  esc_o = 1'b0;
        for (int j = 0; j < MAXE; j++) begin
            int   pe_b, po_b, st_b;
            bit   he_b, ho_b, dec_slot, big, restart;
            pe_b = pos_e;  po_b = pos_o;  st_b = state;
            he_b = dut.u_code_e.half;  ho_b = dut.u_code_o.half;
            pre_intg = intg;
            if (intg) dd_high = (po_pin >= 0 && pe_pin >= 0) ? dd_at(po_pin, pe_pin) : 1'b0;
            dec_slot = slots && (eph == 2) && !he_b;
            if (dec_slot && j >= 3 && pins_e[j - 3] != pe_b) m_stale++;
            clk8 = 1'b1;
            #(1);
            edges_all++;
            pins_e[j] = pe_pin;
            if (pe_pin < 0 || po_pin < 0) bad_code++;
            // Large moves, loaded whole: the DIV entries and the error's safe code.
            // The normal calibration's restart after its odd search's failure (EVEN entered
            // from ODD or TRACK) loads P = 0 whole too, and its slots restart there.
            restart = (state == 3'd2) && (st_b != 3'd1) && (st_b != 3'd2);
            big = (state == 3'd1 && st_b != 3'd1) || state == 3'd6 || restart;
            if (pos_e != pe_b && !dec_slot && !big && st_b != 3'd0) m_off_slot++;
            if (he_b && pos_e != pe_b && !big) m_move_landing++;
            if (ho_b && pos_o != po_b && !big) m_move_landing++;
            if (ho_b && intg && !pre_intg) m_int_landing++;
            if (dut.s.e_x) esc_e = 1'b1;
            if (dut.s.o_x) esc_o = 1'b1;
            if (state == 3'd1 && st_b != 3'd1) begin
                slots = 1'b1;  eph = 0;  n_div++;
                if (n_div == 1) k_div = j; else k_div2 = j;
            end else if (restart) eph = 0;
            else if (slots) eph = he_b ? eph : (eph == 2) ? 0 : eph + 1;
            if (state == 3'd6) slots = 1'b0;
            if (lock_e && !le_prev && n_lock_pos < 8) begin
                lock_pos[n_lock_pos] = pos_e;  n_lock_pos++;
                if (pe_first < 0) pe_first = pos_e;
            end
            le_prev = lock_e;
            if (err && !ever_err) begin k_err = j;  ever_err = 1'b1;  cause = err_cause; end
            if (lock && state == 3'd5 && k_lock < 0) k_lock = j;
            if (k_lock >= 0 && (lol_e || lol_o || !lock)) lost = 1'b1;
            #(832);
            clk8 = 1'b0;
            #(833);
            if (k_lock >= 0 && j - k_lock >= HOLD) break;
            if (ever_err && j > k_err + 4) break;
        end
        locked = (k_lock >= 0) && lock && !lost;
        fell_back = (n_div > 1);
        // What the geometry allows.
        want = expected_even(se);
        any_point = 1'b0;
        for (int l = 0; l < PMAX; l++) if (even_point(l) && !any_point) any_point = odd_point_for(l) || odd_point_for(l + 1);
        err2_lock = 1'b0;
        ok = 1'b1;
        why = "";
        if (want < 0) begin
            ok = ever_err && cause == 1 && k_lock < 0 && pos_e == 0 && pos_o == 0;
            if (!ok) why = "want error 1";
        end else begin
            // The force path's even lock: the one its search meets.
            ok_e = (pe_first == want || pe_first == want + 1);
            // The fallback only where that lock has no odd point.
            ok_fb = !fell_back || (pe_first >= 0 && !odd_point_for(pe_first));
            ok_err = 1'b1;
            if (ever_err) begin
                ok_err = (cause == 2);
                for (int i = 0; i < n_lock_pos; i++) if (odd_point_for(lock_pos[i])) ok_err = 1'b0;
                if (ok_err && any_point) err2_lock = 1'b1;
            end
            ok_end = 1'b1;
            if (!ever_err) begin
                longint e, y, tol_e, tol_o;
                e = modp(tfix_fs + de_fs[pos_e], t_fs);
                if (2 * e > t_fs) e = e - t_fs;
                if (e < 0) e = -e;
                y = modp(do_fs[pos_o] + dm_fs - de_fs[pos_e], 2 * t_fs) - t_fs / 2;
                if (y < 0) y = -y;
                tol_e = 2 * step_e(pos_e);
                tol_o = 2 * (step_o(pos_o) + step_e(pos_e));
                ok_end = locked && !sat_e && !sat_o && !err && state == 3'd5 && e <= tol_e && y <= tol_o &&
                         !lol_e && !lol_o;
                // Within the time-outs: the force path's from its DIV, the normal one's from the fallback's.
                if (fell_back) begin
                    if (k_lock - k_div2 > dut.NTO - 1) ok_end = 1'b0;
                    if (k_div2 - k_div > dut.NTF) ok_end = 1'b0;
                end else if (k_lock - k_div > dut.NTF - 1) ok_end = 1'b0;
            end
            ok = ok_e && ok_fb && ok_err && ok_end;
            if (!ok_e) why = "even lock not the one the search meets";
            else if (!ok_fb) why = "fallback from an even lock with an odd point";
            else if (!ok_err) why = "error with a lock";
            else if (!ok_end) why = "not locked at the points";
        end
        if (k_lock >= 0 && !fell_back && k_lock - k_div > lock_edges_max) begin
            lock_edges_max = k_lock - k_div;
            lock_at = $sformatf("cfg %0d SE %0d SO %0d", cur_cfg, se, so);
        end
        if (k_lock >= 0 && fell_back && k_lock - k_div2 > fb_lock_edges_max) begin
            fb_lock_edges_max = k_lock - k_div2;
            fb_at = $sformatf("cfg %0d SE %0d SO %0d", cur_cfg, se, so);
        end
        if (ever_err && k_err - k_div > err_edges_max) begin
            err_edges_max = k_err - k_div;
            err_at = $sformatf("cfg %0d SE %0d SO %0d", cur_cfg, se, so);
        end
        if (!ok && n_bad_print < 10) begin
            n_bad_print++;
            $display("bad_force cfg %0d T %0d d %0d SE %0d SO %0d: %s (want P_E %0d, first lock_e at %0d; end P_E %0d P_O %0d; lock edge %0d, error %0b cause %0d at %0d, fallback %0b)",
                     cur_cfg, t_fs, duty_pm, se, so, why, want, pe_first, pos_e, pos_o, k_lock - k_div, ever_err, cause,
                     k_err - k_div, fell_back);
        end
    endtask

    initial begin
        string path;
        int    fd, n_cfg, r, dummy;
        if (!$value$plusargs("cfg=%s", path)) begin
            $display("tb_force_sweep: no +cfg=PATH");
            $finish;
        end
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("tb_force_sweep: cannot open %s", path);
            $finish;
        end
        r = $fscanf(fd, "%d", n_cfg);
        if (r != 1 || n_cfg < 1 || n_cfg > MAXC) begin
            $display("tb_force_sweep: bad configuration count");
            $finish;
        end
        for (int c = 0; c < n_cfg; c++) begin
            int n_run, n_ok, n_lk, n_e1, n_e2, n_fb, n_e2l, n_xe, n_xo;
            r = $fscanf(fd, "%d %d %d %d", t_fs, duty_pm, tfix_fs, dm_fs);
            if (r != 4) begin $display("tb_force_sweep: configuration %0d: bad header", c);  $finish; end
            for (int p = 0; p <= PMAX; p++) begin
                r = $fscanf(fd, "%d", de_fs[p]);
                if (r != 1) begin $display("tb_force_sweep: configuration %0d: even table short", c);  $finish; end
            end
            for (int p = 0; p <= PMAX; p++) begin
                r = $fscanf(fd, "%d", do_fs[p]);
                if (r != 1) begin $display("tb_force_sweep: configuration %0d: odd table short", c);  $finish; end
            end
            r = $fscanf(fd, "%d", n_start);
            if (r != 1 || n_start < 1 || n_start > MAXS) begin $display("tb_force_sweep: bad start count");  $finish; end
            for (int i = 0; i < n_start; i++) begin
                r = $fscanf(fd, "%d", starts[i]);
                if (r != 1 || starts[i] < 0 || starts[i] > PMAX) begin
                    $display("tb_force_sweep: bad start position");  $finish;
                end
            end
            cur_cfg = c;
            n_run = 0;  n_ok = 0;  n_lk = 0;  n_e1 = 0;  n_e2 = 0;  n_fb = 0;  n_e2l = 0;  n_xe = 0;  n_xo = 0;
            for (int a = 0; a < n_start; a++) begin
                for (int b = 0; b < n_start; b++) begin
                    bit ok, locked, fb, e2l, xe, xo;
                    int cause;
                    run(starts[a], starts[b], ok, locked, cause, fb, e2l, xe, xo);
                    n_run++;
                    if (ok) n_ok++;
                    if (locked) n_lk++;
                    if (cause == 1) n_e1++;
                    if (cause == 2) n_e2++;
                    if (fb) n_fb++;
                    if (e2l) n_e2l++;
                    if (xe) n_xe++;
                    if (xo) n_xo++;
                end
            end
            $display("force_cfg %0d runs = %0d ok = %0d locked = %0d err1 = %0d err2 = %0d fallback = %0d err2_with_lock = %0d escape_e = %0d escape_o = %0d",
                     c, n_run, n_ok, n_lk, n_e1, n_e2, n_fb, n_e2l, n_xe, n_xo);
        end
        r = $fscanf(fd, "%d", dummy);
        if (r == 1) begin
            $display("tb_force_sweep: data after the last configuration");
            $finish;
        end
        $fclose(fd);
        $display("force_monitor even_moves_off_slot = %0d even_stale_reads = %0d int_at_landing = %0d moves_at_landing = %0d invalid_codes = %0d",
                 m_off_slot, m_stale, m_int_landing, m_move_landing, bad_code);
        $display("force_longest lock_edges = %0d error_edges = %0d fallback_lock_edges = %0d",
                 lock_edges_max, err_edges_max, fb_lock_edges_max);
        $display("force_longest_runs lock: %s; error: %s; fallback lock: %s", lock_at, err_at, fb_at);
        $display("force_edges = %0d", edges_all);
        $display("done");
        $finish;
    end
endmodule
