"""The calibration record (tadlo.calrec): the staircase's pieces and the detectors' nominal
runs into one record, known answers on the synthetic staircase of tests/test_loopcal.py (two
pieces, in both orders), the detectors' signs, the lock staircase's rows replacing the
staircase's near the lock, the items a bench reads (lock, fine step), and a record or input
that is missing, garbled or short fails. The model's command line (tadlo.cli) reads the
record: every parameter from it, one missing fails."""

import json
import os

import numpy as np
import pytest

from tadlo import calrec, cli, loopcal, model
from test_loopcal import T_PS
from test_stair_pieces import PIECE_A, PIECE_B, waves_of

SLOPE = 2.0       # ps a position: FB(P) = 38 + 150 + 2 P + 36 (t_rd, d_e(0), t_rep of stair_waves)
# A third piece, so that both lines' tables reach the top end (the lock solver's range): a
# ramp of 32 positions an edge, the odd line 64 above the even one, to (368, 432), held.
PIECE_C = ([0, 32, 64, 96, 128, 160, 192, 224, 256, 288, 320, 352, 368, 368, 368, 368],
           [48, 96, 128, 160, 192, 224, 256, 288, 320, 352, 384, 416, 432, 432, 432, 432])
REL_NS = 2.5 * T_PS * 1e-3


def d_e(p):
    return 150.0 + SLOPE * p


def write_waves(path, w):
    names = ["time"] + sorted(n for n in w if n != "time")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    np.savetxt(path, np.column_stack([w[k] for k in names]), header=" ".join(names), comments="")


DD_LATENCY = ("latency_nominal_ps = 382.4417\nlatency_nominal_n = 7\nlatency_nominal_compares = 9\n"
              "latency_nominal_min_ps = 278.3052\nlatency_nominal_max_ps = 487.1190\n")


def detectors(d, pd="-0.8251", dd="-0.1229", sense="1", pd_rc="0", dd_rc="0", dd_lat=DD_LATENCY):
    (d / "pd_offset.log").write_text("pd_offset: some line\noffset_nominal_ps = %s\n" % pd)
    (d / "pd_offset.rc").write_text(pd_rc + "\n")
    (d / "dd_offset.log").write_text("offset_nominal_pct = %s\nsense_nominal = %s\n%s" % (dd, sense, dd_lat))
    (d / "dd_offset.rc").write_text(dd_rc + "\n")
    return ["--detector", "pd_offset", str(d / "pd_offset.log"), str(d / "pd_offset.rc"),
            "--detector", "dd_offset", str(d / "dd_offset.log"), str(d / "dd_offset.rc")]


def stair_args(d, order=("a", "b", "c"), waves_dir=None, **det):
    """The stair command's arguments for a run folder d, its pieces' waves in waves_dir (default
    d), written there when missing."""
    pieces = {"a": PIECE_A, "b": PIECE_B, "c": PIECE_C}
    wv = []
    for name in order:
        f = (waves_dir or d) / ("stair_" + name) / "waves.txt"
        if not f.exists():
            write_waves(str(f), waves_of(pieces[name], d_e=d_e)[0])
        wv += ["--waves", str(f)]
    return (["stair", "--record", str(d / "calibration.json"), "--bench", "loop", "--corner", "tt"] + wv +
            ["--period-ps", str(T_PS), "--release-ns", str(REL_NS), "--vdd", "0.7",
             "--figures", str(d / "stair" / "figures.txt"), "--cosim-delay-s", "108e-12",
             "--stair-cosim-delay-s", "10e-12"] + detectors(d, **det))


@pytest.fixture(scope="module")
def stair_run(tmp_path_factory):
    """The three pieces' waves and their record, made once for the module (the synthetic
    waves take a few seconds to write and to read)."""
    d = tmp_path_factory.mktemp("stair")
    import contextlib
    import io
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        assert calrec._cli(stair_args(d)) == 0
    return d, buf.getvalue()


