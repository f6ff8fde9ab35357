// tb_activity_logic: the routed logic's netlist (tadlo_logic: the controller and its register
// block; the flow's 6_final.v, kit cells modelled from the typical Liberty's functions)
// replaying a run of the controller's RTL, for its switching activity.
//
// As tb_activity (its header), with the register block in front of the controller: PRESETn
// and rst_n are low for the first 2000 ps; then the bench writes CONTROL = 1 (ENABLE) over
// the APB bus on PCLK at 100 MHz (the register page, "The bus") and leaves the bus idle;
// the enable reaches the controller through the block's handshake, some CLK8 edges later
// than in the run, where en was high from the reset. So the replay is aligned on the edge at
// which the controller leaves RESET, the first edge at which the even code leaves P = 0's:
// K_DIV in the run, found here from the netlist's own codes. Up to that edge pd_late and
// dd_high are 0; from it, netlist edge n takes the run's inputs of edge K_DIV + n - m, where
// m is the netlist's edge. The VCD covers the run's edges K_FROM to K_TO so mapped.
//
// Stimulus file: first line N HALF QUARTER K_FROM K_TO K_DIV, then N lines T PD DD (only the
// inputs are used; the bench's CLK8 period is the run's first, T of edge 1 less T of edge 0).
// Output file: one line a netlist edge from m on, written 1 ps after it:
//   j ce fe co fo pre intg cmp   (j the run's edge it stands for)
// A PSLVERR in the write, or no DIV entry within 2000 CLK8 edges, stops the bench.

`timescale 1ps/1ps

module tb_activity_logic;
    localparam int MAXN = 65536;
    localparam longint T_RST = 2000;
    localparam int PCLK_HALF = 5000;

    string stim_file, out_file, vcd_file;
    integer fd, fout, rc;
    integer n, half, quarter, k_from, k_to, k_div, period;
    longint t_edge [0:MAXN-1];
    logic   pd_v   [0:MAXN-1];
    logic   dd_v   [0:MAXN-1];
    logic   marker;

    logic clk8, rst_n, pd_late, dd_high;
    logic PCLK, PRESETn, PSEL, PENABLE, PWRITE;
    logic [7:0] PADDR;
    logic [31:0] PWDATA;
    wire [31:0] PRDATA;
    wire PREADY, PSLVERR;
    wire [27:0] ce, co;
    wire [15:0] fe, fo;
    wire pre, intg, cmp;

    tadlo_logic dut (.clk8, .rst_n, .pd_late, .dd_high, .ce, .fe, .co, .fo, .pre, .intg, .cmp,
                     .PCLK, .PRESETn, .PSEL, .PENABLE, .PWRITE, .PADDR, .PWDATA, .PRDATA, .PREADY,
                     .PSLVERR);

    initial begin
        PCLK = 1'b0;
        forever #(PCLK_HALF) PCLK = ~PCLK;
    end

    // One APB write, from a PCLK rising edge: setup, access, idle.
    task automatic apb_write(input logic [7:0] a, input logic [31:0] d);
        @(posedge PCLK) #1;
        PSEL = 1'b1;  PENABLE = 1'b0;  PWRITE = 1'b1;  PADDR = a;  PWDATA = d;
        @(posedge PCLK) #1;
        PENABLE = 1'b1;
        @(posedge PCLK);
        if (PSLVERR !== 1'b0 || PREADY !== 1'b1)
            $fatal(1, "tb_activity_logic: the write of %h to %h ended with PSLVERR %b PREADY %b",
                   d, a, PSLVERR, PREADY);
        #1;
        PSEL = 1'b0;  PENABLE = 1'b0;  PWRITE = 1'b0;
    endtask

    initial begin
        PSEL = 1'b0;  PENABLE = 1'b0;  PWRITE = 1'b0;  PADDR = '0;  PWDATA = '0;  PRESETn = 1'b0;
        #(T_RST) PRESETn = 1'b1;
        repeat (3) @(posedge PCLK);
        apb_write(8'h04, 32'h1);
    end

    initial begin
        int m, j;
        if (!$value$plusargs("stim=%s", stim_file)) $fatal(1, "tb_activity_logic: no +stim=FILE");
        if (!$value$plusargs("out=%s", out_file))   $fatal(1, "tb_activity_logic: no +out=FILE");
        if (!$value$plusargs("vcd=%s", vcd_file))   $fatal(1, "tb_activity_logic: no +vcd=FILE");
        fd = $fopen(stim_file, "r");
        if (fd == 0) $fatal(1, "tb_activity_logic: cannot open %s", stim_file);
        rc = $fscanf(fd, "%d %d %d %d %d %d", n, half, quarter, k_from, k_to, k_div);
        if (rc != 6) $fatal(1, "tb_activity_logic: garbled header in %s", stim_file);
        if (n < 2 || n > MAXN || !(0 < quarter && quarter < half)
                || !(0 < k_div && k_div < k_from && k_from < k_to && k_to < n))
            $fatal(1, "tb_activity_logic: header out of range");
        for (int k = 0; k < n; k++) begin
            rc = $fscanf(fd, "%d %d %d", t_edge[k], pd_v[k], dd_v[k]);
            if (rc != 3) $fatal(1, "tb_activity_logic: garbled line %0d of %s", k + 2, stim_file);
        end
        $fclose(fd);
        period = t_edge[1] - t_edge[0];
        if (period <= half) $fatal(1, "tb_activity_logic: CLK8's period %0d ps", period);
        fout = $fopen(out_file, "w");
        if (fout == 0) $fatal(1, "tb_activity_logic: cannot write %s", out_file);

        clk8 = 1'b0;  rst_n = 1'b0;  marker = 1'b0;  pd_late = 1'b0;  dd_high = 1'b0;
        #(T_RST) rst_n = 1'b1;
        #(period - T_RST % period);
        m = -1;
        for (int e = 0; e < 2000 + n; e++) begin
            clk8 = 1'b1;
            #1;
            if (m < 0 && {ce, fe} !== {28'd3, 16'd0}) m = e;       // the code leaves P = 0's
            j = (m < 0) ? -1 : k_div + e - m;
            if (m < 0 && e >= 2000) $fatal(1, "tb_activity_logic: the controller never left RESET");
            if (j >= 0)
                $fwrite(fout, "%0d %b %b %b %b %b %b %b\n", j, ce, fe, co, fo, pre, intg, cmp);
            if (j == k_to) begin
                #(quarter / 2 - 1) marker = 1'b1;
                $dumpflush;
                $fclose(fout);
                $finish;
            end
            if (j == k_from) begin
                #(quarter / 2 - 1);
                $dumpfile(vcd_file);
                $dumpvars(0, dut);
                $dumpvars(1, marker);
                #(quarter - quarter / 2);
            end else begin
                #(quarter - 1);
            end
            if (j >= 0 && j + 1 < n) begin
                pd_late = pd_v[j + 1];
                dd_high = dd_v[j + 1];
            end
            #(half - quarter) clk8 = 1'b0;
            #(period - half);
        end
        $fatal(1, "tb_activity_logic: the window's end was not reached");
    end
endmodule
