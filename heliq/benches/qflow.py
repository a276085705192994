"""`python -m heliq qtuning`: Q by VCQN / VCQP at 50 MHz and its gates (issue 14), written to
views/biquad/q_tuning.json / .md / plots/q_tuning.png:

1. both ends (VCQ = 0 and VCQ = VDD, both controls) at every corner of spec [pvt];
2. the 19-point sweep (both controls together) at tt/27 C, at the match corners (spec
   biquad.qtuning.match_corners) and at the two corners whose range Q(VDD) / Q(0) is narrowest;
3. at each match corner and Q of match_q, each half set to that Q by its own control (q_match);
4. DR at Q = 0.7 and Q = 3 at each DR corner (spec biquad.qtuning.dr_corners) from those settings.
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
from .dr import dynamic_range
from .qgates import _num, amp_margin_gate, dr_gate, ends_gate, halves_gate, monotonic_gate, q_gate
from .qtuning import q_match, q_row
from .tuning import HALF_AMP, corners

VIEWS = ROOT / "views" / "biquad"
RUNS = ROOT / "build" / "runs" / "qtuning"
TYPICAL = ("tt", 27.0)  # swept always; left out of the narrowest ranges


def _jobs() -> int:
    from ..runs import jobs

    return jobs()


def _steps(views: Path = VIEWS) -> dict:
    """The bias step the core's tuning chose per corner (views/biquad/tuning.json)."""
    t = json.loads((views / "tuning.json").read_text())
    return {(s["corner"], s["temp_c"]): s["step"] for s in t["corners"]}


def where(c, t) -> str:
    return f"{c}/{t:g} C"


def _tag(c, t) -> str:
    return f"{c}_{t:g}C"


def amp_noise(by_device: dict[str, float]) -> dict[str, float]:
    """Per half, the rms over the band of its amplifier's devices together (A)."""
    return {g: math.sqrt(sum(v * v for k, v in by_device.items() if HALF_AMP[g] in f".{k}.")) for g in ("n", "p")}


def dr_row(netlist: str, corner: str, temp_c: float, row: dict, run_dir: Path, label: str) -> dict:
    from .biquad import control_of

    d = dynamic_range(netlist, corner, temp_c, row["i"]["IBIAS"], control_of(row), run_dir)
    return {"where": where(corner, temp_c), "label": label, "vcq": row["vcq"], "q": row["q"],
            "noise_amp_a": amp_noise(d.noise.by_device),  # rms over the band of each half's amplifier devices together
            "q_halves": row["q_halves"], "f0_hz": row["f0_hz"], "power_w": row["power_w"],
            "dr_db": d.dr_db, "noise_a": d.noise.total_a, "iout_rms_a": d.iout_rms_a, "amp_a": d.thd.amp_a,
            "thd": d.thd.thd, "h1_a": d.thd.h1_a, "harmonics_a": list(d.thd.harmonics),
            "noise_top": [[k, v] for k, v in d.noise.top(6)], "bisection": [list(s) for s in d.steps]}


def narrowest(ends: list[dict], n: int = 2) -> list[tuple[str, float]]:
    """The n corners (tt/27 C aside) whose Q range, Q at VCQ = VDD over Q at VCQ = 0, is narrowest."""
    others = [e for e in ends if (e["corner"], e["temp_c"]) != TYPICAL]
    return [(e["corner"], e["temp_c"]) for e in sorted(others, key=lambda e: e["high"]["q"] / e["low"]["q"])[:n]]


def must_sweep(data: dict) -> tuple[str, ...]:
    """The corners whose sweep the results must hold: tt/27 C, the match corners and the two whose Q range
    is narrowest by the results' own ends (not the list they name). An end without a Q is left out here
    (ends_gate fails it), and so is one whose Q is not positive (it gives no range)."""

    def q(e, k):
        x = e.get(k)
        return x.get("q") if isinstance(x, dict) else None

    ends = [e for e in data["ends"] if "corner" in e and "temp_c" in e
            and all(_num(q(e, k)) and q(e, k) > 0 for k in ("low", "high"))]
    cs = [TYPICAL, *(tuple(c) for c in limit("biquad.qtuning.match_corners")), *narrowest(ends)]
    return tuple(dict.fromkeys(where(*c) for c in cs))


