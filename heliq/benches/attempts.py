"""`python -m heliq attempts`: the Q-enhancement amplifier designs of issue 14, each built into the
biquad and measured the same way, into views/biquad/dr_attempts.json / .md.

Per design and corner (spec biquad.attempts.corners): both ends (VCQN = VCQP = 0 and VDD: the Q
range), a sweep of both controls together (spec biquad.attempts.vcq_points), the common VCQ whose Q
(the sum's) is 3 by secant steps on log Q from the sweep's bracket, and the dynamic range there
(noise over exactly the band, 1 % THD by bisection). The designs (DESIGNS) are parameter objects
of the generator; the prose that says what each is, why and what limited it stands beside them in
heliq/views/attempts_md.py, and every number of the view comes from the JSON.
"""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import ROOT
from ..cells.biquad import BiquadParams, biquad
from ..spec import limit
from ..views.biquad_md import write_json
from .qflow import _steps, _tag, dr_row, where
from .qtuning import _bracket, q_row

VIEWS = ROOT / "views" / "biquad"
RUNS = ROOT / "build" / "runs" / "attempts"


def designs() -> dict[str, BiquadParams]:
    """The reference (the landed two-stage CS amplifier of Milestone 2) and the three designs of
    issue 14, by name, in the order of the view."""
    from ..cells.attempts import DESIGNS

    return DESIGNS


def q_common(netlist: str, corner: str, temp_c: float, step: float, rows: list[dict], q_target: float,
             run_root: Path) -> dict | None:
    """The common setting VCQN = VCQP whose sum's Q is q_target within spec
    biquad.qtuning.q_rel_tol: secant steps on log Q from the sweep rows that bracket it on the rising
    branch (from the least Q upwards). None where the sweep does not reach it."""
    t = limit("biquad.qtuning")
    rows = sorted(rows, key=lambda r: r["vcq"])
    k0 = min(range(len(rows)), key=lambda i: rows[i]["q"])
    br = _bracket([(r["vcq"][0], r["q"]) for r in rows[k0:]], q_target)
    if br is None:
        return None
    (xa, qa), (xb, qb) = br
    best = min((r for r in rows if r["vcq"][0] in (xa, xb)), key=lambda r: abs(math.log(r["q"] / q_target)))
    for i in range(t["q_iterations"]):
        if abs(best["q"] / q_target - 1) <= t["q_rel_tol"] or qa == qb:
            break
        x = round(xa + math.log(q_target / qa) * (xb - xa) / math.log(qb / qa), 4)
        r = q_row(netlist, corner, temp_c, step, (x, x), Path(run_root) / f"q{q_target:g}_{i}")
        (xa, qa), (xb, qb) = ((x, r["q"]), (xb, qb)) if r["q"] <= q_target else ((xa, qa), (x, r["q"]))
        best = min((best, r), key=lambda z: abs(math.log(z["q"] / q_target)))
    return best


def measure(name: str, params: BiquadParams, corner: str, temp_c: float, step: float, run_root: Path) -> dict:
    """One design at one corner: the sweep, the Q = 3 setting and its DR."""
    a = limit("biquad.attempts")
    net = biquad(params).netlist
    vcqs = [round(float(v), 4) for v in np.linspace(0, limit("pvt.vdd_v"), a["vcq_points"])]
    with ThreadPoolExecutor(a["jobs_per_design"]) as ex:
        rows = list(ex.map(lambda v: q_row(net, corner, temp_c, step, (v, v), run_root / f"vcq{v:.3f}"), vcqs))
    q3 = q_common(net, corner, temp_c, step, rows, limit("biquad.q_max"), run_root / "q3")
    dr = dr_row(net, corner, temp_c, q3, run_root / "dr", "Q = 3") if q3 is not None else None
    return {"design": name, "where": where(corner, temp_c), "sweep": rows, "q3": q3, "dr": dr}


def _slug(name: str) -> str:
    """A run-folder name for a design: its letter or word before the colon."""
    return name.split(":")[0].strip().lower().replace(" ", "_")


def flow(views: Path = VIEWS, runs: Path = RUNS) -> list[tuple]:
    from ..runs import jobs

    steps = _steps(views)
    ds = designs()
    a = limit("biquad.attempts")
    tasks = [(n, p, tuple(ct)) for n, p in ds.items() for ct in a["corners"]]
    with ThreadPoolExecutor(max(1, jobs() // a["jobs_per_design"])) as ex:
        res = list(ex.map(lambda t: measure(t[0], t[1], *t[2], steps[t[2]], runs / _slug(t[0]) / _tag(*t[2])), tasks))
    data = {"designs": list(ds), "results": res}
    write_json(views / "dr_attempts.json", data)
    return write_attempts_views(data, views)


def write_attempts_views(data: dict, views: Path = VIEWS) -> list[tuple]:
    from ..views.attempts_md import attempts_md

    (views / "dr_attempts.md").write_text(attempts_md(data))
    return []
