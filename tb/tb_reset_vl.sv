// tb_reset_vl: the reset test of tadlo_ctrl from random initial states (Verilator).
//
// Built with verilator --binary --timing --x-initial unique --x-assign unique and run with
// +verilator+seed+N (bench logic runs fixed seeds, tadlo.logicbench.verilator_reset_test).
// Every flip-flop starts from a seeded random value; rst_n is high at time 0 with CLK8
// stopped, as at power-up, then falls, rises again and CLK8 starts. Printed:
//   reset_state = H     every flip-flop of the controller (its state struct, its
//                       synchronisers, the dd_high synchroniser's first flop and the output
//                       registers), in hex, 50 ps after rst_n fell: the same for every seed
//                       when every flop is reset, all zeros but for the outputs' reset word;
//   release_state = H   the same flops after the first 6 CLK8 edges after the release;
//   trace = H           a 64-bit FNV-1a hash of every output at every one of 600 CLK8 edges,
//                       the loops closed around a simple model (pd_late = P_E at or above
//                       150, dd_high = P_O - P_E at or above 66), a loss of lock forced at
//                       edge 300 (the even detector stuck low for 240 edges), the clears at
//                       edge 560;
//   done
// The caller compares the seeds: any difference is a flop whose reset is missing (or an
// output that depends on one).

`timescale 1ps/1ps

module tb_reset_vl;
    localparam int NC = 28;
    logic          clk8 = 1'b0, rst_n = 1'b1, en = 1'b1, lol_clr = 1'b0, err_clr = 1'b0;
    logic          pd_late, dd_high, stuck = 1'b0;
    logic [NC-1:0] ce, co;
    logic [15:0]   fe, fo;
    logic          pre, intg, cmp, lock_e, lock_o, lock, lol_e, lol_o, lol, sat_e, sat_o, err;
    logic          sat_e_sticky, sat_o_sticky, err_sticky, low_room;
    logic [2:0]    state;
    logic [1:0]    err_cause, err_sticky_cause;
    logic [8:0]    pos_e, pos_o;

    tadlo_ctrl #(.NC(NC)) dut (
        .clk8, .rst_n, .en, .pd_late, .dd_high, .lol_e_clr (lol_clr), .lol_o_clr (lol_clr),
        .sat_e_clr (lol_clr), .sat_o_clr (lol_clr), .err_clr, .low_room_clr (lol_clr), .force_en (1'b0),
        .force_pos_e (9'd0), .force_pos_o (9'd0),
        .ce, .fe, .co, .fo, .pre, .intg, .cmp, .state, .lock_e, .lock_o, .lock,
        .lol_e, .lol_o, .lol, .sat_e, .sat_o, .sat_e_sticky, .sat_o_sticky, .err, .err_cause,
        .err_sticky, .err_sticky_cause, .low_room, .pos_e, .pos_o);

    // The model: answers from the registered positions (the synchronisers add the latency).
    assign pd_late = stuck ? 1'b0 : (pos_e >= 9'd150);
    assign dd_high = ($signed({1'b0, pos_o}) - $signed({1'b0, pos_e})) >= 10'sd66;

    // Every flip-flop of the controller, by name.
    wire [$bits(dut.s) + $bits(dut.y) + 2 + 1 - 1:0] flops = {dut.s, dut.y, dut.rs, dut.dd_s1};
    // The output registers, the code modules' among them (their position and half flag).
    wire [NC + 16 + NC + 16 + 5 + 20 - 1:0] outregs = {ce, fe, co, fo, pre, intg, cmp, lock, lol,
                                                      dut.u_code_e.pq, dut.u_code_e.half,
                                                      dut.u_code_o.pq, dut.u_code_o.half};
    wire [135:0] outs = 136'({ce, fe, co, fo, pre, intg, cmp, state, lock_e, lock_o, lock,
                              lol_e, lol_o, lol, sat_e, sat_o, sat_e_sticky, sat_o_sticky, err,
                              err_cause, err_sticky, err_sticky_cause, low_room, pos_e, pos_o});

    logic [63:0] h = 64'hcbf29ce484222325;
    task automatic mix(input logic [127:0] w);
        for (int i = 0; i < 17; i++) begin
            h = h ^ 64'(w[8 * i +: 8]);
            h = h * 64'h100000001b3;
        end
    endtask

    initial begin
        #100;  rst_n = 1'b0;
        #50;   $display("reset_state = %h %h", flops, outregs);
        #850;  rst_n = 1'b1;
        #1000;
        for (int k = 0; k < 600; k++) begin
            clk8 = 1'b1;
            #10;  mix(outs);
            if (k == 5) $display("release_state = %h %h", flops, outregs);
            if (k == 300) stuck = 1'b1;
            if (k == 540) stuck = 1'b0;
            lol_clr = (k >= 560 && k < 566);
            #823;  clk8 = 1'b0;
            #833;
        end
        $display("trace = %h", h);
        $display("done");
        $finish;
    end
endmodule
