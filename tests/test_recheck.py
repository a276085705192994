"""CI's short form of every bench (issue 39, heliq/benches/recheck.py): every committed figure of the spec
table re-simulated and held against the committed value and the spec; the recheck's verdict on crafted rows
(each tolerance just past on both sides, the THD window on both sides, the gates' shortfalls both ways,
UNMET.md's figure rows); faked committed results (tests/cases/recheck/, issue 39's own input among them) that
must fail against the fresh runs; inputs the recheck cannot read."""
import copy
import json
import math

import pytest

from conftest import needs_kit
from heliq import ROOT
from heliq.benches import recheck as R
from heliq.benches import recheck_gates as G
from heliq.checklist import UNMET, figure_value_errors, items, missing, unmet_rows
from heliq.spec import brief_figures, limit

CASES = sorted((ROOT / "tests" / "cases" / "recheck").glob("*.json"))
TOL = limit("biquad.recheck")


# ---------------------------------------------------------------- what the recheck reads and runs

def test_corners_and_tolerances_read_the_spec():
    """The recheck corners are the spec's typical and two extremes (those of the Q and DR rows); every
    tolerance the figure tables name is in [biquad.recheck] and tighter than a factor of 2 by far."""
    assert TOL["corners"] == [["tt", 27.0], ["ff", 125.0], ["ss", -40.0]] == limit("biquad.qtuning.match_corners")
    named = {tk for figs in (*G.FIGS.values(), G.STEP_FIGS, G.Q_DR_FIGS, G.VCQ0_DR_FIGS) for _k, _kind, tk in figs if tk}
    assert named <= set(TOL) and {"dr_thd_window"} <= set(TOL)
    assert all(0 < TOL[k] <= 0.05 for k in named) and 0 < TOL["dr_thd_window"] <= 0.02


def test_every_committed_row_is_re_simulated():
    """Every committed setting (tuning points, the Q ends, sweeps and matched settings, the DR settings), every
    DR row and the step at VCQ = VDD at each recheck corner are on the recheck's list."""
    res = R.load()
    got = {s.path for s in R.settings(res)}
    assert len(got) == len(R.settings(res))
    n_tuning = sum(len(s["points"]) for s in res["tuning"]["corners"])
    q = res["q"]
    n_q = 2 * len(q["ends"]) + sum(map(len, q["sweeps"].values())) + sum(
        r is not None for ms in q["matched"].values() for r in ms.values())
    assert len(got) == n_tuning + n_q + len(res["dr"]["rows"])
    assert len(R.dr_rows(res)) == len(res["dr"]["rows"]) + len(q["dr"]) == 10
    assert [(s.corner, s.temp_c) for s in R.step_settings(res)] == [tuple(c) for c in TOL["corners"]]
    # each figure kind at typical and both extremes at least
    for kind in ("tuning", "q", "dr_setting"):
        at = {(s.corner, s.temp_c) for s in R.settings(res) if s.kind == kind}
        assert {tuple(c) for c in TOL["corners"]} <= at, kind
    dr_at = {(d.corner, d.temp_c, d.label) for d in R.dr_rows(res)}
    for c, t in TOL["corners"]:
        assert {(c, t, lab) for lab in ("VCQ = 0", "Q = 0.7", "Q = 3")} <= dr_at


# each figure of the customer's table (spec/brief.toml) and the figures the recheck re-simulates for it;
# a figure with none is one the committed results do not claim: its checklist items are not built (UNMET.md)
COVERS = {"f0_range": ("halves.n.f0_hz", "halves.p.f0_hz", "min_margin_v"), "q_range": ("q", "rhp_fit", "step_growth"),
          "dr": ("dr_db",), "dr_stretch": ("dr_db",), "gain": ("gain_db",), "power": ("power_w",)}


def test_every_figure_of_the_customers_table_is_re_measured_or_not_built():
    keys = {k for _kind, figs in G.FIGS.items() for k, _t, _tk in figs} | {k for k, _t, _tk in G.Q_DR_FIGS + G.VCQ0_DR_FIGS + G.STEP_FIGS}
    bound = {b.key: f.id for f in brief_figures() for b in f.bounds}
    for fid in sorted(set(bound.values())):
        if fid in COVERS:
            assert set(COVERS[fid]) <= keys, fid
            continue
        its = [i for i in items() if set(i.keys) & {k for k, f in bound.items() if f == fid}]
        assert its and all(missing(i) for i in its), f"{fid}: built, but the recheck does not re-measure it"
        listed = {i for r in unmet_rows() if r["kind"] in ("not built", "stretch") for i in r["ids"]}
        assert {i.id for i in its} <= listed, fid


