"""`python -m heliq startup` (make startup): the biquad's start-up after power-up (issue 24), written to
views/biquad/startup.json / startup.md / plots/startup.png:

1. the chosen design (the biquad's default) at every corner of spec [pvt], each at its 50 MHz setting
   (views/biquad/operating_points.json), for every ramp of spec [biquad.startup] ramps_s: the
   start-up gate (heliq/benches/startup.py);
2. at every corner the lines' time constants from the op point (benches/biquad_tau.spice) against the
   10 us ramp's slowest tail (the second method);
3. drift under signal at drift_corners: the 1 % THD tone of views/biquad/dr.json on for
   drift_tau_count x the slowest line's time constant;
4. every design of heliq/cells/bias_attempts.py at ci_corners for ci_ramps_s and, for each, the
   dynamic range at tt/27 C (the DR bench, resistor noise added) at the committed 50 MHz setting.
"""
from __future__ import annotations

import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import ROOT
from ..cells.biquad import BiquadParams, biquad
from ..spec import limit
from ..views.biquad_md import write_json
from .biquad import control_of
from .dr import dynamic_range
from .drift import Drift, drift_gate, run_drift, run_tau, tail_tau, tau_errors
from .powerup import setting
from .startup import StartupResult, run_startup, startup_gate

VIEWS = ROOT / "views" / "biquad"
RUNS = ROOT / "build" / "runs" / "startup"
PLOT_POINTS = 400  # points of the slowest trace kept for the plot


def _jobs() -> int:
    from ..runs import jobs

    return jobs()


def _tag(c: str, t: float) -> str:
    return f"{c}_{t:g}C"


def pvt() -> list[tuple[str, float]]:
    return [(c, float(t)) for c in limit("pvt.corners") for t in limit("pvt.temps_c")]


def summary(r: StartupResult) -> dict:
    """One run's figures: the slowest trace, each trace's settling (s after VDD reached vdd_ready_v;
    null: never), the gate's shortfalls."""
    name, st = r.slowest
    settle = {n: (None if not math.isfinite(r.settle_s(n)) else r.settle_s(n)) for n in r.expected}
    return {"corner": r.corner, "temp_c": r.temp_c, "ramp_s": r.ramp_s, "t_ready_s": r.t_ready_s,
            "slowest": name, "slowest_s": None if not math.isfinite(st) else st, "settle_s": settle,
            "errors": startup_gate(r)}


def trace_for_plot(r: StartupResult, name: str) -> dict:
    """The trace minus its op against time from t_ready, decimated to PLOT_POINTS."""
    tr = r.traces[name]
    t = r.t - r.t_ready_s
    keep = np.unique(np.linspace(0, len(t) - 1, PLOT_POINTS).astype(int))
    return {"name": name, "kind": tr.kind, "band": tr.band(), "t_s": [float(t[k]) for k in keep],
            "dev": [float(tr.y[k] - tr.op) for k in keep]}


def _one(net: str, corner: str, temp: float, ramp: float, run_dir: Path) -> StartupResult:
    c, i_ref = setting(corner, temp)
    return run_startup(net, corner, temp, i_ref, c, ramp, run_dir)


def tail_ramp() -> float:
    """The ramp whose slowest trace's tail the tau check reads: the first of ci_ramps_s (10 us)."""
    return limit("biquad.startup.ci_ramps_s")[0]


