// tadlo_dec: position P of one delay line -> its coarse taps C and mixer thermometer F.
//
// The map is the one of "Line codes" in the architecture page: P = 16 s + f, segment
// s = 0 .. NC-2, f = 0 .. 15, and the top end P = 16 (NC-1) is segment NC-2 with f = 16.
// In segment s the two selected taps are s and s+1 (Cs = Cs+1 = 1). The coarse section
// puts an even tap on TA and an odd tap on TB, so
//   even s: TA = tap s,   TB = tap s+1, n = f
//   odd s:  TA = tap s+1, TB = tap s,   n = 16 - f
// and with n mixer units on TB the output lies n/16 of the way from TA to TB: the delay
// grows by exactly 1/16 of a tap per step of P, and at each segment boundary the tap that
// is swapped is the one that has no weight in the mixer (n = 0 or n = 16 there), so the
// swap makes no delay step. F is a thermometer: F0 .. F(n-1) set.
//
// Pure combinational logic. The controller registers its outputs, so the line never sees
// the decoding's hazards. A P above the top end (unreachable: the controller clamps)
// decodes as the top end, so no input word leaves the line without a tap.

`timescale 1ps/1ps

module tadlo_dec #(
    parameter int NC = 28                 // coarse taps; P needs 9 bits, so NC <= 32
) (
    input  logic [8:0]    p,
    output logic [NC-1:0] c,
    output logic [15:0]   f
);

    // Written as two-level terms of P's bits, because the flow maps the logic without
    // restructuring it (the decoder ends the controller's longest paths):
    // - top end: P >= 16 (NC-1), i.e. P[8:4] >= NC-1 (P's low bits add nothing);
    // - taps: Ck = (s == k) || (s == k-1);
    // - mixer: with q = f in an even segment and 15 - f in an odd one, n > i holds for
    //   an even segment when q > i and for an odd one when q >= i (n = 16 - f), so
    //   Fi = ({q, s[0]} >= 2i + 1); at the top end n = 16 (s = NC-2 even) or 0 (odd).
    // Each compare with a constant is an AND/OR chain over the bits, MSB first.
    function automatic logic ge_const(input logic [4:0] x, input int k);
        logic r;
        r = 1'b1;                             // x >= k on no bits: equal, so true
        for (int b = 0; b < 5; b++)           // LSB first builds the MSB-first chain
            r = (((k >> b) & 1) != 0) ? (x[b] & r) : (x[b] | r);
        return (k > 31) ? 1'b0 : r;
    endfunction

    logic       top;     // the top end (or beyond): segment NC-2, f = 16
    logic [4:0] sp;      // P's segment bits
    logic       odd;     // an odd segment
    logic [3:0] q;       // f, or 15 - f in an odd segment

    assign sp  = p[8:4];
    assign top = ge_const(sp, NC - 1);
    assign odd = p[4];
    assign q   = odd ? ~p[3:0] : p[3:0];

    always_comb begin
        for (int k = 0; k < NC; k++)
            c[k] = top ? ((k == NC - 2) || (k == NC - 1))
                       : ((sp == 5'(k)) || (k > 0 && sp == 5'(k - 1)));
        for (int i = 0; i < 16; i++)
            f[i] = top ? (((NC - 2) % 2) == 0) : ge_const({q, odd}, 2 * i + 1);
    end
endmodule