def test_missing_or_garbled_results_fail(tmp_path):
    for name in R.FILES.values():
        (tmp_path / name).write_text((R.VIEWS / name).read_text())
    assert set(R.load(tmp_path)) == set(R.FILES)
    (tmp_path / "q_tuning.json").write_text("{ not json")
    with pytest.raises(json.JSONDecodeError):
        R.load(tmp_path)
    (tmp_path / "q_tuning.json").unlink()
    with pytest.raises(FileNotFoundError, match="q_tuning.json"):
        R.load(tmp_path)


# ---------------------------------------------------------------- the verdict on crafted rows

@pytest.mark.parametrize("kind, tk, base", [(G.REL, "q_rel_tol", 3.0), (G.REL, "power_rel_tol", 2.5e-3),
                                            (G.ABS, "gain_abs_db", -0.1), (G.ABS, "dr_abs_db", 46.8),
                                            (G.ABS, "margin_abs_v", 0.1)])
def test_each_tolerance_just_past_on_both_sides(kind, tk, base):
    t = TOL[tk]
    figs = (("x", kind, tk),)
    at = (lambda k: base * (1 + k * t)) if kind == G.REL else (lambda k: base + k * t)
    for k, ok in ((0.9, True), (-0.9, True), (1.1, False), (-1.1, False), (0.0, True)):
        assert (G.figure_misses("w", {"x": base}, {"x": at(k)}, figs) == []) is ok, (tk, k)
    for bad in (None, math.nan, math.inf, "3.0", True):  # missing or garbled, on either side
        assert G.figure_misses("w", {"x": bad}, {"x": base}, figs)
        assert G.figure_misses("w", {"x": base}, {"x": bad}, figs)
    assert G.figure_misses("w", {}, {"x": base}, figs) and G.figure_misses("w", {"x": base}, {}, figs)


def test_same_verdicts_only_pass_when_equal():
    figs = (("rhp_fit", G.SAME, None),)
    assert G.figure_misses("w", {"rhp_fit": False}, {"rhp_fit": False}, figs) == []
    for a, b in ((False, True), (True, False), (False, None), (None, False), (False, 0)):
        assert G.figure_misses("w", {"rhp_fit": a}, {"rhp_fit": b}, figs), (a, b)


def test_noise_top_same_devices_same_order_within_tolerance():
    t = TOL["noise_rel_tol"]
    top = [["xgm.xmn5", 7.2e-8], ["xgm.xmn3", 6.8e-8], ["xrm.xmn1", 3.6e-8]]
    assert G.noise_top_misses("w", top, copy.deepcopy(top)) == []
    for k, ok in ((0.9, True), (-0.9, True), (1.1, False), (-1.1, False)):
        f = copy.deepcopy(top)
        f[1][1] *= 1 + k * t
        assert (G.noise_top_misses("w", top, f) == []) is ok, k
    for f in ([top[1], top[0], top[2]], top[:2], [["xgm.xmp5", 7.2e-8], *top[1:]], [], None, [[*top[0], 1], *top[1:]]):
        assert G.noise_top_misses("w", top, f) and G.noise_top_misses("w", f, top), f


def test_thd_window_on_both_sides():
    top, w = limit("biquad.dr.thd_max"), TOL["dr_thd_window"]
    lo = (1 - w) * top
    assert G.thd_window_misses("w", top) == [] and G.thd_window_misses("w", lo) == []
    assert G.thd_window_misses("w", (lo + top) / 2) == []
    for bad in (top * (1 + 1e-4), lo * (1 - 1e-4), 0.0, None, math.nan):
        assert G.thd_window_misses("w", bad), bad


def _summary(corner, temp_c, fn=None, fp=None):
    pts = {f"{f:.0f}": {"halves": {"n": {"f0_hz": f * (fn or 1.0)}, "p": {"f0_hz": f * (fp or 1.0)}}}
           for f in limit("biquad.tuning.targets_hz")}
    return {"corner": corner, "temp_c": temp_c, "points": pts}


