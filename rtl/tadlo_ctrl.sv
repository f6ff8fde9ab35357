// tadlo_ctrl: the even and odd controllers of Tadlo, clocked by CLK8 (input clock / 8).
//
// The locking flow is that of Section 3.1 of "A Design of a Dual Delay Line DLL with Wide
// Input Duty Cycle Range": the even counter adds until the phase detector's sign flips,
// then closes in on the flip; that marks the even line locked, starts the digital filter
// and passes the even code to the odd controller as its start; the odd controller does the
// same on the duty detector. Polarities and codes are those of the architecture page:
//   pd_late = 1: CKOUT (FB) is late, the even line must be shortened (P_E down).
//   dd_high = 1: CKOUT's duty is above 50%, the odd line must be shortened (P_O down).
// Each line's state is a position P = 0 .. 16 (NC-1); tadlo_dec turns it into C and F.
//
// ---------------------------------------------------------------- synchronisers
// pd_late changes at FB's rising edges, whose phase to CLK8 depends on the code (at
// 4.8 GHz lock its compare falls t_rd + t_div4, about 73 ps, before CLK8's edge), and
// dd_high comes from a comparator that resolves slowly near balance, which is where the
// duty loop locks. Each passes two flip-flops before any decision reads it:
//   pd_late: pd_s1 and pd_s2, both at CLK8's rising edge. The decision at edge m reads
//            pd_late as sampled at edge m - 2.
//   dd_high: dd_s1 at CLK8's falling edge in the middle of CMP, dd_s2 at the rising edge
//            that ends CMP. The comparator decides at CMP's rise (t_cq after the edge), so
//            it has half a CLK8 period to answer and dd_s1 half a period to resolve.
//   en, lol_clr (from a register block on another clock, later): two rising-edge flops.
// The decision cadence matches that latency, so no decision acts on a stale value:
//   even loop: one decision every 3 CLK8 edges (eph = 2). A move at edge k reaches the
//            line t_cq after k; the compare sampled at k + 1 comes from an input edge that
//            entered the line at least 8T - 2T - t_rep - D(P) after the change, which is
//            after it while D(P) + t_rep + t_cq < 6T (1250 ps at 4.8 GHz); the decision at
//            k + 3 reads that sample. Tracking votes at the same cadence.
//   odd loop: one decision per duty sequence PRE, PRE, INT, CMP (4 CLK8; INT is exactly
//            one CLK8 period). With INT from edge a to a + 1 and CMP from a + 1 to a + 2,
//            dd_s1 samples at a + 1.5, dd_s2 at a + 2, and the decision is taken at a + 3;
//            its move reaches the odd line t_cq after a + 3, one CLK8 period before the
//            next INT begins at a + 4, so every edge that leaves the line inside that INT
//            entered it after the move while D(P) + t_out < 8T - t_cq.
// force_en and force_pos_e / _o are static configuration: read at the edge that leaves
// RESET, at least two CLK8 edges after en has risen, and held while en is high.
//
// ---------------------------------------------------------------- sequencer (state)
//   RESET (0)  rst_n low, or en low: both lines at P = 0, PRE high, every flag clear.
//   DIV   (1)  the dividers run (CLK8 ticks): the start positions are loaded (0, or the
//              force positions) and held 3 CLK8 periods, until the phase detector's
//              answer to them has passed its synchroniser; the first even decision is the
//              edge that leaves DIV.
//   EVEN  (2)  the even search: COARSE, P_E += 16 per decision until a 0 -> 1 flip of
//              pd_late (a 1 read before any 0 is not the flip: the search is armed by a 0),
//              then HALF, a bisection of that step: -8 at the flip, then +-4, +-2, and
//              +-1 with lock_e set (down while pd_late = 1, up while 0). Every position
//              read stays on its side of the flip, so the +-1 move ends next to a read of
//              the other sign.
//   XFER  (3)  one CLK8 period: P_O := P_E, and the duty sequence restarts with one PRE;
//              the even loop tracks from here on.
//   ODD   (4)  the odd search on dd_high: COARSE, P_O += OS per decision until a 0 -> 1
//              flip (armed by a 0, as the even search), then HALF: -OS/2, +-OS/4, ...,
//              +-1 with lock_o set. A decision is taken only if the INT behind it began
//              after the transfer. Every move of P_E is applied to P_O as well: both lines
//              follow an input phase change and the duty loop trims only their difference.
//   TRACK (5)  both loops track: each has an up/down vote counter (+1 for 0, -1 for 1)
//              that moves its line one step at +K or -K and clears.
//   ERROR (6)  a calibration that can't succeed: err set, err_cause says why, and the
//              search stops on the safe code, both lines at P = 0 (the reset code: taps 0
//              and 1, no mixer unit), with PRE held high. Held until rst_n or en falls.
//   FORCE (7)  force path (force_en high): P_E = force_pos_e and P_O = force_pos_o from the
//              edge that enters DIV; both loops search linearly, one fine step a decision;
//              lock_e at the second reversal of the even loop's direction, lock_o at the
//              first of the odd loop's (the reversal that sets a flag takes no step); then
//              TRACK.
// Errors (err_cause):
//   1 CAUSE_SAT_E   the even search asked to move beyond an end (0 or 16 (NC-1)): no
//                   rising input edge within the line's span, or a detector stuck;
//   2 CAUSE_SAT_O   the same for the odd search (the duty's 50% point beyond the span);
//   3 CAUSE_TIMEOUT no lock (TRACK) within NTO CLK8 cycles of entering DIV.
//
// ---------------------------------------------------------------- status
//   lock_e, lock_o  set at the loop's lock decision; cleared when the loop loses lock (a run
//           of LRE, LRO equal tracking votes) and set again at a vote of the other sign that
//           ends a run of at most 2 KE (2 KO) equal votes: the loop dithers again (the
//           reversal that ends the long run, a loop arriving from afar, does not count).
//           lock = lock_e & lock_o.
//   lol_e, lol_o  sticky loss of lock: set with the clearing of lock_e / lock_o, held until
//           lol_clr, en or rst_n clears them. lol = lol_e | lol_o.
//           A locked bang-bang loop with the vote filter gives runs of about K (2) equal
//           votes. A lasting 20 ps change of the even loop's delay gives a run of about 25
//           at 1.6 ps a step (43 at the span row's least step, 0.94 ps), under LRE = 64.
//   sat_e, sat_o  the line's own loop asked to move beyond an end and the clamp held it; set
//           by a clipped request, cleared by the loop's next request that is not clipped
//           (for P_O the odd loop's own request, judged after the common move).
//   state, err, err_cause, pos_e, pos_o: as above (pos_* are the positions P_E, P_O).
//
// Timing structure: every move the loops can ask for is computed from the registers alone
// and a decision only selects one; the codes are decoded from the next position and
// registered, so the lines' inputs change once, just after the edge. (Before the
// synchronisers, pd_late arrived late in the period and the whole next state was computed
// four times, once for each value of {pd_late, dd_high}; now both bits leave flops.)
// Every flip-flop has an asynchronous active-low reset, and the state's reset value is
// all zeros (every encoding below is chosen for that).

