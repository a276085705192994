"""The recheck's verdict on crafted rows, no simulator (issue 40; recheck_gates.py, recheck.py): each figure
of each table read at its own tolerance of [biquad.recheck], just inside and just past it on each side, with
the spec's tolerances and with a stand-in table where every tolerance differs (so reading another figure's key
changes a verdict: on this spec several tolerances are equal); the THD window, the f0 range and the tuning
grid at their own keys; the committed results against themselves (a fresh run that gives back every committed
figure) without a miss, and with one planted fault each; the runs' results sorted, a DR row's HD2 and HD3,
the fresh f0 range's top and the Q = 0.7 / 3 DR rows' copied figures."""
import copy
import math
from types import SimpleNamespace

import pytest

from heliq.benches import recheck as R
from heliq.benches import recheck_gates as G
from heliq.benches.recheck_gates import ABS, REL, SAME
from heliq.spec import limit

TOL = limit("biquad.recheck")
NUMERIC = sorted(k for k, v in TOL.items() if isinstance(v, (int, float)))
# a stand-in [biquad.recheck]: every tolerance its own value, 10 % from the next (a 1 % step tells them apart)
DISTINCT = {k: 1e-3 * 1.1 ** i for i, k in enumerate(NUMERIC)}


@pytest.fixture(params=["spec", "distinct"])
def tol(request, monkeypatch):
    """The tolerances figure_misses and the other checks read: the spec's, or the stand-in table."""
    if request.param == "spec":
        return dict(TOL)

    def fake(path):
        if path == "biquad.recheck":
            return {**TOL, **DISTINCT}
        if path.startswith("biquad.recheck.") and path.split(".", 2)[2] in DISTINCT:
            return DISTINCT[path.split(".", 2)[2]]
        return limit(path)

    monkeypatch.setattr(G, "limit", fake)
    return {**TOL, **DISTINCT}


# each figure's own comparison: a figure of a half or a corner reads its kind's key
OWN = {"f0_hz": (REL, "f0_rel_tol"), "f0_halves": (REL, "f0_rel_tol"), "q": (REL, "q_rel_tol"),
       "q_halves": (REL, "q_rel_tol"), "gain_db": (ABS, "gain_abs_db"), "power_w": (REL, "power_rel_tol"),
       "min_margin_v": (ABS, "margin_abs_v"), "amp_margin_v": (ABS, "margin_abs_v"),
       "core_margin_v": (ABS, "margin_abs_v"), "drive_error": (ABS, "drive_abs_tol"), "rhp_fit": (SAME, None),
       "step_growth": (ABS, "step_growth_abs"), "dr_db": (ABS, "dr_abs_db"), "noise_a": (REL, "noise_rel_tol"),
       "noise_amp_a": (REL, "noise_rel_tol"), "iout_rms_a": (REL, "iout_rel_tol"),
       "dft_iout_rms_a": (REL, "iout_rel_tol"), "harmonics_a": (REL, "iout_rel_tol"), "hd2": (REL, "iout_rel_tol"),
       "hd3": (REL, "iout_rel_tol")}
HALVES = {f"halves.{h}.{k}" for h in "np" for k in ("f0_hz", "q", "gain_db")}
DR = {"dr_db", "noise_a", "iout_rms_a", "harmonics_a.0", "harmonics_a.1", "f0_hz", "q", "power_w"}
NP = lambda *ks: {f"{k}.{h}" for k in ks for h in "np"}  # noqa: E731
WANT = {"tuning": {"f0_hz", "q", "gain_db", "power_w", "min_margin_v", "drive_error"} | HALVES,
        "q": ({"f0_hz", "q", "gain_db", "power_w", "core_margin_v", "rhp_fit"}
              | NP("q_halves", "f0_halves", "amp_margin_v")),
        "dr_setting": {"f0_hz", "q", "power_w"}, "step": {"step_growth"},
        "vcq0_dr": DR | {"dft_iout_rms_a", "hd2", "hd3"}, "q_dr": DR | NP("q_halves", "noise_amp_a")}
TABLES = {"tuning": G.FIGS["tuning"], "q": G.FIGS["q"], "dr_setting": G.FIGS["dr_setting"], "step": G.STEP_FIGS,
          "vcq0_dr": G.VCQ0_DR_FIGS, "q_dr": G.Q_DR_FIGS}


