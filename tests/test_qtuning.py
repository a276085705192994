"""Q-enhancement (issue 14): the gates at their edges on crafted rows (Q range at every corner's ends and
along the sweeps, monotonicity, amplifier margins, the halves, DR at three corners), the fit's RHP
verdict on crafted pole pairs, the planted fault (CM x 4: an RHP pole by the fit alone and by the step
alone, the Q row failing; the good design stable by both in a fresh run), the AC fit's Q against the
transient step, and the committed Q views against their JSON. On stand-ins, no simulator (issue 40): each
row's least margins and the fit's greatest pole in both orders, the step's growth, the grid's reach, and
q_match's stop (each half within its own tolerance, either sign), its least-error result and its brackets."""
import dataclasses
import json
import math
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import needs_kit
from heliq import ROOT
from heliq.benches.biquad import control_of, run_points
from heliq.benches.fit import rational_fit
from heliq.benches.qflow import VIEWS, all_rows, gate, narrowest, write_q_views
from heliq.benches.qgates import (DR_ROWS, amp_margin_gate, dr_gate, ends_gate, halves_gate, monotonic_gate, q_gate,
                                  stability_shortfalls)
from heliq.benches import qtuning as QT
from heliq.benches.qtuning import _bracket, amp_margins, fit_verdict, grid_reaches, q_summary, stability, step_growth
from heliq.cells.biquad import BiquadParams, biquad
from heliq.spec import limit

Q = json.loads((VIEWS / "q_tuning.json").read_text())
TT = Q["sweeps"]["tt/27 C"]
CASES = ROOT / "tests" / "cases"


def _cases(d):
    return sorted((CASES / d).glob("*.json"))


def _check(c, got):
    assert sorted({g[1] for g in got}) == c["expect_fail"], (c["what"], got)
    if "expect_where" in c:
        assert sorted({g[0] for g in got}) == c["expect_where"], (c["what"], got)


# each gate on its crafted cases (tests/cases/<folder>/): one item just past each limit, of each kind, fails
# while the rest pass; the ends at all 15 corners, 49 mV against 50 mV of amplifier margin, the halves
# +3.1 % / -3.1 % against +-2.9 %, Q falling by 1e-4, DR 51.99 dB at one corner, a value missing
GATES = {"q_gate": (q_gate, "sweeps"), "q_ends": (ends_gate, "ends"), "q_monotonic": (monotonic_gate, "sweeps"),
         "q_amp_margin": (amp_margin_gate, "rows"), "q_halves": (halves_gate, "matched"), "dr_gate": (dr_gate, "dr")}


@pytest.mark.parametrize("case", [p for d in GATES for p in _cases(d)], ids=lambda p: f"{p.parent.name}/{p.stem}")
def test_gate_at_its_edges(case):
    c = json.loads(case.read_text())
    fn, key = GATES[case.parent.name]
    _check(c, fn(c[key]))


def test_gates_read_the_spec():
    """The corners, Q points and tolerances the gates judge are the spec's."""
    t = limit("biquad.qtuning")
    assert t["match_corners"] == [["tt", 27.0], ["ff", 125.0], ["ss", -40.0]] == t["dr_corners"]
    assert t["match_q"] == [0.7, 1.5, 3.0] and t["halves_rel_max"] == 0.03 and t["vcq_points"] == 19
    assert {k for k, _f in DR_ROWS.values()} == {"dr_min_db", "dr_q3_min_db"}
    assert DR_ROWS["Q = 0.7"][0] == "dr_min_db" and DR_ROWS["Q = 3"][0] == "dr_q3_min_db"


