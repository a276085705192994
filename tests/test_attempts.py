"""The Q-enhancement amplifier designs of issue 14 (views/biquad/dr_attempts.json, `make attempts`): at
least three designs besides the reference, each measured at the spec's corners, the view following its
JSON, the chosen design among them, and the view's least / greatest values in both orders. On crafted
inputs (the Q bench stood in for): the Q = 3 setting's secant steps on the rising branch, its bracket
end nearer 3 and q_rel_tol on each side; the flow's designs, corners and run folders; the view's
verdicts (Q = 3 reached, Q monotonic) and figures (HD2 / HD3, each amplifier's noise, the factor 52 dB
needs, the best design)."""
import json
import math
from pathlib import Path

import pytest

from heliq import ROOT
from heliq.benches.attempts import VIEWS, designs, write_attempts_views
from heliq.cells.attempts import ABOUT, REFERENCE
from heliq.cells.biquad import BiquadParams
from heliq.spec import limit
from heliq.views.attempts_md import _least_margin, attempts_md, best_at, reached

A = json.loads((VIEWS / "dr_attempts.json").read_text())


def test_three_designs_recorded():
    """The reference and at least three designs, each at every corner of spec biquad.attempts with a
    sweep over the spec's points from 0 to VDD, and a Q = 3 setting with its DR or none (not reached)."""
    ds = designs()
    assert list(ds) == A["designs"] and len(ds) >= 4 and set(ABOUT) == set(ds)
    assert ds[A["designs"][0]] == REFERENCE
    assert BiquadParams() in ds.values(), "the chosen design is one of the recorded ones"
    a = limit("biquad.attempts")
    want = {(n, f"{c}/{t:g} C") for n in ds for c, t in a["corners"]}
    assert {(r["design"], r["where"]) for r in A["results"]} == want
    for r in A["results"]:
        vs = sorted(x["vcq"][0] for x in r["sweep"])
        assert len(vs) == a["vcq_points"] and vs[0] == 0 and vs[-1] == limit("pvt.vdd_v")
    assert sum(reached(r["dr"]) for r in A["results"] if r["where"] == "tt/27 C") >= 3


def test_attempts_view_follows_its_json(tmp_path):
    write_attempts_views(A, tmp_path)
    assert (tmp_path / "dr_attempts.md").read_text() == (VIEWS / "dr_attempts.md").read_text(), "run `make attempts`"


def _row(v, mn, mp):
    return {"vcq": [v, v], "q": 1.0, "amp_margin_v": {"n": mn, "p": mp}}


def test_least_margin_in_both_orders():
    rows = [_row(0.0, 0.2, 0.3), _row(0.9, 0.08, 0.25), _row(1.8, 0.15, 0.06)]
    for rs in (rows, list(reversed(rows))):
        assert _least_margin(rs) == "60 mV (p-half, VCQ 1.80 V)"
    assert _least_margin(rows + [_row(1.0, None, 0.1)]) == "none measured"


def test_best_design_in_both_orders():
    res = [{"design": n, "where": "tt/27 C", "dr": {"dr_db": d, "q": 3.0}} for n, d in (("a", 44.0), ("b", 46.5), ("c", 45.0))]
    res.append({"design": "d", "where": "ff/125 C", "dr": {"dr_db": 49.0, "q": 3.0}})
    res.append({"design": "e", "where": "tt/27 C", "dr": None})
    res.append({"design": "f", "where": "tt/27 C", "dr": {"dr_db": 50.0, "q": 2.9}})  # Q = 3 not reached: not counted
    for rs in (res, list(reversed(res))):
        assert best_at(rs, "tt/27 C")["design"] == "b"
    assert best_at(res, "ss/-40 C") is None


# ---------------------------------------------------------------- the Q = 3 setting by secant steps (q_row stood in for)

Q3 = limit("biquad.q_max")
TOL = limit("biquad.qtuning.q_rel_tol")


def _sweep(qs, vmax=1.8):
    return [{"vcq": [round(vmax * k / (len(qs) - 1), 4)] * 2, "q": q, "amp_margin_v": {"n": 0.1, "p": 0.1}}
            for k, q in enumerate(qs)]


def _q_common(monkeypatch, rows, model=None):
    """q_common over these sweep rows, q_row replaced by model(x) -> Q (none: a call fails the test)."""
    from heliq.benches import attempts

    calls = []

    def fake(net, corner, temp_c, step, vcq, run_root):
        calls.append(vcq[0])
        assert vcq[0] == vcq[1] and model is not None, "no secant step expected"
        return {"vcq": list(vcq), "q": model(vcq[0])}

    monkeypatch.setattr(attempts, "q_row", fake)
    return attempts.q_common("net", "tt", 27.0, 1.0, rows, Q3, Path("runs")), calls