def own(key: str):
    parts = key.split(".")
    return OWN[parts[2] if parts[0] == "halves" else parts[0]]


def test_each_table_holds_each_of_its_figures_once():
    """Each table compares every figure its rows carry, each once."""
    for name, figs in TABLES.items():
        keys = [k for k, _kind, _tk in figs]
        assert len(keys) == len(set(keys)) and set(keys) == WANT[name], name


def _plant(row: dict, key: str, v) -> None:
    """row["a"]["b"] = v for key "a.b"; a digit is a list index ("harmonics_a.1")."""
    *head, last = key.split(".")
    for k, nxt in zip(head, head[1:] + [last]):
        row = row.setdefault(k, [] if nxt.isdigit() else {})
    if last.isdigit():
        row.extend([None] * (int(last) + 1 - len(row)))
        row[int(last)] = v
    else:
        row[last] = v


def _base(figs) -> dict:
    row = {}
    for i, (key, kind, _tk) in enumerate(figs):
        _plant(row, key, False if kind == SAME else 1.7 + 0.37 * i)  # unequal values, each far from 1
    return row


@pytest.mark.parametrize("name, key", [(n, k) for n, figs in TABLES.items() for k, _kind, _tk in figs])
def test_each_figure_at_its_own_tolerance_on_each_side(name, key, tol):
    """The whole table on a committed row against a fresh one that moves one figure: 0.99 of its own
    tolerance either way passes, 1.01 either way fails and names that figure alone (relative figures by a
    fraction of the value, absolute ones by the amount); a flag passes only when equal."""
    figs = TABLES[name]
    c = _base(figs)
    assert G.figure_misses("w", c, copy.deepcopy(c), figs) == []
    kind, tk = own(key)
    v = G.dig(c, key)
    if kind == SAME:
        moved = ((False, True), (True, False), (0, False))
    else:
        at = (lambda m: v * (1 + m * tol[tk])) if kind == REL else (lambda m: v + m * tol[tk])
        moved = tuple((at(m), abs(m) < 1) for m in (0.99, -0.99, 1.01, -1.01))
    for x, ok in moved:
        f = copy.deepcopy(c)
        _plant(f, key, x)
        got = G.figure_misses("w", c, f, figs)
        assert (got == []) is ok, (key, x, got)
        assert all(g.startswith(f"w: {key} committed") for g in got), got
    gone = copy.deepcopy(c)
    _plant(gone, key, None)
    assert [g.split(" committed")[0] for g in G.figure_misses("w", c, gone, figs)] == [f"w: {key}"]
    assert [g.split(" committed")[0] for g in G.figure_misses("w", gone, c, figs)] == [f"w: {key}"]


def test_dig_steps_into_dicts_and_lists():
    """A key's digit indexes a list within its length; any step that is not there gives None."""
    row = {"a": {"b": 3.0}, "h": [1.0, 2.0]}
    assert G.dig(row, "a.b") == 3.0 and G.dig(row, "h.0") == 1.0 and G.dig(row, "h.1") == 2.0
    for key in ("a.c", "h.2", "h.x", "z", "a.b.c"):
        assert G.dig(row, key) is None, key


def test_noise_top_at_its_own_tolerance(tol):
    """A top device's share at 0.99 of noise_rel_tol either way passes, at 1.01 fails."""
    t = tol["noise_rel_tol"]
    top = [["xgm.xmn5", 7.2e-8], ["xgm.xmn3", 6.8e-8]]
    for k, ok in ((0.99, True), (-0.99, True), (1.01, False), (-1.01, False)):
        f = copy.deepcopy(top)
        f[1][1] *= 1 + k * t
        assert (G.noise_top_misses("w", top, f) == []) is ok, k


def test_thd_window_at_its_own_width_on_both_edges(tol):
    """The fresh THD inside [1 - dr_thd_window, 1] x thd_max passes; just past either edge fails."""
    top, w = limit("biquad.dr.thd_max"), tol["dr_thd_window"]
    for thd, ok in ((top, True), (top * (1 - 0.99 * w), True), (top * (1 - 1.01 * w), False),
                    (top * (1 + 1e-6), False), (top * (1 - w / 2), True)):
        assert (G.thd_window_misses("w", thd) == []) is ok, thd


