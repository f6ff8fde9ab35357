// tadlo_cosim: tadlo_ctrl (NC = 28) as one ngspice d_cosim instance under Icarus Verilog.
//
// Simulation only: the flow synthesises tadlo_ctrl and tadlo_dec, never this wrapper
// (it holds delays and case-equality tests, which exist only to meet the simulator).
//
//   din  = {clk8, rst_n, pd_late, dd_high}
//   dout = ~{ce[27:0], fe[15:0], co[27:0], fo[15:0], pre, intg, cmp, lock_e, lock_o, lock,
//            lol_e, lol_o, err}
//   {dout_top, dout_hi, dout_mid, dout_lo} = dout[96:0]
// lol_e, lol_o are the controller's sticky loss-of-lock bits and err is 1 when its error is
// set. The controller's enable is tied on and its clears off; its other status ports
// (state, err_cause, sat_e, sat_o, the sticky copies, lol, the positions) stay inside the
// wrapper.
//
// Every output bit is inverted because each reaches the analog blocks through one kit
// inverter. d_cosim maps an instance's port list MSB first, port after port in
// declaration order: in `a1 [clk8 rst_n late high] [o96 ... o0] model` the first input
// node is din[3] (clk8) and the first output node is dout[96] (the inverse of ce[27]).
// dout leaves in four ports of at most 32 bits because the Icarus shim of d_cosim
// (ivlng, ngspice 45) keeps one 32-bit word per port: a wider output port hangs
// ngspice at its first output event. Split this way (1, 32, 32 and 32 bits), the node list
// the deck sees is the same 97 nodes, dout[96] first.
//
// Presets: FORCE = 1 ties force_en high and loads PRESET_E / PRESET_O at the edge that
// enters DIV, the fifth CLK8 edge after the reset's release (two edges of the reset's
// synchroniser, two of the enable's, then the edge that leaves RESET). Being parameters of the top module, they are set per build with
// iverilog -P (e.g. -Ptadlo_cosim.FORCE=1 -Ptadlo_cosim.PRESET_E=120), so one .vvp file
// is one preset; no plusarg, file or initial block is read at run time.
//
// Start-up (each point was measured with ngspice 45 and Icarus 13; see the project's
// failure notes on d_cosim):
// - d_cosim drives every output node ZERO from its first call (the DC point) until the
//   Verilog reports a change, and it never reports an output that stays at its initial
//   unknown. A controller whose flip-flops missed reset would therefore look, to the
//   analog side, like a clean word of zeros (every code bit 1 after the kit inverters),
//   not like an unknown. So the wrapper makes the reset certain: reset is forced low from
//   1 ps to 3 ps, a real falling edge while every always block is already waiting,
//   whatever level the deck gives rst_n at time 0; from 3 ps on, reset follows din[2].
//   A deck that starts with rst_n high still gets the reset word (and the presets at the
//   fifth CLK8 edge).
// - An input bit is used only when it is a strong 1 (=== 1): an unknown from the
//   adc_bridge's band between in_low and in_high reads as 0. Verilog counts 0 -> x and
//   x -> 1 as two rising edges, so an unfiltered CLK8 that passes through the band is
//   counted twice at every edge (measured: the start edge and the first decision both
//   fell on the first CLK8 edge). Filtered, 0 -> x -> 1 is one edge. An unknown reset
//   reads as reset asserted.
// All four inputs take the same 1 ps, so their order at a CLK8 edge is kept.

`timescale 1ps/1ps

module tadlo_cosim #(
    parameter int FORCE    = 0,
    parameter int PRESET_E = 0,
    parameter int PRESET_O = 0
) (
    input  logic [3:0]  din,
    output logic [0:0]  dout_top,    // dout[96]
    output logic [31:0] dout_hi,     // dout[95:64]
    output logic [31:0] dout_mid,    // dout[63:32]
    output logic [31:0] dout_lo      // dout[31:0]
);
    wire [3:0] din_k;          // inputs, 1 ps late, unknown read as 0
    wire       por_done;       // 0 until 2 ps, then 1
    wire       por_1;
    wire       rst_k;          // reset seen by the controller

    assign #1 din_k   = {din[3] === 1'b1, din[2] === 1'b1, din[1] === 1'b1, din[0] === 1'b1};
    assign #2 por_1   = 1'b1;
    assign    por_done = (por_1 === 1'b1);
    // X before 1 ps, 0 from 1 ps (a falling edge that every always block sees), then rst_n.
    assign #1 rst_k   = (din[2] === 1'b1) && por_done;

    logic [27:0] ce, co;
    logic [15:0] fe, fo;
    logic        pre, intg, cmp, lock_e, lock_o, lock, lol_e, lol_o, lol, err;
    logic        sat_e, sat_o, sat_e_sticky, sat_o_sticky, err_sticky;
    logic [1:0]  err_sticky_cause;
    logic [2:0]  state;
    logic [1:0]  err_cause;
    logic [8:0]  pos_e, pos_o;

    tadlo_ctrl #(.NC(28)) u_ctrl (
        .clk8        (din_k[3]),
        .rst_n       (rst_k),
        .en          (1'b1),
        .pd_late     (din_k[1]),
        .dd_high     (din_k[0]),
        .lol_e_clr   (1'b0),
        .lol_o_clr   (1'b0),
        .sat_e_clr   (1'b0),
        .sat_o_clr   (1'b0),
        .err_clr     (1'b0),
        .low_room_clr (1'b0),
        .force_en    (FORCE != 0),
        .force_pos_e (9'(PRESET_E)),
        .force_pos_o (9'(PRESET_O)),
        .ce (ce), .fe (fe), .co (co), .fo (fo),
        .pre (pre), .intg (intg), .cmp (cmp),
        .state (state), .lock_e (lock_e), .lock_o (lock_o), .lock (lock),
        .lol_e (lol_e), .lol_o (lol_o), .lol (lol), .sat_e (sat_e), .sat_o (sat_o),
        .sat_e_sticky (sat_e_sticky), .sat_o_sticky (sat_o_sticky),
        .err (err), .err_cause (err_cause), .err_sticky (err_sticky),
        .err_sticky_cause (err_sticky_cause), .low_room (), .pos_e (pos_e), .pos_o (pos_o)
    );

    logic [96:0] dout;
    assign dout = ~{ce, fe, co, fo, pre, intg, cmp, lock_e, lock_o, lock, lol_e, lol_o, err};
    assign {dout_top, dout_hi, dout_mid, dout_lo} = dout;
endmodule