def test_stability_verdicts_each_on_its_own():
    """The fit's verdict and the step's flag a row each without the other."""
    ok = {"vcq": [1.8, 1.8], "rhp_fit": False, "max_real_pole_rad_s": -1e3, "step_growth": 0.5}
    assert stability_shortfalls("x", ok) == []
    assert [g[1] for g in stability_shortfalls("x", {**ok, "max_real_pole_rad_s": 1e3})] == ["RHP pole (fit)"]
    assert [g[1] for g in stability_shortfalls("x", {**ok, "rhp_fit": True})] == ["RHP pole (fit)"]
    assert [g[1] for g in stability_shortfalls("x", {**ok, "step_growth": 1.001})] == ["RHP pole (step)"]
    assert [g[1] for g in stability_shortfalls("x", {k: v for k, v in ok.items() if k != "step_growth"})] == ["RHP pole (step)"]


@pytest.mark.parametrize("sigma", [1e3, -1e3])
@pytest.mark.parametrize("f_d", [50e6, 5e6])
def test_fit_sign_on_a_crafted_pole_pair(sigma, f_d):
    """A second-order lowpass whose pole pair has real part +1e3 rad/s (RHP) or -1e3 (LHP), with a pole
    at 1 GHz: the high-order fit of the stability check finds the pair and its sign."""
    b = limit("biquad.bench")
    f = np.logspace(5, 9, 161)
    s = 2j * math.pi * f
    p = complex(sigma, 2 * math.pi * f_d)
    h = abs(p) ** 2 / ((s - p) * (s - p.conjugate())) / (1 + s / (2 * math.pi * 1e9))
    ff = rational_fit(f, h, b["full_f_lo_hz"], b["full_f_hi_hz"], b["full_den_order"], b["full_num_order"])
    assert ff.rhp is (sigma > 0)
    assert max(q.real for q in ff.modes) == pytest.approx(sigma, rel=1e-3)


def test_narrowest_in_both_orders():
    """The narrowest ranges are the least Q(VDD) / Q(0), whichever order the corners come in."""
    e = [{"corner": c, "temp_c": 27.0, "low": {"q": lo}, "high": {"q": hi}}
         for c, lo, hi in (("ss", 0.6, 3.0), ("ff", 0.5, 6.0), ("sf", 0.7, 3.7), ("tt", 0.6, 2.0))]
    assert narrowest(e) == [("ss", 27.0), ("sf", 27.0)]
    assert narrowest(list(reversed(e))) == [("ss", 27.0), ("sf", 27.0)]


def test_bracket_in_both_orders():
    pts = [(0.2, 0.8), (1.0, 2.0), (0.6, 1.2), (1.4, 3.4)]
    for p in (pts, list(reversed(pts))):
        assert _bracket(p, 1.5) == ((0.6, 1.2), (1.0, 2.0))
        assert _bracket(p, 3.5) is None and _bracket(p, 0.7) is None


MARGINS = {"x1.xqn.xms2": 0.13, "x1.xqn.xm1": 0.09, "x1.xqp.xms2": 0.12, "x1.xqp.xm3": 0.2, "x1.xrm.xmns": 0.11,
           "x1.xgm.xmp5": 0.3}


def _point(margins, modes=(complex(-1e3, 3e8),)):
    """A stand-in for biquad.Point with what q_summary and fit_verdict read."""
    half = {"n": SimpleNamespace(q=1.1, f0_hz=50.1e6), "p": SimpleNamespace(q=1.2, f0_hz=49.9e6)}
    return SimpleNamespace(vcqn=0.3, vcqp=0.4, vcn=0.9, vcp=0.6, iref_a=15e-6, i_iinn=1e-4, i_iinp=-1e-4,
                           v_ioutn=0.4, v_ioutp=1.3, f0_hz=50e6, q=1.15, gain_db=-0.1, power_w=2e-3, margins=margins,
                           fit_full=SimpleNamespace(rhp=any(m.real > 0 for m in modes), modes=list(modes)),
                           half_fit=half.__getitem__)


