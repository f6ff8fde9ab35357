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
    parameter int NC = 24                 // coarse taps; P needs 9 bits, so NC <= 32
) (
    input  logic [8:0]    p,
    output logic [NC-1:0] c,
    output logic [15:0]   f
);
    localparam int PMAX = 16 * (NC - 1);

    logic [4:0] s;       // segment
    logic [4:0] fr;      // 0 .. 16
    logic [4:0] n;       // mixer units on TB, 0 .. 16
    logic       top;     // the top end (or beyond): segment NC-2, f = 16

    assign top = (p >= 9'(PMAX));
    assign s   = top ? 5'(NC - 2) : p[8:4];
    assign fr  = top ? 5'd16 : {1'b0, p[3:0]};
    assign n   = s[0] ? (5'd16 - fr) : fr;

    always_comb begin
        for (int k = 0; k < NC; k++)
            c[k] = (5'(k) == s) || (5'(k) == s + 5'd1);
        for (int i = 0; i < 16; i++)
            f[i] = (5'(i) < n);
    end
endmodule
