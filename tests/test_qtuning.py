"""Q-enhancement: the Q and RHP gates at their edges, Q from the AC fit against the transient step at
three VCQ points (the noise bench against a composition of devices simulated alone: tests/test_dr.py), the planted fault
(CM x 4 gives an RHP pole and fails the Q row), and the committed Q views against their JSON."""
import dataclasses
import json
import math
import shutil

import numpy as np
import pytest

from conftest import needs_kit
from heliq import ROOT
from heliq.benches.biquad import Control, control_of, run_points, run_step
from heliq.benches.dr import run_noise
from heliq.benches.qflow import VIEWS, write_q_views
from heliq.benches.qtuning import q_gate
from heliq.cells.biquad import BiquadParams, biquad
from heliq.runs import read_ascii_raw, run_tool, setup_spice, spiceinit
from heliq.spec import limit

Q = json.loads((VIEWS / "q_tuning.json").read_text())
TT = Q["sweeps"]["tt/27 C"]
CASES = ROOT / "tests" / "cases"


def _control(r) -> Control:
    return control_of(r)


@pytest.mark.parametrize("case", sorted((CASES / "q_gate").glob("*.json")), ids=lambda p: p.stem)
def test_q_gate_at_its_edges(case):
    c = json.loads(case.read_text())
    assert sorted({g[1] for g in q_gate(c["sweeps"])}) == sorted(c["expect_fail"]), c["what"]


def test_q_sweeps_cover_the_spec_points():
    vmax = limit("pvt.vdd_v")
    assert len(Q["sweeps"]) == 3 and "tt/27 C" in Q["sweeps"]
    for rows in Q["sweeps"].values():
        vcqs = [r["vcq"] for r in rows]
        assert len(vcqs) >= 19 and min(vcqs) == 0 and max(vcqs) == vmax
        assert all(abs(r["f0_hz"] / limit("biquad.f0_nominal_hz") - 1) < 0.01 for r in rows)
    assert len(Q["top"]) == 15


def test_q_views_follow_their_json(tmp_path):
    (tmp_path / "plots").mkdir()
    write_q_views(Q, tmp_path)
    assert (tmp_path / "q_tuning.md").read_text() == (VIEWS / "q_tuning.md").read_text(), "run `make qtuning`"


def test_every_q_shortfall_is_in_unmet():
    """Each shortfall of the Q gate is a 'figure' row of UNMET.md, in the same row as its corner."""
    from heliq.checklist import unmet_rows

    rows = [r for r in unmet_rows() if r["kind"] == "figure" and r["block"] == "biquad"]
    for where, figure, _l, _m in q_gate(Q["sweeps"]):
        assert any(r["figure"].startswith(f"{figure} ({where})") for r in rows), (where, figure)