@pytest.mark.parametrize("rev", [False, True])
def test_margins_are_each_groups_least_in_both_orders(rev):
    """Each amplifier's least margin over its own devices (name and value), the core's over every device of
    neither amplifier (an amplifier device lower still does not count), whichever order they come in."""
    m = dict(reversed(MARGINS.items())) if rev else dict(MARGINS)
    r = q_summary(_point(m), {})
    assert r["amp_margin_v"] == {"n": 0.09, "p": 0.12}
    assert r["amp_margin_device"] == {"n": "x1.xqn.xm1", "p": "x1.xqp.xms2"}
    assert (r["core_margin_v"], r["core_margin_device"]) == (0.11, "x1.xrm.xmns")
    assert (r["vcq"], r["q_halves"], r["f0_halves"]) == ([0.3, 0.4], {"n": 1.1, "p": 1.2}, {"n": 50.1e6, "p": 49.9e6})
    no_p = {k: v for k, v in m.items() if ".xqp." not in f".{k}."}
    assert amp_margins(_point(no_p)) == {"n": ("x1.xqn.xm1", 0.09), "p": None}


@pytest.mark.parametrize("rev", [False, True])
def test_fit_verdict_takes_the_greatest_real_part(rev):
    """The fit's verdict: the greatest real part of its poles, and the poles right of the axis only."""
    modes = [complex(-5e6, 1e8), complex(2e2, 3e8), complex(-1e3, 2e8)]
    v = fit_verdict(_point(MARGINS, modes[::-1] if rev else modes))
    assert v == {"rhp_fit": True, "max_real_pole_rad_s": 2e2, "rhp_poles_rad_s": [[2e2, 3e8]]}
    lhp = [complex(-5e6, 1e8), complex(-1e3, 2e8)]
    v = fit_verdict(_point(MARGINS, lhp[::-1] if rev else lhp))
    assert v == {"rhp_fit": False, "max_real_pole_rad_s": -1e3, "rhp_poles_rad_s": []}


def test_step_growth_late_over_early_ringing():
    """Ringing that dies reads below 1, ringing that grows above 1, one that dies and comes back in the
    last third above 1; no ringing early reads as growth (inf); the settled level does not enter."""
    t = np.linspace(0, 1e-6, 3001)
    ring = np.sin(2 * np.pi * 20e6 * t)
    assert step_growth(t, 1 + np.exp(-t / 2e-7) * ring) < 0.1
    assert step_growth(t, 5 + np.exp(-t / 2e-7) * ring) == pytest.approx(step_growth(t, 1 + np.exp(-t / 2e-7) * ring))
    assert step_growth(t, 1 + np.exp(t / 2e-7) * ring) > 10
    back = np.where(t > 0.8e-6, 1.0, np.exp(-t / 1e-7))
    assert step_growth(t, 1 + back * ring) > 1
    assert step_growth(t, 1 + ring) == pytest.approx(1.0, rel=0.01)
    assert step_growth(t, np.where(t > 0.5e-6, ring, 0.0)) == math.inf


@pytest.mark.parametrize("rev", [False, True])
def test_grid_reaches_f_only_when_every_half_does(rev):
    """The edges are refined unless both halves' grid low ends lie at or below f (either half short)."""
    f = 50e6
    for lows, ok in (((40e6, 55e6), False), ((40e6, 50e6), True), ((50e6, 50e6), True), ((40e6, math.nan), False),
                     ((50.1e6, 49.9e6), False)):
        lows = lows[::-1] if rev else lows
        assert grid_reaches({h: SimpleNamespace(f0_min=x) for h, x in zip("np", lows)}, f) is ok, lows


def _match(monkeypatch, script, below=(0.4, 1.0), above=(0.8, 2.0), q_target=1.5):
    """q_match on a two-row sweep (both halves at Q 1.0 and 2.0) with q_row replaced: the k-th run returns
    the halves' Q script[k]. Returns the result and the controls of each run."""
    runs = []

    def q_row(net, c, t, step, vcq, run_root):
        runs.append(vcq)
        return {"vcq": list(vcq), "q_halves": dict(zip("np", script[len(runs) - 1])), "k": len(runs) - 1}

    monkeypatch.setattr(QT, "q_row", q_row)
    rows = [{"vcq": [x, x], "q_halves": {"n": q, "p": q}} for x, q in (below, above)]
    return QT.q_match("net", "tt", 27.0, 1.0, rows, q_target, ROOT / "build" / "unused"), runs


