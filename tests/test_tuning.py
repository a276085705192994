"""The tuning search (heliq/benches/tuning.py) on crafted settings, no simulation: which devices a half's
least margin holds (the shared bias in, the other half and the amplifiers out), each term of a half's validity
at and just past its limit, the grid's valid run and its edges in both orders, the biquad's range (highest low
end, lowest top end), the bias step chosen, the edge bisection and the secant search on a model bench; and
the corners its views report (heliq/views/biquad_md.py) in both orders, with each corner's range and least
margin. The gate on crafted results: tests/test_biquad.py."""
import math
from dataclasses import dataclass, field

import pytest

from heliq.benches import tuning
from heliq.benches.biquad import DRIVE_REL_TOL, Control
from heliq.benches.fit import Fit
from heliq.benches.tuning import (CornerResult, HalfSearch, NoValidRange, Search, _between, _pair, biquad_range,
                                  corners, half_margin, half_of, half_valid, tune_all, tune_corner, valid_runs)
from heliq.spec import limit

B = limit("biquad")
T = limit("biquad.tuning")
GOOD = {"x1.xbias.xmnb1": 0.3, "x1.xrm.xmns": 0.2, "x1.xgm.xmp3": 0.25, "x1.xrm.xmps": 0.21, "x1.xgm.xmn3": 0.26,
        "x1.xqn.xms1": 0.3, "x1.xqp.xms1": 0.3}
OWN = {"n": "x1.xrm.xmns", "p": "x1.xgm.xmn3"}  # one device of each half's own


@dataclass(frozen=True)
class FakePoint:
    """What half_valid and the search read of a simulated setting: margins and each half's figures."""

    margins: dict
    f0: dict = field(default_factory=lambda: {"n": 50e6, "p": 50e6})
    q: dict = field(default_factory=lambda: {"n": 0.8, "p": 0.8})
    gain: dict = field(default_factory=lambda: {"n": 0.0, "p": 0.0})
    drive: dict = field(default_factory=lambda: {"n": 0.0, "p": 0.0})
    fits: tuple = ("n", "p")  # the halves whose fit finds a pole pair
    vcn: float = 1.0
    vcp: float = 1.0

    def half_fit(self, h):
        if h not in self.fits:
            raise ValueError("no pole pair in the fit")
        return Fit((), (), self.f0[h], self.q[h], 0.0, False)

    def half_gain_db(self, h):
        return self.gain[h]

    def half_drive_error(self, h):
        return self.drive[h]


def _orders(d):
    return [dict(d), dict(reversed(list(d.items())))]


@pytest.mark.parametrize("device, half", [
    ("x1.xrm.xmns", "n"), ("x1.xgm.xmp3", "n"), ("x1.xgm.xmp5", "n"), ("x1.xqn.xm1", "n"), ("x1.xrm.xmn1", "n"),
    ("x1.xrm.xmps", "p"), ("x1.xgm.xmn3", "p"), ("x1.xrm.xmp1", "p"), ("x1.xqp.xms2", "p"),
    ("x1.xbias.xmnb1", None), ("x1.xbias.xmlp1", None)])
def test_half_of_a_device(device, half):
    assert half_of(device) == half


# (what, margins changed, least margin of the n-half, of the p-half)
MARGINS = [
    ("shared bias device under", {"x1.xbias.xmnb1": 0.04}, 0.04, 0.04),
    ("n-half's own device under", {OWN["n"]: 0.04}, 0.04, 0.21),
    ("p-half's own device under", {OWN["p"]: 0.04}, 0.2, 0.04),
    ("amplifier devices under", {"x1.xqn.xms1": 0.0, "x1.xqp.xms1": -0.1}, 0.2, 0.21),
]