`timescale 1ps/1ps

module tadlo_ctrl #(
    parameter int NC  = 24,    // coarse taps of each line (P has 9 bits: NC <= 32)
    parameter int KE  = 2,     // even tracking filter: votes for one step
    parameter int KO  = 2,     // odd tracking filter: votes for one step
    parameter int OS  = 32,    // odd coarse step (positions), a power of two
    parameter int LRE = 64,    // even loss of lock: equal tracking votes in a row
    parameter int LRO = 16,    // odd loss of lock: equal tracking votes in a row
    parameter int NTO = 128    // calibration time-out, CLK8 cycles from DIV to TRACK
) (
    input  logic          clk8,
    input  logic          rst_n,
    input  logic          en,
    input  logic          pd_late,
    input  logic          dd_high,
    input  logic          lol_clr,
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
    output logic [2:0]    state,
    output logic          lock_e,
    output logic          lock_o,
    output logic          lock,
    output logic          lol_e,
    output logic          lol_o,
    output logic          lol,
    output logic          sat_e,
    output logic          sat_o,
    output logic          err,
    output logic [1:0]    err_cause,
    output logic [8:0]    pos_e,
    output logic [8:0]    pos_o
);
    localparam int PMAX = 16 * (NC - 1);

    // ---------------------------------------------------------------- parameter checks
    if (NC < 3 || NC > 32) begin : g_bad_nc
        $error("tadlo_ctrl: NC = %0d; P has 9 bits, so 3 <= NC <= 32", NC);
    end
    if (OS < 4 || OS > 64 || (OS & (OS - 1)) != 0) begin : g_bad_os
        $error("tadlo_ctrl: OS = %0d must be a power of two from 4 to 64", OS);
    end
    if (KE < 1 || KE > 7 || KO < 1 || KO > 7) begin : g_bad_k
        $error("tadlo_ctrl: KE = %0d, KO = %0d must lie in 1 .. 7", KE, KO);
    end
    if (LRE < 2 * KE + 2 || LRO < 2 * KO + 2 || LRE > 255 || LRO > 255) begin : g_bad_lr
        $error("tadlo_ctrl: LRE = %0d, LRO = %0d must exceed a locked loop's runs (2K + 2) and stay under 256",
               LRE, LRO);
    end
    if (NTO < 16 || NTO > 1023) begin : g_bad_nto
        $error("tadlo_ctrl: NTO = %0d must lie in 16 .. 1023", NTO);
    end

    // ---------------------------------------------------------------- encodings
    localparam logic [2:0] S_RESET = 3'd0, S_DIV = 3'd1, S_EVEN = 3'd2, S_XFER = 3'd3,
                           S_ODD = 3'd4, S_TRACK = 3'd5, S_ERROR = 3'd6, S_FORCE = 3'd7;
    // Loop modes (the odd loop's IDLE is 0; the even loop's reset mode is COARSE).
    localparam logic [2:0] M_IDLE = 3'd0, M_COARSE = 3'd1, M_HALF = 3'd2, M_FINE = 3'd3,
                           M_TRACK = 3'd4;
    // Duty sequence: PRE, PRE, INT, CMP.
    localparam logic [1:0] D_PRE1 = 2'd0, D_PRE2 = 2'd1, D_INT = 2'd2, D_CMP = 2'd3;
    localparam logic [1:0] C_NONE = 2'd0, C_SAT_E = 2'd1, C_SAT_O = 2'd2, C_TIMEOUT = 2'd3;

    localparam int VW  = $clog2((KE > KO ? KE : KO) + 1) + 2;   // vote counters, signed
    localparam int REW = $clog2(LRE + 1);                       // run counters 0 .. LR
    localparam int ROW = $clog2(LRO + 1);
    localparam int HW  = $clog2(OS);                            // HALF step, up to OS/2
    localparam int TW  = $clog2(NTO + 1);                       // time-out counter
    localparam logic [HW-1:0] HS_E0 = HW'(8);                   // even HALF starts at -8
    localparam logic [HW-1:0] HS_O0 = HW'(OS / 2);              // odd HALF starts at -OS/2
    localparam logic signed [VW-1:0] V1  = VW'(1);
    localparam logic signed [VW-1:0] VKE = VW'(KE);
    localparam logic signed [VW-1:0] VKO = VW'(KO);

    // ---------------------------------------------------------------- state
    typedef struct packed {
        logic [2:0]           seq;      // sequencer state (S_*)
        logic [8:0]           pe;       // even position P_E
        logic [8:0]           po;       // odd position P_O
        logic [2:0]           em;       // even loop mode (M_*)
        logic [2:0]           om;       // odd loop mode
        logic                 e_arm;    // COARSE: a 0 has been read
        logic                 o_arm;
        logic                 e_dv;     // FINE: a direction exists
        logic                 o_dv;
        logic                 e_up;     // FINE: the last move was up
        logic                 o_up;
        logic                 e_rev;    // FINE: one reversal seen (the even loop needs two)
        logic [HW-1:0]        e_hs;     // HALF: size of the next move
        logic [HW-1:0]        o_hs;
        logic [1:0]           eph;      // even decision slot: 0, 1, 2 (decision at 2)
        logic [1:0]           dph;      // duty sequence phase (D_*)
        logic                 o_fresh;  // the INT behind the next duty decision began after the transfer
        logic signed [VW-1:0] ve;       // TRACK vote counters
        logic signed [VW-1:0] vo;
        logic [REW-1:0]       re;       // TRACK: equal votes in a row
        logic [ROW-1:0]       ro;
        logic                 e_lv;     // TRACK: the last vote
        logic                 o_lv;
        logic                 lock_e;
        logic                 lock_o;
        logic                 lol_e;
        logic                 lol_o;
        logic                 sat_e;
        logic                 sat_o;
        logic                 e_pend;   // an error found at the last edge: ERROR at this one
        logic                 err;
        logic [1:0]           cause;
        logic [TW-1:0]        tcnt;     // CLK8 cycles since DIV was entered
    } state_t;

    // Synchronisers (header): the first flop of each is the only one that sees its input.
    typedef struct packed {
        logic pd_s1, pd_s2, dd_s2, en_s1, en_s2, clr_s1, clr_s2;
    } sync_t;

    state_t s;           // registers
    sync_t  y;
    logic   dd_s1;       // at CLK8's falling edge

    // ---------------------------------------------------------------- next state
    function automatic logic [8:0] limitp(input logic [8:0] x);
        return (x > 9'(PMAX)) ? 9'(PMAX) : x;
    endfunction

    // P + d clamped to 0 .. PMAX: (position, clipped).
    function automatic logic [9:0] movep(input logic [8:0] p, input logic signed [11:0] d);
        logic signed [11:0] x;
        x = $signed({3'b000, p}) + d;
        if (x < 0)                       return {1'b1, 9'd0};
        else if (x > 12'sd0 + 12'(PMAX)) return {1'b1, 9'(PMAX)};
        else                             return {1'b0, x[8:0]};
    endfunction

    function automatic logic signed [11:0] hs12(input logic [HW-1:0] h);
        return $signed(12'(h));
    endfunction

    // The moves the loops can ask for, computed from the registers alone, so that a decision
    // only selects one (index MV_*): P_E + d clamped, whether d was clipped, and the move left
    // after the clamp; P_O + d for the odd loop's own moves, before the common move.
    localparam int NMV = 6;
    localparam logic [2:0] MV_HOLD = 3'd0, MV_UP1 = 3'd1, MV_DN1 = 3'd2, MV_UPC = 3'd3,
                           MV_UPHS = 3'd4, MV_DNHS = 3'd5;   // UPC: +16 (even), +OS (odd)
    typedef struct packed {
        logic [NMV-1:0][8:0]  mv;       // clampp(P_E + d)
        logic [NMV-1:0]       clip;     // P_E + d outside 0 .. PMAX
        logic [NMV-1:0][11:0] eff;      // clampp(P_E + d) - P_E
        logic [NMV-1:0][11:0] rq;       // P_O + d (odd moves)
    } moves_t;

    function automatic moves_t moves(input logic [8:0] pe, input logic [8:0] po,
                                     input logic [HW-1:0] ehs, input logic [HW-1:0] ohs);
        logic [NMV-1:0][8:0]  mv;
        logic [NMV-1:0]       clip;
        logic [NMV-1:0][11:0] eff, rq;
        logic signed [11:0]   d;
        logic [9:0]           m;
        for (int i = 0; i < NMV; i++) begin
            d = (i == 1) ? 12'sd1 : (i == 2) ? -12'sd1 : (i == 3) ? 12'sd16 :
                (i == 4) ? hs12(ehs) : (i == 5) ? -hs12(ehs) : 12'sd0;
            m = movep(pe, d);
            mv[i]   = m[8:0];
            clip[i] = m[9];
            eff[i]  = $signed({3'b000, m[8:0]}) - $signed({3'b000, pe});
            d = (i == 1) ? 12'sd1 : (i == 2) ? -12'sd1 : (i == 3) ? 12'sd0 + 12'(OS) :
                (i == 4) ? hs12(ohs) : (i == 5) ? -hs12(ohs) : 12'sd0;
            rq[i]   = $signed({3'b000, po}) + d;
        end
        return {mv, clip, eff, rq};
    endfunction

    moves_t mvs;
    assign mvs = moves(s.pe, s.po, s.e_hs, s.o_hs);

    // One CLK8 edge for synchronised detector values pl, dh.
    function automatic state_t step(input state_t c, input logic pl, input logic dh,
                                    input logic go, input logic clr, input logic frc,
                                    input logic [8:0] fpe, input logic [8:0] fpo,
                                    input logic [NMV-1:0][8:0] mv, input logic [NMV-1:0] clip,
                                    input logic [NMV-1:0][11:0] eff,
                                    input logic [NMV-1:0][11:0] rq);
        state_t             n;
        logic [2:0]         de;        // requested even move (MV_*)
        logic [2:0]         dodd;      // requested odd move, its own (MV_*)
        logic               req_e, req_o, search_e, search_o, dec_e, dec_o;
        logic               to_err;
        logic [1:0]         why;
        logic signed [11:0] de_eff, por;
        logic signed [VW-1:0] vs;

        n = c;
        de = MV_HOLD;  dodd = MV_HOLD;  req_e = 1'b0;  req_o = 1'b0;  to_err = 1'b0;  why = C_NONE;
        search_e = 1'b0;  search_o = 1'b0;  vs = '0;  de_eff = '0;  por = '0;
        dec_e = 1'b0;  dec_o = 1'b0;

        if (!go) begin
            n = '0;                                   // RESET: the reset state
        end else if (c.seq == S_RESET) begin
            // Enter DIV: load the start positions; INT begins at the next edge.
            n = '0;
            n.seq  = S_DIV;
            n.pe   = frc ? limitp(fpe) : 9'd0;
            n.po   = frc ? limitp(fpo) : 9'd0;
            n.em   = frc ? M_FINE : M_COARSE;
            n.om   = frc ? M_FINE : M_IDLE;
            n.e_hs = HS_E0;
            n.o_hs = HS_O0;
            n.dph  = D_PRE2;
        end else if (c.seq == S_ERROR) begin
            n = c;                                    // held until rst_n or en falls
        end else begin
            n.dph = c.dph + 2'd1;                     // PRE1 -> PRE2 -> INT -> CMP -> PRE1
            n.eph = (c.eph == 2'd2) ? 2'd0 : c.eph + 2'd1;
            if (c.seq != S_TRACK) n.tcnt = c.tcnt + 1'b1;
            if (c.seq == S_DIV && c.eph == 2'd2) n.seq = frc ? S_FORCE : S_EVEN;

            // ------------------------------------------------ even loop, every third edge
            dec_e = (c.eph == 2'd2);
            if (dec_e) begin
                case (c.em)
                    M_COARSE: begin
                        search_e = 1'b1;
                        if (pl && c.e_arm) begin
                            de = MV_DNHS;  n.e_hs = c.e_hs >> 1;  n.em = M_HALF;
                        end else begin
                            de = MV_UPC;
                            if (!pl) n.e_arm = 1'b1;
                        end
                        req_e = 1'b1;
                    end
                    M_HALF: begin
                        search_e = 1'b1;
                        de = pl ? MV_DNHS : MV_UPHS;
                        req_e = 1'b1;
                        n.e_hs = c.e_hs >> 1;
                        if (c.e_hs == HW'(1)) begin
                            n.em = M_TRACK;  n.lock_e = 1'b1;  n.ve = '0;  n.re = '0;
                            n.seq = S_XFER;
                        end
                    end
                    M_FINE: begin
                        search_e = 1'b1;
                        if (c.e_dv && (c.e_up == pl) && c.e_rev) begin
                            // Second reversal: locked, no step.
                            n.em = M_TRACK;  n.lock_e = 1'b1;  n.ve = '0;  n.re = '0;
                        end else begin
                            if (c.e_dv && (c.e_up == pl)) n.e_rev = 1'b1;
                            de = pl ? MV_DN1 : MV_UP1;
                            req_e = 1'b1;
                            n.e_dv = 1'b1;  n.e_up = !pl;
                        end
                    end
                    M_TRACK: begin
                        vs = pl ? c.ve - V1 : c.ve + V1;
                        if (vs >= VKE)       begin de = MV_UP1;  req_e = 1'b1;  n.ve = '0; end
                        else if (vs <= -VKE) begin de = MV_DN1;  req_e = 1'b1;  n.ve = '0; end
                        else                            n.ve = vs;
                        // Loss of lock: LRE equal votes in a row; regained at a vote of the
                        // other sign that ends a run of at most 2 KE (the loop dithers again).
                        if (c.re != '0 && c.e_lv == pl) n.re = (c.re == REW'(LRE)) ? c.re : c.re + 1'b1;
                        else                            n.re = REW'(1);
                        n.e_lv = pl;
                        if (n.re == REW'(LRE)) begin
                            if (c.lock_e) n.lol_e = 1'b1;
                            n.lock_e = 1'b0;
                        end else if (n.re == REW'(1) && c.re <= REW'(2 * KE)) begin
                            n.lock_e = 1'b1;      // a reversal after a short run: dithering
                        end
                    end
                    default: ;
                endcase
            end
            n.pe   = mv[de];
            de_eff = eff[de];
            if (req_e) n.sat_e = clip[de];
            if (req_e && search_e && clip[de]) begin to_err = 1'b1;  why = C_SAT_E; end

            // ------------------------------------------------ odd loop, one per sequence
            if (c.seq == S_XFER) begin
                // Code transfer (P_E does not move at this edge: its slot was the last one).
                // The duty sequence restarts with one PRE, so that INT begins at the next
                // edge, one CLK8 period after the new P_O reached the line (as after a duty
                // decision): the first duty decision comes 4 edges after the transfer.
                n.po = c.pe;  n.om = M_COARSE;  n.o_arm = 1'b0;  n.o_hs = HS_O0;
                n.o_fresh = 1'b0;  n.seq = S_ODD;  n.dph = D_PRE2;
            end else if (c.om != M_IDLE) begin
                if (c.dph == D_PRE2) n.o_fresh = 1'b1;      // INT begins at this edge
                dec_o = (c.dph == D_PRE1) && c.o_fresh;
                if (dec_o) begin
                    case (c.om)
                        M_COARSE: begin
                            search_o = 1'b1;  req_o = 1'b1;
                            if (dh && c.o_arm) begin
                                dodd = MV_DNHS;  n.o_hs = c.o_hs >> 1;  n.om = M_HALF;
                            end else begin
                                dodd = MV_UPC;
                                if (!dh) n.o_arm = 1'b1;
                            end
                        end
                        M_HALF: begin
                            search_o = 1'b1;  req_o = 1'b1;
                            dodd = dh ? MV_DNHS : MV_UPHS;
                            n.o_hs = c.o_hs >> 1;
                            if (c.o_hs == HW'(1)) begin
                                n.om = M_TRACK;  n.lock_o = 1'b1;  n.vo = '0;  n.ro = '0;
                            end
                        end
                        M_FINE: begin
                            search_o = 1'b1;
                            if (c.o_dv && (c.o_up == dh)) begin
                                // First reversal: locked, no step.
                                n.om = M_TRACK;  n.lock_o = 1'b1;  n.vo = '0;  n.ro = '0;
                            end else begin
                                dodd = dh ? MV_DN1 : MV_UP1;  req_o = 1'b1;
                                n.o_dv = 1'b1;  n.o_up = !dh;
                            end
                        end
                        M_TRACK: begin
                            vs = dh ? c.vo - V1 : c.vo + V1;
                            if (vs >= VKO)       begin dodd = MV_UP1;  req_o = 1'b1;  n.vo = '0; end
                            else if (vs <= -VKO) begin dodd = MV_DN1;  req_o = 1'b1;  n.vo = '0; end
                            else                            n.vo = vs;
                            if (c.ro != '0 && c.o_lv == dh) n.ro = (c.ro == ROW'(LRO)) ? c.ro : c.ro + 1'b1;
                            else                            n.ro = ROW'(1);
                            n.o_lv = dh;
                            if (n.ro == ROW'(LRO)) begin
                                if (c.lock_o) n.lol_o = 1'b1;
                                n.lock_o = 1'b0;
                            end else if (n.ro == ROW'(1) && c.ro <= ROW'(2 * KO)) begin
                                n.lock_o = 1'b1;
                            end
                        end
                        default: ;
                    endcase
                end
                // P_O + its own move + the common move (the even one's, after its clamp).
                por  = $signed(rq[dodd]) + de_eff;
                n.po = (por < 0) ? 9'd0 : (por > 12'sd0 + 12'(PMAX)) ? 9'(PMAX) : por[8:0];
                if (req_o) n.sat_o = (por < 0) || (por > 12'sd0 + 12'(PMAX));
                if (req_o && search_o && n.sat_o && !to_err) begin to_err = 1'b1;  why = C_SAT_O; end
            end else begin
                n.po = c.po;                          // odd idle: P_O holds (P = 0 in the normal flow)
            end

            // ------------------------------------------------ sequencer
            if ((c.seq == S_ODD || c.seq == S_FORCE) && n.lock_o && n.em == M_TRACK)
                n.seq = S_TRACK;
            if (!to_err && n.seq != S_TRACK && c.tcnt == TW'(NTO - 2)) begin
                to_err = 1'b1;  why = C_TIMEOUT;
            end
            // An error found here stops the loops at the next edge (a register between the
            // finding and the safe code keeps the clamp's compare off the codes' paths;
            // neither loop decides at two edges in a row, so nothing moves in between).
            if (to_err && !c.e_pend) begin n.e_pend = 1'b1;  n.cause = why; end
            if (c.e_pend) begin
                // Error: stop on the safe code (both lines at P = 0), PRE held high.
                n.seq = S_ERROR;  n.err = 1'b1;  n.cause = c.cause;  n.e_pend = 1'b0;
                n.pe = 9'd0;  n.po = 9'd0;  n.em = M_IDLE;  n.om = M_IDLE;
                n.dph = D_PRE1;  n.lock_e = 1'b0;  n.lock_o = 1'b0;
            end
            if (clr) begin n.lol_e = 1'b0;  n.lol_o = 1'b0; end
        end
        return n;
    endfunction

    // The next state and the codes it decodes to. The detectors' bits come from the
    // synchronisers' second flops, early in the period, so they enter the next-state logic
    // as any register does.
    state_t        s_n;
    logic [NC-1:0] ce_n, co_n;
    logic [15:0]   fe_n, fo_n;
    assign s_n = step(s, y.pd_s2, y.dd_s2, y.en_s2, y.clr_s2, force_en, force_pos_e, force_pos_o,
                      mvs.mv, mvs.clip, mvs.eff, mvs.rq);
    tadlo_dec #(.NC(NC)) u_dec_e (.p(s_n.pe), .c(ce_n), .f(fe_n));
    tadlo_dec #(.NC(NC)) u_dec_o (.p(s_n.po), .c(co_n), .f(fo_n));

    // ---------------------------------------------------------------- registers
    always_ff @(negedge clk8 or negedge rst_n)
        if (!rst_n) dd_s1 <= 1'b0;
        else        dd_s1 <= dd_high;

    always_ff @(posedge clk8 or negedge rst_n)
        if (!rst_n) y <= '0;
        else        y <= {pd_late, y.pd_s1, dd_s1, en, y.en_s1, lol_clr, y.clr_s1};  // field order

    always_ff @(posedge clk8 or negedge rst_n)
        if (!rst_n) s <= '0;
        else        s <= s_n;

    // Registered outputs: the codes decoded from the next position, PRE / INT / CMP from
    // the next phase, and the flags; reset values those of state zero (P = 0: taps 0 and 1).
    localparam logic [NC-1:0] C_RST = NC'(3);
    always_ff @(posedge clk8 or negedge rst_n)
        if (!rst_n) begin
            ce <= C_RST;  fe <= '0;  co <= C_RST;  fo <= '0;
            pre <= 1'b1;  intg <= 1'b0;  cmp <= 1'b0;
            lock <= 1'b0;  lol <= 1'b0;
        end else begin
            ce <= ce_n;  fe <= fe_n;  co <= co_n;  fo <= fo_n;
            pre  <= (s_n.dph == D_PRE1) || (s_n.dph == D_PRE2);
            intg <= (s_n.dph == D_INT);
            cmp  <= (s_n.dph == D_CMP);
            lock <= s_n.lock_e & s_n.lock_o;
            lol  <= s_n.lol_e | s_n.lol_o;
        end

    assign state     = s.seq;
    assign lock_e    = s.lock_e;
    assign lock_o    = s.lock_o;
    assign lol_e     = s.lol_e;
    assign lol_o     = s.lol_o;
    assign sat_e     = s.sat_e;
    assign sat_o     = s.sat_o;
    assign err       = s.err;
    assign err_cause = s.err ? s.cause : C_NONE;   // the cause is kept from the edge before
    assign pos_e     = s.pe;
    assign pos_o     = s.po;
endmodule