@pytest.mark.parametrize("off", [1.015, 0.985])
@pytest.mark.parametrize("rev", [False, True])
def test_q_match_stops_when_both_halves_are_within_their_tolerance(monkeypatch, rev, off):
    """The first run has one half 1.5 % above or below (inside the sum's q_rel_tol, outside the halves'
    q_half_rel_tol), the other on target: not done; the second has both within 0.5 %: that run is the result."""
    t = limit("biquad.qtuning")
    assert t["q_half_rel_tol"] < 0.015 < t["q_rel_tol"]
    first = (1.5 * off, 1.5)
    script = [first[::-1] if rev else first, (1.5 * 1.005, 1.5 * 0.995)]
    r, runs = _match(monkeypatch, script)
    assert (r["k"], len(runs)) == (1, 2)


@pytest.mark.parametrize("rev", [False, True])
def test_q_match_returns_the_least_worse_half_error_when_never_within(monkeypatch, rev):
    """No run within tolerance: q_iterations runs, and the result is the one whose worse half is least off."""
    pairs = [(1.5 * 1.05, 1.5), (1.5, 1.5 * 1.03), (1.5 * 0.98, 1.5 * 1.04), (1.5 * 1.06, 1.5 * 0.995)]
    r, runs = _match(monkeypatch, [p[::-1] for p in pairs] if rev else pairs)
    assert (r["k"], len(runs)) == (1, limit("biquad.qtuning.q_iterations"))


def _secant(lo, hi, q):
    (xa, qa), (xb, qb) = lo, hi
    return xa + math.log(q / qa) * (xb - xa) / math.log(qb / qa)


@pytest.mark.parametrize("rev", [False, True])
def test_q_match_keeps_each_half_bracketed(monkeypatch, rev):
    """Each run's point replaces the end of its half's bracket on its own side of the target: one half
    lands below it, the other above; the next controls are the secant of each half's new bracket."""
    lo, hi = (0.4, 1.0), (0.8, 2.0)
    x0 = _secant(lo, hi, 1.5)
    first = (1.4, 1.6)  # (below, above) the target
    script = [first[::-1] if rev else first, (1.5, 1.5)]
    _r, runs = _match(monkeypatch, script)
    assert runs[0] == pytest.approx((x0, x0), abs=1e-4)
    xs = {"below": _secant((x0, 1.4), hi, 1.5), "above": _secant(lo, (x0, 1.6), 1.5)}
    want = (xs["above"], xs["below"]) if rev else (xs["below"], xs["above"])
    assert runs[1] == pytest.approx(want, abs=1e-4)
    assert x0 < xs["below"] < hi[0] and lo[0] < xs["above"] < x0


def test_q_match_none_where_a_half_does_not_reach(monkeypatch):
    """A half whose sweep stays below (or above) the target: no setting, and no run."""
    monkeypatch.setattr(QT, "q_row", lambda *a: pytest.fail("no run where the sweep does not bracket the target"))
    rows = [{"vcq": [x, x], "q_halves": {"n": qn, "p": qp}} for x, qn, qp in ((0.4, 1.0, 1.0), (0.8, 2.0, 1.4))]
    assert QT.q_match("net", "tt", 27.0, 1.0, rows, 1.5, ROOT / "build" / "unused") is None
    rows = [{"vcq": [x, x], "q_halves": {"n": qn, "p": qp}} for x, qn, qp in ((0.4, 1.6, 1.0), (0.8, 2.0, 2.0))]
    assert QT.q_match("net", "tt", 27.0, 1.0, rows, 1.5, ROOT / "build" / "unused") is None