@pytest.fixture
def run(stair_run, tmp_path):
    """A test's own run folder: the module's record copied into it."""
    d, out = stair_run
    (tmp_path / "calibration.json").write_text((d / "calibration.json").read_text())
    return tmp_path, out


def test_stair_record_known_answer(stair_run):
    d, out = stair_run
    rec = json.loads((d / "calibration.json").read_text())
    p = rec["params"]
    assert set(p) == set(model.PARAM_KEYS)
    v = {k: p[k]["value"] for k in p}
    # stair_waves' delays: t_rd 38, t_rep 36, t_div4 35, CLK8 to PRE/INT 22 (at the stepper's
    # 10 ps; the loop deck's 108 ps adds 98), t_out 30 and 33 (dm, the odd arc's excess, 3)
    assert v["t_rd_ps"] == pytest.approx(38.0, abs=0.05) and v["t_rep_ps"] == pytest.approx(36.0, abs=0.05)
    assert v["t_div4_ps"] == pytest.approx(35.0, abs=0.05) and v["t_out_ps"] == pytest.approx(30.0, abs=0.05)
    assert v["dm_ps"] == pytest.approx(3.0, abs=0.05)
    assert v["t_cq_ps"] == pytest.approx(22.0 + 98.0, abs=0.05)
    # pd_latency the staircase's (25 ps); dd_latency the duty detector's nominal run's, not the
    # staircase's 400 ps, which is kept beside it as a cross-check
    assert v["pd_latency_ps"] == pytest.approx(25.0, abs=0.05) and v["dd_latency_ps"] == 382.4417
    assert p["dd_latency_ps"]["source"].startswith("dd_offset/ (benches/dd_offset.tcl -nominal-only 1")
    assert "latency_nominal_ps (the median of 7 compares whose HIGH changed, 278.3052 to 487.1190 ps)" \
        in p["dd_latency_ps"]["source"]
    assert "staircase" in p["pd_latency_ps"]["source"]
    assert rec["staircase"]["dd_latency_stair_ps"] == pytest.approx(400.0, abs=0.05)
    assert (v["n0"], v["clk8_cycles"], v["dd_sense"]) == (2, 8, 1)
    # the detectors' signs: the model's pd_offset is minus the bench's, dd_offset as the bench's
    assert v["pd_offset_ps"] == 0.8251 and v["dd_offset_pct"] == -0.1229
    # every source names its folder and analysis
    assert "stair_a" in p["t_rd_ps"]["source"] and "stair_b" in p["t_rd_ps"]["source"]
    assert "tadlo.loopcal stair" in p["t_rd_ps"]["source"]
    assert p["pd_offset_ps"]["source"].startswith("pd_offset/ (benches/pd_offset.tcl -nominal-only 1")
    assert "minus offset_nominal_ps" in p["pd_offset_ps"]["source"]
    rows = {r["P"]: r for r in rec["table"]}
    assert rows[112]["ps"] == pytest.approx(224.0 + SLOPE * 112, abs=0.05)
    assert "stair_b" in rows[112]["source"] and "stair_a" not in rows[112]["source"]
    assert rows[160]["line"] == "odd" and rows[0]["line"] == "even"
    odd = {r["P"]: r for r in rec["odd_table"]}
    assert odd[0]["line"] == "even" and odd[48]["line"] == "odd"
    # lock: FB(P) = 224 + 2 P >= 2 T at P = 97; the odd path in FB's frame, 38 + d_e(P) + 2
    # (the line's dm) + 36 + 3 (dm_ps) = 229 + 2 P >= FB(97) + T/2 = 522.17 at P = 147
    assert (rec["lock"]["pe"], rec["lock"]["po"]) == (97, 147)
    assert rec["staircase"]["pieces"] == ["stair_a", "stair_b", "stair_c"]
    # the printed lines, as the bench printed them before the record
    lines = out.splitlines()
    assert lines[0].startswith("fb_delay_ps(0) = ")
    assert "t_cq_ps = %.4f" % v["t_cq_ps"] in lines
    assert "pd_offset: offset_nominal_ps = -0.8251" in lines
    assert "dd_offset: sense_nominal = 1" in lines
    pars = [x for x in lines if x.startswith("model parameter ")]
    assert [x.split()[2] for x in pars] == list(model.PARAM_KEYS)
    assert "model parameter pd_offset_ps = 0.8251" in pars
    assert lines[-3:] == ["pos_even = 97", "pos_odd = 147", "periods = 2"]
    # the figures' file: the staircase's lines
    fig = (d / "stair" / "figures.txt").read_text()
    assert fig.startswith(lines[0]) and "pieces = 3" in fig and "model parameter" not in fig


