"""The calibration's stepper (benches/lib/calib.tcl: stair_sv) under Icarus: a line's entry
counts its output's rises, and its code reaches the outputs only at the next slot (a rise of
E or O), both lines alike; a slot in the same time as the output's rise takes the entry before
it, and the code lands at the slot after; the codes are the positions of the lists."""

import pathlib
import shutil
import subprocess

import pytest

from tadlo import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
CALIB = ROOT / "benches" / "lib" / "calib.tcl"
CIRCUIT = ROOT / "benches" / "lib" / "circuit.tcl"
LE = [0, 16, 32, 48]
LO = [48, 64, 80, 96]

# din = {clk8, rst_n, de, do, e, o}. Slots: E rises at 100, 300, 500, 700, O at 200, 400,
# 600, 800 (each high 50). DE rises at 150 and at 500 (with E's rise), DO at 250.
TB = """
`timescale 1ps/1ps
module tb;
    logic [5:0] din = 6'b0;
    wire [26:0] hi; wire [31:0] mid, lo;
    stair dut(.din(din), .dout_hi(hi), .dout_mid(mid), .dout_lo(lo));
    wire [90:0] q = ~{hi, mid, lo};
    always @(q[90:3]) $display("%0t %b %b", $time, q[90:47], q[46:3]);
    task automatic pulse(input int b); begin din[b] = 1'b1; #50 din[b] = 1'b0; end endtask
    initial begin
        #10 din[4] = 1'b1;
        #90 fork pulse(1); join_none          // 100: E
        #50 fork pulse(3); join_none          // 150: DE
        #50 fork pulse(0); join_none          // 200: O
        #50 fork pulse(2); join_none          // 250: DO
        #50 fork pulse(1); join_none          // 300: E
        #100 fork pulse(0); join_none         // 400: O
        #100 fork pulse(1); pulse(3); join_none   // 500: E and DE together
        #100 fork pulse(0); join_none         // 600: O
        #100 fork pulse(1); join_none         // 700: E
        #200 $finish;
    end
endmodule
"""


def stepper(le, lo):
    """tclsh's run of stair_sv on the lists (stair_sv and circuit::codes alone, read out of
    their files: sourcing them runs a bench)."""
    if shutil.which("tclsh") is None or shutil.which("iverilog") is None:
        pytest.fail("tclsh or iverilog is not installed")
    script = """
namespace eval circuit { variable NC 28; variable NF 16 }
foreach {f name} {%s circuit::codes %s stair_sv} {
    set txt [read [open $f]]
    set i [string first "proc $name " $txt]
    if {$i < 0} { error "no proc $name" }
    set body ""
    foreach line [split [string range $txt $i end] \\n] { append body $line \\n; if {[info complete $body]} break }
    eval $body
}
if {[catch {puts [stair_sv {%s} {%s}]} msg]} { puts stderr $msg; exit 1 }
""" % (CIRCUIT, CALIB, " ".join(map(str, le)), " ".join(map(str, lo)))
    return subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)


def run(tmp_path):
    """The stepper on LE, LO through TB: [(time, even position, odd position)] at each change
    of the outputs."""
    sv = stepper(LE, LO)
    assert sv.returncode == 0, sv.stderr
    (tmp_path / "stair.sv").write_text(sv.stdout)
    (tmp_path / "tb.sv").write_text(TB)
    vvp = tmp_path / "tb.vvp"
    c = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "tb", str(tmp_path / "stair.sv"),
                        str(tmp_path / "tb.sv")], capture_output=True, text=True, timeout=60)
    assert c.returncode == 0, c.stderr
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    codes = {}
    for p in range(measure.TOP + 1):
        c, f = measure.line_code(p)
        codes["".join(map(str, c[::-1] + f[::-1]))] = p
    events = []
    for line in r.stdout.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0].isdigit():
            events.append((int(parts[0]), codes[parts[1]], codes[parts[2]]))
    assert events, r.stdout
    return events


def test_codes_land_at_the_slots(tmp_path):
    # out of the reset the first entries; DE's rise at 150 lands at O's rise at 200, DO's at
    # 250 at E's at 300; DE's rise at 500, in E's own time, at O's rise at 600; no change at
    # an output's rise itself
    ev = [e for e in run(tmp_path) if e[0] >= 1]     # before the reset edge at 1 ps: X
    assert ev[0] == (1, LE[0], LO[0])
    changes = [e for e, prev in zip(ev[1:], ev[:-1]) if e[1:] != prev[1:]]
    assert changes == [(200, LE[1], LO[0]), (300, LE[1], LO[1]), (600, LE[2], LO[1])], ev


def test_lists_of_unequal_length_fail():
    out = stepper([0, 16], [48])
    assert out.returncode != 0 and "differ in length" in out.stderr
