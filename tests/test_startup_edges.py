"""Issue 40 on the start-up bench (heliq/benches/startup.py) and its flow (heliq/benches/suflow.py),
no simulation: each band in volts and amperes just inside and just past on each side (the spec's
line_tol_v and current_rel_tol, a negative current's band too), a trace with a non-numeric point,
the ready time when VDD starts at the level, what the shortfalls report, an output current of 0, a
run that ends before the deadline, the ramp's and step's limits; the flow's rows built from crafted
results (the tau check's corner and trace, the drift run's length from the slowest line in either
order, its worst node), the flow's gate on a missing tau check or drift run; the committed
startup.json's reported figures against its own values."""
import json
import math

import numpy as np
import pytest

from heliq import ROOT
from heliq.benches.drift import Drift
from heliq.benches.startup import (CURRENTS, StartupResult, Trace, check_ramp, crossing, max_step, startup_gate)
from heliq.benches.suflow import _tag, drift_plan, drift_record, summary, tail_ramp, tau_row
from heliq.spec import limit
from heliq.views.startup_md import worst_run

S = limit("biquad.startup")
OPS = {"x1.nbf": 0.5, "x1.nl": 0.7, "von": 148e-6, "vop": -149e-6}
RAMP, STEP = 10e-6, 0.5e-6


def crafted(end: dict[str, float] | None = None, settle_us: float = 50.0, nan_at_us: dict | None = None) -> StartupResult:
    """VDD ramps over 10 us; every trace far from its op (+0.1 V, or 1.5 x the current) until settle_us
    after VDD reaches 1.71 V, then at op + end[name] (absolute: V or A) to the end."""
    t_stop = RAMP + S["hold_s"]
    t = np.arange(0, t_stop + STEP / 2, STEP)
    vdd = np.minimum(t / RAMP, 1.0) * limit("pvt.vdd_v")
    t_in = crossing(t, vdd, S["vdd_ready_v"]) + settle_us * 1e-6
    traces = {}
    for n, op in OPS.items():
        far = op * 1.5 if n in CURRENTS else op + 0.1
        y = np.where(t < t_in - STEP / 4, far, op + (end or {}).get(n, 0.0))
        if n in (nan_at_us or {}):
            y[np.searchsorted(t, nan_at_us[n] * 1e-6)] = math.nan
        traces[n] = Trace(n, "i" if n in CURRENTS else "v", op, y)
    return StartupResult("tt", 27.0, RAMP, t_stop, tuple(OPS), t, vdd, traces)


def failed(res: StartupResult) -> list[str]:
    return sorted({e.split(":")[0] for e in startup_gate(res)})


# --- the bands in their own units -------------------------------------------------------------

@pytest.mark.parametrize("name, k", [(n, k) for n in ("x1.nl", "von", "vop") for k in (0.99, -0.99, 1.01, -1.01)])
def test_each_band_in_its_units_just_inside_and_just_past(name, k):
    """A line ends k x 1 mV (line_tol_v) off its op, a current k x 0.5 % (current_rel_tol) of |op|
    (VOP's op is negative): |k| < 1 passes, |k| > 1 fails that trace alone."""
    assert (S["line_tol_v"], S["current_rel_tol"]) == (1e-3, 0.005)
    band = S["line_tol_v"] if name.startswith("x1.") else S["current_rel_tol"] * abs(OPS[name])
    assert failed(crafted({name: k * band})) == ([] if abs(k) < 1 else [name])


def test_a_non_numeric_point_fails_its_trace():
    """One nan 300 us in (inside its band before and after): the trace is non-numeric, not settled."""
    r = crafted(nan_at_us={"x1.nl": 300.0})
    assert math.isnan(r.settle_s("x1.nl")) and failed(r) == ["x1.nl"]


def test_ready_time_when_vdd_starts_at_the_level():
    t = np.array([1.0, 2.0, 3.0])
    assert crossing(t, np.array([1.8, 1.8, 1.8]), 1.71) == 1.0
    assert crossing(t, np.array([1.0, 1.71, 1.8]), 1.71) == 2.0


def test_shortfalls_report_the_end_values():
    """The truncated run names where it ended; a trace out of its band names its last value."""
    r = crafted({"x1.nl": 1.5e-3})
    (e,) = startup_gate(r)
    assert e.startswith("x1.nl: 701.5000 mV at the end")
    keep = r.t <= 400e-6
    short = StartupResult("tt", 27.0, RAMP, r.t_stop_s, r.expected, r.t[keep], r.vdd[keep],
                          {n: Trace(n, x.kind, x.op, x.y[keep]) for n, x in r.traces.items()})
    assert startup_gate(short)[0].startswith("run: the transient ended at 0.0004 s")