def test_stair_record_pieces_in_either_order(stair_run, tmp_path, capsys):
    d, _ = stair_run
    d2 = tmp_path
    assert calrec._cli(stair_args(d2, order=("c", "b", "a"), waves_dir=d)) == 0
    capsys.readouterr()
    a = json.loads((d / "calibration.json").read_text())
    b = json.loads((d2 / "calibration.json").read_text())
    assert {k: x["value"] for k, x in a["params"].items()} == {k: x["value"] for k, x in b["params"].items()}
    assert [(r["P"], r["ps"]) for r in a["table"]] == [(r["P"], r["ps"]) for r in b["table"]]
    assert a["lock"]["pe"] == b["lock"]["pe"] and a["lock"]["po"] == b["lock"]["po"]


@pytest.mark.parametrize("det, match", [
    ({"pd_rc": "1"}, "pd_offset.tcl -nominal-only 1 gave no offset_nominal_ps .status 1"),
    ({"dd": "none"}, "dd_offset.tcl -nominal-only 1 gave no offset_nominal_pct"),
    ({"sense": "0"}, "gave no sense_nominal"),
    ({"dd_lat": ""}, "dd_offset.tcl -nominal-only 1 gave no latency_nominal_ps"),
    ({"dd_lat": "latency_nominal_ps = none\n"}, "gave no latency_nominal_ps"),
    ({"dd_lat": DD_LATENCY, "dd_rc": "1"}, "gave no offset_nominal_pct .status 1"),
    ({"dd_lat": "latency_nominal_ps = 382.4\nlatency_nominal_n = 0\n"}, "without latency_nominal_n"),
])
def test_stair_record_detector_missing_fails(stair_run, tmp_path, capsys, det, match):
    # one piece: the detectors are read before the lock is solved (which needs the whole range)
    assert calrec._cli(stair_args(tmp_path, order=("a",), waves_dir=stair_run[0], **det)) == 1
    err = capsys.readouterr().err
    assert __import__("re").search(match, err), err
    assert not (tmp_path / "calibration.json").exists()


def test_stair_record_without_dd_high_change(tmp_path, capsys):
    # a staircase whose compares never change DD_HIGH (bench model at ff with CLK8 at 16 input
    # periods): the record is made, dd_latency from the duty detector's nominal run, no cross-check
    pieces = {"a": PIECE_A, "b": PIECE_B, "c": PIECE_C}
    for name, lists in pieces.items():
        w = waves_of(lists, d_e=d_e)[0]
        w["v(dd_high)"] = np.zeros_like(w["time"])
        write_waves(str(tmp_path / ("stair_" + name) / "waves.txt"), w)
    assert calrec._cli(stair_args(tmp_path)) == 0
    out = capsys.readouterr().out
    rec = json.loads((tmp_path / "calibration.json").read_text())
    assert rec["params"]["dd_latency_ps"]["value"] == 382.4417
    assert rec["staircase"]["dd_latency_stair_ps"] is None
    assert "dd_latency_ps: no cross-check in the staircase" in out
    assert "# dd_latency_stair_ps: not measured" in (tmp_path / "stair" / "figures.txt").read_text()
    # the same staircase with the nominal run giving no latency: the calibration fails
    assert calrec._cli(stair_args(tmp_path, dd_lat="")) == 1
    assert "gave no latency_nominal_ps" in capsys.readouterr().err


