"""The Q-enhancement's gates and flow on crafted rows, no simulator (issue 40): the measured value a shortfall
reports (the least and the greatest Q of a sweep, in both orders; the setting named by both controls); a
sweep the results must hold (tt/27 C, the match corners, the two narrowest by the ends) missing fails; each
amplifier's noise and the rows the margin gate judges; and `qflow.flow` with its runs replaced by stand-ins:
every row lands at its own corner and end, the sweeps run at tt/27 C, the match corners and the two narrowest,
each matched setting comes from its own corner's sweep and target, each DR row from its own corner's setting
of its own Q."""
import copy
import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from heliq.benches import qflow
from heliq.benches.qgates import DR_ROWS, _v, dr_gate, q_gate
from heliq.benches.tuning import corners
from heliq.spec import limit


def _sweep(qs):
    return [{"vcq": [0.1 * k, 0.1 * k], "q": q, "rhp_fit": False, "max_real_pole_rad_s": -1e8, "step_growth": 0.1,
             "power_w": 2e-3} for k, q in enumerate(qs)]


@pytest.mark.parametrize("rev", [False, True])
def test_q_gate_reports_the_sweeps_least_and_greatest_q(rev):
    """A sweep short at both ends (Q 0.75 .. 2.9, in either order) reports its least Q at the low end and its
    greatest at the high end; one that covers both ends reports nothing."""
    qs = [0.75, 1.2, 2.1, 2.9]
    got = q_gate({"tt/27 C": _sweep(qs[::-1] if rev else qs)})
    assert {(g[1], g[3]) for g in got} == {("Q by VCQ, low end", "0.750"), ("Q by VCQ, high end", "2.900")}
    ok = [limit("biquad.q_min"), 1.2, limit("biquad.q_max")]
    assert q_gate({"tt/27 C": _sweep(ok[::-1] if rev else ok)}) == []


Q = json.loads((qflow.VIEWS / "q_tuning.json").read_text())


def test_must_sweep_tt27_the_match_corners_and_the_narrowest_by_the_ends():
    """The committed sweeps are where they must be; a required sweep missing fails both sweep gates there;
    ends that make another corner narrowest require its sweep (the list the results name does not decide)."""
    assert set(qflow.must_sweep(Q)) == set(Q["sweeps"]) and len(Q["sweeps"]) == 5
    base = {(g[0], g[1]) for g in qflow.gate(Q)}
    for w in Q["sweeps"]:
        d = copy.deepcopy(Q)
        del d["sweeps"][w]
        new = {(g[0], g[1], g[3]) for g in qflow.gate(d) if (g[0], g[1]) not in base}
        at_w = {(f, m) for a, f, m in new if a == w}
        assert {("Q by VCQ", "not swept"), ("Q monotonic in VCQ", "not swept")} <= at_w, w
    d = copy.deepcopy(Q)
    e = next(e for e in d["ends"] if f"{e['corner']}/{e['temp_c']:g} C" not in Q["sweeps"])
    e["high"]["q"] = 1.0001 * e["low"]["q"]  # now the narrowest range of all
    w = f"{e['corner']}/{e['temp_c']:g} C"
    assert w in qflow.must_sweep(d) and (w, "Q monotonic in VCQ") in {(g[0], g[1]) for g in qflow.gate(d)}
    e["high"]["q"] = None  # an end without Q: ends_gate fails it, the required sweeps come from the others
    assert w not in qflow.must_sweep(d) and (w, "Q by VCQ, high end") in {(g[0], g[1]) for g in qflow.gate(d)}


def test_amp_noise_sums_each_amplifiers_own_devices_in_power():
    """Each half's amplifier noise: the rms of its own devices only (not the core's, nor a look-alike name)."""
    by = {"x1.xqn.xm1": 3e-9, "x1.xqn.xm2": 4e-9, "x1.xqp.xm1": 1e-9, "x1.xgm.xmn5": 7e-8, "x1.xqpx.xm1": 9e-9}
    assert qflow.amp_noise(by) == pytest.approx({"n": 5e-9, "p": 1e-9})
    assert qflow.amp_noise(dict(reversed(by.items()))) == pytest.approx({"n": 5e-9, "p": 1e-9})


