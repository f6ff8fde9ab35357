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
//   COARSE  P_O += 16 per decision, stopping at a 0 -> 1 flip of dd_high. With equal
//           codes Delta is near 0 and CKOUT's duty near 0% (a rail), so a working loop
//           reads 0 first; a 1 before any 0 (a compare that still saw the old odd code,
//           or a detector not yet settled) is not taken as the flip: subtracting from
//           there would read 0 at once and lock the odd loop at Delta = 0, the rail. The
//           same arming as the even loop; the flip moves -1 and enters FINE.
//   FINE    P_O -= 1 while dd_high = 1 (+1 while 0); the first reversal inside FINE (the
//           first flip back to dd_high = 0 after the coarse search) sets lock_o.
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

`timescale 1ps/1ps

module tadlo_ctrl #(
    parameter int NC = 24,   // coarse taps of each line
    parameter int KE = 2,    // even tracking filter: votes for one step
    parameter int KO = 2     // odd tracking filter: votes for one step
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
    output logic          lock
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

    // ---------------------------------------------------------------- next state
    logic [8:0]        pe_n, po_n;
    logic [1:0]        em_n, om_n;
    logic              e_arm_n, o_arm_n, e_dv_n, o_dv_n, e_up_n, o_up_n, e_rev_n;
    logic signed [VW-1:0] ve_n, vo_n;
    logic              o_fresh_n, lock_e_n, lock_o_n;
    logic              pre_n, intg_n, cmp_n;

    function automatic logic [8:0] clampp(input logic signed [11:0] x);
        if (x < 0)                    return 9'd0;
        else if (x > PMAX)            return 9'(PMAX);
        else                          return 9'(x);
    endfunction

    function automatic logic [8:0] limitp(input logic [8:0] x);
        return (x > 9'(PMAX)) ? 9'(PMAX) : x;
    endfunction

    always_comb begin
        logic signed [11:0] de, dov;        // requested moves
        logic [8:0]         pe_t;
        logic signed [11:0] de_eff;         // actual move of P_E after its clamp
        logic               dec_o;          // a duty decision at this edge
        logic signed [VW-1:0] vs;

        pe_n = pe;  po_n = po;  em_n = em;  om_n = om;
        e_arm_n = e_arm;  o_arm_n = o_arm;  e_dv_n = e_dv;  o_dv_n = o_dv;
        e_up_n = e_up;  o_up_n = o_up;  e_rev_n = e_rev;
        ve_n = ve;  vo_n = vo;  o_fresh_n = o_fresh;
        lock_e_n = lock_e;  lock_o_n = lock_o;
        pre_n = pre;  intg_n = intg;  cmp_n = cmp;
        // Every local is given a value on every path, so nothing holds a value (no latch
        // and no combinational loop).
        de = '0;  dov = '0;  vs = '0;  pe_t = pe;  de_eff = '0;  dec_o = 1'b0;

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
        end else begin
            // Duty detector phases: PRE -> INT -> CMP -> PRE.
            pre_n = cmp;  intg_n = pre;  cmp_n = intg;

            // ------------------------------------------------ even loop, every edge
            case (em)
                M_COARSE: begin
                    if (pd_late && e_arm) begin
                        de = -12'sd1;  em_n = M_FINE;
                        e_dv_n = 1'b1;  e_up_n = 1'b0;  e_rev_n = 1'b1;
                    end else begin
                        de = 12'sd16;
                        if (!pd_late) e_arm_n = 1'b1;
                    end
                end
                M_FINE: begin
                    if (e_dv && (e_up == pd_late) && e_rev) begin
                        // Second reversal: locked, no step; transfer unless forced.
                        em_n = M_TRACK;  ve_n = '0;  lock_e_n = 1'b1;
                    end else begin
                        if (e_dv && (e_up == pd_late)) e_rev_n = 1'b1;
                        de = pd_late ? -12'sd1 : 12'sd1;
                        e_dv_n = 1'b1;  e_up_n = !pd_late;
                    end
                end
                M_TRACK: begin
                    vs = ve + (pd_late ? -1 : 1);
                    if (vs >= KE)       begin de = 12'sd1;  ve_n = '0; end
                    else if (vs <= -KE) begin de = -12'sd1; ve_n = '0; end
                    else                      ve_n = vs;
                end
                default: ;
            endcase
            pe_t   = clampp(12'(signed'({3'b0, pe})) + de);
            de_eff = 12'(signed'({3'b0, pe_t})) - 12'(signed'({3'b0, pe}));
            pe_n   = pe_t;

            // ------------------------------------------------ odd loop, at the end of CMP
            dec_o = cmp && o_fresh && (om != M_IDLE);
            if (cmp && (om != M_IDLE)) o_fresh_n = 1'b1;
            if (dec_o) begin
                case (om)
                    M_COARSE: begin
                        if (dd_high && o_arm) begin
                            dov = -12'sd1;  om_n = M_FINE;  o_dv_n = 1'b1;  o_up_n = 1'b0;
                        end else begin
                            dov = 12'sd16;
                            if (!dd_high) o_arm_n = 1'b1;
                        end
                    end
                    M_FINE: begin
                        if (o_dv && (o_up == dd_high)) begin
                            // First reversal: locked, no step.
                            om_n = M_TRACK;  vo_n = '0;  lock_o_n = 1'b1;
                        end else begin
                            dov = dd_high ? -12'sd1 : 12'sd1;
                            o_dv_n = 1'b1;  o_up_n = !dd_high;
                        end
                    end
                    M_TRACK: begin
                        vs = vo + (dd_high ? -1 : 1);
                        if (vs >= KO)       begin dov = 12'sd1;  vo_n = '0; end
                        else if (vs <= -KO) begin dov = -12'sd1; vo_n = '0; end
                        else                      vo_n = vs;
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
                po_n = clampp(12'(signed'({3'b0, po})) + de_eff + dov);
            end
        end
    end

    // ---------------------------------------------------------------- codes
    logic [NC-1:0] ce_n, co_n;
    logic [15:0]   fe_n, fo_n;
    tadlo_dec #(.NC(NC)) u_dec_e (.p(pe_n), .c(ce_n), .f(fe_n));
    tadlo_dec #(.NC(NC)) u_dec_o (.p(po_n), .c(co_n), .f(fo_n));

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
            ce <= C_RST;  fe <= '0;  co <= C_RST;  fo <= '0;
            pre <= 1'b1;  intg <= 1'b0;  cmp <= 1'b0;
            lock_e <= 1'b0;  lock_o <= 1'b0;  lock <= 1'b0;
        end else begin
            started <= 1'b1;
            pe <= pe_n;  po <= po_n;  em <= em_n;  om <= om_n;
            e_arm <= e_arm_n;  o_arm <= o_arm_n;  e_dv <= e_dv_n;  o_dv <= o_dv_n;
            e_up <= e_up_n;  o_up <= o_up_n;  e_rev <= e_rev_n;
            ve <= ve_n;  vo <= vo_n;  o_fresh <= o_fresh_n;
            ce <= ce_n;  fe <= fe_n;  co <= co_n;  fo <= fo_n;
            pre <= pre_n;  intg <= intg_n;  cmp <= cmp_n;
            lock_e <= lock_e_n;  lock_o <= lock_o_n;  lock <= lock_e_n & lock_o_n;
        end
    end
endmodule