def test_reach_gate_one_half_at_one_corner_on_each_side():
    tol = limit("biquad.tuning.f0_rel_tol")
    good = [_summary("tt", 27.0), _summary("ss", -40.0), _summary("ff", 125.0)]
    assert G.reach_gate(good) == []
    for half, k, ok in (("n", 0.9, True), ("p", -0.9, True), ("n", 1.1, False), ("n", -1.1, False),
                        ("p", 1.1, False), ("p", -1.1, False)):
        s = _summary("ss", -40.0, **{f"f{half}": 1 + k * tol})
        got = G.reach_gate([good[0], s, good[2]])
        assert (got == []) is ok, (half, k)
        assert all(g[0].startswith("ss/-40 C") and f"{half}-half" in g[1] for g in got)
    gone = _summary("ff", 125.0)
    del gone["points"]["65000000"]
    assert [g[0] for g in G.reach_gate([good[0], good[1], gone])] == ["ff/125 C, 65 MHz setting"] * 2


def test_verdict_misses_both_ways():
    a = [("tt/27 C", "DR at Q = 3 by VCQ", ">= 52 dB", "46.8 dB")]
    b = a + [("ss/-40 C", "DR at Q = 3 by VCQ", ">= 52 dB", "45.4 dB")]
    assert G.verdict_misses(a, a) == [] and G.verdict_misses(b, b) == []
    assert G.verdict_misses(a, b) == ["ss/-40 C: DR at Q = 3 by VCQ falls short in the fresh run, not in the committed results"]
    assert G.verdict_misses(b, a) == ["ss/-40 C: DR at Q = 3 by VCQ falls short in the committed results, not in the fresh run"]


ROW = "| fig.x | figure | biquad | DR at Q = 3 by VCQ (tt/27 C, ss/-40 C; 10 MHz tone) | >= 52 dB | {m} | why |"
HEAD = "| id | kind | block | figure | limit | measured | why |\n|---|---|---|---|---|---|---|\n"
SHORT = [("tt/27 C", "DR at Q = 3 by VCQ", ">= 52 dB", "46.8 dB"), ("ss/-40 C", "DR at Q = 3 by VCQ", ">= 52 dB", "45.4 dB")]


@pytest.mark.parametrize("measured, shorts, want", [
    ("46.8 / 45.4 dB", SHORT, None),
    ("46.8 / 45.5 dB", SHORT, "ss/-40 C reads 45.5 dB"),
    ("46.9 / 45.4 dB", SHORT, "tt/27 C reads 46.9 dB"),
    ("45.4 / 46.8 dB", SHORT, "reads"),  # the values in the other order
    ("46.8 / 45.4 dB", SHORT[:1], "names ss/-40 C but the gates find no shortfall"),
    ("46.8 / 45.4 dB", SHORT + [("ff/125 C", "DR at Q = 3 by VCQ", ">= 52 dB", "47.6 dB")], "no figure row of UNMET.md names ff/125 C"),
    ("46.8 dB", SHORT, "does not give one value per corner"),
    ("46.8 / 45.4 / 47.6 dB", SHORT, "does not give one value per corner"),
    ("about 46 dB / 45.4 dB", SHORT, "does not give one value per corner"),
    ("", SHORT, "does not give one value per corner"),
])
def test_figure_rows_against_the_fresh_shortfalls(measured, shorts, want):
    errs = figure_value_errors(unmet_rows(HEAD + ROW.format(m=measured)), shorts)
    assert (errs == []) if want is None else any(want in e for e in errs), errs


def test_a_run_that_could_not_finish_is_a_miss():
    res = R.load()
    empty = R.Fresh({}, {}, {}, ["('ac', 0): RuntimeError: ngspice wrote no op.txt"])
    got = G.misses(res, R.fresh_results(res, empty), empty)
    assert got[0].startswith("('ac', 0): RuntimeError")
    assert sum("not re-simulated" in m for m in got) == len(R.settings(res)) + len(R.dr_rows(res))
    assert sum("step not re-run" in m for m in got) == len(TOL["corners"])


# ---------------------------------------------------------------- on the kit: the short form itself

@pytest.fixture(scope="module")
def fresh(test_dir):
    from heliq.cells.biquad import biquad

    return R.run(biquad().netlist, R.load(), test_dir / "recheck")


@needs_kit
def test_check_holds_every_figure(fresh):
    """Every committed figure re-simulated at its corner: within its tolerance of the committed value, the
    gates over the fresh results short exactly where the committed ones are, each shortfall in UNMET.md
    with its fresh value."""
    res = R.load()
    found = G.misses(res, R.fresh_results(res, fresh), fresh)
    print(G.summary(res, fresh, found))
    assert found == []
    assert len(fresh.ac) == len(R.settings(res)) and len(fresh.dr) == 10 and len(fresh.step) == 3 == len(fresh.grid)