def test_stair_record_missing_piece_fails(stair_run, tmp_path, capsys):
    args = stair_args(tmp_path, waves_dir=stair_run[0])
    i = args.index("--waves")
    args[i + 1] = str(tmp_path / "none" / "waves.txt")
    assert calrec._cli(args) == 1
    assert "tadlo.calrec" in capsys.readouterr().err
    assert not (tmp_path / "calibration.json").exists()


def lock_lists(first, window):
    # benches/lib/calib.tcl lock_list: the first edge, up by 32 at most, each window position twice
    out = [min(first, window[0])]
    p = out[0]
    while p + 32 < window[0]:
        p += 32
        out.append(p)
    for q in window:
        out += [q, q]
    return out


LOCK_WAVES = {}


def lock_args(d, we=(90, 101), wo=(137, 148), measured=None, offset=1.0):
    """The lock staircase of windows we and wo, one piece, its line 1 ps slower than the
    staircase's (so that its rows show in the record); measured: the windows it holds. Its
    waves are made once for the module's tests and copied into each test's folder d."""
    me, mo = measured or (we, wo)
    key = (tuple(me), tuple(mo), offset)
    if key not in LOCK_WAVES:
        le = lock_lists(0, list(range(me[0], me[1] + 1)))
        lo = lock_lists(48, list(range(mo[0], mo[1] + 1)))
        n = max(len(le), len(lo))
        le += [le[-1]] * (n - len(le))
        lo += [lo[-1]] * (n - len(lo))
        f = d / "stair_lock_1" / "waves.txt"
        write_waves(str(f), waves_of((le, lo), d_e=lambda p: d_e(p) + offset)[0])
        LOCK_WAVES[key] = f.read_text()
    f = d / "stair_lock_1" / "waves.txt"
    if not f.exists():
        f.parent.mkdir(parents=True, exist_ok=True)
        f.write_text(LOCK_WAVES[key])
    return ["lock-stair", "--record", str(d / "calibration.json"), "--waves", str(f),
            "--period-ps", str(T_PS), "--release-ns", str(REL_NS), "--vdd", "0.7",
            "--figures", str(d / "stair_lock" / "figures.txt"),
            "--window-e", str(we[0]), str(we[1]), "--window-o", str(wo[0]), str(wo[1]), "--steps", "50"]


def test_lock_stair_replaces_rows_near_the_lock(run, capsys):
    d, _ = run
    assert calrec._cli(lock_args(d)) == 0
    out = capsys.readouterr().out
    rec = json.loads((d / "calibration.json").read_text())
    rows = {r["P"]: r for r in rec["table"]}
    # within the window the lock staircase's rows (1 ps slower), outside the staircase's
    assert rows[95]["ps"] == pytest.approx(225.0 + SLOPE * 95, abs=0.05)
    assert "lock staircase, stair_lock_1" in rows[95]["source"]
    assert rows[112]["ps"] == pytest.approx(224.0 + SLOPE * 112, abs=0.05)
    assert rows[112]["source"].startswith("staircase, stair_b")
    odd = {r["P"]: r for r in rec["odd_table"]}
    assert set(range(137, 149)) <= set(odd) and "lock staircase" in odd[140]["source"]
    # FB(P) = 225 + 2 P >= 2 T at 96; odd in FB's frame 230 + 2 P >= FB(96) + T/2 = 521.17 at 146
    assert (rec["lock"]["pe"], rec["lock"]["po"]) == (96, 146)
    assert (rec["lock_at_stair_step"]["pe"], rec["lock_at_stair_step"]["po"]) == (97, 147)
    assert rec["lock_staircase"]["window_e"] == [90, 101] and rec["lock_staircase"]["steps"] == 50
    assert ("loop: lock positions at the staircase's step even 97 odd 147; at the closed run's 50 steps "
            "(lock staircase) even 96 odd 146") in out
    assert "model table 95 = %.4f" % rows[95]["ps"] in out
    # the fine step at the lock, as row model_dynamics takes it
    assert calrec.get(rec, "fine-step") == "2.0000"
    assert calrec.get(rec, "lock") == "96 146"
    # a second lock staircase into the same record is refused
    assert calrec._cli(lock_args(d)) == 1
    assert "already holds a lock staircase" in capsys.readouterr().err


