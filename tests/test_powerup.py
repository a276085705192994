"""Issue 13, item 4: every bias line and high-impedance node of the biquad at its .op value, proven
by a transient in which VDD ramps from 0 (benches/biquad_powerup.spice, heliq/benches/powerup.py).
The gate on crafted results at its edges; the node list derived from the netlist; the committed
netlist at tt/27 C and ss/-40 C; its values checked by another integration and another op deck;
and crafted faults (an op pushed off its DC point on either side, a line too slow for the run)
that must fail; the slowest and the worst node in either order. The node list, the settle time and
the output read back on crafted text: tests/test_powerup_read.py."""
import json
import math
import re
import subprocess

import pytest

from conftest import needs_kit
from heliq import ROOT
from heliq.benches.biquad import Control
from heliq.benches.powerup import NodeResult, PowerupResult, powerup_gate, powerup_nodes, run_powerup, setting
from heliq.runs import fresh_dir
from heliq.spec import limit

CASES = ROOT / "tests" / "cases" / "powerup"
NETLIST = (ROOT / "views" / "biquad" / "biquad.spice").read_text()
S = limit("biquad.powerup")


def _num(v) -> float:
    return math.nan if v is None else float(v)


def crafted(c: dict) -> PowerupResult:
    nodes = {n: NodeResult(n, _num(d["op"]), _num(d["tran"]), tuple(_num(x) for x in d["checks"]), _num(d["settle_s"]))
             for n, d in c["nodes"].items()}
    return PowerupResult("tt", 27.0, Control(0.9, 0.6), 15e-6, 0.0, 0.0, tuple(c["expected"]), c["t_stop_s"],
                         c["t_end_s"], 0.0, nodes)


def failed(errs: list[str]) -> list[str]:
    return sorted({e.split(":")[0] for e in errs})


# --- the gate on crafted results ----------------------------------------------------------

@pytest.mark.parametrize("case", sorted(CASES.glob("*.json")), ids=lambda p: p.stem)
def test_gate_at_its_edges(case):
    c = json.loads(case.read_text())
    assert case.stem.startswith("fail_") == bool(c["expect_fail"])
    assert failed(powerup_gate(crafted(c))) == sorted(c["expect_fail"]), c["what"]


def test_crafted_cases_sit_at_the_limits():
    """The edge cases are where they say: 4.9 / 5.1 mV against a 5 mV tolerance, both signs."""
    assert S["settle_tol_v"] == 0.005 and S["settle_drift_frac"] * S["settle_tol_v"] == pytest.approx(5e-4)
    for stem, want in (("pass_inside_plus", 4.9e-3), ("pass_inside_minus", -4.9e-3), ("fail_past_plus", 5.1e-3),
                       ("fail_past_minus", -5.1e-3)):
        r = crafted(json.loads((CASES / f"{stem}.json").read_text()))
        assert r.nodes["x1.nbf"].diff_v == pytest.approx(want, abs=1e-9)
    for stem, want in (("pass_drift_inside_plus", 4.9e-4), ("fail_drift_past_minus", -5.1e-4)):
        r = crafted(json.loads((CASES / f"{stem}.json").read_text()))
        assert r.nodes["x1.nbf"].drift_v == pytest.approx(want, abs=1e-9)


def _node(n: str, diff_v: float, settle_s: float) -> NodeResult:
    return NodeResult(n, 0.7, 0.7 + diff_v, (0.7 + diff_v, 0.7 + diff_v), settle_s)


def _result(*nodes: NodeResult) -> PowerupResult:
    return PowerupResult("tt", 27.0, Control(0.9, 0.6), 15e-6, 0.0, 0.0, tuple(r.node for r in nodes), 300.0, 300.0,
                         0.0, {r.node: r for r in nodes})


@pytest.mark.parametrize("order", [0, 1], ids=["slow_first", "slow_last"])
def test_slowest_is_the_node_that_settles_last_in_either_order(order):
    """The power-up time is the node that enters its band last (issue 40, item 1): 40 s and 120 s in
    both orders; a node that never settles (inf) or has no settle time (nan) ranks first."""
    a, b = _node("x1.nbf", 1e-3, 40.0), _node("x1.pbf", 1e-3, 120.0)
    r = _result(*((a, b) if order else (b, a)))
    assert r.slowest.node == "x1.pbf" and r.slowest.settle_s == 120.0
    for bad in (math.inf, math.nan):
        assert _result(*((a, b) if order else (b, a)), _node("x1.nl", 1e-3, bad)).slowest.node == "x1.nl"


