"""The Q-enhancement amplifier designs of issue 14 (views/biquad/dr_attempts.json, `make attempts`): at
least three designs besides the reference, each measured at the spec's corners, the view following its
JSON, the chosen design among them, and the view's least / greatest values in both orders."""
import json

from heliq import ROOT
from heliq.benches.attempts import VIEWS, designs, write_attempts_views
from heliq.cells.attempts import ABOUT, REFERENCE
from heliq.cells.biquad import BiquadParams
from heliq.spec import limit
from heliq.views.attempts_md import _least_margin, best_at, reached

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
