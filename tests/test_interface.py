"""The interface (views/biquad/interface.json, `make interface`): the two-stage chain at every corner and
setting and the power-up transients, their gate on crafted rows, the committed view against its JSON,
and every shortfall a row of UNMET.md; the figures it reports (the least margin of both stages, the
power-up node farthest from its op and the one that settles last) in either order on crafted runs and
against the committed rows' own values. The chain bench itself and its faults: tests/test_chain.py; the
power-up bench: tests/test_powerup.py."""
import copy
import json

import pytest

from heliq import ROOT
from heliq.benches.iflow import (VIEWS, _result, figure_corners, interface_gate, least_margin, powerup_corners,
                                 powerup_record, row_gate, write_interface_views)
from heliq.benches.powerup import NodeResult, PowerupResult
from heliq.views.interface_md import interface_md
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


# --- the reported extremes: least margin, worst and slowest power-up node ------------------------

def test_committed_rows_report_the_extremes_of_their_own_values():
    """interface.json's reported figures are what its own values give: each chain row's least margin
    (device and value) is the least of its margins over both stages, each power-up row is what
    powerup_record writes from its nodes (the node farthest from its op, the one that settles last)."""
    for r in IF["chain"]:
        assert least_margin(r["gate_input"]["margins"]) == (r["min_margin_device"], r["min_margin_v"]), r["corner"]
    for r in IF["powerup"]:
        assert powerup_record(_result(r)) == r, r["corner"]


@pytest.mark.parametrize("order", [0, 1])
def test_least_margin_in_either_order(order):
    """The least of both stages, whichever stage holds it and in either order; a non-numeric margin
    first; none raises."""
    m = {"x1.xrm.xmns": 0.08, "x2.xrm.xmns": 0.06, "x1.xgm.xmp5": 0.2}
    if order:
        m = dict(reversed(list(m.items())))
    assert least_margin(m) == ("x2.xrm.xmns", 0.06)
    assert least_margin({**m, "x1.xrm.xmns": 0.05}) == ("x1.xrm.xmns", 0.05)
    assert least_margin({**m, "x1.xgm.xmp5": float("nan")})[0] == "x1.xgm.xmp5"
    with pytest.raises(ValueError):
        least_margin({})


def _pu(order: int) -> PowerupResult:
    """Three nodes: NBF off its op by +1 mV, in its band from 40 us; PBF by -3 mV, from 120 us; NL by
    +2 mV from 80 us; the order of the first two swapped by `order`."""
    def node(n, d, st):
        return NodeResult(n, 0.7, 0.7 + d, (0.7 + d, 0.7 + d), st)
    a, b, c = node("x1.nbf", 1e-3, 40e-6), node("x1.pbf", -3e-3, 120e-6), node("x1.nl", 2e-3, 80e-6)
    nodes = (a, b, c) if order else (b, a, c)
    return PowerupResult("tt", 27.0, None, 15e-6, 1e-6, 1e-6, tuple(x.node for x in nodes), 300.0, 300.0, 1.0,
                         {x.node: x for x in nodes})


@pytest.mark.parametrize("order", [0, 1])
def test_powerup_row_reports_the_worst_and_the_slowest_node(order):
    """The row of a crafted run in both orders: the worst node is PBF (|-3 mV|), the slowest PBF
    (120 us); the row read back is the same run (the gate reads it), and the view prints those."""
    row = powerup_record(_pu(order))
    assert (row["worst_node"], row["worst_v"], row["slowest_node"], row["slowest_s"]) == \
        ("x1.pbf", pytest.approx(-3e-3), "x1.pbf", 120e-6)
    assert row["n_nodes"] == 3 and row["worst_drift_v"] == 0.0
    assert powerup_record(_result(row)) == row
    d = copy.deepcopy(IF)
    d["powerup"] = [row]
    md = interface_md(d, [])
    assert "| tt/27 C | 3 | -3.000 | x1.pbf | 0.0000 | x1.pbf | 0.00012 |" in md