def test_committed_results_cover_the_spec_points():
    """Both ends at all 15 corners; a 19-point sweep from 0 to VDD at tt/27 C, the match corners and the
    two narrowest; a matched setting at each match corner and Q; DR at each DR corner and Q."""
    vmax = limit("pvt.vdd_v")
    t = limit("biquad.qtuning")
    assert len(Q["ends"]) == 15
    for e in Q["ends"]:
        assert e["low"]["vcq"] == [0, 0] and e["high"]["vcq"] == [vmax, vmax]
    want = {"tt/27 C", *Q["narrowest"], *(f"{c}/{x:g} C" for c, x in t["match_corners"])}
    assert set(Q["sweeps"]) == want and len(Q["narrowest"]) == 2
    for rows in Q["sweeps"].values():
        vcqs = sorted(r["vcq"][0] for r in rows)
        assert len(vcqs) >= t["vcq_points"] and vcqs[0] == 0 and vcqs[-1] == vmax
        assert all(r["vcq"][0] == r["vcq"][1] for r in rows)
    for r in (r for rows in all_rows(Q).values() for r in rows):
        assert abs(r["f0_hz"] / limit("biquad.f0_nominal_hz") - 1) < 0.01
    assert {(r["where"], r["label"]) for r in Q["dr"]} <= {(f"{c}/{x:g} C", l) for c, x in t["dr_corners"]
                                                            for l in DR_ROWS}


def test_q_views_follow_their_json(tmp_path):
    (tmp_path / "plots").mkdir()
    write_q_views(Q, tmp_path)
    assert (tmp_path / "q_tuning.md").read_text() == (VIEWS / "q_tuning.md").read_text(), "run `make qtuning`"


def test_every_q_shortfall_is_in_unmet():
    """Each shortfall of the Q gates over the committed results is a 'figure' row of UNMET.md that names
    its corner, its limit and the measured value."""
    from heliq.checklist import unmet_rows

    rows = [r for r in unmet_rows() if r["kind"] == "figure" and r["block"] == "biquad"]
    for where, figure, lim, measured in gate(Q):
        assert any(r["figure"].startswith(f"{figure} (") and where in r["figure"] for r in rows), (where, figure)


def test_dr_figures_add_up():
    """Each DR row is 20 log10 of its own output at 1 % THD over its noise."""
    for r in Q["dr"]:
        assert r["dr_db"] == pytest.approx(20 * math.log10(r["iout_rms_a"] / r["noise_a"]), abs=1e-6)
        assert r["thd"] <= limit("biquad.dr.thd_max")