@pytest.mark.parametrize("order", [0, 1], ids=["worst_first", "worst_last"])
def test_worst_is_the_node_farthest_from_its_op_in_either_order(order):
    """interface.md's worst tran - op: the largest |diff| (-3 mV beats +1 mV, so the sign is dropped
    only for ranking), in both orders; a non-numeric node ranks first."""
    a, b = _node("x1.nbf", 1e-3, 40.0), _node("x1.pbf", -3e-3, 40.0)
    r = _result(*((a, b) if order else (b, a)))
    assert r.worst.node == "x1.pbf" and r.worst.diff_v == pytest.approx(-3e-3)
    c = NodeResult("x1.nl", 0.7, math.nan, (0.7, 0.7), 40.0)
    assert _result(*((a, b) if order else (b, a)), c).worst.node == "x1.nl"


# --- which nodes --------------------------------------------------------------------------

def test_nodes_of_the_committed_netlist():
    nodes = powerup_nodes(NETLIST)
    leaf = {n.split(".")[-1] for n in nodes}
    for line in ("nbf", "pbf", "nl", "pl", "vbn1", "vbp1", "ibias", "pbias", "nld", "pld", "sln", "slp"):
        assert line in leaf, line
    for q in ("xqn", "xqp"):
        for n in ("a", "b", "vg"):  # the pair's gates (each on its resistor from VB), the VCQ divider
            assert f"x1.{q}.{n}" in nodes
    assert not {"vdd", "0", "vcn", "vcp", "vcqn", "vcqp", "ion", "iop"} & set(nodes)


def test_nodes_follow_the_netlist_not_a_list():
    """A pseudo-resistor added under another name (found by its shape: a diode pfet with its body on
    its source, off the rails) brings its nodes; a new gate-only net is found as high-impedance."""
    extra = ("XQQA VBP1 VBP1 QQW QQW sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1\n"
             "XQQB VBPX VBPX QQW QQW sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1\n"
             "XCQQ VSS VBPX VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1\n.ends bias")
    net = NETLIST.replace(".ends bias", extra, 1)
    nodes = set(powerup_nodes(net))
    assert {"x1.xbias.qqw", "x1.xbias.vbpx"} <= nodes
    assert nodes - set(powerup_nodes(NETLIST)) == {"x1.xbias.qqw", "x1.xbias.vbpx"}
    with pytest.raises(ValueError, match="no 'bias' cell"):
        powerup_nodes(re.sub(r"^XBIAS .*$", "", NETLIST, flags=re.M))


def test_runner_rejects_bad_inputs(tmp_path):
    """Each bad input raises with its legal range and touches nothing."""
    c, i = Control(0.9, 0.6), 15e-6
    for kw, msg in ((dict(iinn_a=2e-3), "iinn_a"), (dict(t_stop=1e-5), "t_stop"), (dict(method="euler"), "method"),
                    (dict(steps_min=5), "steps_min")):
        with pytest.raises(ValueError, match=msg):
            run_powerup(NETLIST, "tt", 27.0, i, c, tmp_path / "x", **kw)
    with pytest.raises(ValueError, match="legal range"):
        run_powerup(NETLIST, "tt", 27.0, i, Control(2.0, 0.6), tmp_path / "x")
    with pytest.raises(ValueError, match="corner"):
        run_powerup(NETLIST, "zz", 27.0, i, c, tmp_path / "x")
    with pytest.raises(ValueError, match="temp_c"):
        run_powerup(NETLIST, "tt", 200.0, i, c, tmp_path / "x")
    assert not (tmp_path / "x").exists()


# --- the committed netlist ----------------------------------------------------------------

_RUNS: dict = {}


def _run(test_dir, corner, temp_c, **kw):
    key = (corner, temp_c, tuple(sorted(kw.items())))
    if key not in _RUNS:
        c, i = setting(corner, temp_c)
        tag = "_".join([corner, f"{temp_c:g}"] + [f"{k}{v}" for k, v in sorted(kw.items())])
        _RUNS[key] = run_powerup(NETLIST, corner, temp_c, i, c, test_dir / "powerup" / tag, **kw)
    return _RUNS[key]


@needs_kit
@pytest.mark.parametrize("corner, temp_c", list(zip(S["corners"], S["temps_c"])))
def test_committed_netlist_powers_up_to_its_op(test_dir, corner, temp_c):
    assert ("tt", 27.0) in zip(S["corners"], S["temps_c"]) and len(S["corners"]) >= 2
    r = _run(test_dir, corner, temp_c)
    assert set(r.expected) == set(powerup_nodes(NETLIST)) and set(r.nodes) == set(r.expected)
    assert powerup_gate(r) == []
    assert r.t_end_s == r.t_stop_s == S["t_stop_s"]
    # the run is long against what the lines need: the slowest entered its band in the first 60 %
    assert r.slowest.settle_s < 0.6 * r.t_stop_s