def flow(params: BiquadParams | None = None, views: Path = VIEWS, runs: Path = RUNS) -> list[tuple]:
    net = biquad(params or BiquadParams()).netlist
    steps = _steps(views)
    vmax = limit("pvt.vdd_v")
    t = limit("biquad.qtuning")
    jobs = _jobs()
    ends_at = [(ct, v) for ct in corners() for v in (0.0, vmax)]
    with ThreadPoolExecutor(jobs) as ex:
        got = list(ex.map(lambda a: q_row(net, *a[0], steps[a[0]], (a[1], a[1]), runs / "ends" / f"{_tag(*a[0])}_{a[1]:g}"),
                          ends_at))
    ends = [{"corner": ct[0], "temp_c": ct[1], "low": got[2 * k], "high": got[2 * k + 1]} for k, ct in enumerate(corners())]
    narrow = narrowest(ends)
    swept = [TYPICAL] + [tuple(c) for c in t["match_corners"] if tuple(c) != TYPICAL]
    swept += [c for c in narrow if c not in swept]
    vcqs = [round(float(v), 4) for v in np.linspace(0, vmax, t["vcq_points"])]
    tasks = [(ct, v) for ct in swept for v in vcqs]
    with ThreadPoolExecutor(jobs) as ex:
        rows = list(ex.map(lambda a: q_row(net, *a[0], steps[a[0]], (a[1], a[1]),
                                           runs / "sweep" / _tag(*a[0]) / f"vcq{a[1]:.3f}"), tasks))
    sweeps = {where(*ct): [r for (c, _v), r in zip(tasks, rows) if c == ct] for ct in swept}
    mt = [(tuple(c), q) for c in t["match_corners"] for q in t["match_q"]]
    with ThreadPoolExecutor(jobs) as ex:
        ms = list(ex.map(lambda a: q_match(net, *a[0], steps[a[0]], sweeps[where(*a[0])], a[1],
                                           runs / "match" / _tag(*a[0])), mt))
    matched: dict[str, dict] = {}
    for (ct, q), r in zip(mt, ms):
        matched.setdefault(where(*ct), {})[f"{q:g}"] = r
    dt = [(tuple(c), label) for c in t["dr_corners"] for label in ("Q = 0.7", "Q = 3")]
    dt = [(ct, label, matched.get(where(*ct), {}).get(label.split(" = ")[1])) for ct, label in dt]
    with ThreadPoolExecutor(min(jobs, len(dt))) as ex:
        drs = list(ex.map(lambda a: dr_row(net, *a[0], a[2], runs / "dr" / f"{_tag(*a[0])}_q{a[1][4:]}", a[1]),
                          [a for a in dt if a[2] is not None]))
    data = {"ends": ends, "narrowest": [where(*c) for c in narrow], "sweeps": sweeps, "matched": matched, "dr": drs}
    write_json(views / "q_tuning.json", data)
    return write_q_views(data, views)


def all_rows(data: dict) -> dict[str, list[dict]]:
    """Every simulated setting of the results by corner: both ends, the sweeps, the matched settings."""
    out: dict[str, list[dict]] = {}
    for e in data["ends"]:
        out.setdefault(where(e["corner"], e["temp_c"]), []).extend([e["low"], e["high"]])
    for w, rows in data["sweeps"].items():
        out.setdefault(w, []).extend(rows)
    for w, ms in data["matched"].items():
        out.setdefault(w, []).extend(r for r in ms.values() if r is not None)
    return out


def gate(data: dict) -> list[tuple]:
    """Every shortfall of the Q-enhancement's rows (qgates.py), over the committed results; a corner that
    must be swept (must_sweep) and is not fails the sweeps' gates."""
    req = must_sweep(data)
    return (ends_gate(data["ends"]) + q_gate(data["sweeps"], req) + monotonic_gate(data["sweeps"], req)
            + amp_margin_gate(all_rows(data)) + halves_gate(data["matched"]) + dr_gate(data["dr"]))


def write_q_views(data: dict, views: Path = VIEWS) -> list[tuple]:
    from ..views.q_md import q_plot, q_tuning_md

    g = gate(data)
    (views / "q_tuning.md").write_text(q_tuning_md(data, g))
    q_plot(data, views / "plots" / "q_tuning.png")
    return g
