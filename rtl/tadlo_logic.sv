// tadlo_logic: Tadlo's logic as one block: the controller (tadlo_ctrl, on CLK8) and its
// register block (tadlo_regs, an APB3 slave on PCLK with its CLK8 half).
//
// Clocks: clk8 (the input clock / 8, from the divider) and PCLK (the bus's own clock), not
// related; every crossing between them is inside tadlo_regs (its header lists them). The
// controller's asynchronous inputs pd_late and dd_high pass its own synchronisers.
// Resets: rst_n (the DLL's pin reset) and CONTROL.SOFT_RESET (tadlo_regs' soft_reset, a PCLK
// flop) are combined into the controller's rst_n, which asserts its reset synchroniser at
// once and is released at CLK8 edges; PRESETn resets the register block (in each domain
// through its own synchroniser) and, since it clears ENABLE, holds the controller in RESET.
// The controller is instantiated as it is; the d_cosim wrapper (tadlo_cosim) keeps driving
// tadlo_ctrl directly.

`timescale 1ps/1ps

module tadlo_logic #(
    parameter int NC = 28
) (
    input  logic          clk8,
    input  logic          rst_n,
    input  logic          pd_late,
    input  logic          dd_high,
    output logic [NC-1:0] ce,
    output logic [15:0]   fe,
    output logic [NC-1:0] co,
    output logic [15:0]   fo,
    output logic          pre,
    output logic          intg,
    output logic          cmp,
    input  logic          PCLK,
    input  logic          PRESETn,
    input  logic          PSEL,
    input  logic          PENABLE,
    input  logic          PWRITE,
    input  logic [7:0]    PADDR,
    input  logic [31:0]   PWDATA,
    output logic [31:0]   PRDATA,
    output logic          PREADY,
    output logic          PSLVERR
);
    logic       soft_reset, ctrl_rst_n;
    logic       en, force_en;
    logic [8:0] force_pos_e, force_pos_o;
    logic       lol_e_clr, lol_o_clr, sat_e_clr, sat_o_clr, err_clr, low_room_clr;
    logic [2:0] state;
    logic       lock_e, lock_o, lock, lol_e, lol_o, lol, sat_e, sat_o, sat_e_sticky, sat_o_sticky;
    logic       err, err_sticky, low_room;
    logic [1:0] err_cause, err_sticky_cause;
    logic [8:0] pos_e, pos_o;

    assign ctrl_rst_n = rst_n & ~soft_reset;

    tadlo_ctrl #(.NC(NC)) u_ctrl (
        .clk8, .rst_n(ctrl_rst_n), .en, .pd_late, .dd_high,
        .lol_e_clr, .lol_o_clr, .sat_e_clr, .sat_o_clr, .err_clr, .low_room_clr,
        .force_en, .force_pos_e, .force_pos_o,
        .ce, .fe, .co, .fo, .pre, .intg, .cmp, .state,
        .lock_e, .lock_o, .lock, .lol_e, .lol_o, .lol, .sat_e, .sat_o, .sat_e_sticky, .sat_o_sticky,
        .err, .err_cause, .err_sticky, .err_sticky_cause, .low_room, .pos_e, .pos_o);

    tadlo_regs u_regs (
        .PCLK, .PRESETn, .PSEL, .PENABLE, .PWRITE, .PADDR, .PWDATA, .PRDATA, .PREADY, .PSLVERR,
        .soft_reset, .clk8, .en, .force_en, .force_pos_e, .force_pos_o,
        .lol_e_clr, .lol_o_clr, .sat_e_clr, .sat_o_clr, .err_clr, .low_room_clr,
        .state, .lock_e, .lock_o, .lock, .lol_e, .lol_o, .sat_e, .sat_o, .sat_e_sticky, .sat_o_sticky,
        .err, .err_cause, .err_sticky, .err_sticky_cause, .low_room, .pos_e, .pos_o);

    // lol (lol_e | lol_o) is not a register field: STICKY has both bits.
    logic unused_lol;
    assign unused_lol = lol;
endmodule