@needs_kit
def test_values_checked_by_another_integration_and_another_op_deck(test_dir):
    """The same power-up integrated by trap agrees with gear's settled values and power-up time;
    the .op values agree with benches/oppoint.spice (run_op) wherever a device's gate sits on the
    node and its source on a rail (Vgs is then the node's voltage)."""
    from heliq.benches.biquad_flow import OP_BENCH
    from heliq.sizing.oppoint import run_op

    g = _run(test_dir, "tt", 27.0)
    t = _run(test_dir, "tt", 27.0, method=S["check_method"])
    assert S["check_method"] != S["method"]
    for n, x in g.nodes.items():
        assert t.nodes[n].tran_v == pytest.approx(x.tran_v, abs=S["check_tol_v"]), n
        assert t.nodes[n].op_v == pytest.approx(x.op_v, abs=S["check_tol_v"]), n
    assert t.slowest.settle_s == pytest.approx(g.slowest.settle_s, rel=S["check_settle_rel"])
    c, i = setting("tt", 27.0)
    vdd = limit("pvt.vdd_v")
    ops = run_op(NETLIST + OP_BENCH, "tt", 27.0, test_dir / "powerup" / "oppoint",
                 {"vdd": vdd, "iref": i, "vcn": c.vcn, "vcp": c.vcp, "vcqn": c.vcqn, "vcqp": c.vcqp, "von": c.von, "vop": c.vop,
                  "iinn": c.drive(i)[0], "iinp": c.drive(i)[1]})
    seen = {}
    for o in ops.values():
        gate, src = o.nodes[1], o.nodes[2]
        if gate in g.nodes and src in ("0", "vdd"):
            seen[gate] = abs(o.vgs) if src == "0" else vdd - abs(o.vgs)
    # every filtered line has its MOS bypass capacitor's gate on it and its source on a rail
    assert {"x1.nbf", "x1.pbf", "x1.vbn1", "x1.vbp1", "x1.nl", "x1.pl"} <= set(seen)
    for n, v in seen.items():
        assert g.nodes[n].op_v == pytest.approx(v, abs=S["check_tol_v"]), n


# --- crafted faults on the kit ------------------------------------------------------------

def _op_fault(sign: int) -> str:
    """A current into (out of) NBF in the .op only: its dc value; the transient sees its PWL, 0."""
    return f"IFAULT_OP_ONLY 0 x1.nbf dc {sign * 10}n pwl(0 0 1 0)\n"


@needs_kit
@pytest.mark.parametrize("sign", [+1, -1], ids=["op_high", "op_low"])
def test_fault_op_off_its_dc_point_fails(test_dir, sign):
    """10 nA into NBF (0.8 MOhm from its diode) in the .op alone moves its op ~8 mV while the transient
    settles at the true DC point: the gate must fail on that line, on the side the fault pushed it."""
    c, i = setting("tt", 27.0)
    r = run_powerup(NETLIST, "tt", 27.0, i, c, test_dir / "powerup" / f"fault_op{sign:+d}", extra=_op_fault(sign))
    errs = powerup_gate(r)
    assert "x1.nbf" in failed(errs)
    assert not any("not settled" in e for e in errs)  # the transient is fine: the op is what is off
    nbf = r.nodes["x1.nbf"]
    assert -sign * nbf.diff_v > S["settle_tol_v"]
    good = _run(test_dir, "tt", 27.0).nodes["x1.nbf"]
    assert nbf.tran_v == pytest.approx(good.tran_v, abs=S["check_tol_v"])


@needs_kit
def test_fault_line_too_slow_for_the_run_fails(test_dir):
    """A netlist variant with the issue-14 pseudo-resistor filters back (tests/cases/startup/
    pseudo_filters.patch, a deliberate test bug) and NBF's capacitor 20 times larger: its pseudo-resistor
    cannot charge it within the run, so the transient disagrees with the op and has not settled."""
    d = fresh_dir(test_dir / "powerup" / "fault_slow_netlist")
    (d / "biquad.spice").write_text(NETLIST)
    subprocess.run(["patch", "-s", "biquad.spice", str(ROOT / "tests" / "cases" / "startup" / "pseudo_filters.patch")],
                   cwd=d, check=True)
    pat = re.compile(r"^(X\S+ VSS NBF VSS VSS sky130_fd_pr__nfet_01v8 .*)$", re.M)
    bad = (d / "biquad.spice").read_text()
    assert len(pat.findall(bad)) == 1, "the MOS capacitor on NBF"
    net = pat.sub(r"\1 m=20", bad)
    c, i = setting("tt", 27.0)
    r = run_powerup(net, "tt", 27.0, i, c, test_dir / "powerup" / "fault_slow")
    errs = powerup_gate(r)
    assert "x1.nbf" in failed(errs)
    assert any(e.startswith("x1.nbf: not settled") for e in errs)
