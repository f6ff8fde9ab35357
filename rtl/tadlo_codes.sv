// tadlo_codes: one delay line's code registers, C (coarse taps) and F (mixer thermometer),
// with the order of a step's two halves at a segment boundary.
//
// The decoder (tadlo_dec) maps a position P to C and F ("Line codes", Architecture and the
// contracts between blocks). Inside a segment a step of P changes F alone. A step across a
// segment boundary (16 s - 1 <-> 16 s, 1 <= s <= NC-2) changes C (one tap swapped) and F15
// (even s - 1 to odd s) or F0 (odd s - 1 to even s). Loaded on one edge, the swapped tap has
// weight 1/16 before the step (going up) or gets it with the step (going down), and an edge
// in flight between the two taps leaves the line displaced (design page "A line's codes
// changed while its edges are in flight"). So a +-1 step that crosses a boundary is loaded
// in two halves, on two CLK8 edges:
//   up   (16 s - 1 -> 16 s): hold C, load F(16 s) at the first edge: with the old taps, F at
//        the boundary's value puts all the weight on the tap that both positions share, which
//        is P = 16 s's delay; then C(16 s) at the next edge: the tap swapped has no weight.
//   down (16 s -> 16 s - 1): load C(16 s - 1), hold F(16 s) at the first edge: the tap swapped
//        has no weight and the delay is still P = 16 s's; then F(16 s - 1) at the next edge.
//   e.g. 79 -> 80: C(79) = taps 4, 5 with F(80) = 16 units on tap 5 = P 80's delay, then C(80)
//        swaps tap 4 for tap 6 at zero weight; 80 -> 79: C(79) with F(80), then F(79). The
//        odd boundaries alike: 95 -> 96 holds taps 5, 6 with F(96) = no unit (all on tap 6).
// Every intermediate word is a valid code (one even and one odd tap, adjacent; F a
// thermometer) that decodes to the position whose delay it gives.
// Going up the delay reaches its new value at the first edge; going down, at the second.
// The top end (P = 16 (NC-1), f = 16 of segment NC-2) shares C with P - 1, so no step there
// crosses a boundary. Every other move (a step inside a segment, or any move of more than one
// position: the searches' coarse and half steps, the force load, the transfer, the safe code
// of an error, RESET) loads both halves at once.
//
// Ports:
//   p     the line's next position (the controller's next-state value of P), 0 .. 16 (NC-1)
//   c, f  registered codes, reset to P = 0's (taps 0 and 1, no mixer unit)
//   half  registered: a second half is due at the next edge. At that edge the module loads
//         the whole code of p; the controller keeps p unchanged there (a move then would be
//         loaded at once, both halves together).
//
// The registers are loaded from p at every rising edge, so the codes change once, just
// after the edge; every flop has an asynchronous active-low reset.

`timescale 1ps/1ps

module tadlo_codes #(
    parameter int NC = 28                 // coarse taps; P has 9 bits, so NC <= 32
) (
    input  logic          clk8,
    input  logic          rst_n,
    input  logic [8:0]    p,
    output logic [NC-1:0] c,
    output logic [15:0]   f,
    output logic          half
);
    localparam int PMAX = 16 * (NC - 1);
    localparam logic [NC-1:0] C_RST = NC'(3);

    logic [8:0]    pq;        // the position whose code was last asked for
    logic [NC-1:0] c_n;
    logic [15:0]   f_n;
    logic [8:0]    pq_inc, pq_dec;
    logic          up_b, dn_b;    // from pq alone: a step up / down from pq crosses a boundary
    logic          up_x, dn_x;

    tadlo_dec #(.NC(NC)) u_dec (.p(p), .c(c_n), .f(f_n));

    // A step across a boundary: up, P = 16 s from pq = 16 s - 1 (pq's low bits 15, P's 0);
    // down, P = 16 s - 1 from pq = 16 s. The top end and P = 0 are no boundary.
    // p comes late in the period (the controller's next state); pq is a register. So
    // everything but p's match with pq + 1 or pq - 1 is formed from pq alone, and p meets
    // only two equality compares with register values, beside the decoder.
    assign pq_inc = pq + 9'd1;
    assign pq_dec = pq - 9'd1;
    assign up_b = (pq_inc[3:0] == 4'd0) && (pq_inc != 9'(PMAX));
    assign dn_b = (pq[3:0] == 4'd0) && (pq != 9'(PMAX));
    assign up_x = up_b && (p == pq_inc);
    assign dn_x = dn_b && (p == pq_dec);

    always_ff @(posedge clk8 or negedge rst_n)
        if (!rst_n) begin
            c <= C_RST;  f <= '0;  pq <= '0;  half <= 1'b0;
        end else begin
            pq <= p;
            if (!half && up_x) begin
                f <= f_n;  half <= 1'b1;          // first half up: F, C held
            end else if (!half && dn_x) begin
                c <= c_n;  half <= 1'b1;          // first half down: C, F held
            end else begin
                c <= c_n;  f <= f_n;  half <= 1'b0;
            end
        end
endmodule