def _rising(x):
    """Q between the rising branch's rows 1.2 V (2.6) and 1.4 V (3.5), not geometric in x (several steps)."""
    return 2.6 * (3.5 / 2.6) ** (((x - 1.2) / 0.2) ** 1.6)


@pytest.mark.parametrize("order", [1, -1], ids=["rising_vcq", "falling_vcq"])
def test_q_common_steps_on_the_rising_branch(monkeypatch, order):
    """Q falls, then rises: the falling branch's 3.4 at 0 V is nearer 3 than the rising one's 3.5 but is
    not taken; every step lies inside the rising bracket and the result is within q_rel_tol."""
    rows = _sweep([3.4, 2.0, 1.0, 0.8, 1.2, 2.0, 2.6, 3.5, 4.5, 6.0])[::order]
    best, calls = _q_common(monkeypatch, rows, _rising)
    assert len(calls) >= 2 and all(1.2 < x < 1.4 for x in calls), calls
    assert 1.2 < best["vcq"][0] < 1.4 and abs(best["q"] / Q3 - 1) <= TOL
    assert abs(best["q"] / Q3 - 1) == min(abs(_rising(x) / Q3 - 1) for x in calls)
    # each step is the secant (on log Q) of the bracket as the last step left it: a step below 3 its
    # lower end, one above its upper end
    (xa, qa), (xb, qb) = (1.2, 2.6), (1.4, 3.5)
    for x in calls:
        assert x == round(xa + math.log(Q3 / qa) * (xb - xa) / math.log(qb / qa), 4)
        if _rising(x) <= Q3:
            xa, qa = x, _rising(x)
        else:
            xb, qb = x, _rising(x)


@pytest.mark.parametrize("qs, want", [([1.0, 2.0, 2.95, 3.3, 4.0], 2.95), ([1.0, 2.0, 2.7, 3.05, 4.0], 3.05)],
                         ids=["lower_end_nearer", "upper_end_nearer"])
def test_q_common_takes_the_nearer_bracket_end(monkeypatch, qs, want):
    for rows in (_sweep(qs), _sweep(qs)[::-1]):
        best, calls = _q_common(monkeypatch, rows)
        assert best["q"] == want and calls == []


@pytest.mark.parametrize("k, steps", [(1 - 0.0199, False), (1 - 0.0201, True), (1 + 0.0199, False), (1 + 0.0201, True)],
                         ids=["below_just_inside", "below_just_past", "above_just_inside", "above_just_past"])
def test_q_common_tolerance_each_side(monkeypatch, k, steps):
    """A bracket end within q_rel_tol (2 %) of 3 is the answer; just past it, a secant step is taken."""
    assert TOL == 0.02
    qs = [1.0, 2.0, Q3 * k, 4.5] if k < 1 else [1.0, 1.5, Q3 * k, 4.5]
    best, calls = _q_common(monkeypatch, _sweep(qs), lambda x: Q3)
    assert bool(calls) == steps and best["q"] == (Q3 if steps else Q3 * k)


def test_q_common_not_reached(monkeypatch):
    assert _q_common(monkeypatch, _sweep([1.0, 1.5, 2.0, 2.9]))[0] is None
    assert _q_common(monkeypatch, _sweep([3.4, 2.0, 1.0, 2.5]))[0] is None  # only the falling branch reaches 3


def test_attempts_flow_measures_each_design_at_each_corner(monkeypatch, tmp_path):
    """flow on a stand-in for measure: every design at every spec corner, with its own parameters, the
    corner's bias step and its own run folder (the designs' folder names distinct)."""
    from heliq.benches import attempts
    from heliq.benches.attempts import _slug

    ds = designs()
    corners = [tuple(ct) for ct in limit("biquad.attempts.corners")]
    steps = {ct: 1.0 + k for k, ct in enumerate(corners)}
    calls = []

    def fake(name, params, corner, temp_c, step, run_root):
        calls.append((name, corner, temp_c, step, run_root))
        assert params == ds[name]
        return {"design": name, "where": f"{corner}/{temp_c:g} C", "sweep": _sweep([1.0, 2.0]), "q3": None, "dr": None}

    monkeypatch.setattr(attempts, "measure", fake)
    monkeypatch.setattr(attempts, "_steps", lambda views: steps)
    attempts.flow(views=tmp_path, runs=tmp_path / "runs")
    assert len({_slug(n) for n in ds}) == len(ds) and _slug("B: degenerated pair, x: y") == "b"
    assert _slug("reference: two-stage CS") == "reference" and _slug("Long Name: z") == "long_name"
    assert sorted(calls) == sorted((n, c, t, steps[(c, t)], tmp_path / "runs" / _slug(n) / f"{c}_{t:g}C")
                                   for n in ds for c, t in corners)
    got = json.loads((tmp_path / "dr_attempts.json").read_text())
    assert got["designs"] == list(ds) and [(r["design"], r["where"]) for r in got["results"]] == [
        (n, f"{c}/{t:g} C") for n in ds for c, t in corners]