def test_lock_stair_window_not_measured_fails(run, capsys):
    d, _ = run
    assert calrec._cli(lock_args(d, we=(90, 102), measured=((90, 101), (137, 148)))) == 1
    assert "measured no clean edge of the even line at P = 102" in capsys.readouterr().err
    rec = json.loads((d / "calibration.json").read_text())
    assert "lock_staircase" not in rec and rec["lock"]["pe"] == 97


def test_lock_stair_lock_outside_its_window_fails(run, capsys):
    d, _ = run
    # the windows measured, but placed where the lock does not lie
    assert calrec._cli(lock_args(d, we=(100, 111), wo=(137, 148))) == 1
    assert "lie outside the lock staircase" in capsys.readouterr().err


def test_lock_given_and_get(tmp_path, capsys):
    r = tmp_path / "calibration.json"
    assert calrec._cli(["lock-given", "--record", str(r), "--bench", "loop", "--corner", "ss",
                        "--period-ps", "208.3", "--lock", "80,141"]) == 0
    assert calrec._cli(["get", "--record", str(r), "lock"]) == 0
    assert capsys.readouterr().out.strip() == "80 141"
    rec = calrec.read_record(str(r))
    with pytest.raises(calrec.RecordError, match="given by hand"):
        calrec.record_params(rec)
    assert calrec._cli(["get", "--record", str(r), "fine-step"]) == 1
    # a position above the line's top end (TOP + 1) is refused; the top end itself is a position
    assert calrec._cli(["lock-given", "--record", str(r), "--bench", "loop", "--corner", "ss",
                        "--period-ps", "208.3", "--lock", "80,%d" % (loopcal.TOP + 1)]) == 1
    assert "outside 0 .. %d" % loopcal.TOP in capsys.readouterr().err
    r2 = tmp_path / "top.json"
    assert calrec._cli(["lock-given", "--record", str(r2), "--bench", "loop", "--corner", "ss",
                        "--period-ps", "208.3", "--lock", "80,%d" % loopcal.TOP]) == 0
    assert calrec._cli(["get", "--record", str(r2), "lock"]) == 0
    assert capsys.readouterr().out.strip() == "80 %d" % loopcal.TOP
    assert calrec._cli(["lock-given", "--record", str(r), "--bench", "loop", "--corner", "ss",
                        "--period-ps", "208.3", "--lock", "80"]) == 1


def test_fine_step_needs_both_rows_and_a_rise(run):
    d, _ = run
    rec = json.loads((d / "calibration.json").read_text())
    # the staircase alone holds no row at 98 (the lock 97): no fine step
    with pytest.raises(calrec.RecordError, match="no measured delay at P = 97"):
        calrec.fine_step_ps(rec)
    rec["table"] += [{"P": 97, "ps": 420.0}, {"P": 98, "ps": 419.0}]
    with pytest.raises(calrec.RecordError, match="not positive"):
        calrec.fine_step_ps(rec)


@pytest.mark.parametrize("text, match", [
    ("", "not a calibration record"),
    ("{\"record\": \"other\"}", "not a calibration record"),
    ("{\"record\": \"tadlo calibration record\", \"version\": 2}", "version 2"),
    ("{\"record\": \"tadlo calibration record\", \"version\": 1, \"bench\": \"loop\"}", "holds no corner"),
])
def test_garbled_record_fails(tmp_path, text, match):
    f = tmp_path / "calibration.json"
    f.write_text(text)
    with pytest.raises(calrec.RecordError, match=match):
        calrec.read_record(str(f))
    with pytest.raises(calrec.RecordError, match="cannot read"):
        calrec.read_record(str(tmp_path / "none.json"))


# ---- the model's command line on the record ---------------------------------------------------