@pytest.mark.parametrize("what, change, n, p", MARGINS, ids=[m[0] for m in MARGINS])
def test_half_margin_holds_own_and_bias_devices(what, change, n, p):
    """The least margin of a half: its own devices and the bias both share, not the other half's,
    not the Q-enhancement amplifiers; a setting whose bias device is under the limit is invalid for
    both halves; one half's device under it invalidates that half alone. Margins in both orders."""
    for m in _orders({**GOOD, **change}):
        pt = FakePoint(m)
        assert (half_margin(pt, "n"), half_margin(pt, "p")) == (n, p), what
        assert (half_valid(pt, "n"), half_valid(pt, "p")) == (n >= B["margin_min_v"], p >= B["margin_min_v"]), what


# (term, value of one half, valid): each term at its limit and just past it, on each side
TERMS = [("margin", B["margin_min_v"], True), ("margin", B["margin_min_v"] - 1e-4, False),
         ("gain", B["gain_min_db"], True), ("gain", B["gain_min_db"] - 1e-3, False),
         ("gain", B["gain_max_db"], True), ("gain", B["gain_max_db"] + 1e-3, False),
         ("drive", DRIVE_REL_TOL, True), ("drive", DRIVE_REL_TOL * 1.002, False),
         ("q", 1e-3, True), ("q", 0.0, False), ("q", 49.99, True), ("q", 50.0, False),
         ("f0", 1.001e6, True), ("f0", 1e6, False), ("f0", 0.999e9, True), ("f0", 1e9, False),
         ("fit", None, False)]


@pytest.mark.parametrize("half", ["n", "p"])
@pytest.mark.parametrize("term, value, valid", TERMS, ids=[f"{t}={v}" for t, v, _ in TERMS])
def test_half_valid_at_each_limit(term, value, valid, half):
    """One term of one half at its limit (valid) or just past it (invalid); the other half stays valid.
    The gain window is not judged when check_gain is off."""
    kw = {}
    if term == "margin":
        kw["margins"] = {**GOOD, OWN[half]: value}
    elif term == "fit":
        kw["fits"] = (tuning.OTHER_HALF[half],)
    else:
        base = FakePoint({})
        kw[term] = {**getattr(base, term), half: value}
    pt = FakePoint(**{"margins": GOOD, **kw})
    assert half_valid(pt, half) is valid
    assert half_valid(pt, tuning.OTHER_HALF[half]) is True
    assert half_valid(pt, half, check_gain=False) is (valid or term == "gain")


def test_pair_sets_each_half_s_control():
    c = _pair(0.3, 1.2, (0.1, 0.2), holds=(0.4, 1.4))
    assert c == Control(vcn=1.2, vcp=0.3, von=0.4, vop=1.4, vcqn=0.1, vcqp=0.2)
    d = _pair(0.7, 0.9)
    assert (d.vcn, d.vcp, d.von, d.vop, d.vcqn, d.vcqp) == (0.9, 0.7, 0.45, 1.3, 0.0, 0.0)


@pytest.mark.parametrize("f_min, f_max, covers", [
    (B["f0_min_hz"], B["f0_max_hz"], True), (B["f0_min_hz"] * 1.0001, B["f0_max_hz"], False),
    (B["f0_min_hz"], B["f0_max_hz"] * 0.9999, False), (30e6, 80e6, True)])
def test_covers_at_its_edges(f_min, f_max, covers):
    assert CornerResult("tt", 27.0, 1.0, 1e-5, {}, f_min, f_max, {}).covers is covers


def test_biquad_range_is_the_highest_low_end_and_the_lowest_top():
    for (n_lo, n_hi), (p_lo, p_hi) in [((38e6, 70e6), (41e6, 66e6)), ((41e6, 66e6), (38e6, 70e6))]:
        hs = {"n": HalfSearch("n", f0_min=n_lo, f0_max=n_hi), "p": HalfSearch("p", f0_min=p_lo, f0_max=p_hi)}
        assert biquad_range(hs) == (41e6, 66e6)


