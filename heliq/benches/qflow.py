"""`python -m heliq qtuning`: Q by VCQ at 50 MHz (all corners at VCQ = VDD to find the two where the
range is narrowest, then the full sweep there and at tt/27 C), the stability of every point, and the
dynamic range at tt/27 C at Q by sizing, Q = 0.7 and Q = 3; views/biquad/q_tuning.json / .md / .png."""
from __future__ import annotations

import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import ROOT
from ..cells.biquad import BiquadParams, biquad
from ..spec import limit
from ..views.biquad_md import write_json
from .dr import dynamic_range
from .qtuning import dr_gate, q_for, q_gate, q_row, q_sweep, top_power_gate
from .tuning import corners

VIEWS = ROOT / "views" / "biquad"
RUNS = ROOT / "build" / "runs" / "qtuning"


def _jobs() -> int:
    from ..runs import jobs

    return jobs()


def _steps() -> dict:
    """The bias step the core's tuning chose per corner (views/biquad/tuning.json)."""
    t = json.loads((VIEWS / "tuning.json").read_text())
    return {(s["corner"], s["temp_c"]): s["step"] for s in t["corners"]}


def where(c, t) -> str:
    return f"{c}/{t:g} C"


def dr_row(netlist: str, row: dict, run_dir: Path, label: str) -> dict:
    from .biquad import control_of

    c = control_of(row)
    d = dynamic_range(netlist, "tt", 27.0, row["i"]["IBIAS"], c, run_dir)
    return {"label": label, "vcq": row["vcq"], "q": row["q"], "f0_hz": row["f0_hz"], "power_w": row["power_w"],
            "dr_db": d.dr_db, "noise_a": d.noise.total_a, "iout_rms_a": d.iout_rms_a, "amp_a": d.thd.amp_a,
            "thd": d.thd.thd, "h1_a": d.thd.h1_a, "harmonics_a": list(d.thd.harmonics),
            "noise_top": [[k, v] for k, v in d.noise.top(6)], "bisection": [list(s) for s in d.steps]}


def flow(params: BiquadParams | None = None, views: Path = VIEWS, runs: Path = RUNS) -> list[tuple]:
    params = params or BiquadParams()
    net = biquad(params).netlist
    steps = _steps()
    vmax = limit("pvt.vdd_v")
    jobs = _jobs()
    with ThreadPoolExecutor(jobs) as ex:
        tops = list(ex.map(lambda ct: (ct, q_row(net, ct[0], ct[1], steps[ct], vmax,
                                                 runs / "top" / f"{ct[0]}_{ct[1]:g}C")), corners()))
    others = [(ct, r) for ct, r in tops if ct != ("tt", 27.0)]
    narrow = [ct for ct, _ in sorted(others, key=lambda x: x[1]["q"])[:2]]
    vcqs = [round(v, 4) for v in np.linspace(0, vmax, limit("biquad.qtuning.vcq_points"))]
    sweeps = {}
    for ct in [("tt", 27.0)] + narrow:
        sweeps[where(*ct)] = q_sweep(net, ct[0], ct[1], steps[ct], vcqs, runs / "sweep" / f"{ct[0]}_{ct[1]:g}C", jobs)
    tt = sweeps[where("tt", 27.0)]
    q07 = q_for(net, "tt", 27.0, steps[("tt", 27.0)], tt, limit("biquad.q_min"), runs / "qset")
    q3 = q_for(net, "tt", 27.0, steps[("tt", 27.0)], tt, limit("biquad.q_max"), runs / "qset")
    off = next(r for r in tt if r["vcq"] == 0)
    with ThreadPoolExecutor(min(jobs, 3)) as ex:
        drs = list(ex.map(lambda a: dr_row(net, a[0], runs / "dr" / a[1], a[2]),
                          [(off, "off", "Q by sizing (VCQ = 0)"), (q07, "q07", "Q = 0.7"), (q3, "q3", "Q = 3")]))
    data = {"top": [{"corner": ct[0], "temp_c": ct[1], **r} for ct, r in tops], "narrowest": [where(*c) for c in narrow],
            "sweeps": sweeps, "q_settings": {"0.7": q07, "3": q3}, "dr": drs}
    write_json(views / "q_tuning.json", data)
    return write_q_views(data, views)


def write_q_views(data: dict, views: Path = VIEWS) -> list[tuple]:
    from ..views.q_md import q_plot, q_tuning_md

    gate = q_gate(data["sweeps"]) + dr_gate(data["dr"]) + top_power_gate(data["top"])
    (views / "q_tuning.md").write_text(q_tuning_md(data, gate))
    q_plot(data, views / "plots" / "q_tuning.png")
    return gate
