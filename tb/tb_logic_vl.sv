// tb_logic_vl: the reset test of tadlo_logic (the controller and its register block, two
// clocks) from random initial states (Verilator).
//
// Built with verilator --binary --timing --x-initial unique --x-assign unique
// --x-initial-edge and run with +verilator+seed+N +verilator+rand+reset+2 (bench logic runs
// fixed seeds, tadlo.logicbench.verilator_logic_test). Every flip-flop starts from a seeded
// random value; PRESETn and rst_n are high at time 0 with both clocks stopped, as at
// power-up, then fall, rise again, and PCLK (10 ns) and CLK8 (1.666 ns) start. Printed:
//   reset_state = H     every flip-flop of the register block (both domains) and of the
//                       controller, in hex, 50 ps after the resets fell;
//   release_state = H   the same flops 2 us after the release (both clocks running, ENABLE
//                       written, the loops closed around the simple model below);
//   trace = H           a 64-bit FNV-1a hash of PRDATA, PSLVERR and every controller output
//                       at every PCLK edge of the run: register reads every few cycles,
//                       ENABLE, a loss of lock (the phase detector held low), a W1C clear,
//                       CLK8 stopped for 2 us and restarted, a soft reset;
//   done
// The model: pd_late = P_E at or above 150, dd_high = P_O - P_E at or above 66.
// The caller compares the seeds: any difference is a flop whose reset is missing (or an
// output that depends on one).

`timescale 1ps/1ps

module tb_logic_vl;
    localparam int NC = 28;
    logic          clk8 = 1'b0, rst_n = 1'b1, PCLK = 1'b0, PRESETn = 1'b1;
    logic          run8 = 1'b0, runp = 1'b0, stuck = 1'b0;
    logic          PSEL = 1'b0, PENABLE = 1'b0, PWRITE = 1'b0;
    logic [7:0]    PADDR = 8'd0;
    logic [31:0]   PWDATA = 32'd0;
    logic [31:0]   PRDATA;
    logic          PREADY, PSLVERR;
    logic          pd_late, dd_high;
    logic [NC-1:0] ce, co;
    logic [15:0]   fe, fo;
    logic          pre, intg, cmp;

    tadlo_logic #(.NC(NC)) dut (.clk8, .rst_n, .pd_late, .dd_high, .ce, .fe, .co, .fo, .pre, .intg,
                                .cmp, .PCLK, .PRESETn, .PSEL, .PENABLE, .PWRITE, .PADDR, .PWDATA,
                                .PRDATA, .PREADY, .PSLVERR);

    assign pd_late = stuck ? 1'b0 : (dut.pos_e >= 9'd150);
    assign dd_high = ($signed({1'b0, dut.pos_o}) - $signed({1'b0, dut.pos_e})) >= 10'sd66;

    // Every flip-flop of the register block, by name (PCLK side, then CLK8 side).
    wire [1023:0] regs_p = 1024'({dut.u_regs.rp, dut.u_regs.en_q, dut.u_regs.soft_q, dut.u_regs.frc_q,
                                  dut.u_regs.fpe_q, dut.u_regs.fpo_q, dut.u_regs.upend, dut.u_regs.udirty,
                                  dut.u_regs.ureq, dut.u_regs.uack_s, dut.u_regs.frc_a, dut.u_regs.fpe_a,
                                  dut.u_regs.fpo_a, dut.u_regs.ok_q, dut.u_regs.uw1, dut.u_regs.uw2, dut.u_regs.sreq,
                                  dut.u_regs.sack_s, dut.u_regs.snap_q, dut.u_regs.cpend, dut.u_regs.chold,
                                  dut.u_regs.creq, dut.u_regs.cack_s, dut.u_regs.w1, dut.u_regs.w2,
                                  dut.u_regs.act_s, dut.u_regs.rcnt});
    wire [1023:0] regs_8 = 1024'({dut.u_regs.r8, dut.u_regs.ok_s, dut.u_regs.en8, dut.u_regs.ureq_s,
                                  dut.u_regs.uact, dut.u_regs.ucnt, dut.u_regs.uack, dut.u_regs.frc8,
                                  dut.u_regs.fpe8, dut.u_regs.fpo8, dut.u_regs.sreq_s, dut.u_regs.sack,
                                  dut.u_regs.snap8, dut.u_regs.creq_s, dut.u_regs.hold8, dut.u_regs.cact,
                                  dut.u_regs.ccnt, dut.u_regs.cack, dut.u_regs.acnt});
    // The controller's (as tb_reset_vl lists them).
    wire [1023:0] ctrl = 1024'({dut.u_ctrl.s, dut.u_ctrl.y, dut.u_ctrl.rs, dut.u_ctrl.dd_s1, ce, fe, co, fo,
                                pre, intg, cmp, dut.u_ctrl.lock, dut.u_ctrl.lol,
                                dut.u_ctrl.u_code_e.pq, dut.u_ctrl.u_code_e.half,
                                dut.u_ctrl.u_code_o.pq, dut.u_ctrl.u_code_o.half});
    wire [127:0] outs = 128'({PRDATA, PSLVERR, PREADY, pre, intg, cmp, fe, fo, ce[15:0], co[15:0]});

    logic [63:0] h = 64'hcbf29ce484222325;
    task automatic mix(input logic [127:0] w);
        for (int i = 0; i < 16; i++) begin
            h = h ^ 64'(w[8 * i +: 8]);
            h = h * 64'h100000001b3;
        end
    endtask

    always begin
        #5000;
        if (runp) PCLK = ~PCLK;
    end
    always begin
        #833;
        if (run8) clk8 = ~clk8;
    end
    always @(posedge PCLK) if (runp) mix(outs);     // from the start of the clock (not at time 0)

    task automatic xfer(input logic wr, input logic [7:0] a, input logic [31:0] d);
        @(negedge PCLK);
        PSEL = 1'b1;  PENABLE = 1'b0;  PWRITE = wr;  PADDR = a;  PWDATA = d;
        @(negedge PCLK);
        PENABLE = 1'b1;
        @(negedge PCLK);
        PSEL = 1'b0;  PENABLE = 1'b0;  PWRITE = 1'b0;
    endtask

    task automatic reads(input int n);
        for (int i = 0; i < n; i++) begin
            xfer(1'b0, 8'h10, 32'd0);
            xfer(1'b0, 8'h0C, 32'd0);
            xfer(1'b0, 8'h14, 32'd0);
            xfer(1'b0, 8'h18, 32'd0);
        end
    endtask

    initial begin
        #100;  rst_n = 1'b0;  PRESETn = 1'b0;
        #50;   $display("reset_state = %h %h %h", regs_p, regs_8, ctrl);
        #850;  rst_n = 1'b1;  PRESETn = 1'b1;
        #1000;
        runp = 1'b1;
        run8 = 1'b1;
        xfer(1'b1, 8'h04, 32'h1);                 // ENABLE
        #2000000;
        $display("release_state = %h %h %h", regs_p, regs_8, ctrl);
        reads(20);
        stuck = 1'b1;                             // loss of lock
        reads(20);
        stuck = 1'b0;
        reads(20);
        xfer(1'b1, 8'h14, 32'h1f);                // W1C of every sticky bit
        reads(10);
        run8 = 1'b0;                              // CLK8 stopped
        reads(20);
        run8 = 1'b1;
        reads(20);
        xfer(1'b1, 8'h04, 32'h3);                 // soft reset
        reads(5);
        xfer(1'b1, 8'h04, 32'h1);
        reads(30);
        $display("trace = %h", h);
        $display("done");
        $finish;
    end
endmodule