@pytest.mark.parametrize("a, b", [(0.2, 0.8), (0.8, 0.2)])
def test_between_either_order(a, b):
    assert _between(0.2, a, b) and _between(0.8, a, b) and _between(0.5, a, b)
    assert not _between(0.19, a, b) and not _between(0.81, a, b)


NaN = math.nan
# (what, grid of (f0 MHz or None: invalid), top index, low-end index, bracket index or None)
RUNS = [
    ("rising, all valid", [20, 30, 40, 50, 60], 4, 0, None),
    ("rising, invalid at the low end", [None, None, 30, 40, 50], 4, 2, 1),
    ("two runs: the one holding the highest f0", [20, 45, None, 30, 40, 55, None], 5, 3, 2),
    ("rising again below a dip", [35, 25, 30, 40, 50], 4, 1, 0),
]


def _grid(fs, ctl0=0.1):
    return [(round(ctl0 + 0.1 * i, 3), NaN if f is None else f * 1e6, f is not None) for i, f in enumerate(fs)]


@pytest.mark.parametrize("rev", [False, True], ids=["low control first", "high control first"])
@pytest.mark.parametrize("what, fs, top, lo, nxt", RUNS, ids=[r[0] for r in RUNS])
def test_valid_runs_in_both_orders(what, fs, top, lo, nxt, rev):
    """The valid run holding the highest f0: its top (f0_max, control), its low end walked down while
    f0 falls and the point stays valid (f0_min, control), and the bracket [low end, next] of the low end."""
    g = _grid(fs)
    hs = {"n": HalfSearch("n", grid=g[::-1] if rev else g)}
    br = valid_runs(hs, Search.__new__(Search))["n"]
    s = hs["n"]
    assert (s.hi_ctl, s.f0_max, s.lo_ctl, s.f0_min) == (g[top][0], g[top][1], g[lo][0], g[lo][1]), what
    assert br == (None if nxt is None else [g[lo][0], g[nxt][0]]), what


def test_valid_runs_raises_when_a_half_is_valid_nowhere():
    where = Search.__new__(Search)
    where.corner, where.temp_c, where.step, where.vcq = "tt", 27.0, 1.0, (0.0, 0.0)
    with pytest.raises(NoValidRange, match="the p-half is valid nowhere"):
        valid_runs({"n": HalfSearch("n", grid=_grid([40, 50])), "p": HalfSearch("p", grid=_grid([None, None]))}, where)


# --- the search on a model bench --------------------------------------------------------------------------
EDGE = {"n": 0.47, "p": 0.52}  # each half valid from this control up


def model_f0(half, c: Control, coupling=0.0):
    """f0 of each half: linear in its own control (VCP for n, VCN for p), moved by `coupling` x the other's."""
    own, other = (c.vcp, c.vcn) if half == "n" else (c.vcn, c.vcp)
    return (25e6 + 30e6 * own if half == "n" else 20e6 + 35e6 * own) * (1 + coupling * other)


def model_bench(monkeypatch, coupling=0.0, gap=None, island=False):
    """tuning.run_points replaced by the model: a half under its edge control has its own device under
    the margin; gap=(half, f_lo, f_hi): that half's f0 skips from f_lo to f_hi; island: the n-half valid
    too at VCP <= 0.15 V, where its f0 runs 63..69 MHz (a valid run apart from the one the search takes)."""

    def point(c):
        f0 = {h: model_f0(h, c, coupling) for h in "np"}
        if gap and f0[gap[0]] > gap[1]:
            f0[gap[0]] += gap[2] - gap[1]
        on_island = island and c.vcp <= 0.15 + 1e-9
        if on_island:
            f0["n"] = 63e6 + 40e6 * c.vcp
        m = {**GOOD, **{OWN[h]: 0.01 for h in "np"
                        if (c.vcp if h == "n" else c.vcn) < EDGE[h] and not (h == "n" and on_island)}}
        return FakePoint(m, f0=f0, vcn=c.vcn, vcp=c.vcp)

    monkeypatch.setattr(tuning, "run_points", lambda net, corner, temp_c, i_ref, cs, run: [point(c) for c in cs])
    return Search("* model", "tt", 27.0, 1.0, "/nonexistent")