def test_all_rows_holds_every_setting_at_its_corner():
    """Both ends, every sweep row and every matched setting (none where a target was not reached), by corner:
    the rows the amplifier margin gate judges."""
    r = lambda k: {"k": k}  # noqa: E731
    data = {"ends": [{"corner": "ss", "temp_c": -40.0, "low": r(0), "high": r(1)},
                     {"corner": "tt", "temp_c": 27.0, "low": r(2), "high": r(3)}],
            "sweeps": {"tt/27 C": [r(4), r(5)]},
            "matched": {"ss/-40 C": {"0.7": r(6), "3": None}, "tt/27 C": {"3": r(7)}}}
    got = {w: sorted(x["k"] for x in rows) for w, rows in qflow.all_rows(data).items()}
    assert got == {"ss/-40 C": [0, 1, 6], "tt/27 C": [2, 3, 4, 5, 7]}


def test_a_setting_is_named_by_both_controls_in_order():
    """A shortfall names its setting VCQN / VCQP in that order."""
    assert _v({"vcq": [0.25, 1.5]}) == "VCQ 0.25/1.50"
    assert _v({"vcq": [1.5, 0.25]}) == "VCQ 1.50/0.25"
    assert _v({}) == "VCQ None"


# ---------------------------------------------------------------- the flow with stand-in runs

VDD = limit("pvt.vdd_v")
# Q(VDD) / Q(0) per corner: fs/125 C and ss/125 C narrowest, tt/27 C narrower still (it is swept anyway)
RANGE = {ct: 4.0 + 0.1 * k for k, ct in enumerate(corners())} | {("fs", 125.0): 1.6, ("ss", 125.0): 1.5,
                                                                  ("tt", 27.0): 1.2}
STEPS = {ct: 1.0 + 0.01 * k for k, ct in enumerate(corners())}
NONE_AT = ("ff", 125.0, 3.0)  # q_match does not reach this target here: no setting, no DR row


@pytest.fixture
def flow_run(tmp_path, monkeypatch):
    """qflow.flow with its runs, the netlist, the tuning's steps and the views replaced: the JSON it writes
    and the calls it made."""
    calls = {"q_row": [], "q_match": [], "dr_row": []}

    def q_row(net, c, t, step, vcq, run_root):
        assert net == "NET" and step == STEPS[(c, t)]
        calls["q_row"].append(str(run_root))
        return {"corner": c, "temp_c": t, "vcq": list(vcq), "q": 0.6 * RANGE[(c, t)] ** (vcq[0] / VDD),
                "i": {"IBIAS": 1e-5}}

    def q_match(net, c, t, step, rows, q, run_root):
        assert net == "NET" and step == STEPS[(c, t)]
        calls["q_match"].append((c, t, q, Path(run_root).name))
        if (c, t, q) == NONE_AT:
            return None
        return {"corner": c, "temp_c": t, "target": q, "sweep_at": sorted({(r["corner"], r["temp_c"]) for r in rows}),
                "sweep_n": len(rows), "q": q, "i": {"IBIAS": 1e-5}}

    def dr_row(net, c, t, row, run_dir, label):
        calls["dr_row"].append(str(run_dir))
        return {"where": qflow.where(c, t), "label": label, "setting_at": [row["corner"], row["temp_c"]],
                "setting_q": row["target"]}

    monkeypatch.setattr(qflow, "biquad", lambda p: SimpleNamespace(netlist="NET"))
    monkeypatch.setattr(qflow, "_steps", lambda views: STEPS)
    monkeypatch.setattr(qflow, "_jobs", lambda: 2)
    monkeypatch.setattr(qflow, "write_q_views", lambda data, views: [])
    for name, fn in (("q_row", q_row), ("q_match", q_match), ("dr_row", dr_row)):
        monkeypatch.setattr(qflow, name, fn)
    qflow.flow(views=tmp_path, runs=tmp_path / "runs")
    return json.loads((tmp_path / "q_tuning.json").read_text()), calls


