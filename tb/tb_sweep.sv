// tb_sweep: tadlo_ctrl's searches over every even / odd target of a sweep, with ideal
// detectors, in one Icarus simulation with a reset before each run.
//
// The detectors answer from the lines' code pins (the delay the line gives, not the
// controller's position registers): the phase detector pd_late = 1 while the even line's
// pins decode to a position at or above the even target TE (the ideal line is late from
// there on), the duty detector dd_high = 1 when the odd line's pins stood at or above the
// even line's by DT (the duty's 50% point lies DT positions above P_E) over the INT period
// just ended; that answer is held until the next INT ends, as the comparator's is.
// The even search starts at the controller's ESTART (read from the instance, es below), not
// at 0, so the targets that hold a lock sit above it.
// Runs (each from a reset: rst_n low 2 CLK8 periods, en high, normal flow, NC = 28, PMAX = 432):
//   inside the span: TE in TE_LIST (es + 1, es + 16, es + 17, es + 18, then 95 .. 424), DT
//       from 1 to PMAX - TE: the even loop must lock at TE - 1 or TE, the odd loop with
//       P_O - P_E at DT - 1 or DT, both locked (TRACK, lock) and never in error;
//   below the start, a periodic input (pd_late = 1 over the first half of every PER = 100
//       positions from TE, as a real input's high phase repeats each period): TE = 1, 16,
//       es - 1 and es with DT = 40: the search must pass the edge below es and lock at the
//       next one, the least TE + k PER above es (at it or one below), P_O - P_E at 39 or 40,
//       no error (the edge one period later);
//   the only edge below the start (the search from es passes the top end and restarts once
//       from P = 0): the single edge of the ideal line at TE = 1, 16, 17, es - 1 and es (read
//       late from es up, never armed), DT from 1 to PMAX - TE; and a periodic input whose next
//       edge lies beyond the top end (PER2 = 404 positions) at TE = 29, 30, 40, es - 1 and es
//       with DT = 40: the even loop must lock at TE - 1 or TE, the odd loop as above, no error,
//       and low_room set (0 in every run with a lock at or above the start). After the first
//       of these runs low_room_clr is raised: low_room must still be set after the 2nd edge
//       and clear after the 3rd (two synchroniser flops, then the state);
//   the odd search's failure (the restart after it): a periodic input with its edges at TE and
//       TE + PER3 (PER3 = PMAX - es for TE = 1, 16, 17, es - 1 and es; PER3 = PMAX - 1 for TE =
//       1), DT from 1 to PMAX - TE: the search from es locks at the upper edge; where its 50%
//       point lies beyond the top end (TE + PER3 + DT >= PMAX + 2) the odd search fails there,
//       the even search restarts once from P = 0 and both loops must lock at TE - 1 or TE with
//       low_room set; where it lies inside (TE + PER3 + DT <= PMAX - 1) they must lock at the
//       upper edge with low_room clear (PMAX and PMAX + 1: either); no error;
//   outside it: TE = 0 (late everywhere), PMAX + 1 and PMAX + 52 (no flip in the span, from es
//       nor from 0): ERROR with cause 1; for each TE of TE_LIST, DT = 0 and -5 (the 50% point
//       at or below P_E) and DT = PMAX + 2 - TE and PMAX + 52 - TE (beyond the top end): ERROR with cause 2
//       (after the restart from P = 0, whose lock is at TE again and whose odd search fails too).
// Cadence monitors, over every run until it ends:
//   even: the tb keeps the even decision slots by the cadence's rule (a decision at the edge
//       that leaves DIV, then every 3rd edge, one edge later for each edge at which the even
//       line's second half lands, tadlo_codes' flag u_code_e.half); P_E must move only at
//       those edges, and the sample each one reads (pd_late as sampled two edges before it,
//       i.e. the pins after the edge three before it) must come from pins that gave P_E's
//       position at the decision;
//   odd: INT never begins at an edge where the odd line's second half lands;
//   both: no line's position moves at an edge where its second half lands (RESET, the
//       error's safe code and the restart's load of P = 0 excepted: large moves, loaded whole).
//   The restart's edge (EVEN entered from ODD or TRACK) loads P = 0 off the even slots; the
//   slots restart there, as at DIV: the first decision is the third edge after it.
// Prints one line a result:
//   sweep_in runs = N ok = N  (and up to 10 lines "bad_in TE DT ..." for the runs that fail)
//   sweep_below runs = N ok = N (and "bad_below ...")
//   sweep_low runs = N ok = N (and "bad_low ...")
//   low_room_clr ok = B  (1: set after the 2nd edge of the clear, clear after the 3rd)
//   sweep_odd runs = N ok = N (and "bad_odd ...")
//   odd_restart locked_upper = N locked_lower = N restarts = N  (the odd-failure runs that locked
//       at the upper edge and at the lower one; the restarts after an odd failure in the whole
//       sweep, the cause-2 runs outside the span included)
//   sweep_out runs = N ok = N (and "bad_out ...")
//   monitor even_moves_off_slot = N even_stale_reads = N int_at_landing = N moves_at_landing = N
//   edges = N
//   longest lock_edges = N error_edges = N  (the most CLK8 edges from the edge that entered DIV
//       to the one that entered TRACK with lock, and to the one that entered ERROR, over all runs)
//   coverage landings_e = N landings_o = N deferred = N  (edges at which a second half landed
//       on each line, and at which a move of P_O was deferred: the paths the cadence's rules
//       guard were taken)
//   done
//
//   iverilog -g2012 -o build/logic/sweep.vvp rtl/tadlo_ctrl.sv rtl/tadlo_codes.sv \
//       rtl/tadlo_dec.sv tb/tb_sweep.sv && vvp -n build/logic/sweep.vvp