@needs_kit
@pytest.mark.parametrize("k", [0, 1, 2])
def test_q_against_step_response(test_dir, k):
    """Three points of the tt/27 C sweep (VCQ 0, two thirds, VDD): the transient step's Q and f0 agree
    with the AC fit's (a factor of 2 cannot hide)."""
    from heliq.benches.biquad import run_step

    rows = sorted(TT, key=lambda r: r["vcq"])
    r = [rows[0], rows[len(rows) * 2 // 3], rows[-1]][k]
    s = run_step(biquad().netlist, "tt", 27.0, r["i"]["IBIAS"], control_of(r), test_dir / "q" / f"step{k}", r["f0_hz"],
                 hold=False)
    chk = limit("biquad.checks")
    assert s.q == pytest.approx(r["q"], rel=chk["step_q_rel"])
    assert s.f0_hz == pytest.approx(r["f0_hz"], rel=chk["step_f0_rel"])


def _cm_times_4() -> BiquadParams:
    """The customer's planted fault: both Miller capacitors four times their value."""
    p = BiquadParams()
    q = p.qenh
    return dataclasses.replace(p, qenh=dataclasses.replace(q, cm_n=dataclasses.replace(q.cm_n, m=4 * q.cm_n.m),
                                                             cm_p=dataclasses.replace(q.cm_p, m=4 * q.cm_p.m)))


@needs_kit
def test_planted_fault_cm_times_4(test_dir):
    """CM x 4 at the good design's settings at the top of the VCQ range (tt/27 C): the fit alone finds a
    right-half-plane pole, the step alone grows, and the Q row fails on each verdict by itself; the
    good design at the same settings, in a fresh run, is stable by both."""
    top = sorted(TT, key=lambda r: r["vcq"])[-2:]
    rows = {}
    for name, p in (("good", BiquadParams()), ("cm4", _cm_times_4())):
        net = biquad(p).netlist
        pts = run_points(net, "tt", 27.0, top[0]["i"]["IBIAS"], [control_of(r) for r in top], test_dir / "q" / name,
                         hold=False)
        rows[name] = [{"vcq": [pt.vcqn, pt.vcqp], "q": pt.q, "power_w": pt.power_w,
                       **stability(net, pt, test_dir / "q" / f"{name}_step{k}")} for k, pt in enumerate(pts)]
    assert all(not r["rhp_fit"] and r["max_real_pole_rad_s"] < 0 for r in rows["good"])
    assert all(r["step_growth"] <= limit("biquad.checks.step_growth_max") for r in rows["good"])
    bad = rows["cm4"]
    assert any(r["rhp_fit"] for r in bad), "the fit alone must flag CM x 4"
    assert any(r["step_growth"] > limit("biquad.checks.step_growth_max") for r in bad), "the step alone must flag CM x 4"
    below = [x for x in TT if x["vcq"] < top[0]["vcq"]]
    fit_only = [{**r, "step_growth": 0.0} for r in bad]
    step_only = [{**r, "rhp_fit": False, "max_real_pole_rad_s": -1.0} for r in bad]
    assert "RHP pole (fit)" in {g[1] for g in q_gate({"tt/27 C": below + fit_only})}
    assert "RHP pole (step)" in {g[1] for g in q_gate({"tt/27 C": below + step_only})}
    assert not {"RHP pole (fit)", "RHP pole (step)"} & {g[1] for g in q_gate({"tt/27 C": below + rows["good"]})}


@needs_kit
def test_dr_q3_tt27_reproduced_and_held(test_dir):
    """DR at Q = 3, tt/27 C, re-simulated from its committed setting (noise over the band, bisection for
    1 % THD): the same DR within 0.1 dB and noise within 1 %; the fresh figure held against its limit,
    and while it falls short, a row of UNMET.md names it."""
    from heliq.benches.dr import dynamic_range
    from heliq.checklist import unmet_rows

    r = next(x for x in Q["dr"] if (x["where"], x["label"]) == ("tt/27 C", "Q = 3"))
    row = Q["matched"]["tt/27 C"]["3"]
    d = dynamic_range(biquad().netlist, "tt", 27.0, row["i"]["IBIAS"], control_of(row), test_dir / "q" / "dr_q3")
    assert d.dr_db == pytest.approx(r["dr_db"], abs=0.1)
    assert d.noise.total_a == pytest.approx(r["noise_a"], rel=0.01)
    fresh = [{**x, "dr_db": d.dr_db} if x is r else x for x in Q["dr"]]
    short = [g for g in dr_gate(fresh) if g[:2] == ("tt/27 C", "DR at Q = 3 by VCQ")]
    assert bool(short) == (d.dr_db < limit("biquad.dr_q3_min_db"))
    rows = [u for u in unmet_rows() if u["kind"] == "figure"]
    for where, figure, _l, _m in short:
        assert any(u["figure"].startswith(f"{figure} (") and where in u["figure"] for u in rows)


def test_committed_results_meet_every_q_gate_but_dr_at_q3():
    """The committed Q results pass the monotonicity, margin, halves, ends and sweep gates outright;
    what falls short is DR at Q = 3 only (a row of UNMET.md)."""
    assert monotonic_gate(Q["sweeps"]) == [] and amp_margin_gate(all_rows(Q)) == []
    assert halves_gate(Q["matched"]) == [] and ends_gate(Q["ends"]) == [] and q_gate(Q["sweeps"]) == []
    assert {g[1] for g in gate(Q)} <= {"DR at Q = 3 by VCQ"}
