"""Tests of tadlo.flowreport on report snippets with known answers (tests/cases/flow_*).

The snippets are those of a flow run of the controller here: 7_tadlo.rpt as flow/report.tcl
writes it, and the keys of the flow's 6_report.json and 5_2_route.json that are read. The
arrival and latency lines of 7_tadlo.rpt come from another run: flow/report.tcl on a scratch
run's clock-tree stage (4_cts.odb with placement parasitics, on the current RTL).
"""

import json
import pathlib
import shutil
import subprocess
import sys

import pytest

from tadlo import flowreport as fr

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parents[1]
RPT = (CASES / "flow_7_tadlo.rpt").read_text()
FINAL = json.loads((CASES / "flow_6_report.json").read_text())
ROUTE = json.loads((CASES / "flow_5_2_route.json").read_text())


def swap(text, a, b):
    """Swaps two whole lines of a report."""
    lines = text.splitlines()
    i, j = lines.index(a), lines.index(b)
    lines[i], lines[j] = lines[j], lines[i]
    return "\n".join(lines) + "\n"


def test_known_answer():
    f = fr.figures(RPT, FINAL, ROUTE)
    assert f["clock_mhz"] == pytest.approx(1e6 / 1666.0, abs=1e-9)        # 600.24 MHz
    assert f["setup_slack_ns"] == pytest.approx(-0.5447728, abs=1e-9)      # ps -> ns
    assert f["hold_slack_ns"] == pytest.approx(0.0217766, abs=1e-9)
    assert f["route_violations"] == 0
    assert f["power_mw"] == pytest.approx(1.17, abs=1e-9)                  # W -> mW
    assert f["cell_area_um2"] == pytest.approx(176.389, abs=1e-9)
    assert f["out_arrival_max_slow_ps"] == pytest.approx(183.8049, abs=1e-9)   # code's, above duty's
    assert f["out_arrival_min_slow_ps"] == pytest.approx(145.8514, abs=1e-9)   # code's, below duty's
    assert f["out_arrival_max_fast_ps"] == pytest.approx(98.9107, abs=1e-9)
    assert f["out_arrival_min_fast_ps"] == pytest.approx(80.3139, abs=1e-9)
    assert f["code_skew_slow_ps"] == pytest.approx(183.8049 - 145.8514, abs=1e-9)
    assert f["code_skew_fast_ps"] == pytest.approx(98.9107 - 80.3139, abs=1e-9)
    assert f["code_skew_ps"] == pytest.approx(37.9535, abs=1e-9)               # slow's
    assert f["pd_s1_latency_slow_ps"] == pytest.approx(81.4637, abs=1e-9)
    assert f["out_after_pd_s1_slow_ps"] == pytest.approx(183.8049 - 81.4637, abs=1e-9)
    assert f["out_after_pd_s1_fast_ps"] == pytest.approx(98.9107 - 46.5172, abs=1e-9)


@pytest.mark.parametrize("order", ["as written", "swapped"])
def test_arrival_worst_group_and_corner_either_order(order):
    # The duty group made the latest and the earliest at slow, and the fast corner's code
    # skew made the larger, in both orders of the lines: each figure follows the values.
    text = RPT.replace("arrival duty slow max 178.1265 cmp 3", "arrival duty slow max 190.5000 cmp 3")
    text = text.replace("arrival duty slow min 146.2434 intg 3", "arrival duty slow min 140.2500 intg 3")
    text = text.replace("arrival code fast min 80.3139 fe[9] 80", "arrival code fast min 30.0000 fe[9] 80")
    if order == "swapped":
        text = swap(text, "arrival code slow max 183.8049 co[6] 80", "arrival duty slow max 190.5000 cmp 3")
        text = swap(text, "arrival code slow min 145.8514 fo[2] 80", "arrival duty slow min 140.2500 intg 3")
        text = swap(text, "arrival code slow max 183.8049 co[6] 80", "arrival code fast min 30.0000 fe[9] 80")
    f = fr.figures(text, FINAL, ROUTE)
    assert f["out_arrival_max_slow_ps"] == pytest.approx(190.5, abs=1e-9)
    assert f["out_arrival_min_slow_ps"] == pytest.approx(140.25, abs=1e-9)
    assert f["code_skew_slow_ps"] == pytest.approx(183.8049 - 145.8514, abs=1e-9)  # codes only
    assert f["code_skew_fast_ps"] == pytest.approx(98.9107 - 30.0, abs=1e-9)
    assert f["code_skew_ps"] == pytest.approx(68.9107, abs=1e-9)                   # fast's now
    assert f["out_after_pd_s1_slow_ps"] == pytest.approx(190.5 - 81.4637, abs=1e-9)


