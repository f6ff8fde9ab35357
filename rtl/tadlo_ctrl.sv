// tadlo_ctrl: the even and odd controllers of Tadlo, clocked by CLK8 (input clock / 8).
//
// The locking flow is that of Section 3.1 of "A Design of a Dual Delay Line DLL with Wide
// Input Duty Cycle Range": the even counter adds until the phase detector's sign flips,
// then subtracts until it flips again; that second flip marks the even line locked, starts
// the digital filter and passes the even code to the odd controller as its start; the odd
// line is locked at its detector's next flip back. Polarities and codes are those of the
// architecture page:
//   pd_late = 1: CKOUT (FB) is late, the even line must be shortened (P_E down).
//   dd_high = 1: CKOUT's duty is above 50%, the odd line must be shortened (P_O down).
//
// Each line's state is a position P = 0 .. 16 (NC-1); tadlo_dec turns it into C and F.
//
// Timing (architecture page, "The logic's timing"): every output is a flip-flop that
// changes just after CLK8's rising edge; pd_late is read at every rising edge and
// dd_high at the edge that ends CMP. PRE, INT and CMP are each high for one CLK8 period,
// repeating, so the duty detector integrates exactly 8 input periods.
// Structure for timing: pd_late comes late in the CLK8 period (the phase detector answers
// 3 input periods after a code change) and dd_high with the other inputs; paths from
// either through the whole next-state logic and the decoder missed setup at 600 MHz
// (failure note "Setup missed on the paths from pd_late"). So the next state, codes
// included, is computed four times from the registers alone, once for each value of
// {pd_late, dd_high}, and the two bits only select one of the four just before the
// registers. The moves a loop can ask for (P_E + 0, +1, -1, +16 with its clamp; P_O plus
// the odd loop's own request) are computed from the registers too, so a decision selects
// a move instead of computing it. The function is the one described below, edge by edge.
//
// Start-up: every flip-flop has an asynchronous active-low reset to a constant, so the
// reset word is the same whatever the inputs do (one even and one odd tap: P = 0 on both
// lines, PRE high, every flag low). The first CLK8 edge after reset is a start edge:
// it loads the start positions (0, or the force positions when force_en is high), keeps
// PRE high for one more period and takes no decision, because the phase detector's
// output before it comes from compares made while the dividers were leaving reset.
//
// Even loop (from reset, force_en = 0):
//   COARSE  P_E += 16 per decision. The search stops at a 0 -> 1 flip of pd_late: a 1
//           read before any 0 (the line's shortest delay already puts FB inside the input's
//           high phase) keeps adding, because going down from P_E = 0 runs into the
//           bottom clamp and never sees the flip back. Adding until LATE appears after an
//           EARLY finds the input's rising edge from the early side, the detector's stable
//           point. The flip moves P_E -1 and enters FINE (first reversal).
//   FINE    P_E -= 1 per decision while pd_late = 1 (+1 while 0); the second reversal of
//           the move's direction sets lock_e and takes no step: the code of that moment
//           is passed to the odd line (P_O := P_E) and TRACK starts.
//   TRACK   an up/down vote counter: +1 for pd_late = 0, -1 for 1; at +KE or -KE it moves
//           P_E by one step and clears. In lock the bang-bang detector alternates, the
//           votes cancel, and the code holds or dithers by one step; a real phase drift
//           gives a run of equal votes and moves the code.
// Odd loop (after the transfer), one decision every 3 CLK8:
//   COARSE  P_O += OS (32, two coarse taps) per decision, stopping at a 0 -> 1 flip of
//           dd_high. With equal codes Delta is near 0 and CKOUT's duty near 0% (a rail),
//           so a working loop reads 0 first; a 1 before any 0 (a compare that still saw the old odd code,
//           or a detector not yet settled) is not taken as the flip: subtracting from
//           there would read 0 at once and lock the odd loop at Delta = 0, the rail. The
//           same arming as the even loop. The flip moves -OS/2 and enters HALF.
//   HALF    a bisection inside the coarse step that held the flip: the duty's 50% point
//           lies in (P - OS, P], read 0 at P - OS and 1 at P. Each decision moves by
//           half the last step, down while dd_high = 1 and up while 0: -16 at the flip,
//           then +-8, +-4, +-2, +-1. Every position read so far stays on its side of the
//           50% point, so after the +-1 move P_O sits next to a read of the other sign:
//           the decision after it sets lock_o with no step (the first flip of dd_high
//           between adjacent positions, as the force path's first reversal) and TRACK
//           starts. The search takes log2(OS) = 5 decisions after the flip wherever the
//           flip lies; a linear fine search after a 16 step took up to 16. A wrong HIGH
//           during HALF leaves P_O at most OS/2 steps off, which TRACK walks back.
//           Why OS = 32: the decisions before the flip number about (T/2) / (OS x step);
//           with OS = 16 (and the bisection) and a line step near 1 ps (the span row
//           allows 345 ps over 368 positions) the search at 3.2 GHz would need 16
//           decisions, the whole 400 cycles; with 32 it needs 12. The bracket (P - OS, P] must lie where the duty rises, Delta in
//           (0, T), which holds while OS x step < T/2: 104 ps at 4.8 GHz, a step below
//           3.2 ps for OS = 32 (1.6 ps in the logic bench's model).
//   TRACK   its own vote counter (KO).
//   Every actual move of P_E after the transfer is applied to P_O too: both lines must
//   follow an input phase change, and the duty loop only trims their difference.
//   A duty decision is taken only when the PRE, INT, CMP sequence behind it began after
//   the transfer, so the first decision never integrates the old odd code.
// Force path (force_en = 1, held during and after reset): the start edge loads
//   P_E = force_pos_e and P_O = force_pos_o; both loops start in FINE with no direction
//   yet (no coarse search, no transfer); lock_e at the second reversal of the direction
//   the even detector asks for, lock_o at the first reversal of the odd one's (the
//   reversal that sets a flag takes no step), then TRACK. The presets load at the start
//   edge rather than in reset: loading a data input asynchronously would need flip-flops
//   whose set and reset both follow the data, which this logic avoids.
// lock = lock_e & lock_o; each flag is held until reset. Positions clamp at 0 and 16 (NC-1).
//
// Status (outputs after the lock flags):
//   sat_e, sat_o  saturation: the line's own loop (search or tracking) asked to move its
//           position beyond an end (0 or 16 (NC-1)) and the clamp held it there. Set by a
//           clipped request, cleared by the loop's next request that the clamp lets
//           through. For P_O the request is the odd loop's own move, judged on the
//           position after the common move; the common moves alone never change sat_o.
//           A locked dither at an end asks to leave it inwards every other step, so it
//           clears; a lock point beyond the end makes every request clipped, so it holds.
//   lol_e, lol_o  loss of lock: in TRACK, a run of LR equal votes (pd_late, or dd_high at
//           the duty decisions) in a row. Held until reset, like the lock flags, which it
//           leaves as they are. lol = lol_e | lol_o.
//           A locked bang-bang loop with the vote filter gives runs of about K (2) equal
//           votes: it steps after K of one sign and the next vote reverses. A run of LR =
//           64 is a loop that has slewed 64 / K = 32 steps in one direction without one
//           reversal. A 20 ps input phase step is seen by a DLL only for the line's
//           delay, under one CLK8 period, so it adds a run of one or two votes; even a
//           lasting 20 ps change of the loop's delay (12.5 steps of 1.6 ps) gives a run
//           of about 25, well under 64. A frequency or phase that runs away from the
//           line's reach keeps the votes equal and drives the position towards an end
//           (sat_e once there): lol_e 64 CLK8 (512 input cycles at 4.8 GHz) after the
//           run began.