# ---------------------------------------------------------------- the view's verdicts and figures

@pytest.mark.parametrize("k, ok", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_reached_within_q_rel_tol_each_side(k, ok):
    assert reached({"q": Q3 * k}) is ok and reached(None) is False


def test_monotonic_and_ends_in_either_order():
    from heliq.views.attempts_md import _monotonic

    rows = [{"vcq": [0.0, 0.0], "q": 1.0}, {"vcq": [0.9, 0.9], "q": 1.3}, {"vcq": [1.35, 1.35], "q": 1.3},
            {"vcq": [1.8, 1.8], "q": 1.2}]
    for rs in (rows, rows[::-1]):
        assert _monotonic(rs) == "no: falls 1.35->1.80 V"
    assert _monotonic(rows[:3][::-1]) == "yes"  # equal Q is no fall
    name = A["designs"][0]
    sweep = [dict(r, amp_margin_v={"n": 0.2 + r["q"], "p": 0.3}) for r in rows[::-1]]
    text = attempts_md({"designs": [name], "results": [{"design": name, "where": "tt/27 C", "sweep": sweep, "dr": None}]})
    assert f"| {name} | tt/27 C | 1.000 / 1.200 | no: falls 1.35->1.80 V | 300 mV (p-half, VCQ 0.00 V) |" in text


def test_least_margin_no_number_is_none_measured():
    rows = [_row(0.0, 0.2, 0.3), _row(0.9, 0.08, 0.25)]
    for bad in (float("nan"), "0.1", True):
        assert _least_margin(rows + [_row(1.8, 0.15, bad)]) == "none measured"
    assert _least_margin([]) == "none measured"


def test_best_design_skips_a_dr_that_is_no_number():
    res = [{"design": n, "where": "tt/27 C", "dr": {"dr_db": d, "q": 3.0}} for n, d in (("a", float("nan")), ("b", 45.0))]
    for rs in (res, res[::-1]):
        assert best_at(rs, "tt/27 C")["design"] == "b"


def _dr(noise_a, amp_n, amp_p, q=3.0):
    return {"vcq": [1.2, 1.2], "q": q, "q_halves": {"n": 2.9, "p": 3.1}, "noise_a": noise_a, "iout_rms_a": 4e-5,
            "harmonics_a": [3e-7, 1e-7, 5e-8], "h1_a": 4e-5 * 2 ** 0.5, "dr_db": 48.0, "power_w": 1e-3,
            "noise_top": [["xqn.xm1", 3e-8], ["xqp.xm2", 2e-8], ["xrm.xmns", 1e-8], ["xgm.xm1", 5e-9]],
            "noise_amp_a": {"n": amp_n, "p": amp_p}}


def test_view_figures_of_a_dr_row():
    """The amplifiers' share (each half's own), what the rest would give, and the factor their noise power
    must fall by where the rest is below what 52 dB needs (their power over need^2 - rest^2)."""
    name = A["designs"][0]
    lim = limit("biquad.dr_q3_min_db")
    need = 4e-5 / 10 ** (lim / 20)
    res = [{"design": name, "where": "tt/27 C", "sweep": _sweep([1.0, 3.5]), "dr": _dr(1.5e-7, 1e-7, 0.8e-7)},
           {"design": name, "where": "ff/125 C", "sweep": _sweep([1.0, 3.5]), "dr": _dr(1.5e-7, 0.3e-7, 0.2e-7, 3.1)}]
    text = attempts_md({"designs": [name], "results": res})
    rest = (1.5e-7 ** 2 - 1.64e-14) ** 0.5
    assert f"(N1 side 100, N3 side 80 nA)" in text and f"without them (the core, its bias and the resistors) {rest * 1e9:.0f} nA" in text
    assert f"noise power {1.64e-14 / (need ** 2 - rest ** 2):.1f} x lower" in text
    assert "(N1 side 30, N3 side 20 nA)" in text and "already above the" in text
    assert "| xqn.xm1 30, xqp.xm2 20, xrm.xmns 10 |" in text and "xgm.xm1" not in text
    assert "| 150 | 40.0 | 0.53 / 0.18 | 48.0 | 1.000 |" in text  # noise, output, HD2 / HD3, DR, power
    assert text.count("(Q = 3 not reached within 2%: the nearest)") == 1
    assert f"{name}: 48.0 dB at Q = 3, tt/27 C" in text