def test_edges_bisect_each_half_s_low_end(monkeypatch):
    s = model_bench(monkeypatch)
    hs = s.grid()
    s.edges(hs)
    step = (T["vcp_hi_v"] - T["vcp_lo_v"]) / (T["grid_points"] - 1)
    for h in "np":
        assert EDGE[h] <= hs[h].lo_ctl <= EDGE[h] + step / 2 ** T["edge_iterations"], h
        assert hs[h].f0_min == pytest.approx(model_f0(h, _pair(hs[h].lo_ctl, hs[h].lo_ctl)))
        assert hs[h].hi_ctl == T["vcp_hi_v"] and hs[h].f0_max == pytest.approx(model_f0(h, _pair(1.8, 1.8)))
    assert s.n_runs == 1 + T["edge_iterations"]


@pytest.mark.parametrize("coupling, runs", [(0.0, 1), (0.01, 2), (-0.01, 2), (0.03, 3)])
def test_target_finds_each_control_within_the_tolerance(monkeypatch, coupling, runs):
    """Secant steps on each half's f0 with both halves set together (each half's f0 moved by up to 1 %
    by the other's control): every target met within biquad.tuning.f0_rel_tol; uncoupled, the grid's
    interpolated guess meets them in one run, coupled the secant steps in one or two more."""
    s = model_bench(monkeypatch, coupling)
    hs = s.grid()
    s.edges(hs)
    n0 = s.n_runs
    sol = s.target(hs, T["targets_hz"])
    for f in T["targets_hz"]:
        c = _pair(sol[f]["n"], sol[f]["p"])
        for h in "np":
            assert abs(model_f0(h, c, coupling) / f - 1) <= T["f0_rel_tol"], (f, h)
    assert s.n_runs - n0 <= runs


def test_target_interpolates_on_the_run_it_takes(monkeypatch):
    """A second valid run of the n-half (63..69 MHz at VCP <= 0.15 V) is left out of the grid's guess: the
    search stays on the run holding the highest f0 and meets every target in one run."""
    s = model_bench(monkeypatch, island=True)
    hs = s.grid()
    s.edges(hs)
    assert sum(g[2] for g in hs["n"].grid[:4]) == 4 and EDGE["n"] <= hs["n"].lo_ctl < 0.5
    n0 = s.n_runs
    sol = s.target(hs, T["targets_hz"])
    assert s.n_runs - n0 == 1 and all(sol[f]["n"] > 0.45 for f in T["targets_hz"])


def test_target_outside_a_half_s_range_raises(monkeypatch):
    s = model_bench(monkeypatch)
    hs = s.grid()
    s.edges(hs)
    with pytest.raises(ValueError, match="outside the n-half's range"):
        s.target(hs, [80e6])


def test_target_in_a_gap_of_f0_raises(monkeypatch):
    """A half whose f0 skips 55 -> 56 MHz never comes within 0.1 % of 55.5 MHz: the search fails, naming it."""
    s = model_bench(monkeypatch, gap=("p", 55e6, 56e6))
    hs = s.grid()
    s.edges(hs)
    with pytest.raises(RuntimeError, match=r"no control within .* \[\(55.5, 'p'\)\]"):
        s.target(hs, [55.5e6])


# --- the bias step chosen, and every corner run ----------------------------------------------------------
class StepSearch:
    """A Search whose bias steps reach the (n, p) f0 ranges of RANGES (None: a half valid nowhere)."""

    RANGES: dict = {}

    def __init__(self, netlist, corner, temp_c, step, run_root, *a, **kw):
        self.corner, self.temp_c, self.step, self.i_ref = corner, temp_c, step, step * 1e-5

    def grid(self):
        return {h: HalfSearch(h) for h in "np"}

    def edges(self, hs):
        r = self.RANGES[self.step]
        if r is None:
            raise NoValidRange(f"step {self.step}: the n-half is valid nowhere")
        for h, (lo, hi) in zip("np", r):
            hs[h].f0_min, hs[h].f0_max = lo, hi

    def target(self, hs, reach):
        return {f: {"n": f / 1e8, "p": f / 1e8} for f in reach}

    def settle(self, settings):
        return {f: ("setting", v) for f, v in settings.items()}