def chosen_runs(net: str, runs: Path) -> tuple[list[dict], dict]:
    """Every corner x ramp; the plot's trace (the slowest run's slowest trace, the run startup.md
    names as the worst); the tau check per corner on the tail_ramp run."""
    from ..views.startup_md import worst_run

    ramps = limit("biquad.startup.ramps_s")
    t_ramp = tail_ramp()
    tasks = [(ct, ramp) for ct in pvt() for ramp in ramps]

    def job(a):
        (c, t), ramp = a
        r = _one(net, c, t, ramp, runs / "chosen" / _tag(c, t) / f"ramp{ramp:g}")
        s = summary(r)
        plot = {**trace_for_plot(r, s["slowest"]), "run": f"{_tag(c, t)} ramp {ramp:g} s"}
        return s, plot, (r if ramp == t_ramp else None)

    with ThreadPoolExecutor(_jobs()) as ex:
        got = list(ex.map(job, tasks))
    rows = [s for s, _p, _r in got]
    worst = rows.index(worst_run(rows))
    tails = {(s["corner"], s["temp_c"]): r for s, _p, r in got if r is not None}
    with ThreadPoolExecutor(_jobs()) as ex:
        taus = list(ex.map(lambda ct: _tau(net, ct, tails.get(ct), runs / "tau" / _tag(*ct)), pvt()))
    return rows, {"plot": got[worst][1], "tau": taus}


def _tau(net: str, ct: tuple[str, float], r: StartupResult | None, run_dir: Path) -> dict:
    c, i_ref = setting(*ct)
    return tau_row(ct, run_tau(net, *ct, i_ref, c, run_dir), r)


def tau_row(ct: tuple[str, float], taus: dict[str, float], r: StartupResult | None) -> dict:
    """The tau check's row of one corner: the lines' time constants against the tail of r's slowest
    trace (r: the corner's tail_ramp run; None: no run, which fails)."""
    corner, temp_c = ct
    if r is None:
        return {"corner": corner, "temp_c": temp_c, "tau_s": taus, "errors": ["no start-up run to compare"]}
    name, _ = r.slowest
    return {"corner": corner, "temp_c": temp_c, "tau_s": taus, "slowest": name, "tail_tau_s": tail_tau(r, name),
            "errors": tau_errors(taus, r)}


def drift_plan(taus: list[dict], dr_rows: list[dict]) -> list[tuple[tuple[str, float], float, float]]:
    """(corner, the 1 % THD tone of dr.json's row there, run length) per drift corner: the run lasts
    drift_tau_count x the corner's slowest (largest) line time constant. A corner missing from either
    raises."""
    s = limit("biquad.startup")
    dr = {(r["corner"], r["temp_c"]): r for r in dr_rows}
    tau = {(x["corner"], x["temp_c"]): x["tau_s"] for x in taus}
    out = []
    for c, t in s["drift_corners"]:
        ct = (c, float(t))
        if ct not in dr:
            raise ValueError(f"views/biquad/dr.json holds no row at {c}/{t:g} C for the drift bench")
        if not tau.get(ct):
            raise ValueError(f"no line time constant at {c}/{t:g} C for the drift bench's run length")
        out.append((ct, dr[ct]["amp_a"], s["drift_tau_count"] * max(tau[ct].values())))
    return out


def drift_record(d: Drift) -> dict:
    """The JSON row of one drift run: every node's shift, the node farthest from its no-signal value
    (startup.md's worst node), the gate's shortfalls."""
    n, x = d.worst
    return {"corner": d.corner, "temp_c": d.temp_c, "amp_a": d.amp_a, "t_stop_s": d.t_stop_s, "worst": n,
            "worst_shift_v": x, "shift_v": {k: d.shift(k) for k in d.expected}, "errors": drift_gate(d)}


def drift_rows(net: str, taus: list[dict], runs: Path) -> list[dict]:
    out = drift_plan(taus, json.loads((VIEWS / "dr.json").read_text())["rows"])

    def job(a):
        (c, t), amp, t_stop = a
        cc, i_ref = setting(c, t)
        return drift_record(run_drift(net, c, t, i_ref, cc, float(amp), t_stop, runs / "drift" / _tag(c, t)))

    with ThreadPoolExecutor(min(_jobs(), len(out))) as ex:
        return list(ex.map(job, out))