def cli_args(argv):
    import argparse
    ns = argparse.Namespace(record=None, params=None, set=None, corner=None)
    for k, v in argv.items():
        setattr(ns, k, v)
    return ns


def test_cli_takes_every_parameter_from_the_record(run):
    d, _ = run
    rec = json.loads((d / "calibration.json").read_text())
    p, lock = cli.params_from_args(cli_args({"record": str(d / "calibration.json")}))
    assert lock == (97, 147)
    for k, field in model.PARAM_KEYS.items():
        assert getattr(p, field) == rec["params"][k]["value"], k
    # the table kind fb: D(P) = FB(P) - t_rd - t_rep
    fb112 = [r["ps"] for r in rec["table"] if r["P"] == 112][0]
    assert p.table(112) == pytest.approx(fb112 - p.t_rd - p.t_rep, abs=1e-9)
    p2, _ = cli.params_from_args(cli_args({"record": str(d / "calibration.json"),
                                           "set": ["pd_offset_ps=-2.5", "n0=3"]}))
    assert (p2.pd_offset, p2.n0, p2.dd_offset_pct) == (-2.5, 3, p.dd_offset_pct)


@pytest.mark.parametrize("drop", list(model.PARAM_KEYS) + ["table", "odd_table", "lock"])
def test_cli_with_a_record_missing_an_item_fails(run, capsys, drop):
    d, _ = run
    rec = json.loads((d / "calibration.json").read_text())
    if drop in rec:
        del rec[drop]
    else:
        del rec["params"][drop]
    f = d / "cut.json"
    f.write_text(json.dumps(rec))
    assert cli.main(["bench", "--record", str(f), "--build-dir", str(d / "b")]) == 2
    assert drop in capsys.readouterr().err


@pytest.mark.parametrize("bad, match", [
    ({"set": ["bogus=1"]}, "--set takes KEY=VALUE"),
    ({"set": ["n0=2.5"]}, "not a whole number"),
    ({"set": ["t_rd_ps=x"]}, "not a number"),
    ({"corner": "ss"}, "is for corner tt, not ss"),
    ({"params": "tests/cases/model_tt.txt"}, "either --record FILE or --params FILE"),
])
def test_cli_bad_overrides_fail(run, bad, match):
    d, _ = run
    a = {"record": str(d / "calibration.json")}
    a.update(bad)
    with pytest.raises(model.ModelError, match=match):
        cli.params_from_args(cli_args(a))


def test_cli_parameter_file_and_its_corner():
    root = os.path.join(os.path.dirname(__file__), "..")
    f = os.path.join(root, "tests", "cases", "model_tt.txt")
    p, lock = cli.params_from_args(cli_args({"params": f, "corner": "tt", "set": ["dd_offset_pct=1.5"]}))
    # t_rd_ps as the file gives it (51.0365 ps, bench model's calibration at tt), the override applied
    assert lock is None and p.dd_offset_pct == 1.5 and p.t_rd == pytest.approx(51.0365)
    with pytest.raises(model.ModelError, match="not ff"):
        cli.params_from_args(cli_args({"params": f, "corner": "ff"}))


def test_one_list_of_parameter_keys():
    # every key of the model's one list is placed by the calibration, and nothing else
    placed = set(calrec.STAIR_PARAMS) | set(calrec.DETECTOR_PARAMS) | set(calrec.DERIVED_PARAMS)
    assert placed == set(model.PARAM_KEYS) and len(model.PARAMS) == len(model.PARAM_KEYS)
    assert set(model.REQUIRED_KEYS) | set(model.ARC_KEYS) | set(model.OPTIONAL_KEYS) == set(model.PARAM_KEYS)
    # the staircase prints every parameter it gives under the same name (StairRecord)
    assert set(calrec.STAIR_PARAMS) <= set(loopcal.DELAY_FIGURES + loopcal.COUNT_FIGURES
                                           + loopcal.LATENCY_FIGURES + ("dm_ps", "skew_e_ps", "skew_o_ps"))
