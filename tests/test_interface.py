"""The interface (views/biquad/interface.json, `make interface`): the two-stage chain at every corner and
setting and the power-up transients, their gate on crafted rows, the committed view against its JSON,
and every shortfall a row of UNMET.md. The chain bench itself and its faults: tests/test_chain.py; the
power-up bench: tests/test_powerup.py."""
import copy
import json

import pytest

from heliq import ROOT
from heliq.benches.iflow import VIEWS, figure_corners, interface_gate, powerup_corners, row_gate, write_interface_views
from heliq.spec import limit

IF = json.loads((VIEWS / "interface.json").read_text())


def test_interface_view_follows_its_json(tmp_path):
    write_interface_views(IF, tmp_path)
    assert (tmp_path / "interface.md").read_text() == (VIEWS / "interface.md").read_text(), "run `make interface`"


def test_every_corner_and_setting_simulated():
    want = {(c, float(t), f) for c in limit("pvt.corners") for t in limit("pvt.temps_c")
            for f in limit("biquad.tuning.targets_hz")}
    assert {(r["corner"], r["temp_c"], r["setting_hz"]) for r in IF["chain"]} == want
    assert {(r["corner"], r["temp_c"]) for r in IF["powerup"]} == set(powerup_corners())


def _row(corner, temp_c):
    return copy.deepcopy(next(r for r in IF["chain"] if (r["corner"], r["temp_c"]) == (corner, temp_c)))


def test_a_margin_past_its_limit_fails_anywhere():
    """49 mV on one device of stage 2 fails at a corner that holds no figure check too; 51 mV passes."""
    other = next((c, t) for c in limit("pvt.corners") for t in limit("pvt.temps_c")
                 if (c, float(t)) not in figure_corners())
    r = _row(other[0], float(other[1]))
    dev = next(d for d in r["gate_input"]["devices"] if d.startswith("x2."))
    for m, fails in ((0.049, True), (0.051, False)):
        x = copy.deepcopy(r)
        x["gate_input"]["margins"] = {d: 0.2 for d in x["gate_input"]["devices"]}
        x["gate_input"]["margins"][dev] = m
        assert any(g[1] == f"margin {dev}" for g in row_gate(x)) == fails, m


def test_stage2_figures_gated_only_at_the_figure_corners():
    """Stage 2's f0 1.1 % off the single stage fails at tt/27 C; at a corner outside figure_corners only
    the margins are held."""
    for (c, t), fails in ((("tt", 27.0), True), (("fs", 27.0), False)):
        r = _row(c, t)
        r["gate_input"]["margins"] = {d: 0.2 for d in r["gate_input"]["devices"]}
        r["gate_input"]["stage2"]["f0_hz"] = r["single"]["f0_hz"] * 1.011
        assert any(g[1] == "f0" for g in row_gate(r)) == fails, (c, t)


def test_missing_runs_fail():
    d = copy.deepcopy(IF)
    d["chain"] = d["chain"][1:]
    d["powerup"] = d["powerup"][1:]
    figs = {g[1] for g in interface_gate(d)}
    assert "two-stage chain" in figs and "power-up transient" in figs


def test_a_powerup_node_off_its_op_fails():
    d = copy.deepcopy(IF)
    n = d["powerup"][0]["expected"][0]
    node = d["powerup"][0]["nodes"][n]
    node["tran_v"] = node["op_v"] + 1.01 * limit("biquad.powerup.settle_tol_v")
    node["checks_v"] = [node["tran_v"], node["tran_v"]]
    assert any(g[1] == "power-up" for g in interface_gate(d))


def test_every_interface_shortfall_is_in_unmet():
    unmet = (ROOT / "UNMET.md").read_text()
    for where, figure, _l, _m in interface_gate(IF):
        assert f"{figure} ({where.split(',')[0]}" in unmet, (where, figure)