@pytest.mark.parametrize("rev", [False, True])
def test_f0_range_at_its_own_tolerance_and_named_by_its_halves(rev, tol):
    """The corner's range against its halves' at f0_rel_tol on each side; a miss names the halves' highest
    low end and lowest top (either half holding either)."""
    t = tol["f0_rel_tol"]
    lo, hi = (28e6, 30e6), (50e6, 60e6)
    lo, hi = (lo[::-1], hi[::-1]) if rev else (lo, hi)
    s = {"halves": {h: {"f0_min_hz": a, "f0_max_hz": b} for h, a, b in zip("np", lo, hi)}}
    for k, ok in ((0.99, True), (-0.99, True), (1.01, False), (-1.01, False)):
        assert (G.range_misses("w", {**s, "f0_min_hz": 30e6 * (1 + k * t), "f0_max_hz": 50e6}) == []) is ok, k
        assert (G.range_misses("w", {**s, "f0_min_hz": 30e6, "f0_max_hz": 50e6 * (1 + k * t)}) == []) is ok, k
    (m,) = G.range_misses("w", {**s, "f0_min_hz": 28e6, "f0_max_hz": 50e6})
    assert m.endswith("highest low end 30000000.0")
    (m,) = G.range_misses("w", {**s, "f0_min_hz": 30e6, "f0_max_hz": 60e6})
    assert m.endswith("lowest top 50000000.0")


def test_grid_point_at_its_own_tolerance(tol):
    """A grid point's f0 and the top of the valid run at 0.99 of f0_rel_tol either way pass, 1.01 fails."""
    t = tol["f0_rel_tol"]
    grid = [[0.0, None, False], [0.1, 30e6, True], [0.2, 40e6, True]]
    c = {"halves": {h: {"grid": copy.deepcopy(grid), "f0_min_hz": 28e6, "control_at_min_v": 0.05, "f0_max_hz": 40e6}
                    for h in "np"}}
    f = {h: {"grid": copy.deepcopy(grid), "f0_max_hz": 40e6, "grid_f0_min_hz": 30e6, "bracket_v": [0.1, 0.0]}
         for h in "np"}
    for k, ok in ((0.99, True), (-0.99, True), (1.01, False), (-1.01, False)):
        cc = copy.deepcopy(c)
        cc["halves"]["p"]["grid"][1][1] *= 1 + k * t
        assert (G.grid_misses("w", cc, f) == []) is ok, k
        cc = copy.deepcopy(c)
        cc["halves"]["n"]["f0_max_hz"] *= 1 + k * t
        assert (G.grid_misses("w", cc, f) == []) is ok, k


# ---------------------------------------------------------------- the committed results against themselves

THD_KEYS = ("thd", "h1_a", "iout_rms_a", "dft_iout_rms_a", "harmonics_a", "hd2", "hd3")


def echo(res: dict) -> R.Fresh:
    """A fresh run that gives back every committed figure, in the form the runs give them (a Q = 0.7 / 3 DR
    row gets the THD run's HD2, HD3 and DFT output too, as the real run gives them)."""
    ac = {s.path: copy.deepcopy(R.get(res, s.path)) for s in R.settings(res)}
    dr = {}
    for d in R.dr_rows(res):
        row = R.get(res, d.path)
        h = row["harmonics_a"]
        thd = {"hd2": h[0] / row["h1_a"], "hd3": h[1] / row["h1_a"], "dft_iout_rms_a": row["iout_rms_a"]}
        thd |= {k: copy.deepcopy(row[k]) for k in THD_KEYS if k in row}
        noise = {k: copy.deepcopy(row[k]) for k in ("noise_a", "noise_top", "noise_amp_a") if k in row}
        dr[d.path] = {"noise": noise, "thd": thd}
    step = {s.path: {k: R.get(res, s.path)[k] for k in R.STEP_KEYS} for s in R.step_settings(res)}
    grid = {}
    for i in R.grid_corners(res):
        hv = res["tuning"]["corners"][i]["halves"]
        grid[i] = {h: {"grid": copy.deepcopy(x["grid"]), "f0_max_hz": x["f0_max_hz"], "grid_f0_min_hz": x["f0_min_hz"],
                       "bracket_v": [x["control_at_min_v"]] * 2} for h, x in hv.items()}
    return R.Fresh(ac, dr, step, [], grid)


@pytest.fixture(scope="module")
def committed():
    return R.load()


def _misses(res, fr):
    return G.misses(res, R.fresh_results(res, fr), fr)