@needs_kit
@pytest.mark.parametrize("k", [0, 1, 2])
def test_q_against_step_response(test_dir, k):
    """Three VCQ points of the tt/27 C sweep (off, middle, top): the transient step's Q and f0 agree
    with the AC fit's (a factor of 2 cannot hide)."""
    rows = sorted(TT, key=lambda r: r["vcq"])
    r = [rows[0], rows[len(rows) * 2 // 3], rows[-1]][k]
    s = run_step(biquad().netlist, "tt", 27.0, r["i"]["IBIAS"], _control(r), test_dir / "q" / f"step{k}", r["f0_hz"],
                 hold=False)
    chk = limit("biquad.checks")
    assert s.q == pytest.approx(r["q"], rel=chk["step_q_rel"])
    assert s.f0_hz == pytest.approx(r["f0_hz"], rel=chk["step_f0_rel"])


@needs_kit
def test_planted_fault_cm_times_4(test_dir):
    """The customer's planted fault: CM four times its value. At the good design's settings of the
    top of the VCQ range (tt/27 C) the fit finds a right-half-plane pole or the step's ringing
    grows, and the Q row fails."""
    from heliq.benches.qtuning import stability

    p = BiquadParams()
    q = p.qenh
    bad = dataclasses.replace(p, qenh=dataclasses.replace(q, cm_n=dataclasses.replace(q.cm_n, m=4 * q.cm_n.m),
                                                             cm_p=dataclasses.replace(q.cm_p, m=4 * q.cm_p.m)))
    net = biquad(bad).netlist
    top = sorted(TT, key=lambda r: r["vcq"])[-3:]
    pts = run_points(net, "tt", 27.0, top[0]["i"]["IBIAS"], [_control(r) for r in top], test_dir / "q" / "cm4",
                     hold=False)
    rows = []
    for k, pt in enumerate(pts):
        st = stability(net, pt, test_dir / "q" / f"cm4_step{k}")
        rows.append({"vcq": pt.vcq, "q": pt.q, **st})
    assert any(r["rhp_fit"] or r["step_growth"] > limit("biquad.checks.step_growth_max") for r in rows)
    good = [x for x in TT if x["vcq"] < top[0]["vcq"]]
    assert any(g[1].startswith("RHP") for g in q_gate({"tt/27 C": good + rows}))


@pytest.mark.parametrize("case", sorted((CASES / "dr_gate").glob("*.json")), ids=lambda p: p.stem)
def test_dr_gate_at_its_edges(case):
    from heliq.benches.qtuning import dr_gate

    c = json.loads(case.read_text())
    assert sorted({g[1] for g in dr_gate(c["dr"])}) == sorted(c["expect_fail"]), c["what"]


def test_every_dr_shortfall_is_in_unmet():
    """Each shortfall of the DR gate (three rows since issue 13) is a 'figure' row of UNMET.md with the
    gate's limit and measured value in that row."""
    from heliq.benches.qtuning import dr_gate
    from heliq.checklist import unmet_rows

    rows = [r for r in unmet_rows() if r["kind"] == "figure" and r["block"] == "biquad"]
    for where, figure, lim, measured in dr_gate(Q["dr"]):
        assert any(r["figure"].startswith(f"{figure} (") and where in r["figure"] and r["limit"] == lim
                   and measured in r["measured"] for r in rows), (figure, lim, measured)


def test_every_dr_row_is_gated():
    """The three DR settings of the committed results are the gate's rows, each with its own limit."""
    from heliq.benches.qtuning import DR_ROWS

    assert set(DR_ROWS) <= {r["label"] for r in Q["dr"]}
    assert {k for k, _f in DR_ROWS.values()} == {"dr_min_db", "dr_q3_min_db"}
    assert DR_ROWS["Q = 0.7"][0] == "dr_min_db" and DR_ROWS["Q = 3"][0] == "dr_q3_min_db"


def test_dr_figures_add_up():
    """Each DR row is 20 log10 of its own output at 1 % THD over its noise."""
    for r in Q["dr"]:
        assert r["dr_db"] == pytest.approx(20 * math.log10(r["iout_rms_a"] / r["noise_a"]), abs=1e-6)
        assert r["thd"] <= limit("biquad.dr.thd_max")


@pytest.mark.parametrize("case", sorted((CASES / "top_power").glob("*.json")), ids=lambda p: p.stem)
def test_power_at_vcq_max_gate_at_its_edges(case):
    """Power at VCQ = VDD at every corner (the amplifiers' largest current): 3.00 mW passes, 3.01 mW
    fails, a corner or a value missing fails (never read as 0 W)."""
    from heliq.benches.qtuning import top_power_gate

    c = json.loads(case.read_text())
    assert sorted({g[1] for g in top_power_gate(c["top"])}) == sorted(c["expect_fail"]), c["what"]


def test_power_at_vcq_max_every_corner():
    """The committed top rows cover all 15 corners, and every shortfall is a row of UNMET.md."""
    from heliq.benches.qtuning import top_power_gate

    assert len(Q["top"]) == 15
    unmet = (ROOT / "UNMET.md").read_text()
    for where, figure, _l, _m in top_power_gate(Q["top"]):
        assert f"| {figure} ({where}" in unmet, (where, figure)