`timescale 1ps/1ps

module tb_sweep;
    localparam int NC   = 28;
    localparam int PMAX = 16 * (NC - 1);
    localparam int NTE  = 11;
    localparam int PER  = 100;      // the periodic input's period, positions
    localparam int PER2 = 404;      // a period whose next edge above the start lies beyond the top
    int            es;              // the controller's ESTART
    // The even targets: the least above the search's start, the boundary 16 above it and its
    // neighbours, the boundaries 96 and 112 and theirs, three inside; es + 18 gives the odd
    // search's clipped coarse step (e.g. es = 64: 82 + 11 x 32 = 434 -> 432).
    function automatic int te_list(input int i);
        case (i)
            0: return es + 1;   1: return es + 16;  2: return es + 17;  3: return es + 18;
            4: return 95;
            5: return 96;   6: return 111;  7: return 112;  8: return 150;  9: return 300;
            default: return 424;
        endcase
    endfunction
    localparam int MAXE = 420;      // CLK8 edges a run at most (the time-out, NTO, ends it before)
    localparam int HOLD = 24;       // edges run on after both loops are locked

    logic          clk8 = 1'b0, rst_n = 1'b1;
    logic          pd_late = 1'b0, dd_high = 1'b0;
    logic [NC-1:0] ce, co;
    logic [15:0]   fe, fo;
    logic          pre, intg, cmp, lock_e, lock_o, lock, lol_e, lol_o, lol, sat_e, sat_o, err;
    logic          sat_e_sticky, sat_o_sticky, err_sticky, low_room, low_room_clr = 1'b0;
    logic [2:0]    state;
    logic [1:0]    err_cause, err_sticky_cause;
    logic [8:0]    pos_e, pos_o;

    tadlo_ctrl #(.NC(NC)) dut (
        .clk8, .rst_n, .en (1'b1), .pd_late, .dd_high, .lol_e_clr (1'b0), .lol_o_clr (1'b0),
        .sat_e_clr (1'b0), .sat_o_clr (1'b0), .err_clr (1'b0), .low_room_clr, .force_en (1'b0),
        .force_pos_e (9'd0), .force_pos_o (9'd0),
        .ce, .fe, .co, .fo, .pre, .intg, .cmp, .state, .lock_e, .lock_o, .lock,
        .lol_e, .lol_o, .lol, .sat_e, .sat_o, .sat_e_sticky, .sat_o_sticky, .err, .err_cause,
        .err_sticky, .err_sticky_cause, .low_room, .pos_e, .pos_o);

    // A line's position from its pins (TA = the even tap, TB = the odd tap); -1000 when the
    // code is not a valid one.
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

    int te, dt;
    int pe_pin, po_pin;
    assign pe_pin = pin_pos(ce, fe);
    assign po_pin = pin_pos(co, fo);
    bit periodic = 1'b0;
    int per = PER;
    always_comb pd_late = periodic ? ((((pe_pin - te) % per) + per) % per < per / 2) : (pe_pin >= te);

    int n_in = 0, ok_in = 0, n_out = 0, ok_out = 0, n_bad_print = 0, edges_all = 0;
    int m_off_slot = 0, m_stale = 0, m_int_landing = 0, m_move_landing = 0, bad_code = 0;
    int n_land_e = 0, n_land_o = 0, n_defer = 0;     // coverage: second halves, deferred moves
    int n_restart_o = 0;                             // restarts after the odd search's failure
    int lock_edges_max = 0, err_edges_max = 0;       // CLK8 edges from DIV to TRACK / to ERROR

    // One run from reset; returns (through the outputs) its end.
    task automatic run(input int t_e, input int d_t, output int f_pe, output int f_po,
                       output bit ever_err, output int cause, output bit locked, output bit lowr);
        int pins_e [0:MAXE];   // the even line's pin position after edge j
        int k_lock, eph, k_div;
        bit slots, restart;
        logic pre_intg, pre_cmp;
        te = t_e;  dt = d_t;
        #(1);
        rst_n = 1'b0;  dd_high = 1'b0;
        #(2000);
        rst_n = 1'b1;
        #(1000);
        k_lock = -1;  ever_err = 1'b0;  cause = 0;  slots = 1'b0;  eph = 0;  k_div = -1;
        for (int j = 0; j < MAXE; j++) begin
            // ---- before edge j: the registers' values of the period now ending
            int   pe_b, po_b, st_b;
            bit   he_b, ho_b, dec_slot;
            pe_b = pos_e;  po_b = pos_o;  st_b = state;
            he_b = dut.u_code_e.half;  ho_b = dut.u_code_o.half;
            pre_intg = intg;  pre_cmp = cmp;
            // The duty detector: its answer for the INT period that this edge ends.
            if (intg) dd_high = ((po_pin - pe_pin) >= dt);
            // The even slots by the cadence's rule.
            dec_slot = slots && (eph == 2) && !he_b;
            if (dec_slot && j >= 3 && pins_e[j - 3] != pe_b) m_stale++;
            clk8 = 1'b1;
            #(1);
            edges_all++;
            // ---- after edge j
            pins_e[j] = pe_pin;
            if (pe_pin < 0 || po_pin < 0) bad_code++;
            // The even search's restart after the odd search's failure: EVEN entered from
            // ODD (or TRACK), both lines loaded with P = 0 whole, as for the error's safe code.
            restart = (state == 3'd2) && (st_b != 3'd1) && (st_b != 3'd2);
            if (restart) n_restart_o++;
            if (pos_e != pe_b && !dec_slot && state != 3'd6 && st_b != 3'd0 && !restart) m_off_slot++;
            if (he_b && pos_e != pe_b && state != 3'd6 && !restart) m_move_landing++;
            if (ho_b && pos_o != po_b && state != 3'd6 && !restart) m_move_landing++;
            if (ho_b && intg && !pre_intg) m_int_landing++;
            if (he_b && st_b != 0) n_land_e++;
            if (ho_b && st_b != 0) n_land_o++;
            if (dut.s.po != dut.s.pa && state != 3'd6) n_defer++;
            if (st_b == 0 && state == 3'd1) begin slots = 1'b1;  eph = 0;  k_div = j; end
            else if (restart) eph = 0;    // the first decision of the restarted search: 3 edges on
            else if (slots) eph = he_b ? eph : (eph == 2) ? 0 : eph + 1;
            if (state == 3'd6) slots = 1'b0;
            if (err && !ever_err && k_div >= 0 && j - k_div > err_edges_max) err_edges_max = j - k_div;
            if (err) begin ever_err = 1'b1;  cause = err_cause; end
            if (lock && state == 3'd5 && k_lock < 0) begin
                k_lock = j;
                if (k_div >= 0 && j - k_div > lock_edges_max) lock_edges_max = j - k_div;
            end
            #(832);
            clk8 = 1'b0;
            #(833);
            if (k_lock >= 0 && j - k_lock >= HOLD) break;
            if (ever_err && state == 3'd6 && j > k_div + 8) break;
        end
        f_pe = pos_e;  f_po = pos_o;  locked = (k_lock >= 0) && lock;  lowr = low_room;
    endtask

    // One CLK8 period after a run (the detectors as they are).
    task automatic tick();
        clk8 = 1'b1;
        #(833);
        clk8 = 1'b0;
        #(833);
    endtask

    initial begin
        int f_pe, f_po, cause, n_bl, ok_bl, n_lo, ok_lo, n_od, ok_od, n_od_up, n_od_lo;
        bit ever_err, locked, ok, lowr, clr_ok;
        es = dut.ESTART;
        if (es < 17 || es + 18 >= 95) begin
            $display("tb_sweep: ESTART = %0d; the target list needs 17 <= ESTART < 77", es);
            $finish;
        end
        $display("sweep estart = %0d", es);
        // ---- inside the span
        for (int i = 0; i < NTE; i++) begin
            for (int d = 1; d <= PMAX - te_list(i); d++) begin
                run(te_list(i), d, f_pe, f_po, ever_err, cause, locked, lowr);
                ok = !ever_err && locked && (f_pe == te_list(i) || f_pe == te_list(i) - 1) &&
                     (f_po - f_pe == d || f_po - f_pe == d - 1) && !lowr;
                n_in++;
                if (ok) ok_in++;
                else if (n_bad_print < 10) begin
                    n_bad_print++;
                    $display("bad_in TE %0d DT %0d: P_E %0d P_O %0d, error %0b cause %0d, locked %0b",
                             te_list(i), d, f_pe, f_po, ever_err, cause, locked);
                end
            end
        end
        // ---- below the search's start, a periodic input: the next edge above es
        n_bad_print = 0;  n_bl = 0;  ok_bl = 0;
        periodic = 1'b1;
        for (int i = 0; i < 4; i++) begin
            int t, want;
            t = (i == 0) ? 1 : (i == 1) ? 16 : (i == 2) ? es - 1 : es;
            want = t;
            while (want <= es) want += PER;
            run(t, 40, f_pe, f_po, ever_err, cause, locked, lowr);
            ok = !ever_err && locked && (f_pe == want || f_pe == want - 1) &&
                 (f_po - f_pe == 40 || f_po - f_pe == 39) && !lowr;
            n_bl++;
            if (ok) ok_bl++;
            else if (n_bad_print < 10) begin
                n_bad_print++;
                $display("bad_below TE %0d DT 40: P_E %0d (want %0d or %0d) P_O %0d, error %0b cause %0d, locked %0b",
                         t, f_pe, want - 1, want, f_po, ever_err, cause, locked);
            end
        end
        periodic = 1'b0;
        // ---- the only edge below the start: the search restarts from P = 0, low_room set
        n_bad_print = 0;  n_lo = 0;  ok_lo = 0;  clr_ok = 1'b0;
        for (int i = 0; i < 5; i++) begin
            int t;
            t = (i == 0) ? 1 : (i == 1) ? 16 : (i == 2) ? 17 : (i == 3) ? es - 1 : es;
            for (int d = 1; d <= PMAX - t; d++) begin
                run(t, d, f_pe, f_po, ever_err, cause, locked, lowr);
                ok = !ever_err && locked && (f_pe == t || f_pe == t - 1) &&
                     (f_po - f_pe == d || f_po - f_pe == d - 1) && lowr;
                n_lo++;
                if (ok) ok_lo++;
                else if (n_bad_print < 10) begin
                    n_bad_print++;
                    $display("bad_low TE %0d DT %0d: P_E %0d P_O %0d, error %0b cause %0d, locked %0b, low_room %0b",
                             t, d, f_pe, f_po, ever_err, cause, locked, lowr);
                end
                if (i == 0 && d == 1) begin
                    // The clear: two synchroniser flops, then the state.
                    bit s2, s3;
                    low_room_clr = 1'b1;
                    tick();  tick();
                    s2 = low_room;
                    tick();
                    s3 = low_room;
                    low_room_clr = 1'b0;
                    tick();  tick();
                    clr_ok = ok && s2 && !s3 && !low_room;
                end
            end
        end
        periodic = 1'b1;  per = PER2;
        for (int i = 0; i < 5; i++) begin
            int t;
            t = (i == 0) ? 29 : (i == 1) ? 30 : (i == 2) ? 40 : (i == 3) ? es - 1 : es;
            run(t, 40, f_pe, f_po, ever_err, cause, locked, lowr);
            ok = !ever_err && locked && (f_pe == t || f_pe == t - 1) &&
                 (f_po - f_pe == 40 || f_po - f_pe == 39) && lowr;
            n_lo++;
            if (ok) ok_lo++;
            else if (n_bad_print < 10) begin
                n_bad_print++;
                $display("bad_low TE %0d DT 40 PER %0d: P_E %0d P_O %0d, error %0b cause %0d, locked %0b, low_room %0b",
                         t, PER2, f_pe, f_po, ever_err, cause, locked, lowr);
            end
        end
        periodic = 1'b0;  per = PER;
        // ---- the odd search's failure: a periodic input (PER3 = PMAX - es) whose edge above the
        // start lies at TE + PER3, inside the span, and one below it at TE; the duty's 50%
        // point DT above P_E. Where it lies beyond the top end from the upper lock, the odd
        // search fails there, the even search restarts once from P = 0 and both loops lock
        // at TE with low_room set; where it lies inside, the upper lock holds, low_room clear.
        n_bad_print = 0;  n_od = 0;  ok_od = 0;  n_od_up = 0;  n_od_lo = 0;
        periodic = 1'b1;
        for (int i = 0; i < 6; i++) begin
            int t, up;
            bit want_lo, amb;
            t = (i == 0) ? 1 : (i == 1) ? 16 : (i == 2) ? 17 : (i == 3) ? es - 1 : (i == 4) ? es : 1;
            per = (i == 5) ? PMAX - 1 : PMAX - es;
            up = t + per;
            for (int d = 1; d <= PMAX - t; d++) begin
                // The upper lock at up - 1 or up, the odd one at P_E + DT - 1 or + DT: the odd
                // search from there reaches its point for sure while up + DT <= PMAX - 1 and
                // surely fails from PMAX + 2 on; in between either end is right.
                want_lo = (up + d >= PMAX + 2);
                amb = (up + d == PMAX) || (up + d == PMAX + 1);
                run(t, d, f_pe, f_po, ever_err, cause, locked, lowr);
                ok = !ever_err && locked && (f_po - f_pe == d || f_po - f_pe == d - 1) &&
                     (((want_lo || amb) && (f_pe == t || f_pe == t - 1) && lowr) ||
                      ((!want_lo || amb) && (f_pe == up || f_pe == up - 1) && !lowr));
                n_od++;
                if (ok) begin
                    ok_od++;
                    if (lowr) n_od_lo++; else n_od_up++;
                end else if (n_bad_print < 10) begin
                    n_bad_print++;
                    $display("bad_odd TE %0d PER %0d DT %0d: P_E %0d P_O %0d, error %0b cause %0d, locked %0b, low_room %0b",
                             t, per, d, f_pe, f_po, ever_err, cause, locked, lowr);
                end
            end
        end
        periodic = 1'b0;  per = PER;
        // ---- outside it
        n_bad_print = 0;
        for (int i = 0; i < 3; i++) begin
            int t;
            t = (i == 0) ? 0 : (i == 1) ? PMAX + 1 : PMAX + 52;
            run(t, 100, f_pe, f_po, ever_err, cause, locked, lowr);
            ok = ever_err && cause == 1 && f_pe == 0 && f_po == 0;
            n_out++;
            if (ok) ok_out++;
            else if (n_bad_print < 10) begin
                n_bad_print++;
                $display("bad_out TE %0d DT 100: error %0b cause %0d (want 1)", t, ever_err, cause);
            end
        end
        for (int i = 0; i < NTE; i++) begin
            for (int v = 0; v < 4; v++) begin
                int d;
                d = (v == 0) ? 0 : (v == 1) ? -5 : (v == 2) ? PMAX + 2 - te_list(i) : PMAX + 52 - te_list(i);
                run(te_list(i), d, f_pe, f_po, ever_err, cause, locked, lowr);
                ok = ever_err && cause == 2 && f_pe == 0 && f_po == 0;
                n_out++;
                if (ok) ok_out++;
                else if (n_bad_print < 10) begin
                    n_bad_print++;
                    $display("bad_out TE %0d DT %0d: error %0b cause %0d (want 2)", te_list(i), d,
                             ever_err, cause);
                end
            end
        end
        $display("sweep_in runs = %0d ok = %0d", n_in, ok_in);
        $display("sweep_below runs = %0d ok = %0d", n_bl, ok_bl);
        $display("sweep_low runs = %0d ok = %0d", n_lo, ok_lo);
        $display("low_room_clr ok = %0d", clr_ok);
        $display("sweep_odd runs = %0d ok = %0d", n_od, ok_od);
        $display("odd_restart locked_upper = %0d locked_lower = %0d restarts = %0d", n_od_up, n_od_lo, n_restart_o);
        $display("sweep_out runs = %0d ok = %0d", n_out, ok_out);
        $display("monitor even_moves_off_slot = %0d even_stale_reads = %0d int_at_landing = %0d moves_at_landing = %0d invalid_codes = %0d",
                 m_off_slot, m_stale, m_int_landing, m_move_landing, bad_code);
        $display("edges = %0d", edges_all);
        $display("longest lock_edges = %0d error_edges = %0d", lock_edges_max, err_edges_max);
        $display("coverage landings_e = %0d landings_o = %0d deferred = %0d", n_land_e, n_land_o, n_defer);
        $display("done");
        $finish;
    end
endmodule