def test_an_output_current_of_zero_is_missing():
    """An op current of 0 A has no band to hold (0.5 % of nothing): the trace fails as missing even
    when the transient sits on 0 too."""
    r = crafted()
    zero = {**r.traces, "von": Trace("von", "i", 0.0, np.zeros_like(r.t))}
    r = StartupResult("tt", 27.0, RAMP, r.t_stop_s, r.expected, r.t, r.vdd, zero)
    assert [e.split(":")[0] for e in startup_gate(r)] == ["von"] and "missing" in startup_gate(r)[0]


@pytest.mark.parametrize("k, fails", [(0.99, True), (1.01, False)])
def test_a_run_that_ends_before_the_deadline_fails(k, fails):
    """t_stop just short of / just past VDD's ready time + the deadline (the run says so, whatever the traces)."""
    r = crafted()
    t_stop = k * (r.t_ready_s + S["deadline_s"])
    r = StartupResult("tt", 27.0, RAMP, t_stop, r.expected, r.t, r.vdd, r.traces)
    assert any("ends before the deadline" in e for e in startup_gate(r)) == fails


# --- the run's inputs ----------------------------------------------------------------------

def test_ramp_limit_where_the_hold_ends_before_the_deadline():
    """hold_s (500 us) past the ramp must cover the deadline (100 us) after VDD reaches 1.71 V (5 % of
    the ramp before its end): ramps up to 8 ms pass, 8.1 ms fails, as does a ramp out of range."""
    assert (S["hold_s"], S["deadline_s"]) == (5e-4, 1e-4)
    for ramp in (1e-7, 1e-5, 7.9e-3):
        check_ramp(ramp)
    for ramp in (8.1e-3, 1e-2):
        with pytest.raises(ValueError, match="hold_s"):
            check_ramp(ramp)
    for ramp in (0.9e-7, 1.1e-2):
        with pytest.raises(ValueError, match="legal range"):
            check_ramp(ramp)


@pytest.mark.parametrize("ramp, want", [(1e-6, 2e-8), (1e-5, 2e-7), (1e-3, 2e-7)])
def test_largest_step(ramp, want):
    """tmax_s (200 ns), or ramp / ramp_steps_min (50) when that is less."""
    assert max_step(ramp) == pytest.approx(want)


# --- the flow's rows from crafted results ---------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_run_summary_reports_the_slowest_trace(order):
    """A run's row: the trace that settles last (60 us against 20 us, either order in the trace
    list), then one that never settles ranks first and reads null, and fails the run."""
    r = crafted(settle_us=20.0)
    late = Trace("x1.pl", "v", 0.9, np.where(r.t < r.t_ready_s + 60e-6 - STEP / 4, 1.0, 0.9))
    names = ("x1.pl",) + r.expected if order else r.expected + ("x1.pl",)
    r = StartupResult("tt", 27.0, RAMP, r.t_stop_s, names, r.t, r.vdd, {**r.traces, "x1.pl": late})
    row = summary(r)
    assert (row["slowest"], row["slowest_s"], row["errors"]) == ("x1.pl", pytest.approx(60e-6), [])
    assert row["settle_s"]["x1.nbf"] == pytest.approx(20e-6)
    never = Trace("x1.pl", "v", 0.9, np.full_like(r.t, 0.95))
    row = summary(StartupResult("tt", 27.0, RAMP, r.t_stop_s, names, r.t, r.vdd, {**r.traces, "x1.pl": never}))
    assert (row["slowest"], row["slowest_s"], row["settle_s"]["x1.pl"]) == ("x1.pl", None, None)
    assert [e.split(":")[0] for e in row["errors"]] == ["x1.pl"]


def test_tau_row_names_its_corner_and_the_slowest_trace():
    r = crafted(settle_us=20.0)
    late = Trace("x1.pl", "v", 0.9, np.where(r.t < r.t_ready_s + 60e-6 - STEP / 4, 1.0, 0.9))
    r = StartupResult("ss", -40.0, RAMP, r.t_stop_s, r.expected + ("x1.pl",), r.t, r.vdd, {**r.traces, "x1.pl": late})
    row = tau_row(("ss", -40.0), {"nbf": 8e-6}, r)
    assert (row["corner"], row["temp_c"], row["slowest"]) == ("ss", -40.0, "x1.pl")
    assert row["errors"]  # a step, not an exponential tail: no time constant to match
    none = tau_row(("ff", 125.0), {"nbf": 8e-6}, None)
    assert (none["corner"], none["temp_c"], none["errors"]) == ("ff", 125.0, ["no start-up run to compare"])


