// tadlo_ctrl: the even and odd controllers of Tadlo, clocked by CLK8 (input clock / 8).
//
// The locking flow is that of Section 3.1 of "A Design of a Dual Delay Line DLL with Wide
// Input Duty Cycle Range": the even counter adds until the phase detector's sign flips,
// then closes in on the flip; that marks the even line locked, starts the digital filter
// and passes the even code to the odd controller as its start; the odd controller does the
// same on the duty detector. Polarities and codes are those of the architecture page:
//   pd_late = 1: CKOUT (FB) is late, the even line must be shortened (P_E down).
//   dd_high = 1: CKOUT's duty is above 50%, the odd line must be shortened (P_O down).
// Each line's state is a position P = 0 .. 16 (NC-1); its code registers (tadlo_codes, one
// a line) turn the next position into C and F through tadlo_dec, and load a +-1 step that
// crosses a segment boundary in two halves on two edges (up: F, then C; down: C, then F),
// so that the tap swapped never carries weight. Going down, the delay therefore changes one
// edge after the position; tadlo_codes' flag `half` says that a second half lands at the
// next edge, and the cadence below is kept true with it.
//
// ---------------------------------------------------------------- reset
// rst_n is asserted asynchronously and released synchronously: it clears the two flops of
// the reset synchroniser (rs) at once, whose output rst_i resets every other flop; rst_i
// rises at the second CLK8 rising edge after rst_n rises.
//
// ---------------------------------------------------------------- synchronisers
// pd_late changes at FB's rising edges, whose phase to CLK8 depends on the code (at
// 4.8 GHz lock its compare falls t_rd + t_div4, 95.6 ps at tt and 126 ps at ss, before
// CLK8's edge), and dd_high comes from a comparator that resolves slowly near balance,
// which is where the duty loop locks. Each passes two flip-flops before any decision reads it:
//   pd_late: pd_s1 and pd_s2, both at CLK8's rising edge. The decision at edge m reads
//            pd_late as sampled at edge m - 2.
//   dd_high: dd_s1 at CLK8's falling edge in the middle of CMP, dd_s2 at the rising edge
//            that ends CMP. The comparator decides at CMP's rise (t_cq after the edge), so
//            it has half a CLK8 period to answer and dd_s1 half a period to resolve.
//   en and the six clears (lol_e_clr, lol_o_clr, sat_e_clr, sat_o_clr, err_clr,
//            low_room_clr; from a register block on its own bus clock): two rising-edge flops
//            each. A clear acts at one edge, the one at which its synchronised copy rises (a
//            third flop, clr_s3, keeps the copy of the edge before): held high, it acts once,
//            so a set at any later edge is kept. The register block holds it for at least two
//            CLK8 periods, so that the synchroniser sees it.
// Each first flop's input is its port alone, and its output drives the second flop alone.
// force_en and force_pos_e / _o are static configuration, not synchronised: they are read at
// one edge, the one that leaves RESET, which comes two CLK8 edges after en's rise has
// reached the enable's synchroniser (en qualifies them), and force_en is captured there into
// the state (frc); the sequencer uses that copy from then on. The register block holds them
// while en is high.
// The decision cadence matches that latency, so no decision acts on a stale value:
//   even loop: one decision every 3 CLK8 edges (eph = 2). A move at edge k reaches the
//            line t_cq after k; the compare sampled at k + 1 comes from an input edge that
//            entered the line at least 8T - 2T - t_rep - D(P) after the change, which is
//            after it while D(P) + t_rep + t_cq < 6T (1250 ps at 4.8 GHz); the decision at
//            k + 3 reads that sample. Tracking votes at the same cadence. A step down across
//            a segment boundary reaches the delay at k + 1 (its second half): eph holds at
//            that edge, so the next decision is at k + 4 and reads the sample of k + 2, taken
//            one edge after the delay changed, as above. (A step up gives its delay at k; the
//            hold is kept for it too, one rule for both.) The even line moves only at its
//            decisions, so it never moves at the edge where its second half lands.
//   odd loop: one decision per duty sequence PRE, PRE, INT, CMP (4 CLK8; INT is exactly
//            one CLK8 period). With INT from edge a to a + 1 and CMP from a + 1 to a + 2,
//            dd_s1 samples at a + 1.5, dd_s2 at a + 2, and the decision is taken at a + 3;
//            its move reaches the odd line t_cq after a + 3, one CLK8 period before the
//            next INT begins at a + 4, so every edge that leaves the line inside that INT
//            entered it after the move while D(P) + t_out < 8T - t_cq. INT never begins at
//            an edge where the odd line's delay is still changing: at the edge where its
//            second half lands (a step down decided at a + 3 reaches the delay at a + 4) or
//            where a deferred move is applied (below), PRE2 is held one more edge, so INT
//            begins one CLK8 after the delay's last change, as for any other move.
//            The 4 CLK8 cannot shrink with both synchroniser flops kept: INT is one period (the
//            detector's integration), dd_s1 needs CMP's half period, dd_s2 is the next rising
//            edge (a + 2), the state register the one after (a + 3), and a move made there
//            must pass the odd line before the next INT begins (a + 4); an INT begun at a + 3
//            would hold edges that entered the line before the move, a stale reading.
//   no line moves at the edge where its second half lands: a move of P_O there (the odd
//            loop's own decision, or the common move of an even decision) is deferred to the
//            next edge (the register pa carries the odd line's applied position, P_O but for
//            that edge; pos_o is pa). Decisions are at least 3 edges apart, so a deferral
//            lasts one edge and two never follow each other; a deferred odd decision reaches
//            the line at the edge where INT would have begun, which is then held as above.
//            The large moves (RESET, the force load, the transfer, the error's safe code, the
//            force path's fallback to the normal start) are loaded whole, both halves at once,
//            whatever is due.
//
// ---------------------------------------------------------------- sequencer (state)
//   RESET (0)  rst_n low, or en low: both lines at P = 0, PRE high, every live flag clear
//              (the sticky status is kept).
//   DIV   (1)  the dividers run (CLK8 ticks): force_en is captured and the start positions
//              are loaded (P_E = ESTART and P_O = 0, or the force positions) and held 3 CLK8
//              periods, until the
//              phase detector's answer to them has passed its synchroniser; the first even
//              decision is the edge that leaves DIV. Entered again from FORCE, with the
//              normal start positions and frc cleared, where the force path's odd search
//              finds no 50% point (FORCE's end).
//   EVEN  (2)  the even search from ESTART: COARSE, P_E += 16 per decision until a 0 -> 1 flip of
//              pd_late (a 1 read before any 0 is not the flip: the search is armed by a 0),
//              then HALF, a bisection of that step: -8 at the flip, then +-4, +-2, and
//              +-1 with lock_e set (down while pd_late = 1, up while 0). Every position
//              read stays on its side of the flip, so the +-1 move ends next to a read of
//              the other sign. The search restarts once from P = 0 (e_rst; its lock sets
//              low_room) where the search from ESTART would pass the top end, or where the
//              odd search from the lock it found fails (below: ODD's end).
//   XFER  (3)  one CLK8 period: P_O := P_E, and the duty sequence restarts with one PRE;
//              the even loop tracks from here on.
//   ODD   (4)  the odd search on dd_high: COARSE, P_O += OS per decision until a 0 -> 1
//              flip (armed by a 0, as the even search), then HALF: -OS/2, +-OS/4, ...,
//              +-1 with lock_o set. A decision is taken only if the INT behind it began
//              after the transfer. Every move of P_E is applied to P_O as well: both lines
//              follow an input phase change and the duty loop trims only their difference.
//              Where the odd search stands at an end and asks beyond it (no 50% point within
//              the span from this even lock) and the even search has not restarted yet, the
//              edge after it (where the error would be entered) goes back to EVEN instead:
//              both lines load P = 0 whole, the even search starts again from 0, armed
//              afresh, and its first decision is the third edge from there, as after DIV; a
//              lock one period lower, below ESTART, then gives the odd point half a period
//              lower too. Error 2 stands when the odd search from that lock fails as well.
//   TRACK (5)  both loops track: each has an up/down vote counter (+1 for 0, -1 for 1)
//              that moves its line one step at +K or -K and clears (one function, track,
//              for both loops).
//   ERROR (6)  a calibration that can't succeed: err set, err_cause says why, and the
//              search stops on the safe code, both lines at P = 0 (the reset code: taps 0
//              and 1, no mixer unit), with PRE held high. Held until rst_n or en falls.
//   FORCE (7)  force path (force_en high at the edge that entered DIV): P_E = force_pos_e
//              and P_O = force_pos_o from the edge that enters DIV; both loops search
//              linearly, one fine step a decision, from any start 0 .. 432.
//              Even: lock_e at the second reversal of its direction (no step). At an end with
//              a request beyond it, it escapes once: it moves away from the end while the
//              answer still points back to it, then searches on from the flip; it meets the
//              nearest rising edge in the direction of its first answer, or, escaping, the
//              nearest on the other side of its start. Error 1 where the other end is met too
//              (no rising edge in the span).
//              Odd: until lock_e its point moves with P_E. An even move is applied to P_O only
//              where it goes the odd loop's way (the common move, below at the odd loop); the
//              odd loop steps on its answers, escapes from every end it meets, and neither
//              locks nor fails; its first reversal sets o_rev, from which every even move
//              applies. From lock_e's edge on the point is still: lock_o at the first decision
//              where the loop has stood at its point since a reversal (o_rev), or at its
//              first reversal (no step); one escape from an end; the other end with a request
//              beyond it is the odd search's failure (no 50% point in the span from this even
//              lock), which is no error here: the edge after it enters DIV again with the
//              normal calibration's start (P_E = ESTART, P_O = 0, frc cleared), whose own
//              search, restart from P = 0 and time-out NTO follow, as from reset; its error 2
//              stands where the normal calibration has no lock either. Then TRACK.
// ESTART (64): where the even search starts. A lock must keep room below it: after lock a
// slower path (a temperature rise, a supply droop) is taken out by shortening the even line,
// and the line can shorten only by D(P_E) - D(0). Starting at ESTART, the first rising edge the
// search finds lies at least D(ESTART) - D(0) above the bottom end; an edge below it is passed
// and the loop locks one period later. Above, a faster path (a cooling, a supply rise) is
// taken out by lengthening both lines, and the odd line sits half a period above the even
// one: the lock must keep D_E + T/2 within the odd line's top after the path's largest
// speed-up. On a 24-tap line (top 368, ESTART 48) no start served both: at ff and 3.2 GHz
// the search from 48 takes the edge at 2T and a move from 105 C, 0.665 V to 0 C, 0.735 V
// leaves the odd line 46 ps short of its top (failure note "The odd line's room above a
// lock"). The line has 28 taps (top 432) and the search starts at 64 (a multiple of 16), which
// keeps room below and above for both lines over the operating range (the controller's page,
// "Design choices": the room of both lines, its figures and their runs).
// A search's step that would pass an end is clamped to it and the search goes on from there
// (a coarse step of P_O clipped at the top end, e.g. 402 + 32 -> 432, is then bisected from
// the end). Errors (err_cause):
//   1 CAUSE_SAT_E   the even search stands at an end (0 or 16 (NC-1)) and asks to move
//                   beyond it: no rising input edge within the line's span, or a detector
//                   stuck;
//   2 CAUSE_SAT_O   the same for the odd search's own request (the duty's 50% point beyond
//                   the span), from the even lock of the search restarted from 0 (the force
//                   path's odd failure enters the normal calibration instead);
//   3 CAUSE_TIMEOUT no lock (TRACK) within NTO CLK8 cycles of entering DIV, restarts included;
//                   in the force path within NTF (below), the normal calibration it falls back
//                   to counting NTO afresh from its own DIV.
//                   The longest calibration that locks is the search from ESTART to the top
//                   end (23 coarse decisions from 64 to 432 and 4 of the bisection: 27), the
//                   odd search's failure there (2 duty decisions at most), the search from 0 to
//                   a lock below ESTART (4 coarse decisions and 4 of the bisection: 8) and the
//                   odd search from it (15 coarse decisions, 432 / 32 and the flip's, and 4 of
//                   the bisection: 19), counted from DIV: 3 x 27, the transfer 1, 4 x 2, the
//                   restart 1, 3 x 8, the transfer 1, 4 x 19: 192 CLK8 edges with no edge held
//                   (NC = 24, ESTART = 48 gave 172 this way, as the searches' sweep read). At
//                   most 15 more where the odd line's second halves land or its moves are
//                   deferred (PRE2 held one edge each: one a common move, at most one every 6
//                   edges, 12 in an odd search of 19 decisions, 2 in the failed one, and the
//                   odd loop's own last +-1): 207 in all. The longest that ends in error 1 or 2
//                   enters ERROR 194 edges after DIV (the climb from 0 to the top end after the
//                   restart, 31 decisions; at most 4 more held edges). A lock must reach TRACK
//                   by edge NTO - 1 and the time-out's ERROR comes NTO = 216 edges after DIV:
//                   8 edges (two duty decisions) above the bound.
//                   NTF, the force path's (edges from the DIV that began it): the even search
//                   makes at most 432 moves to an end, 432 back across the span to the step
//                   beyond its edge (the escape's first move included) and the two decisions of
//                   the reversals: 866 decisions from the edge that leaves DIV (edge 3), 3 edges
//                   apart, one more at each of its landings (a +-1 step across one of the 26
//                   segment boundaries: at most 26 a leg and one at the reversal, 53): lock_e
//                   by edge 3 + 3 x 865 + 53 = 2651. From there the odd search stands still
//                   and starts from wherever the even search left it: at most 865 decisions
//                   (432 moves to an end, the escape and 431 more to the other end, then its
//                   lock or its failure), 4 edges apart, plus the edges where PRE2 is held:
//                   one at each of its own landings (53) and at most two for each common move
//                   (its landing, a deferral), the even loop tracking at most one step every 6
//                   edges: D <= 4 x 865 + 53 + 2 (D / 6 + 1), D <= 5272. The force path reaches
//                   TRACK, or finds its odd failure, by edge 2651 + 5272 = 7923 and enters the
//                   fallback's DIV at 7924 at most; NTF = 7956 leaves 32 edges above that. Bench
//                   logic's force sweep (ideal detectors) reads the longest force path from DIV
//                   to TRACK and to ERROR against NTF (the controller's page gives its figures).
//
// ---------------------------------------------------------------- status
//   lock_e, lock_o  set at the loop's lock decision; cleared when the loop loses lock (a run
//           of LRE, LRO equal tracking votes) and set again at a vote of the other sign that
//           ends a run of at most 2 KE (2 KO) equal votes: the loop dithers again (the
//           reversal that ends the long run, a loop arriving from afar, does not count).
//           lock = lock_e & lock_o.
//   sat_e, sat_o  live: the line's own loop asked to move beyond an end and the clamp held
//           it; set by a clipped request, cleared by the loop's next request that is not
//           clipped (for P_O the odd loop's own request, judged after the common move).
//   err, err_cause  live: the ERROR state and its cause; cleared in RESET.
//   sticky (kept through RESET, so en falling does not wipe them; reset by rst_n):
//     lol_e, lol_o     set when lock_e / lock_o is cleared by a loss of lock; lol = lol_e | lol_o.
//     sat_e_sticky, sat_o_sticky  set at every clipped request (the edges that set sat_e /
//                      sat_o).
//     err_sticky, err_sticky_cause  set with the cause at the edge that enters ERROR.
//     Each is cleared by its own clear (lol_e_clr, lol_o_clr, sat_e_clr, sat_o_clr,
//     err_clr, low_room_clr; the cause with err_sticky), through its synchroniser, at the one
//     edge where its synchronised copy rises; a set wins over a clear on the same edge, and
//     a set at any later edge is kept however long the clear stays high.
//           A locked bang-bang loop with the vote filter gives runs of about K (2) equal
//           votes. A lasting 20 ps change of the even loop's delay gives a run of about 25
//           at 1.6 ps a step (43 at the span row's least step, 0.94 ps), under LRE = 64.
//   state, pos_e, pos_o: as above (pos_e is P_E; pos_o the odd line's applied position).
//
// Timing structure: every move the loops can ask for is computed from the registers alone
// and a decision only selects one; the codes are registered in tadlo_codes from the next
// position, so the lines' inputs change once, just after the edge. (Before the
// synchronisers, pd_late arrived late in the period and the whole next state was computed
// four times, once for each value of {pd_late, dd_high}; now both bits leave flops.)
// Every flip-flop has an asynchronous active-low reset, and the state's reset value is
// all zeros (every encoding below is chosen for that).

