"""Issue 24, item 3: no drift under signal (benches/biquad_drift.spice, heliq/benches/drift.py).
The gate on crafted results just inside and just past 2 mV on each side, a node missing, a run
ended early; the worst node in both orders; the committed drift runs against the spec's corners,
each run at least drift_tau_count time constants of that corner's slowest line."""
import json
import math

import pytest

from heliq import ROOT
from heliq.benches.drift import Drift, drift_gate
from heliq.spec import limit

S = limit("biquad.startup")
NODES = ("x1.nbf", "x1.pbf", "x1.xqn.a")


def crafted(shift: dict, t_end: float = 1e-4, drop: str | None = None) -> Drift:
    op = {n: 0.5 for n in NODES}
    avg = {n: 0.5 + shift.get(n, 0.0) for n in NODES if n != drop}
    return Drift("tt", 27.0, 1e-4, 1e-4, t_end, NODES, op, avg)


@pytest.mark.parametrize("shift, fail", [
    ({"x1.pbf": 1.9e-3}, []), ({"x1.pbf": -1.9e-3}, []),
    ({"x1.pbf": 2.1e-3}, ["x1.pbf"]), ({"x1.xqn.a": -2.1e-3}, ["x1.xqn.a"]),
    ({"x1.nbf": 2.1e-3, "x1.pbf": -1.0e-3}, ["x1.nbf"]),
])
def test_drift_gate_at_its_edges(shift, fail):
    assert S["drift_tol_v"] == 2e-3
    assert sorted({e.split(":")[0] for e in drift_gate(crafted(shift))}) == fail


def test_drift_gate_fails_a_missing_node_and_an_early_end():
    assert [e.split(":")[0] for e in drift_gate(crafted({}, drop="x1.nbf"))] == ["x1.nbf"]
    assert [e.split(":")[0] for e in drift_gate(crafted({}, t_end=0.9e-4))] == ["run"]
    assert [e.split(":")[0] for e in drift_gate(crafted({}, t_end=math.nan))] == ["run"]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_node_in_either_order(order):
    a, b = ("x1.nbf", "x1.pbf") if order else ("x1.pbf", "x1.nbf")
    d = crafted({a: 0.5e-3, b: -1.5e-3})
    assert d.worst == (b, pytest.approx(-1.5e-3))
    assert crafted({a: 0.5e-3}, drop=b).worst[0] == b  # a missing node first


def test_committed_drift_runs():
    v = json.loads((ROOT / "views" / "biquad" / "startup.json").read_text())
    got = [(x["corner"], x["temp_c"]) for x in v["drift"]]
    assert got == [(c, float(t)) for c, t in S["drift_corners"]]
    tau = {(x["corner"], x["temp_c"]): max(x["tau_s"].values()) for x in v["tau"]}
    dr = {(r["corner"], r["temp_c"]): r for r in json.loads((ROOT / "views" / "biquad" / "dr.json").read_text())["rows"]}
    for x in v["drift"]:
        ct = (x["corner"], x["temp_c"])
        assert x["errors"] == [] and abs(x["worst_shift_v"]) <= S["drift_tol_v"]
        assert x["worst_shift_v"] == max(x["shift_v"].values(), key=abs)
        assert x["t_stop_s"] >= S["drift_tau_count"] * tau[ct] * (1 - 1e-9)
        assert x["amp_a"] == dr[ct]["amp_a"]  # the 1 % THD amplitude of the committed DR run


@pytest.mark.parametrize("text, ok", [
    ("f3 x1.nbf = 1.9e4\nf3 x1.pbf = 1.8e4\n", True),
    ("f3 x1.nbf = 1.9e4\n", False),  # a line missing
    ("f3 x1.nbf = 1.9e4\nf3 x1.pbf = Error\n", False),  # garbled
    ("f3 x1.nbf = 1.9e4\nf3 x1.pbf = 0\n", False),  # not a frequency
    (None, False),  # no file
])
def test_tau_reader_fails_on_what_it_cannot_read(tmp_path, text, ok):
    from heliq.benches.drift import read_tau

    if text is not None:
        (tmp_path / "tau.txt").write_text(text)
    if ok:
        taus = read_tau(tmp_path / "tau.txt", ("nbf", "pbf"), ["x1.nbf", "x1.pbf"])
        assert taus["pbf"] > taus["nbf"] and taus["nbf"] == pytest.approx(1 / (2 * math.pi * 1.9e4))
    else:
        with pytest.raises(RuntimeError):
            read_tau(tmp_path / "tau.txt", ("nbf", "pbf"), ["x1.nbf", "x1.pbf"])


def test_tau_check_fails_when_it_cannot_decide():
    """No time constant, or a slowest trace whose tail cannot be measured (it never left 10 x its band):
    the check fails, never passes."""
    import numpy as np

    from heliq.benches.drift import tau_errors
    from heliq.benches.startup import StartupResult, Trace

    t = np.linspace(0, 6e-4, 601)
    vdd = np.minimum(t / 1e-5, 1.0) * 1.8
    y = np.where(t < 5e-5, 0.5 + 5e-3, 0.5)  # 5 x its band, then in it: no tail to time
    r = StartupResult("tt", 27.0, 1e-5, 5.1e-4, ("x1.nbf",), t, vdd, {"x1.nbf": Trace("x1.nbf", "v", 0.5, y)})
    assert tau_errors({}, r)
    assert tau_errors({"nbf": 8e-6}, r)