@pytest.mark.parametrize("order", [0, 1])
def test_drift_run_lasts_count_x_the_slowest_line(order):
    """drift_tau_count x the LARGEST time constant of that corner, in either order; the tone of
    dr.json's row at that corner; a corner missing from dr.json or the tau rows raises."""
    taus = [{"corner": c, "temp_c": float(t), "tau_s": {"nbf": 2e-6 * (k + 1), "pbf": 9e-6 * (k + 1)}}
            for k, (c, t) in enumerate(S["drift_corners"])]
    if order:
        for x in taus:
            x["tau_s"] = dict(reversed(list(x["tau_s"].items())))
    dr = [{"corner": c, "temp_c": float(t), "amp_a": 1e-5 * (k + 1)} for k, (c, t) in enumerate(S["drift_corners"])]
    plan = drift_plan(taus, dr[::-1])
    assert [p[0] for p in plan] == [(c, float(t)) for c, t in S["drift_corners"]]
    for k, (_ct, amp, t_stop) in enumerate(plan):
        assert amp == 1e-5 * (k + 1) and t_stop == pytest.approx(S["drift_tau_count"] * 9e-6 * (k + 1))
    with pytest.raises(ValueError, match="dr.json"):
        drift_plan(taus, dr[1:])
    with pytest.raises(ValueError, match="time constant"):
        drift_plan(taus[1:], dr)


@pytest.mark.parametrize("order", [0, 1])
def test_drift_row_reports_its_corner_and_worst_node(order):
    a, b = ("x1.nbf", "x1.pbf") if order else ("x1.pbf", "x1.nbf")
    d = Drift("ss", -40.0, 2e-5, 1e-4, 1e-4, (a, b), {a: 0.5, b: 0.5}, {a: 0.5005, b: 0.4975})
    row = drift_record(d)
    assert (row["corner"], row["temp_c"], row["worst"]) == ("ss", -40.0, b)
    assert row["worst_shift_v"] == pytest.approx(-2.5e-3) and [e.split(":")[0] for e in row["errors"]] == [b]


def test_flow_gate_fails_a_missing_tau_check_or_drift_run():
    from heliq.benches.suflow import gate

    for key in ("tau", "drift"):
        v = _view()
        gone = v[key].pop(0)
        errs = gate(v)
        assert len(errs) == 1 and f"{gone['corner']}/{gone['temp_c']:g} C" in errs[0], (key, errs)
    v = _view()
    v["tau"][-1]["errors"] = ["x1.xqn.a: its tail's time constant ..."]
    assert len(gate(v)) == 1


# --- the committed view's reported figures --------------------------------------------------

def _view() -> dict:
    return json.loads((ROOT / "views" / "biquad" / "startup.json").read_text())


def test_committed_rows_report_the_extremes_of_their_own_values():
    """Each run's slowest trace is its latest settling (a never-settled one first); the plot is the
    worst run's slowest trace; each tau row reads the tail_ramp (10 us) run's slowest trace."""
    assert tail_ramp() == 1e-5 and tail_ramp() in S["ramps_s"]
    v = _view()
    runs = v["chosen"] + [r for d in v["designs"] for r in d["startup"]]
    for r in runs:
        st = r["settle_s"]
        name = max(st, key=lambda n: math.inf if st[n] is None else st[n])
        assert (r["slowest"], r["slowest_s"]) == (name, st[name]), (r["corner"], r["temp_c"], r["ramp_s"])
    w = worst_run(v["chosen"])
    assert v["plot"]["run"] == f"{_tag(w['corner'], w['temp_c'])} ramp {w['ramp_s']:g} s"
    assert v["plot"]["name"] == w["slowest"]
    by = {(r["corner"], r["temp_c"], r["ramp_s"]): r for r in v["chosen"]}
    for x in v["tau"]:
        assert x["slowest"] == by[(x["corner"], x["temp_c"], tail_ramp())]["slowest"], x["corner"]
        ok = abs(x["tail_tau_s"] / max(x["tau_s"].values()) - 1) <= S["tau_rel_tol"]
        assert ok == (x["errors"] == []), x["corner"]