`timescale 1ps/1ps

module tadlo_ctrl #(
    parameter int NC  = 28,    // coarse taps of each line (P has 9 bits: NC <= 32)
    parameter int KE  = 2,     // even tracking filter: votes for one step
    parameter int KO  = 2,     // odd tracking filter: votes for one step
    parameter int OS  = 32,    // odd coarse step (positions), a power of two
    parameter int LRE = 64,    // even loss of lock: equal tracking votes in a row
    parameter int LRO = 16,    // odd loss of lock: equal tracking votes in a row
    parameter int NTO = 216,   // calibration time-out, CLK8 cycles from DIV to TRACK
    parameter int NTF = 7956,  // the force path's time-out, CLK8 cycles from DIV to TRACK
    parameter int ESTART = 64  // the even search's start position, a multiple of 16
) (
    input  logic          clk8,
    input  logic          rst_n,
    input  logic          en,
    input  logic          pd_late,
    input  logic          dd_high,
    input  logic          lol_e_clr,
    input  logic          lol_o_clr,
    input  logic          sat_e_clr,
    input  logic          sat_o_clr,
    input  logic          err_clr,
    input  logic          low_room_clr,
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
    output logic          sat_e_sticky,
    output logic          sat_o_sticky,
    output logic          err,
    output logic [1:0]    err_cause,
    output logic          err_sticky,
    output logic [1:0]    err_sticky_cause,
    output logic          low_room,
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
    if (NTF < 16 || NTF > 8191) begin : g_bad_ntf
        $error("tadlo_ctrl: NTF = %0d must lie in 16 .. 8191", NTF);
    end
    if (ESTART < 0 || ESTART % 16 != 0 || ESTART > PMAX - 32) begin : g_bad_estart
        $error("tadlo_ctrl: ESTART = %0d must be a multiple of 16 from 0 to 16 (NC - 3)", ESTART);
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
    // The clears, in their synchroniser's bit order.
    localparam int X_LOLE = 0, X_LOLO = 1, X_SATE = 2, X_SATO = 3, X_ERR = 4, X_LOWR = 5, NX = 6;

    // Each register is as wide as its values need; the vote's function (track) works in the
    // wider VW and RW, and its results are kept in these widths.
    localparam int VW  = $clog2((KE > KO ? KE : KO) + 1) + 2;   // a vote's sum, signed, -K .. K
    localparam int VWE = $clog2(KE) + 1;    // the even vote counter as kept: -(KE-1) .. KE-1
    localparam int VWO = $clog2(KO) + 1;    // the odd one: -(KO-1) .. KO-1
    localparam int RW  = $clog2((LRE > LRO ? LRE : LRO) + 1);   // a run count, 0 .. LR
    localparam int RWE = $clog2(LRE + 1);   // the even run counter as kept, 0 .. LRE
    localparam int RWO = $clog2(LRO + 1);   // the odd one, 0 .. LRO
    localparam int HW  = $clog2(OS);        // the odd HALF step, OS/2 down to 1
    localparam int HWE = 4;                 // the even HALF step, 8 down to 1
    localparam int TW  = $clog2((NTF > NTO ? NTF : NTO) + 1);   // time-out counter
    localparam logic [HWE-1:0] HS_E0 = HWE'(8);                 // even HALF starts at -8
    localparam logic [HW-1:0] HS_O0 = HW'(OS / 2);              // odd HALF starts at -OS/2

    // ---------------------------------------------------------------- state
    typedef struct packed {
        logic [2:0]           seq;      // sequencer state (S_*)
        logic                 frc;      // force_en as read at the edge that left RESET
        logic [8:0]           pe;       // even position P_E
        logic [8:0]           po;       // odd position P_O, as the loops have moved it
        logic [8:0]           pa;       // odd position on the line's code registers (P_O but
                                        // for one edge after a move deferred at a landing)
        logic [2:0]           em;       // even loop mode (M_*)
        logic [2:0]           om;       // odd loop mode
        logic                 e_arm;    // COARSE: a 0 has been read
        logic                 o_arm;
        logic                 e_dv;     // FINE: a direction exists
        logic                 o_dv;
        logic                 e_up;     // FINE: the last move was up
        logic                 o_up;
        logic                 e_rev;    // FINE: one reversal seen (the even loop needs two)
        logic                 e_rst;    // COARSE: the search restarted from P = 0 (once)
        logic                 e_x;      // FINE: escaping from an end (moving away from it)
        logic                 e_xu;     // FINE: the search has escaped from an end (once)
        logic                 o_x;      // FINE: the odd loop escaping from an end
        logic                 o_xu;     // FINE: the odd loop has escaped once since lock_e
        logic                 o_rev;    // FINE: the odd loop has reversed once (at its 50%
                                        // point): the common move applies from then on
        logic [1:0]           o_sw;     // FINE: the odd loop's same-way decisions since its
                                        // last reversal (0, 1, 2 or more)
        logic [HWE-1:0]       e_hs;     // HALF: size of the next move
        logic [HW-1:0]        o_hs;
        logic [1:0]           eph;      // even decision slot: 0, 1, 2 (decision at 2)
        logic [1:0]           dph;      // duty sequence phase (D_*)
        logic                 o_fresh;  // the INT behind the next duty decision began after the transfer
        logic signed [VWE-1:0] ve;      // TRACK vote counters
        logic signed [VWO-1:0] vo;
        logic [RWE-1:0]       re;       // TRACK: equal votes in a row
        logic [RWO-1:0]       ro;
        logic                 e_lv;     // TRACK: the last vote
        logic                 o_lv;
        logic                 lock_e;
        logic                 lock_o;
        logic                 sat_e;    // live saturation flags
        logic                 sat_o;
        logic                 e_pend;   // an error found at the last edge: ERROR at this one
        logic                 err;      // live error (the ERROR state)
        logic [1:0]           cause;
        logic [TW-1:0]        tcnt;     // CLK8 cycles since DIV was entered
        // Sticky status: kept through RESET (en low), cleared by its clear or rst_n only.
        logic                 lol_e;
        logic                 lol_o;
        logic                 sat_e_st;
        logic                 sat_o_st;
        logic                 err_st;
        logic [1:0]           err_st_cause;
        logic                 low_room; // the even lock found by the search restarted from 0
    } state_t;

    // Synchronisers (header): the first flop of each is the only one that sees its input.
    typedef struct packed {
        logic          pd_s1, pd_s2, dd_s2, en_s1, en_s2;
        logic [NX-1:0] clr_s1, clr_s2, clr_s3;   // clr_s3: clr_s2 one edge later (its rise)
    } sync_t;

    logic [1:0] rs;      // reset synchroniser: rs[0], then rs[1]
    logic       rst_i;   // the synchronised reset, active low: resets every other flop
    state_t     s;       // registers
    sync_t      y;
    logic       dd_s1;   // at CLK8's falling edge
    logic       half_e, half_o;   // a line's second half lands at the next edge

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
    // only selects one (index MV_*): P_E + d clamped, whether d was clipped, and whether the
    // line already stands at the end that d points beyond (the searches' error, and the force
    // path's escape); for P_O the
    // same end flag, and P_O + d + e clamped with its clip flag for each common move e that
    // the even loop can add while the odd loop runs. The odd loop runs (its mode not IDLE)
    // only once the even loop is in FINE or TRACK (the force path, or after the transfer), so
    // the even move is then MV_HOLD, MV_UP1 or MV_DN1 and its effect after the clamp e is 0,
    // +1 (0 at the top end) or -1 (0 at P_E = 0). With every sum formed here, the odd line's
    // next position is a selection too, not an adder and a clamp after the decisions.
    localparam int NMV = 7;
    localparam logic [2:0] MV_HOLD = 3'd0, MV_UP1 = 3'd1, MV_DN1 = 3'd2, MV_UPC = 3'd3,
                           MV_UPHS = 3'd4, MV_DNHS = 3'd5,   // UPC: +16 (even), +OS (odd)
                           MV_ZERO = 3'd6;   // the even search's restart: P_E := 0 (a constant)
    typedef struct packed {
        logic [NMV-1:0][8:0]  mv;       // clampp(P_E + d)
        logic [NMV-1:0]       clip;     // P_E + d outside 0 .. PMAX
        logic [NMV-1:0]       eend;     // P_E at the end d points beyond
        logic [NMV-1:0]       oend;     // P_O at the end d points beyond
        logic [NMV-1:0][8:0]  omd, omz, omu;  // clampp(P_O + d + e), e = -1, 0, +1
        logic [NMV-1:0]       ocd, ocz, ocu;  // P_O + d + e outside 0 .. PMAX
    } moves_t;

    function automatic moves_t moves(input logic [8:0] pe, input logic [8:0] po,
                                     input logic [HWE-1:0] ehs, input logic [HW-1:0] ohs);
        logic [NMV-1:0][8:0]  mv;
        logic [NMV-1:0]       clip, eend, oend;
        logic [NMV-1:0][8:0]  omd, omz, omu;
        logic [NMV-1:0]       ocd, ocz, ocu;
        logic signed [11:0]   d;
        logic [9:0]           m;
        for (int i = 0; i < NMV; i++) begin
            d = (i == 1) ? 12'sd1 : (i == 2) ? -12'sd1 : (i == 3) ? 12'sd16 :
                (i == 4) ? $signed(12'(ehs)) : (i == 5) ? -$signed(12'(ehs)) : 12'sd0;
            m = movep(pe, d);
            mv[i]   = (i == 6) ? 9'd0 : m[8:0];
            clip[i] = (i == 6) ? 1'b0 : m[9];
            eend[i] = (i != 6) && ((d > 0 && pe == 9'(PMAX)) || (d < 0 && pe == 9'd0));
            d = (i == 1) ? 12'sd1 : (i == 2) ? -12'sd1 : (i == 3) ? 12'sd0 + 12'(OS) :
                (i == 4) ? hs12(ohs) : (i == 5) ? -hs12(ohs) : 12'sd0;
            oend[i] = (d > 0 && po == 9'(PMAX)) || (d < 0 && po == 9'd0);
            m = movep(po, d - 12'sd1);  omd[i] = m[8:0];  ocd[i] = m[9];
            m = movep(po, d);           omz[i] = m[8:0];  ocz[i] = m[9];
            m = movep(po, d + 12'sd1);  omu[i] = m[8:0];  ocu[i] = m[9];
        end
        return {mv, clip, eend, oend, omd, omz, omu, ocd, ocz, ocu};
    endfunction

    moves_t mvs;
    assign mvs = moves(s.pe, s.po, s.e_hs, s.o_hs);

    // One tracking vote of either loop (written once, used by both): the vote b (1: the
    // detector says shorten) on the counter v; a step at +-K, which clears it. Loss of lock:
    // LR equal votes in a row (run counter r, last vote lv) clear lock, and set the sticky
    // loss of lock if lock was set; lock is set again at a vote of the other sign that ends a
    // run of at most 2 K (the loop dithers again; the reversal that ends a long run does not).
    typedef struct packed {
        logic                 up, dn;   // step the line one position
        logic signed [VW-1:0] v;
        logic [RW-1:0]        r;
        logic                 lv;
        logic                 lock;
        logic                 lol;      // lock lost at this vote
    } trk_t;

    function automatic trk_t track(input logic signed [VW-1:0] v, input logic [RW-1:0] r,
                                   input logic lv, input logic lk, input logic b,
                                   input logic signed [VW-1:0] k, input logic [RW-1:0] lr,
                                   input logic [RW-1:0] k2);
        trk_t               t;
        logic signed [VW-1:0] vs;
        vs     = b ? v - VW'(1) : v + VW'(1);
        t.up   = (vs >= k);
        t.dn   = (vs <= -k);
        t.v    = (t.up || t.dn) ? '0 : vs;
        if (r != '0 && lv == b) t.r = (r == lr) ? r : r + 1'b1;
        else                    t.r = RW'(1);
        t.lv   = b;
        t.lock = lk;
        t.lol  = 1'b0;
        if (t.r == lr) begin
            t.lol  = lk;
            t.lock = 1'b0;
        end else if (t.r == RW'(1) && r <= k2) begin
            t.lock = 1'b1;
        end
        return t;
    endfunction

    // One CLK8 edge for synchronised detector values pl, dh, the synchronised enable go and
    // clears clr; he / ho: the even / odd line's second half of a boundary step lands at this
    // edge (tadlo_codes' flags).
    function automatic state_t step(input state_t c, input logic pl, input logic dh,
                                    input logic go, input logic [NX-1:0] clr, input logic frc,
                                    input logic [8:0] fpe, input logic [8:0] fpo,
                                    input logic he, input logic ho,
                                    input logic [NMV-1:0][8:0] mv, input logic [NMV-1:0] clip,
                                    input logic [NMV-1:0] eend, input logic [NMV-1:0] oend,
                                    input logic [NMV-1:0][8:0] omd, input logic [NMV-1:0][8:0] omz,
                                    input logic [NMV-1:0][8:0] omu, input logic [NMV-1:0] ocd,
                                    input logic [NMV-1:0] ocz, input logic [NMV-1:0] ocu);
        state_t             n;
        trk_t               t;
        logic [2:0]         de;        // requested even move (MV_*)
        logic [2:0]         dodd;      // requested odd move, its own (MV_*)
        logic               req_e, req_o, search_e, search_o, dec_e, dec_o, hold_int;
        logic               to_err, set_lole, set_lolo, set_sate, set_sato, set_err, set_lowr;
        logic [1:0]         why;
        logic               ecu, ecd;  // the common move after its clamp: +1, -1 (else 0)
        logic               cm;        // the common move applies at this edge
        logic               elock;     // the even loop locks at this edge (force path)
        logic [2:0]         e_ward, e_away, o_ward, o_away;   // the answer's move, its opposite
        logic               o_back;    // escaping, and the answer still points back to the end

        n = c;
        de = MV_HOLD;  dodd = MV_HOLD;  req_e = 1'b0;  req_o = 1'b0;  to_err = 1'b0;  why = C_NONE;
        search_e = 1'b0;  search_o = 1'b0;  ecu = 1'b0;  ecd = 1'b0;  hold_int = 1'b0;
        dec_e = 1'b0;  dec_o = 1'b0;  t = '0;  cm = 1'b0;  elock = 1'b0;
        e_ward = pl ? MV_DN1 : MV_UP1;  e_away = pl ? MV_UP1 : MV_DN1;
        o_ward = dh ? MV_DN1 : MV_UP1;  o_away = dh ? MV_UP1 : MV_DN1;
        o_back = c.o_x && (c.o_up == dh);
        set_lole = 1'b0;  set_lolo = 1'b0;  set_sate = 1'b0;  set_sato = 1'b0;  set_err = 1'b0;
        set_lowr = 1'b0;

        if (!go) begin
            n = '0;                                   // RESET (sticky status below)
        end else if (c.seq == S_RESET || (c.e_pend && c.cause == C_SAT_O && c.frc)) begin
            // Enter DIV: read force_en once, load the start positions; INT begins at the
            // next edge. The force path enters DIV again, as the normal calibration (frc
            // cleared), at the edge after its odd search found no 50% point from the even
            // lock its linear search met (the error 2 it would have entered): the even lock
            // it met is set by the start, and another rising edge, a period away, moves the
            // odd point by a period, which brings it into the span where the span exceeds a
            // period and holds that edge. The normal calibration (its search from ESTART,
            // its restart from P = 0, its own time-out NTO from here) locks where it does
            // from reset; its error 2 stands where it finds no lock either. The sticky
            // status is kept (below); the time-out counter starts again here.
            n = '0;
            n.seq  = S_DIV;
            n.frc  = frc && c.seq == S_RESET;
            n.pe   = n.frc ? limitp(fpe) : 9'(ESTART);
            n.po   = n.frc ? limitp(fpo) : 9'd0;
            n.pa   = n.po;
            n.em   = n.frc ? M_FINE : M_COARSE;
            n.om   = n.frc ? M_FINE : M_IDLE;
            n.e_hs = HS_E0;
            n.o_hs = HS_O0;
            n.dph  = D_PRE2;
        end else if (c.seq == S_ERROR) begin
            n = c;                                    // held until rst_n or en falls
        end else begin
            // INT does not begin at an edge where the odd line's delay is still changing: its
            // second half lands here, or a move deferred at the last edge is applied here.
            hold_int = (c.dph == D_PRE2) && (ho || (c.pa != c.po));
            n.dph = hold_int ? c.dph : c.dph + 2'd1;  // PRE1 -> PRE2 (-> PRE2) -> INT -> CMP -> PRE1
            // The even slot holds while the even line's second half lands (a step down
            // reaches the delay one edge late; the next decision reads a sample after it).
            n.eph = he ? c.eph : (c.eph == 2'd2) ? 2'd0 : c.eph + 2'd1;
            if (c.seq != S_TRACK) n.tcnt = c.tcnt + 1'b1;
            if (c.seq == S_DIV && c.eph == 2'd2) n.seq = c.frc ? S_FORCE : S_EVEN;

            // ------------------------------------------------ even loop, every third edge
            dec_e = (c.eph == 2'd2) && !he;
            if (dec_e) begin
                case (c.em)
                    M_COARSE: begin
                        search_e = 1'b1;
                        if (pl && c.e_arm) begin
                            de = MV_DNHS;  n.e_hs = c.e_hs >> 1;  n.em = M_HALF;
                        end else if (eend[MV_UPC] && !c.e_rst) begin
                            // The search from ESTART would pass the top end: no rising edge
                            // at or above ESTART. Restart once from P = 0 (a lock with less
                            // room below is better than none), armed afresh.
                            de = MV_ZERO;  n.e_rst = 1'b1;  n.e_arm = 1'b0;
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
                        if (c.e_hs == HWE'(1)) begin
                            n.em = M_TRACK;  n.lock_e = 1'b1;  n.ve = '0;  n.re = '0;
                            n.seq = S_XFER;
                            set_lowr = c.e_rst;        // locked by the search from 0
                        end
                    end
                    M_FINE: begin
                        // The force path's linear search, one step a decision. At an end with
                        // a request beyond it the search escapes once: it moves away from the
                        // end while the answer still points back to it (the phase region the
                        // start lies in, which holds no rising edge between the start and
                        // that end), then searches on from the flip. Reaching the other end
                        // with a request beyond it, escaping or searching on, is error 1:
                        // both legs together crossed the whole span without a rising edge.
                        search_e = 1'b1;
                        req_e = 1'b1;
                        if (c.e_x && (c.e_up == pl)) begin
                            de = e_away;               // escaping: on, away from the end
                        end else if (c.e_dv && (c.e_up == pl) && c.e_rev) begin
                            // Second reversal: locked, no step.
                            n.em = M_TRACK;  n.lock_e = 1'b1;  n.ve = '0;  n.re = '0;
                            req_e = 1'b0;  elock = 1'b1;
                        end else if (eend[e_ward] && !c.e_xu) begin
                            // At an end asking beyond it: escape (no clipped request).
                            de = e_away;
                            n.e_x = 1'b1;  n.e_xu = 1'b1;  n.e_rev = 1'b0;
                            n.e_dv = 1'b1;  n.e_up = pl;
                        end else begin
                            if (c.e_dv && (c.e_up == pl)) n.e_rev = 1'b1;
                            de = e_ward;
                            n.e_dv = 1'b1;  n.e_up = !pl;  n.e_x = 1'b0;
                        end
                    end
                    M_TRACK: begin
                        t = track(VW'($signed(c.ve)), RW'(c.re), c.e_lv, c.lock_e, pl, VW'(KE), RW'(LRE),
                                  RW'(2 * KE));
                        de = t.up ? MV_UP1 : t.dn ? MV_DN1 : MV_HOLD;
                        req_e = t.up || t.dn;
                        n.ve = VWE'(t.v);  n.re = RWE'(t.r);  n.e_lv = t.lv;  n.lock_e = t.lock;
                        set_lole = t.lol;
                    end
                    default: ;
                endcase
            end
            n.pe   = mv[de];
            if (req_e) n.sat_e = clip[de];
            set_sate = req_e && clip[de];
            // A search stops in error only when the line already stands at the end that its
            // request points beyond; a request clipped on its way there is clamped and the
            // search goes on from the end.
            if (req_e && search_e && eend[de]) begin to_err = 1'b1;  why = C_SAT_E; end

            // ------------------------------------------------ odd loop, one per sequence
            if (c.seq == S_XFER) begin
                // Code transfer (P_E does not move at this edge: its slot was the last one).
                // The duty sequence restarts with one PRE, so that INT begins at the next
                // edge, one CLK8 period after the new P_O reached the line (as after a duty
                // decision): the first duty decision comes 4 edges after the transfer.
                n.po = c.pe;  n.om = M_COARSE;  n.o_arm = 1'b0;  n.o_hs = HS_O0;
                n.o_fresh = 1'b0;  n.seq = S_ODD;  n.dph = D_PRE2;
            end else if (c.om != M_IDLE) begin
                if (c.dph == D_PRE2 && !hold_int) n.o_fresh = 1'b1;   // INT begins at this edge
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
                            // The force path's odd search, one step a decision. Until the even
                            // loop has locked its point moves with P_E: the odd loop follows
                            // it (a reversal sets o_rev and steps), escapes from an end as
                            // often as it meets one, and neither locks nor fails. From lock_e's
                            // edge on it searches a still point: lock_o below (no step); at an
                            // end with a request beyond it one escape, as the even search's
                            // (o_xu counts it from the edge after lock_e); the other end with a
                            // request beyond it is the odd search's failure (error 2's
                            // condition, which enters the normal calibration).
                            search_o = 1'b1;  req_o = 1'b1;
                            if (o_back && (c.em == M_TRACK || !oend[o_away])) begin
                                dodd = o_away;         // escaping: on, away from the end
                            end else if (!c.o_x && (c.em == M_TRACK || elock) &&
                                         ((c.o_dv && (c.o_up == dh)) ||
                                          (c.o_rev && !oend[o_ward] && c.o_sw <= 2'd1))) begin
                                // Locked, no step: at the first reversal on the still point,
                                // or at the first decision from lock_e's edge on where the loop
                                // has stood at its point since a reversal before it (o_rev: its
                                // steps since went on around the point, every even move applied
                                // to P_O as well, so the INT behind the decision saw one
                                // difference P_O - P_E) with at most one same-way decision since
                                // its last reversal (o_sw): a loop that has gone on the same way
                                // for two decisions or more is following a point that moves away
                                // from it, and its point is not bracketed (failure note "The force
                                // path's odd lock at a line end"). The even lock takes no step, so
                                // the point is still from its edge on.
                                n.om = M_TRACK;  n.lock_o = 1'b1;  n.vo = '0;  n.ro = '0;
                                req_o = 1'b0;
                            end else if (oend[o_ward] && (c.em != M_TRACK || !c.o_xu)) begin
                                // At an end asking beyond it: escape (no clipped request).
                                dodd = o_away;
                                n.o_x = 1'b1;  n.o_xu = (c.em == M_TRACK);  n.o_rev = 1'b0;
                                n.o_dv = 1'b1;  n.o_up = dh;  n.o_sw = 2'd0;
                            end else begin
                                if (!c.o_x && c.o_dv && (c.o_up == dh)) n.o_rev = 1'b1;
                                // Same-way decisions since the last reversal, saturating at 2.
                                n.o_sw = (c.o_dv && (c.o_up != dh) && c.o_sw != 2'd2) ? c.o_sw + 2'd1 :
                                         (c.o_dv && (c.o_up != dh)) ? c.o_sw : 2'd0;
                                dodd = o_ward;
                                n.o_dv = 1'b1;  n.o_up = !dh;  n.o_x = 1'b0;
                            end
                        end
                        M_TRACK: begin
                            t = track(VW'($signed(c.vo)), RW'(c.ro), c.o_lv, c.lock_o, dh, VW'(KO), RW'(LRO),
                                      RW'(2 * KO));
                            dodd = t.up ? MV_UP1 : t.dn ? MV_DN1 : MV_HOLD;
                            req_o = t.up || t.dn;
                            n.vo = VWO'(t.v);  n.ro = RWO'(t.r);  n.o_lv = t.lv;  n.lock_o = t.lock;
                            set_lolo = t.lol;
                        end
                        default: ;
                    endcase
                end
                // The common move (the even move after its clamp) applies from the even
                // loop's lock on (TRACK; in the normal path the odd loop runs only from there).
                // In the force path, before the even lock, an even move is acquisition, not an
                // input phase change: the odd point's final position is set by the input and
                // the even lock, and P_O is a position of its own. There an even move is
                // applied to P_O only where it carries P_O the way the odd loop's answer asks
                // (its direction now, or from its last decision): a move the other way is
                // left out, which brings the odd point, that moves with P_E, nearer to P_O.
                // So no even move takes P_O away from its point, and each one left out does
                // a step of the odd search. From the odd loop's first reversal on (o_rev: it
                // stands at its point relative to the present P_E) every even move applies,
                // as in tracking.
                cm  = (c.em == M_TRACK) || c.o_rev ||
                      (dec_o ? ((dodd == MV_UP1) ? (de == MV_UP1) : (dodd == MV_DN1) && (de == MV_DN1))
                             : c.o_dv && (c.o_up ? (de == MV_UP1) : (de == MV_DN1)));
                ecu = cm && (de == MV_UP1) && !clip[MV_UP1];
                ecd = cm && (de == MV_DN1) && !clip[MV_DN1];
                // P_O + its own move + the common move (the even one's, after its clamp),
                // clamped: one of the sums formed from the registers (moves).
                n.po = ecu ? omu[dodd] : ecd ? omd[dodd] : omz[dodd];
                if (req_o) n.sat_o = ecu ? ocu[dodd] : ecd ? ocd[dodd] : ocz[dodd];
                set_sato = req_o && (ecu ? ocu[dodd] : ecd ? ocd[dodd] : ocz[dodd]);
                if (req_o && search_o && oend[dodd] && !to_err) begin to_err = 1'b1;  why = C_SAT_O; end
            end else begin
                n.po = c.po;                          // odd idle: P_O holds (P = 0 in the normal flow)
            end
            // The even lock ends an escape of the odd loop begun before it: the answers it
            // escaped on came from a moving point, so the search starts afresh from where it
            // stands (no direction, hence no reversal at its next decision).
            if (elock && n.o_x) begin n.o_x = 1'b0;  n.o_dv = 1'b0; end
            // The odd line's code follows P_O, except at the edge where its second half
            // lands: a move of P_O there (an odd decision or the common move) reaches the
            // line one edge later.
            n.pa = ho ? c.pa : n.po;

            // ------------------------------------------------ sequencer
            if ((c.seq == S_ODD || c.seq == S_FORCE) && n.lock_o && n.em == M_TRACK)
                n.seq = S_TRACK;
            if (!to_err && n.seq != S_TRACK && c.tcnt == (c.frc ? TW'(NTF - 2) : TW'(NTO - 2))) begin
                to_err = 1'b1;  why = C_TIMEOUT;
            end
            // An error found here stops the loops at the next edge (a register between the
            // finding and the safe code keeps the clamp's compare off the codes' paths;
            // neither loop decides at two edges in a row, so nothing moves in between).
            if (to_err && !c.e_pend) begin n.e_pend = 1'b1;  n.cause = why; end
            if (c.e_pend && c.cause == C_SAT_O && !c.frc && !c.e_rst) begin
                // The odd search from the lock that the search from ESTART found stands at
                // its end with no 50% point: a lock one period lower, below ESTART, may hold
                // it. Restart the even search once from P = 0, armed afresh, as its own
                // restart does (e_rst: low_room at its lock, error 1 at the top end); error 2
                // stands only if the odd search from that lock fails too. Both lines load
                // P = 0 whole, as for the error's safe code, and the first decision is the
                // third edge from here, as after DIV. A time-out found at this edge stays
                // pending.
                n.seq = S_EVEN;  n.e_pend = to_err;  n.cause = why;
                n.pe = 9'd0;  n.po = 9'd0;  n.pa = 9'd0;  n.eph = 2'd0;
                n.em = M_COARSE;  n.e_arm = 1'b0;  n.e_rst = 1'b1;  n.e_hs = HS_E0;
                n.om = M_IDLE;  n.lock_e = 1'b0;  n.lock_o = 1'b0;
            end else if (c.e_pend) begin
                // Error: stop on the safe code (both lines at P = 0), PRE held high.
                n.seq = S_ERROR;  n.err = 1'b1;  n.cause = c.cause;  n.e_pend = 1'b0;
                n.pe = 9'd0;  n.po = 9'd0;  n.pa = 9'd0;  n.em = M_IDLE;  n.om = M_IDLE;
                n.dph = D_PRE1;  n.lock_e = 1'b0;  n.lock_o = 1'b0;
                set_err = 1'b1;
            end
        end

        // ------------------------------------------------ sticky status
        // Set by its event, cleared by its clear; a set wins over a clear on the same edge.
        // RESET (en low) keeps them; only rst_n resets them.
        n.lol_e    = set_lole || (c.lol_e    && !clr[X_LOLE]);
        n.lol_o    = set_lolo || (c.lol_o    && !clr[X_LOLO]);
        n.sat_e_st = set_sate || (c.sat_e_st && !clr[X_SATE]);
        n.sat_o_st = set_sato || (c.sat_o_st && !clr[X_SATO]);
        n.err_st   = set_err  || (c.err_st   && !clr[X_ERR]);
        n.err_st_cause = set_err ? c.cause : clr[X_ERR] ? C_NONE : c.err_st_cause;
        n.low_room = set_lowr || (c.low_room && !clr[X_LOWR]);
        return n;
    endfunction

    // The next state. The detectors' bits come from the synchronisers' second flops, early
    // in the period, so they enter the next-state logic as any register does.
    // A clear acts at the edge where its synchronised copy rises (once, however long it is held).
    logic [NX-1:0] clr_act;
    assign clr_act = y.clr_s2 & ~y.clr_s3;
    state_t s_n;
    assign s_n = step(s, y.pd_s2, y.dd_s2, y.en_s2, clr_act, force_en, force_pos_e, force_pos_o,
                      half_e, half_o, mvs.mv, mvs.clip, mvs.eend, mvs.oend, mvs.omd, mvs.omz, mvs.omu,
                      mvs.ocd, mvs.ocz, mvs.ocu);

    // The lines' code registers, one tadlo_codes a line: the even line follows P_E, the odd
    // line its applied position.
    tadlo_codes #(.NC(NC)) u_code_e (.clk8(clk8), .rst_n(rst_i), .p(s_n.pe), .c(ce), .f(fe),
                                     .half(half_e));
    tadlo_codes #(.NC(NC)) u_code_o (.clk8(clk8), .rst_n(rst_i), .p(s_n.pa), .c(co), .f(fo),
                                     .half(half_o));

    // ---------------------------------------------------------------- registers
    // Reset: asserted at once by rst_n (it clears both flops of rs), released two CLK8 edges
    // after rst_n rises; rst_i resets every other flop.
    always_ff @(posedge clk8 or negedge rst_n)
        if (!rst_n) rs <= 2'b00;
        else        rs <= {rs[0], 1'b1};
    assign rst_i = rs[1];

    always_ff @(negedge clk8 or negedge rst_i)
        if (!rst_i) dd_s1 <= 1'b0;
        else        dd_s1 <= dd_high;

    always_ff @(posedge clk8 or negedge rst_i)
        if (!rst_i) y <= '0;
        else        y <= {pd_late, y.pd_s1, dd_s1, en, y.en_s1,                    // field order
                          {low_room_clr, err_clr, sat_o_clr, sat_e_clr, lol_o_clr, lol_e_clr}, y.clr_s1, y.clr_s2};

    always_ff @(posedge clk8 or negedge rst_i)
        if (!rst_i) s <= '0;
        else        s <= s_n;

    // Registered outputs: PRE / INT / CMP from the next phase, lock and lol from the next
    // flags; reset values those of state zero.
    always_ff @(posedge clk8 or negedge rst_i)
        if (!rst_i) begin
            pre <= 1'b1;  intg <= 1'b0;  cmp <= 1'b0;
            lock <= 1'b0;  lol <= 1'b0;
        end else begin
            pre  <= (s_n.dph == D_PRE1) || (s_n.dph == D_PRE2);
            intg <= (s_n.dph == D_INT);
            cmp  <= (s_n.dph == D_CMP);
            lock <= s_n.lock_e & s_n.lock_o;
            lol  <= s_n.lol_e | s_n.lol_o;
        end

    assign state            = s.seq;
    assign lock_e           = s.lock_e;
    assign lock_o           = s.lock_o;
    assign lol_e            = s.lol_e;
    assign lol_o            = s.lol_o;
    assign sat_e            = s.sat_e;
    assign sat_o            = s.sat_o;
    assign sat_e_sticky     = s.sat_e_st;
    assign sat_o_sticky     = s.sat_o_st;
    assign err              = s.err;
    assign err_cause        = s.err ? s.cause : C_NONE;   // the cause is kept from the edge before
    assign err_sticky       = s.err_st;
    assign err_sticky_cause = s.err_st_cause;
    assign low_room         = s.low_room;
    assign pos_e            = s.pe;
    assign pos_o            = s.pa;
endmodule