def test_committed_results_against_themselves_give_no_miss(committed):
    """Every figure given back: no figure, grid, range, DR or verdict miss, and UNMET.md's figure rows agree."""
    assert _misses(committed, echo(committed)) == []


def _scale(row: dict, key: str, f: float) -> None:
    row[key] *= f


def _q_dr(res):
    return next(d for d in R.dr_rows(res) if d.path[0] == "q")


def _vcq0_dr(res):
    return next(d for d in R.dr_rows(res) if d.path[0] == "dr")


PLANTS = {  # one fault each in the fresh run given back (or the committed list), and what its miss must name
    "a Q = 0.7 / 3 DR row judged on each amplifier's noise": (
        lambda res, fr: fr.dr[_q_dr(res).path]["noise"]["noise_amp_a"].__setitem__("p", 1.0),
        "noise_amp_a.p committed"),
    "a VCQ = 0 DR row judged on its HD3": (
        lambda res, fr: fr.dr[_vcq0_dr(res).path]["thd"].__setitem__("hd3", 1.0), "hd3 committed"),
    "a DR row's THD past the window": (
        lambda res, fr: fr.dr[_vcq0_dr(res).path]["thd"].__setitem__("thd", 2 * limit("biquad.dr.thd_max")),
        "THD at the committed 1 % THD amplitude"),
    "a DR row with its noise run only": (
        lambda res, fr: fr.dr[_q_dr(res).path].pop("thd"),
        lambda res: f"{_q_dr(res).where}, DR at {_q_dr(res).label}: not re-simulated"),
    "a setting not re-simulated": (lambda res, fr: fr.ac.pop(R.settings(res)[-1].path), "not re-simulated"),
    "a step not re-run": (lambda res, fr: fr.step.popitem(), "step not re-run"),
    "a grid not re-run": (lambda res, fr: fr.grid.popitem(), "tuning grid: not re-run"),
    "a fresh margin under the limit": (
        lambda res, fr: fr.ac[R.settings(res)[0].path].__setitem__("min_margin_v", 0.0),
        "falls short in the fresh run"),
    "a step's fresh ringing past its tolerance": (
        lambda res, fr: fr.step[R.step_settings(res)[0].path].__setitem__("step_growth", 0.9),
        "step: step_growth committed"),
    "a DR row's top noise devices in another order": (
        lambda res, fr: fr.dr[_vcq0_dr(res).path]["noise"]["noise_top"].reverse(), "noise_top committed"),
    "a committed f0 range below its halves'": (
        lambda res, fr: _scale(res["tuning"]["corners"][1], "f0_min_hz", 0.9),
        "f0 range: f0_min_hz"),
    "the narrowest Q ranges named in the other order": (
        lambda res, fr: res["q"]["narrowest"].reverse(), "narrowest Q ranges"),
}


@pytest.mark.parametrize("what", list(PLANTS))
def test_a_planted_fault_in_the_fresh_run_is_a_miss(committed, what):
    """The committed results against a fresh run that gives them back with one fault: a miss names it."""
    res = copy.deepcopy(committed)
    fr = echo(res)
    plant, want = PLANTS[what]
    plant(res, fr)
    want = want(res) if callable(want) else want
    got = _misses(res, fr)
    assert any(want in m for m in got), (what, got)


# ---------------------------------------------------------------- the runs' results (recheck.py), crafted

def test_thd_figures_hd2_and_hd3_are_the_second_and_third_harmonics():
    """HD2 and HD3 are the first two harmonics of the list (2..n) over the fundamental, never its last."""
    t = SimpleNamespace(thd=0.01, h1_a=2e-5, harmonics=(2e-7, 1e-7, 5e-8), dft=SimpleNamespace(h1_rms_a=1.4e-5))
    got = R.thd_figures(t)
    assert got["hd2"] == pytest.approx(0.01) and got["hd3"] == pytest.approx(0.005)
    assert got["harmonics_a"] == [2e-7, 1e-7, 5e-8] and got["iout_rms_a"] == pytest.approx(2e-5 / math.sqrt(2))
    assert (got["thd"], got["h1_a"], got["dft_iout_rms_a"]) == (0.01, 2e-5, 1.4e-5)


