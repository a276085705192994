"""Issue 24, item 3: no drift under signal (benches/biquad_drift.spice, heliq/benches/drift.py).
The gate on crafted results just inside and just past 2 mV on each side, a node missing, a run
ended early; the worst node in both orders; the committed drift runs against the spec's corners,
each run at least drift_tau_count time constants of that corner's slowest line. The second method on
crafted exponential tails: the tail's time constant from either side, none for a trace out of its
band at the end, the check against the largest line time constant in either order and at its window's
edges; the end time read back; the drift run's inputs at their limits."""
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
    assert drift_gate(crafted({}, t_end=1e-4 * (1 - 0.5e-4))) == []  # within tlast's 6 printed digits
    assert [e.split(":")[0] for e in drift_gate(crafted({}, t_end=1e-4 * (1 - 2e-4)))] == ["run"]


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
        assert x["worst"] == max(x["shift_v"], key=lambda n: abs(x["shift_v"][n]))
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


# --- the tail's time constant against the slowest line's (the second method) ---------------------

TAU = 8e-6  # s, the crafted trace's time constant


def _decay(tau: float = TAU, sign: float = 1.0, end: float = 0.0, fast: str | None = None):
    """A StartupResult whose NBF decays exponentially onto its op (0.1 V away at 10 us, from above or
    below), leaving its band again by `end` x its band at the end when end > 1; `fast`: a second line
    that settles at once."""
    import numpy as np

    from heliq.benches.startup import StartupResult, Trace

    t = np.arange(0.0, 5.1e-4, 2e-9)
    vdd = np.minimum(t / 1e-5, 1.0) * 1.8
    y = 0.5 + sign * 0.1 * np.exp(-np.maximum(t - 1e-5, 0.0) / tau)
    if end > 1:
        y[-1] = 0.5 + sign * end * S["line_tol_v"]
    tr = {"x1.nbf": Trace("x1.nbf", "v", 0.5, y)}
    if fast:
        tr[fast] = Trace(fast, "v", 0.6, np.full_like(t, 0.6))
    return StartupResult("tt", 27.0, 1e-5, 5.1e-4, tuple(tr), t, vdd, tr)


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["from_above", "from_below"])
def test_tail_tau_of_an_exponential_is_its_time_constant(sign):
    """From 10 x its band into its band takes ln(10) time constants, from either side."""
    from heliq.benches.drift import tail_tau

    assert S["tail_ratio"] == 10.0
    assert tail_tau(_decay(sign=sign), "x1.nbf") == pytest.approx(TAU, rel=1e-3)
    assert tail_tau(_decay(2 * TAU, sign=sign), "x1.nbf") == pytest.approx(2 * TAU, rel=1e-3)


@pytest.mark.parametrize("end", [1.01, 20.0])
def test_tail_tau_of_a_trace_out_of_its_band_at_the_end_is_nan(end):
    """A trace that leaves its band again at the last point (just past it, or past 10 x) never settled: no tail."""
    from heliq.benches.drift import tail_tau

    assert math.isnan(tail_tau(_decay(end=end), "x1.nbf"))
    assert math.isnan(tail_tau(_decay(), "x1.pl"))  # no such trace


@pytest.mark.parametrize("order", [0, 1])
def test_tau_check_reads_the_slowest_line_in_either_order(order):
    """The tail is held to the LARGEST line time constant, named in the shortfall: a 3x faster line
    beside it passes, in either order; a slowest line 2 x the tail fails and is named."""
    from heliq.benches.drift import tau_errors

    r = _decay(fast="x1.pbf")
    taus = {"nbf": TAU, "pbf": TAU / 3}
    if order:
        taus = dict(reversed(list(taus.items())))
    assert tau_errors(taus, r) == []
    errs = tau_errors({**taus, "pbf": 2 * TAU}, r)
    assert len(errs) == 1 and errs[0].startswith("x1.nbf:") and "(pbf)" in errs[0]


@pytest.mark.parametrize("x, ok", [(0.24, True), (-0.24, True), (0.26, False), (-0.26, False)])
def test_tau_check_window_at_its_edges(x, ok):
    """tail / tau - 1 just inside and just past tau_rel_tol (0.25) on each side."""
    from heliq.benches.drift import tail_tau, tau_errors

    assert S["tau_rel_tol"] == 0.25
    r = _decay()
    got = tail_tau(r, "x1.nbf")
    assert (tau_errors({"nbf": got / (1 + x)}, r) == []) == ok


@pytest.mark.parametrize("text, want", [("tlast = 1.000000e-04\n", 1e-4), ("* x\ntlast = 2.5e-05\n", 2.5e-5),
                                        ("tlast = Error\n", math.nan), ("op x1.nbf = 0.5\n", math.nan),
                                        ("tlast 1e-4\n", math.nan)])
def test_end_time_read_back(tmp_path, text, want):
    """The drift run's end; none, garbled or misshaped reads as nan (the gate fails it)."""
    from heliq.benches.drift import t_last

    (tmp_path / "drift.txt").write_text(text)
    got = t_last(tmp_path / "drift.txt")
    assert got == want or (math.isnan(got) and math.isnan(want))


@pytest.mark.parametrize("amp, k, ok", [(1e-4, 2.02, True), (1e-4, 1.98, False), (0.0, 3.0, False),
                                        (1e-3, 3.0, False), (1, 3.0, False)])
def test_drift_run_inputs(amp, k, ok):
    """The run lasts more than twice the averaging window (drift_avg_periods tone periods) and the
    tone is within 0..1 mA: just past / just short of twice the window, a tone of 0, 1 mA, an int."""
    from heliq.benches.drift import drift_window

    t_avg = S["drift_avg_periods"] / limit("biquad.dr.tone_hz")
    if ok:
        assert drift_window(amp, k * t_avg) == pytest.approx(t_avg)
    else:
        with pytest.raises(ValueError, match="legal range|averaging window"):
            drift_window(amp, k * t_avg)