`timescale 1ps/1ps

module tadlo_ctrl #(
    parameter int NC = 24,   // coarse taps of each line
    parameter int KE = 2,    // even tracking filter: votes for one step
    parameter int KO = 2,    // odd tracking filter: votes for one step
    parameter int OS = 32,   // odd coarse step (positions): 16 or 32
    parameter int LR = 64    // loss of lock: equal tracking votes in a row
) (
    input  logic          clk8,
    input  logic          rst_n,
    input  logic          pd_late,
    input  logic          dd_high,
    input  logic          force_en,
    input  logic [8:0]    force_pos_e,
    input  logic [8:0]    force_pos_o,
    output logic [NC-1:0] ce,
    output logic [15:0]   fe,
    output logic [NC-1:0] co,
    output logic [15:0]   fo,
    output logic          pre,
    output logic          intg,
    output logic          cmp,
    output logic          lock_e,
    output logic          lock_o,
    output logic          lock,
    output logic          sat_e,
    output logic          sat_o,
    output logic          lol_e,
    output logic          lol_o,
    output logic          lol
);
    localparam int PMAX = 16 * (NC - 1);

    // Loop modes.
    localparam logic [1:0] M_IDLE   = 2'd0;  // odd loop before the transfer
    localparam logic [1:0] M_COARSE = 2'd1;
    localparam logic [1:0] M_FINE   = 2'd2;
    localparam logic [1:0] M_TRACK  = 2'd3;

    // Reset word of a line at P = 0: taps 0 and 1, no mixer unit on TB.
    localparam logic [NC-1:0] C_RST = NC'(3);

    // Vote counters: wide enough for +-KE and +-KO.
    localparam int VW = $clog2((KE > KO ? KE : KO) + 1) + 2;
    // Run counters of equal votes: 0 .. LR.
    localparam int RW = $clog2(LR + 1);

    // ---------------------------------------------------------------- state
    logic              started;             // the start edge has passed
    logic [8:0]        pe, po;              // positions
    logic [1:0]        em, om;              // modes
    logic              e_arm, o_arm;        // COARSE: a 0 has been read
    logic              e_dv, o_dv;          // FINE: a direction exists
    logic              e_up, o_up;          // FINE: last move was up
    logic              e_rev;               // FINE: one reversal seen (even needs two)
    logic signed [VW-1:0] ve, vo;           // TRACK vote counters
    logic              o_fresh;             // the running duty sequence began after the transfer
    logic              o_half;              // FINE of the normal flow: the bisection (HALF)
    logic [4:0]        o_hs;                // HALF: size of the next move (OS/4 .. 1; 0 = lock next)
    logic [RW-1:0]     re, ro;              // TRACK: equal votes in a row
    logic              e_lv, o_lv;          // TRACK: the last vote

    // ---------------------------------------------------------------- next state
    // The next state, codes included, is computed four times from the registers alone,
    // once for each value of {pd_late, dd_high} (header, "Timing"); the two detector bits
    // then only select one of the four just before the registers.
    localparam int NW = 2 * 9 + 2 * 2 + 7 + 2 * VW + 3 + 7 + 5 + 2 * RW + 3 + 2 * NC + 2 * 16;
    logic [3:0][NW-1:0] nx_all;            // candidate v is for {pd_late, dd_high} = v

    function automatic logic [8:0] clampp(input logic signed [11:0] x);
        if (x < 0)                    return 9'd0;
        else if (x > PMAX)            return 9'(PMAX);
        else                          return 9'(x);
    endfunction

    function automatic logic [8:0] limitp(input logic [8:0] x);
        return (x > 9'(PMAX)) ? 9'(PMAX) : x;
    endfunction

    // The moves that the loops can ask for, computed from the registers alone, so that a
    // loop's decision only selects one of them: P_E + d for d = 0, +1, -1, +16 (MV_*),
    // clamped, with the flag that the request left 0 .. PMAX and the move that was left
    // after the clamp; P_O + d for the odd loop's own requests (MO_*), before the common
    // move and the clamp.
    localparam logic [1:0] MV_HOLD = 2'd0, MV_UP1 = 2'd1, MV_DN1 = 2'd2, MV_UP16 = 2'd3;
    localparam logic [2:0] MO_HOLD = 3'd0, MO_UPOS = 3'd1, MO_DNOS2 = 3'd2, MO_UPHS = 3'd3,
                           MO_DNHS = 3'd4, MO_UP1 = 3'd5, MO_DN1 = 3'd6;
    logic [3:0][8:0]         pe_mv;     // clampp(P_E + d)
    logic [3:0]              pe_clip;   // P_E + d outside 0 .. PMAX
    logic [3:0][11:0]        pe_eff;    // clampp(P_E + d) - P_E
    logic [6:0][11:0]        po_rq;     // P_O + d
    always_comb begin
        logic signed [11:0] d, pv;
        logic               lo, hi;
        pv = 12'(signed'({3'b0, pe}));
        for (int m = 0; m < 4; m++) begin
            d  = (m == 1) ? 12'sd1 : (m == 2) ? -12'sd1 : (m == 3) ? 12'sd16 : 12'sd0;
            lo = (pv < -d);                     // P_E + d < 0
            hi = (pv > 12'(PMAX) - d);          // P_E + d > PMAX
            pe_mv[m]   = lo ? 9'd0 : hi ? 9'(PMAX) : 9'(pv + d);
            pe_clip[m] = lo || hi;
            pe_eff[m]  = lo ? -pv : hi ? 12'(PMAX) - pv : d;
        end
        po_rq[MO_HOLD]  = 12'(signed'({3'b0, po}));
        po_rq[MO_UPOS]  = 12'(signed'({3'b0, po})) + 12'(OS);
        po_rq[MO_DNOS2] = 12'(signed'({3'b0, po})) - 12'(OS / 2);
        po_rq[MO_UPHS]  = 12'(signed'({3'b0, po})) + 12'(signed'({7'b0, o_hs}));
        po_rq[MO_DNHS]  = 12'(signed'({3'b0, po})) - 12'(signed'({7'b0, o_hs}));
        po_rq[MO_UP1]   = 12'(signed'({3'b0, po})) + 12'sd1;
        po_rq[MO_DN1]   = 12'(signed'({3'b0, po})) - 12'sd1;
    end

    for (genvar v = 0; v < 4; v++) begin : g_cand
        localparam logic PL = 1'((v >> 1) & 1);   // this candidate's pd_late
        localparam logic DH = 1'(v & 1);          // this candidate's dd_high
        logic [8:0]        pe_n, po_n;
        logic [1:0]        em_n, om_n;
        logic              e_arm_n, o_arm_n, e_dv_n, o_dv_n, e_up_n, o_up_n, e_rev_n;
        logic signed [VW-1:0] ve_n, vo_n;
        logic              o_fresh_n, lock_e_n, lock_o_n;
        logic              o_half_n, e_lv_n, o_lv_n, sat_e_n, sat_o_n, lol_e_n, lol_o_n;
        logic [4:0]        o_hs_n;
        logic [RW-1:0]     re_n, ro_n;
        logic              pre_n, intg_n, cmp_n;
        logic [NC-1:0]     ce_n, co_n;           // codes decoded from pe_n and po_n
        logic [15:0]       fe_n, fo_n;

        always_comb begin
            logic [1:0]         me;             // the even loop's move (MV_*)
            logic [2:0]         mo;             // the odd loop's own move (MO_*)
            logic signed [11:0] de_eff;         // actual move of P_E after its clamp
            logic               dec_o;          // a duty decision at this edge
            logic signed [VW-1:0] vs;
            logic signed [11:0] po_r;           // requested P_O before the clamp

            pe_n = pe;  po_n = po;  em_n = em;  om_n = om;
            e_arm_n = e_arm;  o_arm_n = o_arm;  e_dv_n = e_dv;  o_dv_n = o_dv;
            e_up_n = e_up;  o_up_n = o_up;  e_rev_n = e_rev;
            ve_n = ve;  vo_n = vo;  o_fresh_n = o_fresh;
            lock_e_n = lock_e;  lock_o_n = lock_o;
            pre_n = pre;  intg_n = intg;  cmp_n = cmp;
            o_half_n = o_half;  o_hs_n = o_hs;  re_n = re;  ro_n = ro;  e_lv_n = e_lv;  o_lv_n = o_lv;
            sat_e_n = sat_e;  sat_o_n = sat_o;  lol_e_n = lol_e;  lol_o_n = lol_o;
            // Every local is given a value on every path, so nothing holds a value (no latch
            // and no combinational loop).
            me = MV_HOLD;  mo = MO_HOLD;  vs = '0;  de_eff = '0;  dec_o = 1'b0;  po_r = '0;

            if (!started) begin
                // Start edge: load the start positions and modes; PRE stays high.
                if (force_en) begin
                    pe_n = limitp(force_pos_e);
                    po_n = limitp(force_pos_o);
                    em_n = M_FINE;  om_n = M_FINE;
                    o_fresh_n = 1'b1;   // PRE continues, so the first sequence sees P_O
                end else begin
                    pe_n = 9'd0;  po_n = 9'd0;
                    em_n = M_COARSE;  om_n = M_IDLE;
                    o_fresh_n = 1'b0;
                end
                e_arm_n = 1'b0;  o_arm_n = 1'b0;  e_dv_n = 1'b0;  o_dv_n = 1'b0;
                e_up_n = 1'b0;  o_up_n = 1'b0;  e_rev_n = 1'b0;
                ve_n = '0;  vo_n = '0;
                o_half_n = 1'b0;  o_hs_n = '0;
            end else begin
                // Duty detector phases: PRE -> INT -> CMP -> PRE.
                pre_n = cmp;  intg_n = pre;  cmp_n = intg;

                // ------------------------------------------------ even loop, every edge
                case (em)
                    M_COARSE: begin
                        if (PL && e_arm) begin
                            me = MV_DN1;  em_n = M_FINE;
                            e_dv_n = 1'b1;  e_up_n = 1'b0;  e_rev_n = 1'b1;
                        end else begin
                            me = MV_UP16;
                            if (!PL) e_arm_n = 1'b1;
                        end
                    end
                    M_FINE: begin
                        if (e_dv && (e_up == PL) && e_rev) begin
                            // Second reversal: locked, no step; transfer unless forced.
                            em_n = M_TRACK;  ve_n = '0;  lock_e_n = 1'b1;
                        end else begin
                            if (e_dv && (e_up == PL)) e_rev_n = 1'b1;
                            me = PL ? MV_DN1 : MV_UP1;
                            e_dv_n = 1'b1;  e_up_n = !PL;
                        end
                    end
                    M_TRACK: begin
                        vs = ve + (PL ? -1 : 1);
                        if (vs >= KE)       begin me = MV_UP1;  ve_n = '0; end
                        else if (vs <= -KE) begin me = MV_DN1;  ve_n = '0; end
                        else                      ve_n = vs;
                        // Loss of lock: LR equal votes in a row.
                        if (re != '0 && e_lv == PL) re_n = (re == RW'(LR)) ? re : re + 1'b1;
                        else                             re_n = RW'(1);
                        e_lv_n = PL;
                        if (re_n == RW'(LR)) lol_e_n = 1'b1;
                    end
                    default: ;
                endcase
                // The requested move, clamped; sat_e follows every request (the hold is none).
                if (me != MV_HOLD) sat_e_n = pe_clip[me];
                de_eff = pe_eff[me];
                pe_n   = pe_mv[me];

                // ------------------------------------------------ odd loop, at the end of CMP
                dec_o = cmp && o_fresh && (om != M_IDLE);
                if (cmp && (om != M_IDLE)) o_fresh_n = 1'b1;
                if (dec_o) begin
                    case (om)
                        M_COARSE: begin
                            if (DH && o_arm) begin
                                // The flip: HALF, starting with -OS/2.
                                mo = MO_DNOS2;  om_n = M_FINE;  o_half_n = 1'b1;  o_hs_n = 5'(OS / 4);
                                o_dv_n = 1'b1;  o_up_n = 1'b0;
                            end else begin
                                mo = MO_UPOS;
                                if (!DH) o_arm_n = 1'b1;
                            end
                        end
                        M_FINE: begin
                            if (o_half) begin
                                // HALF: +-OS/4, ..., +-1, then lock with no step.
                                if (o_hs == '0) begin
                                    om_n = M_TRACK;  vo_n = '0;  lock_o_n = 1'b1;  o_half_n = 1'b0;
                                end else begin
                                    mo = DH ? MO_DNHS : MO_UPHS;   // o_hs > 0 here
                                    o_hs_n = o_hs >> 1;
                                    o_up_n = !DH;
                                end
                            end else if (o_dv && (o_up == DH)) begin
                                // First reversal: locked, no step.
                                om_n = M_TRACK;  vo_n = '0;  lock_o_n = 1'b1;
                            end else begin
                                mo = DH ? MO_DN1 : MO_UP1;
                                o_dv_n = 1'b1;  o_up_n = !DH;
                            end
                        end
                        M_TRACK: begin
                            vs = vo + (DH ? -1 : 1);
                            if (vs >= KO)       begin mo = MO_UP1;  vo_n = '0; end
                            else if (vs <= -KO) begin mo = MO_DN1;  vo_n = '0; end
                            else                      vo_n = vs;
                            if (ro != '0 && o_lv == DH) ro_n = (ro == RW'(LR)) ? ro : ro + 1'b1;
                            else                             ro_n = RW'(1);
                            o_lv_n = DH;
                            if (ro_n == RW'(LR)) lol_o_n = 1'b1;
                        end
                        default: ;
                    endcase
                end

                if (om == M_IDLE) begin
                    if ((em == M_FINE) && (em_n == M_TRACK)) begin
                        // Code transfer at the even loop's lock (normal flow only: in the
                        // force path the odd loop is never idle).
                        po_n = pe;  om_n = M_COARSE;  o_arm_n = 1'b0;
                        o_fresh_n = cmp;   // this edge starts a new PRE only if it ends CMP
                    end
                end else begin
                    // P_O + the odd loop's own move + the common move (the even one's).
                    po_r = po_rq[mo] + de_eff;
                    if (mo != MO_HOLD) sat_o_n = (po_r < 0) || (po_r > PMAX);
                    po_n = clampp(po_r);
                end
            end
        end

        tadlo_dec #(.NC(NC)) u_dec_e (.p(pe_n), .c(ce_n), .f(fe_n));
        tadlo_dec #(.NC(NC)) u_dec_o (.p(po_n), .c(co_n), .f(fo_n));
        assign nx_all[v] = {
            pe_n, po_n, em_n, om_n, e_arm_n, o_arm_n, e_dv_n, o_dv_n,
            e_up_n, o_up_n, e_rev_n, ve_n, vo_n, o_fresh_n, lock_e_n, lock_o_n,
            o_half_n, e_lv_n, o_lv_n, sat_e_n, sat_o_n, lol_e_n, lol_o_n, o_hs_n,
            re_n, ro_n, pre_n, intg_n, cmp_n, ce_n, fe_n, co_n,
            fo_n
        };
    end

    // The selection: the only logic between pd_late or dd_high and the registers.
    logic [8:0]        pe_n, po_n;
    logic [1:0]        em_n, om_n;
    logic              e_arm_n, o_arm_n, e_dv_n, o_dv_n, e_up_n, o_up_n, e_rev_n;
    logic signed [VW-1:0] ve_n, vo_n;
    logic              o_fresh_n, lock_e_n, lock_o_n;
    logic              o_half_n, e_lv_n, o_lv_n, sat_e_n, sat_o_n, lol_e_n, lol_o_n;
    logic [4:0]        o_hs_n;
    logic [RW-1:0]     re_n, ro_n;
    logic              pre_n, intg_n, cmp_n;
    logic [NC-1:0]     ce_n, co_n;           // codes decoded from pe_n and po_n
    logic [15:0]       fe_n, fo_n;
    assign {
        pe_n, po_n, em_n, om_n, e_arm_n, o_arm_n, e_dv_n, o_dv_n,
        e_up_n, o_up_n, e_rev_n, ve_n, vo_n, o_fresh_n, lock_e_n, lock_o_n,
        o_half_n, e_lv_n, o_lv_n, sat_e_n, sat_o_n, lol_e_n, lol_o_n, o_hs_n,
        re_n, ro_n, pre_n, intg_n, cmp_n, ce_n, fe_n, co_n,
        fo_n
    } = nx_all[{pd_late, dd_high}];

    // ---------------------------------------------------------------- registers
    // The codes are decoded from the next position and registered, so a line's analog
    // inputs change once, just after the edge, with no decoding glitch and no extra
    // cycle of latency.
    always_ff @(posedge clk8 or negedge rst_n) begin
        if (!rst_n) begin
            started <= 1'b0;
            pe <= 9'd0;  po <= 9'd0;  em <= M_COARSE;  om <= M_IDLE;
            e_arm <= 1'b0;  o_arm <= 1'b0;  e_dv <= 1'b0;  o_dv <= 1'b0;
            e_up <= 1'b0;  o_up <= 1'b0;  e_rev <= 1'b0;
            ve <= '0;  vo <= '0;  o_fresh <= 1'b0;
            o_half <= 1'b0;  o_hs <= '0;  re <= '0;  ro <= '0;  e_lv <= 1'b0;  o_lv <= 1'b0;
            sat_e <= 1'b0;  sat_o <= 1'b0;  lol_e <= 1'b0;  lol_o <= 1'b0;  lol <= 1'b0;
            ce <= C_RST;  fe <= '0;  co <= C_RST;  fo <= '0;
            pre <= 1'b1;  intg <= 1'b0;  cmp <= 1'b0;
            lock_e <= 1'b0;  lock_o <= 1'b0;  lock <= 1'b0;
        end else begin
            started <= 1'b1;
            pe <= pe_n;  po <= po_n;  em <= em_n;  om <= om_n;
            e_arm <= e_arm_n;  o_arm <= o_arm_n;  e_dv <= e_dv_n;  o_dv <= o_dv_n;
            e_up <= e_up_n;  o_up <= o_up_n;  e_rev <= e_rev_n;
            ve <= ve_n;  vo <= vo_n;  o_fresh <= o_fresh_n;
            o_half <= o_half_n;  o_hs <= o_hs_n;  re <= re_n;  ro <= ro_n;
            e_lv <= e_lv_n;  o_lv <= o_lv_n;
            sat_e <= sat_e_n;  sat_o <= sat_o_n;
            lol_e <= lol_e_n;  lol_o <= lol_o_n;  lol <= lol_e_n | lol_o_n;
            ce <= ce_n;  fe <= fe_n;  co <= co_n;  fo <= fo_n;
            pre <= pre_n;  intg <= intg_n;  cmp <= cmp_n;
            lock_e <= lock_e_n;  lock_o <= lock_o_n;  lock <= lock_e_n & lock_o_n;
        end
    end
endmodule