def test_flow_puts_each_end_at_its_own_corner(flow_run):
    """Each corner's row at VCQ = 0 and at VCQ = VDD under that corner; the narrowest two by those rows; a
    run folder each."""
    data, calls = flow_run
    assert [(e["corner"], e["temp_c"]) for e in data["ends"]] == corners()
    for e in data["ends"]:
        for end, v in (("low", 0.0), ("high", VDD)):
            assert (e[end]["corner"], e[end]["temp_c"], e[end]["vcq"]) == (e["corner"], e["temp_c"], [v, v])
    assert data["narrowest"] == ["ss/125 C", "fs/125 C"]
    assert len(set(calls["q_row"])) == len(calls["q_row"]) == 2 * 15 + 19 * len(data["sweeps"])  # a folder each


def test_flow_sweeps_the_match_corners_and_the_narrowest(flow_run):
    """The sweeps at tt/27 C, the match corners and the narrowest two, each of its own corner's rows at
    rising VCQ."""
    data, _calls = flow_run
    t = limit("biquad.qtuning")
    want = ["tt/27 C"] + [qflow.where(*c) for c in t["match_corners"] if tuple(c) != ("tt", 27.0)]
    assert list(data["sweeps"]) == want + ["ss/125 C", "fs/125 C"]
    vcqs = [round(float(v), 4) for v in np.linspace(0, VDD, t["vcq_points"])]
    for w, rows in data["sweeps"].items():
        assert [qflow.where(r["corner"], r["temp_c"]) for r in rows] == [w] * len(vcqs)
        assert [r["vcq"] for r in rows] == [[v, v] for v in vcqs]


def test_flow_matches_each_corner_and_q_from_its_own_sweep(flow_run):
    """Each matched setting from its own corner's sweep and its own target; a target not reached is None."""
    data, calls = flow_run
    t = limit("biquad.qtuning")
    assert list(data["matched"]) == [qflow.where(*c) for c in t["match_corners"]]
    for c, temp in t["match_corners"]:
        for q in t["match_q"]:
            r = data["matched"][qflow.where(c, temp)][f"{q:g}"]
            if (c, temp, q) == NONE_AT:
                assert r is None
                continue
            assert (r["corner"], r["temp_c"], r["target"]) == (c, temp, q)
            assert r["sweep_at"] == [[c, temp]] and r["sweep_n"] == t["vcq_points"]
    # q_match names each run by its target inside its corner's folder
    assert sorted(calls["q_match"]) == sorted((c, temp, q, f"{c}_{temp:g}C") for c, temp in t["match_corners"]
                                              for q in t["match_q"])


def test_flow_runs_dr_at_each_corners_own_setting(flow_run):
    """DR at Q = 0.7 and Q = 3 at each DR corner from that corner's setting of that Q; none without a setting."""
    data, calls = flow_run
    t = limit("biquad.qtuning")
    want = [(qflow.where(c, temp), label, [c, temp], float(label.split(" = ")[1]))
            for c, temp in t["dr_corners"] for label in ("Q = 0.7", "Q = 3")
            if (c, temp, float(label.split(" = ")[1])) != NONE_AT]
    assert [(r["where"], r["label"], r["setting_at"], r["setting_q"]) for r in data["dr"]] == want
    assert len(set(calls["dr_row"])) == len(calls["dr_row"]) == len(want)


def _dr_rows(value):
    return [{"where": f"{c}/{t:g} C", "label": label, "dr_db": value}
            for c, t in limit("biquad.qtuning.dr_corners") for label in DR_ROWS]


@pytest.mark.parametrize("rev", [False, True])
def test_dr_gate_fails_a_row_written_twice_in_either_order(rev):
    """A DR row written twice for one corner and Q is a shortfall ("2 rows") whether the short or the passing
    copy comes first: the gate judges one row per corner and Q, so a second row may not hide the first."""
    lim = limit("biquad.dr_min_db")
    rows = _dr_rows(lim + 10)
    where, label = rows[0]["where"], rows[0]["label"]
    extra = [{"where": where, "label": label, "dr_db": lim - 1}]
    got = dr_gate(extra + rows if rev else rows + extra)
    assert [(g[0], g[1], g[3]) for g in got] == [(where, DR_ROWS[label][1], "2 rows")]
    assert dr_gate(rows) == []