@pytest.mark.parametrize("order", ["as written", "swapped"])
def test_worst_corner_either_order(order):
    # Setup is worst at slow and hold at fast here; give the other corner the worse value
    # too, in both orders of the lines, and the minimum must follow the values.
    text = RPT.replace("slack setup fast 467.3092", "slack setup fast -600.0000")
    text = text.replace("slack hold slow 71.5663", "slack hold slow 10.0000")
    final = dict(FINAL, finish__timing__setup__ws=-600.0, finish__timing__hold__ws=10.0)
    if order == "swapped":
        text = swap(text, "slack setup slow -544.7728", "slack setup fast -600.0000")
        text = swap(text, "slack hold slow 10.0000", "slack hold fast 21.7766")
    f = fr.figures(text, final, ROUTE)
    assert f["setup_slack_ns"] == pytest.approx(-0.6, abs=1e-9)
    assert f["hold_slack_ns"] == pytest.approx(0.010, abs=1e-9)


def test_positive_slacks_and_violations():
    text = RPT.replace("-544.7728", "12.5000")
    final = dict(FINAL, finish__timing__setup__ws=12.5)
    f = fr.figures(text, final, dict(ROUTE, detailedroute__route__drc_errors=3))
    assert f["setup_slack_ns"] == pytest.approx(0.0125, abs=1e-9)
    assert f["route_violations"] == 3


@pytest.mark.parametrize("old,new", [
    ("slack hold fast 21.7766\n", ""),                                   # a corner missing
    ("slack setup slow -544.7728", "slack setup slow"),                  # value missing
    ("slack setup slow -544.7728", "slack setup slow -544.7x"),          # garbled number
    ("slack setup slow -544.7728", "slack setup slow nan"),              # not finite
    ("slack setup slow -544.7728", "slack setup typical -544.7728"),     # unknown corner
    ("slack hold fast 21.7766", "slack hold fast 1e30"),                 # nothing timed
    ("slack hold fast 21.7766", "slack hold slow 21.7766"),              # a corner twice
    ("clock clk8 period_ps 1666.0000\n", ""),                            # no clock
    ("clock clk8 period_ps 1666.0000", "clock clk8 period_ps 0"),        # zero period
    ("Total                  6.79e-04", "Total                  x"),      # garbled total
    ("Total                  6.79e-04   4.94e-04   1.33e-07   1.17e-03 100.0%\n", ""),
    ("power corner typical\n", ""),                                      # no power section
    ("# Tadlo flow report", "Tadlo flow report"),                        # stray line
    ("arrival code slow max 183.8049 co[6] 80\n", ""),                   # an arrival missing
    ("arrival duty fast min 80.5511 intg 3\n", ""),
    ("arrival code slow max 183.8049 co[6] 80", "arrival code slow max 183.8x co[6] 80"),
    ("arrival code slow max 183.8049 co[6] 80", "arrival code slow max nan co[6] 80"),
    ("arrival code slow max 183.8049 co[6] 80", "arrival code slow max 183.8049 co[6]"),
    ("arrival code slow max 183.8049 co[6] 80", "arrival code slow max 183.8049 cmp 80"),   # wrong group
    ("arrival duty slow max 178.1265 cmp 3", "arrival duty slow max 178.1265 ce[0] 3"),
    ("arrival code slow max 183.8049 co[6] 80", "arrival code slow max 183.8049 co[6] 0"),  # none timed
    ("arrival code slow max 183.8049 co[6] 80", "arrival code slow latest 183.8049 co[6] 80"),
    ("arrival code slow max 183.8049 co[6] 80", "arrival codes slow max 183.8049 co[6] 80"),
    ("arrival code fast min 80.3139 fe[9] 80", "arrival code slow min 80.3139 fe[9] 80"),   # twice
    ("arrival code slow max 183.8049 co[6] 80", "arrival code slow max 140.0000 co[6] 80"),  # max < min
    ("arrival code fast min 80.3139 fe[9] 80", "arrival code fast min -5.0000 fe[9] 80"),   # negative
    ("arrival code slow max 183.8049 co[6] 80", "arrival code slow max 1700.0000 co[6] 80"),  # > period
    ("latency pd_s1 slow 81.4637\n", ""),                                # a latency missing
    ("latency pd_s1 slow 81.4637", "latency pd_s1 slow 81.4x"),
    ("latency pd_s1 slow 81.4637", "latency pd_s2 slow 81.4637"),
    ("latency pd_s1 fast 46.5172", "latency pd_s1 slow 46.5172"),        # twice
    ("latency pd_s1 fast 46.5172", "latency pd_s1 fast 0"),
])
def test_garbled_report_fails(old, new):
    assert old in RPT
    with pytest.raises(fr.FlowReportError):
        fr.figures(RPT.replace(old, new), FINAL, ROUTE)


