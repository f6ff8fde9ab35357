// line_codes_tb: the code words of one line, as rtl/tadlo_codes.sv registers them, on a
// CLK8-like clock whose rising edges come at the times bench line_codes asks for (a bench,
// not product RTL; run by benches/line_codes.tcl under Icarus).
//
//   iverilog -g2012 -o tb.vvp benches/line_codes_tb.sv rtl/tadlo_codes.sv rtl/tadlo_dec.sv
//   vvp tb.vvp +stim=stim.txt +out=words.txt
//
// stim.txt: one line a CLK8 edge, "T_FS P": the edge's time in femtoseconds on the analog
// run's time base (negative for the edges that load the starting code before that run
// begins) and the position p presented to the module before that edge, set 300 ps ahead of
// it (the edges are at least two line periods, 833 ps, apart). The reset is released 1 ns
// before the first edge. words.txt: for each edge, 1 ps after it, "T_FS HALF C F" with the
// flag that a second half is due and the registered words, most significant bit first
// (C(NC-1) .. C0, F15 .. F0). A line that does not parse ends the run with an error.

`timescale 1ps/1fs

module line_codes_tb;
    parameter int NC = 28;
    localparam real OFF_PS = 20000.0;     // the analog run's time 0 on this clock

    logic          clk8 = 1'b0;
    logic          rst_n;               // x until the initial block drives it low: an edge
    logic [8:0]    p = '0;
    logic [NC-1:0] c;
    logic [15:0]   f;
    logic          half;

    tadlo_codes #(.NC(NC)) dut (.clk8(clk8), .rst_n(rst_n), .p(p), .c(c), .f(f), .half(half));

    string  stim, out;
    integer fi, fo, n, t_fs, pv, first, edges;
    real    te;

    initial begin
        rst_n = 1'b0;                     // x -> 0, a falling edge: every flop resets
        if (!$value$plusargs("stim=%s", stim) || !$value$plusargs("out=%s", out)) begin
            $display("line_codes_tb: +stim=FILE and +out=FILE are needed");
            $fatal(1);
        end
        fi = $fopen(stim, "r");
        if (fi == 0) begin $display("line_codes_tb: cannot read %s", stim); $fatal(1); end
        fo = $fopen(out, "w");
        if (fo == 0) begin $display("line_codes_tb: cannot write %s", out); $fatal(1); end
        first = 1;
        edges = 0;
        while (!$feof(fi)) begin
            n = $fscanf(fi, "%d %d\n", t_fs, pv);
            if (n != 2) begin
                if ($feof(fi) && n <= 0) break;
                $display("line_codes_tb: %s: line %0d does not parse", stim, edges + 1);
                $fatal(1);
            end
            if (pv < 0 || pv > 511) begin
                $display("line_codes_tb: position %0d outside 0..511", pv); $fatal(1);
            end
            te = OFF_PS + t_fs * 1.0e-3;
            if (first) begin
                if (te < 2000.0) begin $display("line_codes_tb: first edge too early"); $fatal(1); end
                p = pv[8:0];
                #(te - 1000.0 - $realtime) rst_n = 1'b1;
                first = 0;
            end
            if (te - 300.0 <= $realtime) begin
                $display("line_codes_tb: edge at %0d fs is less than 300 ps after the last", t_fs);
                $fatal(1);
            end
            #(te - 300.0 - $realtime) p = pv[8:0];
            #(te - $realtime) clk8 = 1'b1;
            #1.0 $fdisplay(fo, "%0d %b %b %b", t_fs, half, c, f);
            #199.0 clk8 = 1'b0;
            edges = edges + 1;
        end
        $fclose(fi);
        $fclose(fo);
        if (edges == 0) begin $display("line_codes_tb: no edge in %s", stim); $fatal(1); end
        $display("line_codes_tb: %0d edges", edges);
        $finish;
    end
endmodule