COVER, NARROW, WIDE = ((39e6, 70e6), (38e6, 66e6)), ((41e6, 66e6), (39e6, 70e6)), ((39e6, 60e6), (42e6, 70e6))
# (what, {step: ranges}, step chosen, its f0_min, f0_max, its settings)
STEPS = [
    ("the first step in the spec's order that covers", {1.0: COVER, 0.8: COVER, 1.25: COVER}, 1.0, 39e6, 66e6,
     [40e6, 50e6, 65e6]),
    ("the first falls short at 40 MHz", {1.0: NARROW, 0.8: COVER, 1.25: COVER}, 0.8, 39e6, 66e6, [40e6, 50e6, 65e6]),
    ("none covers: the widest", {1.0: NARROW, 0.8: WIDE, 1.25: NARROW[::-1]}, 1.0, 41e6, 66e6, [50e6, 65e6]),
    ("none covers: the widest comes last", {1.0: WIDE, 0.8: WIDE, 1.25: NARROW}, 1.25, 41e6, 66e6, [50e6, 65e6]),
    ("a step valid nowhere is passed over", {1.0: None, 0.8: COVER, 1.25: COVER}, 0.8, 39e6, 66e6, [40e6, 50e6, 65e6]),
]


@pytest.mark.parametrize("what, ranges, step, f_min, f_max, settings", STEPS, ids=[s[0] for s in STEPS])
def test_tune_corner_chooses_the_bias_step(monkeypatch, what, ranges, step, f_min, f_max, settings):
    assert T["step_order"] == [1.0, 0.8, 1.25]
    monkeypatch.setattr(StepSearch, "RANGES", ranges)
    monkeypatch.setattr(tuning, "Search", StepSearch)
    r = tune_corner("* net", "tt", 27.0, "/nonexistent")
    assert (r.step, r.f0_min_hz, r.f0_max_hz, sorted(r.points)) == (step, f_min, f_max, settings), what


def test_tune_corner_raises_when_every_step_is_valid_nowhere(monkeypatch):
    monkeypatch.setattr(StepSearch, "RANGES", {1.0: None, 0.8: None, 1.25: None})
    monkeypatch.setattr(tuning, "Search", StepSearch)
    with pytest.raises(NoValidRange, match="step 1.0.*step 0.8.*step 1.25"):
        tune_corner("* net", "tt", 27.0, "/nonexistent")


def test_tune_all_runs_every_corner_once(monkeypatch):
    seen = []

    def one(netlist, corner, temp_c, run_root):
        seen.append((corner, temp_c, str(run_root)))
        return CornerResult(corner, temp_c, 1.0, 1e-5, {}, 40e6, 65e6, {})

    monkeypatch.setattr(tuning, "tune_corner", one)
    got = tune_all("* net", "/r", jobs=2)
    assert [(s["corner"], s["temp_c"]) for s in got] == corners()
    assert sorted(seen) == sorted((c, t, f"/r/{c}_{t:g}C") for c, t in corners())



# --- the views: which corners tuning.md and operating_points.json report -------------------------------
def _summary(corner, temp_c, f_min, f_max, margins=(0.1, 0.2)):
    pts = {f"{f:.0f}": {"v": {"VCN": 1.0, "VCP": 0.6}, "i": {"IBIAS": 1e-5}, "iout_v": {}, "f0_hz": f, "q": 0.9,
                        "gain_db": 0.0, "power_w": 1e-3, "min_margin_v": m, "min_margin_device": f"x1.xrm.x{corner}",
                        "margins": {"x1.xrm.xmns": m, "x1.xbias.xmnb1": 0.3}}
           for f, m in zip(T["targets_hz"], (margins[0], 0.3, margins[1]))}
    return {"corner": corner, "temp_c": temp_c, "step": 1.0, "f0_min_hz": f_min, "f0_max_hz": f_max, "points": pts,
            "core": {"q": 0.9}}