def test_collect_sorts_each_result_by_its_kind():
    """Each run's result lands under its own kind; an error is kept; a key of no kind raises."""
    pa, pd, ps = ("tuning", "corners", 0, "points", "50000000"), ("q", "dr", 1), ("q", "ends", 2, "high")
    done = [(("ac", 0), {pa: {"q": 1.0}}, None), (("dr", pd, "noise"), {"noise_a": 1e-7}, None),
            (("dr", pd, "thd"), {"thd": 0.01}, None), (("grid", 2), {"n": {}}, None), (("step", ps), {"g": 0.1}, None),
            (("ac", 1), None, "('ac', 1): RuntimeError: no op.txt")]
    fr = R.collect(done)
    assert fr.ac == {pa: {"q": 1.0}} and fr.dr == {pd: {"noise": {"noise_a": 1e-7}, "thd": {"thd": 0.01}}}
    assert fr.grid == {2: {"n": {}}} and fr.step == {ps: {"g": 0.1}}
    assert fr.errors == ["('ac', 1): RuntimeError: no op.txt"]
    with pytest.raises(ValueError, match="kind 'acx'"):
        R.collect([(("acx", 0), {}, None)])


def _small():
    """Results with one tuning corner (no points), one matched Q = 3 setting and its DR row."""
    st = {"vcq": [0.3, 0.45], "q": 3.0, "q_halves": {"n": 3.0, "p": 3.0}, "f0_hz": 50e6, "power_w": 2e-3,
          "i": {"IBIAS": 1e-5}}
    halves = {h: {"f0_max_hz": 70e6, "grid": []} for h in "np"}
    corner = {"corner": "tt", "temp_c": 27.0, "f0_max_hz": 70e6, "halves": halves, "points": {}}
    return {"tuning": {"corners": [corner]},
            "q": {"ends": [], "sweeps": {}, "matched": {"tt/27 C": {"3": st}},
                  "dr": [{"where": "tt/27 C", "label": "Q = 3",
                          **{k: st[k] for k in ("q", "q_halves", "f0_hz", "power_w")}}]},
            "dr": {"rows": []}}


@pytest.mark.parametrize("tops", [(60e6, 55e6), (55e6, 60e6)])
def test_fresh_results_range_top_is_the_lower_halfs_and_dr_rows_copy_their_setting(tops):
    """The fresh f0 range's top is the lower of the halves' fresh tops (either half holding it); a Q = 3 DR
    row takes its setting's fresh Q, halves' Q, f0 and power."""
    res = _small()
    path = ("q", "matched", "tt/27 C", "3")
    fresh_st = {"q": 3.1, "q_halves": {"n": 3.05, "p": 3.15}, "f0_hz": 50.2e6, "power_w": 2.1e-3}
    grid = {h: {"grid": [[0.0, t, True]], "f0_max_hz": t} for h, t in zip("np", tops)}
    new = R.fresh_results(res, R.Fresh({path: fresh_st}, {}, {}, [], {0: grid}))
    assert new["tuning"]["corners"][0]["f0_max_hz"] == 55e6
    assert [new["tuning"]["corners"][0]["halves"][h]["f0_max_hz"] for h in "np"] == list(tops)
    assert {k: new["q"]["dr"][0][k] for k in fresh_st} == fresh_st
    assert res["q"]["dr"][0]["q"] == 3.0  # the committed results stay as they were


def test_setting_labels_name_the_row_and_both_controls():
    """A miss names its row: the end (low or high), the sweep or the matched Q, and VCQN / VCQP in order."""
    res = _small()
    res["q"]["ends"] = [{"corner": "ss", "temp_c": -40.0, "low": {"vcq": [0.0, 0.0]}, "high": {"vcq": [1.8, 1.8]}}]
    res["q"]["sweeps"] = {"ss/-40 C": [{"vcq": [0.1, 0.1]}]}
    got = {s.path: s.label(res) for s in R.settings(res)}
    assert got[("q", "ends", 0, "high")] == "ss/-40 C, high end, VCQ 1.800/1.800"
    assert got[("q", "ends", 0, "low")] == "ss/-40 C, low end, VCQ 0.000/0.000"
    assert got[("q", "sweeps", "ss/-40 C", 0)] == "ss/-40 C, sweep, VCQ 0.100/0.100"
    assert got[("q", "matched", "tt/27 C", "3")] == "tt/27 C, Q = 3 setting, VCQ 0.300/0.450"
    tuning = R.Setting("tuning", ("tuning", "corners", 0, "points", "40000000"), "tt", 27.0)
    assert tuning.label(res) == "tt/27 C, 40 MHz setting"