def test_empty_report_fails():
    with pytest.raises(fr.FlowReportError):
        fr.figures("", FINAL, ROUTE)


@pytest.mark.parametrize("key", ["finish__timing__setup__ws", "finish__timing__hold__ws",
                                 "finish__design__instance__area__stdcell"])
def test_missing_metric_fails(key):
    final = {k: v for k, v in FINAL.items() if k != key}
    with pytest.raises(fr.FlowReportError):
        fr.figures(RPT, final, ROUTE)


@pytest.mark.parametrize("route", [{}, {"detailedroute__route__drc_errors": "0"},
                                   {"detailedroute__route__drc_errors": 1.5},
                                   {"detailedroute__route__drc_errors": -1}])
def test_bad_route_metric_fails(route):
    with pytest.raises(fr.FlowReportError):
        fr.figures(RPT, FINAL, route)


def test_disagreement_with_flow_fails():
    # A report that timed something else (no derate, another SDC) than the flow did.
    with pytest.raises(fr.FlowReportError):
        fr.figures(RPT, dict(FINAL, finish__timing__setup__ws=-445.9), ROUTE)
    with pytest.raises(fr.FlowReportError):
        fr.figures(RPT, dict(FINAL, finish__timing__hold__ws=25.15), ROUTE)


def make_run(tmp_path, rpt=True, final=True, route=True):
    rep = tmp_path.joinpath("reports", *fr.DESIGN_PATH)
    log = tmp_path.joinpath("logs", *fr.DESIGN_PATH)
    rep.mkdir(parents=True)
    log.mkdir(parents=True)
    if rpt:
        shutil.copy(CASES / "flow_7_tadlo.rpt", rep / "7_tadlo.rpt")
    if final:
        shutil.copy(CASES / "flow_6_report.json", log / "6_report.json")
    if route:
        shutil.copy(CASES / "flow_5_2_route.json", log / "5_2_route.json")
    return tmp_path


def cli(run):
    return subprocess.run([sys.executable, "-m", "tadlo.flowreport", str(run)], cwd=ROOT,
                          capture_output=True, text=True)


def test_cli_prints_figures(tmp_path):
    p = cli(make_run(tmp_path))
    assert p.returncode == 0, p.stderr
    lines = dict(l.split(" = ") for l in p.stdout.splitlines())
    assert lines == {"clock_mhz": "600.24", "setup_slack_ns": "-0.5448", "hold_slack_ns": "0.0218",
                     "route_violations": "0", "power_mw": "1.1700", "cell_area_um2": "176.389",
                     "out_arrival_max_slow_ps": "183.80", "out_arrival_min_slow_ps": "145.85",
                     "out_arrival_max_fast_ps": "98.91", "out_arrival_min_fast_ps": "80.31",
                     "code_skew_slow_ps": "37.95", "code_skew_fast_ps": "18.60",
                     "code_skew_ps": "37.95", "pd_s1_latency_slow_ps": "81.46",
                     "pd_s1_latency_fast_ps": "46.52", "out_after_pd_s1_slow_ps": "102.34",
                     "out_after_pd_s1_fast_ps": "52.39"}


@pytest.mark.parametrize("missing", ["rpt", "final", "route"])
def test_cli_missing_file_fails(tmp_path, missing):
    p = cli(make_run(tmp_path, **{missing: False}))
    assert p.returncode == 2
    assert p.stdout == ""
    assert "missing" in p.stderr


def test_cli_garbled_json_fails(tmp_path):
    run = make_run(tmp_path)
    run.joinpath("logs", *fr.DESIGN_PATH, "6_report.json").write_text("{ not json")
    p = cli(run)
    assert p.returncode == 2 and p.stdout == ""