def _row(res: dict, e: dict) -> dict:
    x = res[e["file"]]
    for k in e["list"]:
        x = x[k]
    if e["match"] is not None:
        (x,) = [r for r in x if all(r.get(k) == v for k, v in e["match"].items())]
    for k in e["sub"]:
        x = x[k]
    return x


def _apply(res: dict, case: dict) -> dict:
    """A copy of the results with the case's edits (each a deliberate test fault)."""
    out = copy.deepcopy(res)
    for e in case["edits"]:
        r = _row(out, e)
        r.update(e.get("set", {}))
        for k, f in e.get("scale", {}).items():
            r[k] *= f
        for k, d in e.get("add", {}).items():
            r[k] += d
        for k, (tk, m) in e.get("scale_tol", {}).items():
            r[k] *= 1 + m * TOL[tk]
        if "swap_top" in e:  # two entries of the noise's top devices in each other's place
            a, b = e["swap_top"]
            r["noise_top"][a], r["noise_top"][b] = r["noise_top"][b], r["noise_top"][a]
        if "grid_scale" in e:  # one grid point's f0 ([control, f0, valid]) scaled
            k, f = e["grid_scale"]
            r["grid"][k][1] *= f
        if "dr_db" in e:  # the noise lowered (or raised) to give this DR, the output kept
            r["noise_a"] = r["iout_rms_a"] / 10 ** (e["dr_db"] / 20)
            r["dr_db"] = e["dr_db"]
        if "amp_scale" in e:  # a larger (smaller) 1 % THD amplitude claimed, the output with it
            for k in ("amp_a", "h1_a", "iout_rms_a"):
                r[k] *= e["amp_scale"]
            r["dr_db"] = 20 * math.log10(r["iout_rms_a"] / r["noise_a"])
    return out


@needs_kit
@pytest.mark.parametrize("path", CASES, ids=lambda p: p.stem)
def test_faked_committed_results_fail(path, fresh, test_dir):
    """Each crafted case: the committed results (and UNMET.md) with one deliberate fault, against the fresh
    runs (a row whose setting or amplitude the fault moved is re-run at what the fault claims). The misses
    must name what the case expects; a control case must give none."""
    from heliq.cells.biquad import biquad

    case = json.loads(path.read_text())
    res = R.load()
    fake = _apply(res, case)
    text = UNMET.read_text()
    for old, new in case["unmet"]:
        assert old in text, f"{path.name}: UNMET.md no longer holds {old!r}"
        text = text.replace(old, new)
    fr = fresh
    if case["rerun"]:
        moved = {d.path for d in R.dr_rows(res) if R.get(res, d.path)["amp_a"] != R.get(fake, d.path)["amp_a"]}
        assert moved, path.name
        again = R.run(biquad().netlist, fake, test_dir / "recheck_cases" / path.stem, only=moved)
        fr = R.Fresh(fresh.ac, {**fresh.dr, **again.dr}, fresh.step, again.errors)
    found = G.misses(fake, R.fresh_results(fake, fr), fr, unmet_rows(text))
    for want in case["expect"]:
        assert any(want in m for m in found), (path.name, want, found)
    if not case["expect"]:
        assert found == [], (path.name, found)


def test_every_case_says_what_it_plants():
    assert len(CASES) >= 15
    for p in CASES:
        c = json.loads(p.read_text())
        assert c["what"].startswith(("Deliberate test fault", "Control, no fault")), p.name
        assert bool(c["expect"]) == c["what"].startswith("Deliberate test fault"), p.name
    assert (ROOT / "tests" / "cases" / "recheck" / "issue39_dr_q3_ss40_faked.json") in CASES


# ---------------------------------------------------------------- the tuning grid and the f0 range, crafted

def _grid_pair():
    """A committed half (tuning.json's form) and its fresh grid re-run (recheck._grid_job's form)."""
    grid = [[0.0, None, False], [0.1, 30e6, True], [0.2, 40e6, True], [0.3, 50e6, True]]
    c = {"grid": copy.deepcopy(grid), "f0_min_hz": 28e6, "control_at_min_v": 0.05, "f0_max_hz": 50e6}
    f = {"grid": copy.deepcopy(grid), "f0_max_hz": 50e6, "grid_f0_min_hz": 30e6, "bracket_v": [0.1, 0.0]}
    return {"halves": {"n": c, "p": copy.deepcopy(c)}}, {"n": f, "p": copy.deepcopy(f)}