def design_rows(runs: Path) -> list[dict]:
    from ..cells.bias_attempts import DESIGNS

    s = limit("biquad.startup")
    tasks = [(name, (c, float(t)), ramp) for name in DESIGNS for c, t in s["ci_corners"] for ramp in s["ci_ramps_s"]]
    slug = {name: name.split(":")[0] for name in DESIGNS}
    nets = {name: biquad(p).netlist for name, p in DESIGNS.items()}

    def job(a):
        name, (c, t), ramp = a
        run_dir = runs / "designs" / slug[name] / _tag(c, t) / f"ramp{ramp:g}"
        return name, summary(_one(nets[name], c, t, ramp, run_dir))

    with ThreadPoolExecutor(_jobs()) as ex:
        su = list(ex.map(job, tasks))
    ops = json.loads((VIEWS / "operating_points.json").read_text())
    p = next(x for x in ops["points"] if (x["corner"], x["temp_c"], x["setting_hz"]) == ("tt", 27.0, limit("biquad.f0_nominal_hz")))
    with ThreadPoolExecutor(min(_jobs(), len(DESIGNS))) as ex:
        drs = list(ex.map(lambda n: dynamic_range(nets[n], "tt", 27.0, p["i"]["IBIAS"], control_of(p),
                                                  runs / "designs" / slug[n] / "dr"), DESIGNS))
    out = []
    for (name, d) in zip(DESIGNS, drs):
        out.append({"name": name, "startup": [r for n, r in su if n == name], "dr_db": d.dr_db,
                    "noise_a": d.noise.total_a, "iout_rms_a": d.iout_rms_a, "power_w": p["power_w"]})
    return out


def flow(params: BiquadParams | None = None, views: Path = VIEWS, runs: Path = RUNS) -> list[str]:
    net = biquad(params or BiquadParams()).netlist
    rows, extra = chosen_runs(net, runs)
    drifts = drift_rows(net, extra["tau"], runs)
    from ..runs import source_hash

    data = {"run": {"target": "make startup", "source": source_hash()}, "chosen": rows, "tau": extra["tau"],
            "plot": extra["plot"], "drift": drifts, "designs": design_rows(runs)}
    write_json(views / "startup.json", data)
    return write_startup_views(data, views)


def gate(data: dict) -> list[str]:
    """Every shortfall over the committed results: each run of the chosen design at every corner and
    ramp, each tau check, each drift run; a corner or ramp missing fails."""
    errs = []
    want = {(c, t, r) for c, t in pvt() for r in limit("biquad.startup.ramps_s")}
    got = {(r["corner"], r["temp_c"], r["ramp_s"]) for r in data["chosen"]}
    errs += [f"start-up: no run at {c}/{t:g} C, ramp {r:g} s" for c, t, r in sorted(want - got)]
    errs += [f"start-up {r['corner']}/{r['temp_c']:g} C ramp {r['ramp_s']:g} s: {e}" for r in data["chosen"] for e in r["errors"]]
    tc = {(x["corner"], x["temp_c"]) for x in data["tau"]}
    errs += [f"tau: no check at {c}/{t:g} C" for c, t in pvt() if (c, t) not in tc]
    errs += [f"tau {x['corner']}/{x['temp_c']:g} C: {e}" for x in data["tau"] for e in x["errors"]]
    dc = {(x["corner"], x["temp_c"]) for x in data["drift"]}
    errs += [f"drift: no run at {c}/{t:g} C" for c, t in limit("biquad.startup.drift_corners") if (c, float(t)) not in dc]
    errs += [f"drift {x['corner']}/{x['temp_c']:g} C: {e}" for x in data["drift"] for e in x["errors"]]
    return errs


def write_startup_views(data: dict, views: Path = VIEWS) -> list[str]:
    from ..views.startup_md import startup_md, startup_plot

    g = gate(data)
    (views / "startup.md").write_text(startup_md(data, g))
    startup_plot(data, views / "plots" / "startup.png")
    return g
