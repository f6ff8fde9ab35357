// tb_activity: the routed controller's netlist (the flow's 6_final.v, kit cells modelled from
// the typical Liberty's functions) replaying a run of the RTL, for its switching activity.
//
// Bench flow builds it (tadlo.flowpower): the stimulus file holds the inputs that the RTL
// read at each CLK8 rising edge in a cosimulation with the phase-domain model (tadlo.cosim),
// and this bench drives them onto the netlist at the same times. The controller is closed
// around the model there; here it is open, so the replay follows the same trajectory only
// while the netlist behaves as the RTL does, which the caller checks edge by edge from the
// outputs written here.
//
// Stimulus file (decimal, one record a line):
//   first line: N HALF QUARTER K_FROM K_TO
//     N edges; CLK8 high for HALF ps after each rising edge; the inputs for edge k change
//     QUARTER ps after edge k - 1 (as in the cosimulation); the VCD covers edge K_FROM +
//     QUARTER / 2 to edge K_TO + QUARTER / 2, whole CLK8 periods.
//   then N lines: T PD DD   (edge k's time in ps after the reset's release, the pd_late
//     and dd_high that edge reads)
// en is high and the clears and force_en low throughout (the bench's case is a lock from
// reset); rst_n is low for the first 2000 ps. Output file: one line an edge, written 1 ps
// after it: k ce fe co fo pre intg cmp lock_e lock_o lock (binary).
// The VCD holds every signal of the netlist (scope tb_activity.dut) and a marker in the
// bench's own scope that toggles at the window's two ends, so that the file's time span is
// the window exactly.

`timescale 1ps/1ps

module tb_activity;
    localparam int MAXN = 65536;
    localparam longint T_RST = 2000;

    string stim_file, out_file, vcd_file;
    integer fd, fout, rc;
    integer n, half, quarter, k_from, k_to;
    longint t_edge [0:MAXN-1];
    logic   pd_v   [0:MAXN-1];
    logic   dd_v   [0:MAXN-1];
    logic   marker;

    logic clk8, rst_n, en, pd_late, dd_high;
    logic lol_e_clr, lol_o_clr, sat_e_clr, sat_o_clr, err_clr, low_room_clr, force_en;
    logic [8:0] force_pos_e, force_pos_o;
    wire [27:0] ce, co;
    wire [15:0] fe, fo;
    wire pre, intg, cmp, lock_e, lock_o, lock, lol_e, lol_o, lol, sat_e, sat_o;
    wire sat_e_sticky, sat_o_sticky, err, err_sticky, low_room;
    wire [2:0] state;
    wire [1:0] err_cause, err_sticky_cause;
    wire [8:0] pos_e, pos_o;

    tadlo_ctrl dut (.clk8, .rst_n, .en, .pd_late, .dd_high, .lol_e_clr, .lol_o_clr, .sat_e_clr,
                    .sat_o_clr, .err_clr, .low_room_clr, .force_en, .force_pos_e, .force_pos_o,
                    .ce, .fe, .co, .fo, .pre, .intg, .cmp, .state, .lock_e, .lock_o, .lock,
                    .lol_e, .lol_o, .lol, .sat_e, .sat_o, .sat_e_sticky, .sat_o_sticky, .err,
                    .err_cause, .err_sticky, .err_sticky_cause, .low_room, .pos_e, .pos_o);

    initial begin
        if (!$value$plusargs("stim=%s", stim_file)) $fatal(1, "tb_activity: no +stim=FILE");
        if (!$value$plusargs("out=%s", out_file))   $fatal(1, "tb_activity: no +out=FILE");
        if (!$value$plusargs("vcd=%s", vcd_file))   $fatal(1, "tb_activity: no +vcd=FILE");
        fd = $fopen(stim_file, "r");
        if (fd == 0) $fatal(1, "tb_activity: cannot open %s", stim_file);
        rc = $fscanf(fd, "%d %d %d %d %d", n, half, quarter, k_from, k_to);
        if (rc != 5) $fatal(1, "tb_activity: garbled header in %s", stim_file);
        if (n < 2 || n > MAXN || !(0 < quarter && quarter < half) || !(0 <= k_from && k_from < k_to && k_to < n))
            $fatal(1, "tb_activity: header out of range: %0d %0d %0d %0d %0d", n, half, quarter, k_from, k_to);
        for (int k = 0; k < n; k++) begin
            rc = $fscanf(fd, "%d %d %d", t_edge[k], pd_v[k], dd_v[k]);
            if (rc != 3) $fatal(1, "tb_activity: garbled line %0d of %s", k + 2, stim_file);
            if (k > 0 && t_edge[k] <= t_edge[k - 1] + half)
                $fatal(1, "tb_activity: edge %0d at %0d ps is not a period after the last", k, t_edge[k]);
        end
        $fclose(fd);
        if (t_edge[0] <= quarter) $fatal(1, "tb_activity: the first edge comes too early");
        fout = $fopen(out_file, "w");
        if (fout == 0) $fatal(1, "tb_activity: cannot write %s", out_file);

        clk8 = 1'b0;  rst_n = 1'b0;  en = 1'b1;  marker = 1'b0;
        {lol_e_clr, lol_o_clr, sat_e_clr, sat_o_clr, err_clr, low_room_clr} = '0;
        force_en = 1'b0;  force_pos_e = '0;  force_pos_o = '0;
        pd_late = pd_v[0];  dd_high = dd_v[0];
        #(T_RST) rst_n = 1'b1;
        for (int k = 0; k < n; k++) begin
            #(T_RST + t_edge[k] - $time) clk8 = 1'b1;
            #1 $fwrite(fout, "%0d %b %b %b %b %b %b %b %b %b %b\n", k, ce, fe, co, fo, pre, intg, cmp,
                       lock_e, lock_o, lock);
            if (k == k_to) begin
                #(quarter / 2 - 1) marker = 1'b1;
                $dumpflush;
                $fclose(fout);
                $finish;
            end
            if (k == k_from) begin
                #(quarter / 2 - 1);
                $dumpfile(vcd_file);
                $dumpvars(0, dut);
                $dumpvars(1, marker);
                #(quarter - quarter / 2) ;
            end else begin
                #(quarter - 1);
            end
            if (k + 1 < n) begin
                pd_late = pd_v[k + 1];
                dd_high = dd_v[k + 1];
            end
            #(half - quarter) clk8 = 1'b0;
        end
        $fatal(1, "tb_activity: the window's end was not reached");
    end
endmodule