def _grid_errs(edit):
    c, f = _grid_pair()
    edit(c, f)
    return G.grid_misses("w", c, f)


def test_grid_misses_each_term_on_each_side():
    tol = TOL["f0_rel_tol"]
    assert _grid_errs(lambda c, f: None) == []
    ok = [lambda c, f: c["halves"]["n"]["grid"][2].__setitem__(1, 40e6 * (1 + 0.9 * tol)),
          lambda c, f: c["halves"]["p"]["grid"][2].__setitem__(1, 40e6 * (1 - 0.9 * tol)),
          lambda c, f: c["halves"]["n"].__setitem__("control_at_min_v", 0.1),
          lambda c, f: c["halves"]["n"].__setitem__("control_at_min_v", 0.0)]
    bad = [lambda c, f: c["halves"]["n"]["grid"][2].__setitem__(1, 40e6 * (1 + 1.1 * tol)),
           lambda c, f: c["halves"]["p"]["grid"][2].__setitem__(1, 40e6 * (1 - 1.1 * tol)),
           lambda c, f: c["halves"]["n"]["grid"][0].__setitem__(2, True),  # validity flipped
           lambda c, f: f["p"]["grid"][1].__setitem__(2, False),
           lambda c, f: c["halves"]["n"]["grid"][1].__setitem__(0, 0.15),  # another control
           lambda c, f: c["halves"]["n"]["grid"].pop(),
           lambda c, f: c["halves"]["p"].__setitem__("f0_max_hz", 50e6 * (1 + 1.1 * tol)),
           lambda c, f: c["halves"]["p"].__setitem__("f0_max_hz", 50e6 * (1 - 1.1 * tol)),
           lambda c, f: c["halves"]["n"].__setitem__("f0_min_hz", 30e6 * (1 + 1.1 * tol)),
           lambda c, f: c["halves"]["n"].__setitem__("control_at_min_v", 0.1001),
           lambda c, f: c["halves"]["n"].__setitem__("control_at_min_v", -0.0001),
           lambda c, f: c["halves"]["p"].pop("control_at_min_v"),
           lambda c, f: f["n"].__setitem__("bracket_v", None),  # the run reaches the grid's end: f0_min is its low end
           lambda c, f: f.pop("p")]
    for k, e in enumerate(ok):
        assert _grid_errs(e) == [], k
    for k, e in enumerate(bad):
        assert _grid_errs(e), k


@pytest.mark.parametrize("lo, hi", [((28e6, 30e6), (50e6, 60e6)), ((30e6, 28e6), (60e6, 50e6))])
def test_range_is_the_halves_highest_low_end_and_lowest_top_in_both_orders(lo, hi):
    s = {"halves": {h: {"f0_min_hz": a, "f0_max_hz": b} for h, a, b in zip("np", lo, hi)}}
    assert G.range_misses("w", {**s, "f0_min_hz": 30e6, "f0_max_hz": 50e6}) == []
    assert G.range_misses("w", {**s, "f0_min_hz": 28e6, "f0_max_hz": 50e6})  # min taken for max
    assert G.range_misses("w", {**s, "f0_min_hz": 30e6, "f0_max_hz": 60e6})  # max taken for min
    assert G.range_misses("w", {**s, "f0_min_hz": 30e6})
    assert G.range_misses("w", {"halves": {"n": s["halves"]["n"]}, "f0_min_hz": 30e6, "f0_max_hz": 50e6})


def test_a_recheck_corner_missing_from_the_results_fails():
    res = R.load()
    assert len(R.step_settings(res)) == len(R.grid_corners(res)) == len(TOL["corners"])
    no_ss = copy.deepcopy(res)
    no_ss["q"]["ends"] = [e for e in no_ss["q"]["ends"] if (e["corner"], e["temp_c"]) != ("ss", -40.0)]
    no_ss["tuning"]["corners"] = [s for s in no_ss["tuning"]["corners"] if (s["corner"], s["temp_c"]) != ("ss", -40.0)]
    with pytest.raises(ValueError, match="no row at \\[\\('ss', -40.0\\)\\]"):
        R.step_settings(no_ss)
    with pytest.raises(ValueError, match="tuning.json holds no row"):
        R.grid_corners(no_ss)