# (what, corners as (name, temp, f0_min MHz, f0_max MHz), the corners reported at 40 and 65 MHz)
HARDEST = [
    ("two other corners", [("tt", 27.0, 35, 75), ("ff", -40.0, 30, 66), ("ss", 125.0, 38, 70), ("sf", 27.0, 36, 72)],
     ["tt/27", "ss/125", "ff/-40"]),
    ("tt the hardest at 40 MHz", [("tt", 27.0, 39, 75), ("ss", 125.0, 38, 70), ("ff", -40.0, 30, 66)],
     ["tt/27", "ss/125", "ff/-40"]),
    ("one corner the hardest at both", [("tt", 27.0, 35, 75), ("ss", 125.0, 39, 66), ("ff", -40.0, 30, 67),
                                        ("fs", 27.0, 36, 68)], ["tt/27", "ss/125", "ff/-40"]),
]


@pytest.mark.parametrize("rev", [False, True], ids=["in order", "reversed"])
@pytest.mark.parametrize("what, rows, want", HARDEST, ids=[h[0] for h in HARDEST])
def test_operating_points_at_the_hardest_corners(what, rows, want, rev):
    """tt/27 C, then the corner with the highest f0,min and the one with the lowest f0,max (each another
    corner than those already taken), whichever order the corners come in; 50 MHz at every corner."""
    from heliq.views.biquad_md import hardest, operating_points

    ss = [_summary(c, t, lo * 1e6, hi * 1e6) for c, t, lo, hi in (rows[::-1] if rev else rows)]
    assert [f"{s['corner']}/{s['temp_c']:g}" for s in hardest(ss)] == want, what
    got = [(f"{p['corner']}/{p['temp_c']:g}", p["setting_hz"]) for p in operating_points(ss)["points"]]
    lo, nom, hi = T["targets_hz"]
    assert sorted(got) == sorted([(f"{c}/{t:g}", nom) for c, t, *_ in rows] + [(w, f) for w in want for f in (lo, hi)])


def test_views_report_each_corner_s_range_least_margin_and_gate():
    """tuning.md: each corner's f0 range and the 50 MHz setting's least margin; the gate's rows, or the line
    that every corner meets the spec only when it is empty. headroom.md: the least margin at 40 and at 65
    MHz and its device, per corner."""
    from heliq.views.biquad_md import headroom_md, tuning_md

    ss = [_summary("tt", 27.0, 38.5e6, 70.25e6, (0.061, 0.072)), _summary("ss", 125.0, 39.5e6, 66.75e6, (0.083, 0.094))]
    pred = {}
    step = {"f0_hz": 50e6, "q": 0.9, "final": 1.0, "f0_ac_hz": 50e6, "q_ac": 0.9}
    md = tuning_md(ss, [], pred, step)
    assert "| tt/27 C | 1 | 38.50 | 70.25 |" in md and "| ss/125 C | 1 | 39.50 | 66.75 |" in md
    assert "Every corner meets" in md
    md = tuning_md(ss, [("ss/125 C, 40 MHz setting", "margin", ">= 50 mV", "49.0 mV (x1.xrm.xmns)")], pred, step)
    assert "Every corner meets" not in md and "| ss/125 C, 40 MHz setting | margin | >= 50 mV | 49.0 mV" in md
    hd = headroom_md(ss)
    assert "| tt/27 C | 61 (xtt) | 72 (xtt) |" in hd and "| ss/125 C | 83 (xss) | 94 (xss) |" in hd

