"""`python -m heliq dr`: the dynamic range at VCQ = 0 (VCQN = VCQP = 0, each corner's 50 MHz
setting from the tuning search) at the corners of spec [biquad.dr] corners; views/biquad/dr.json
and dr.md. Each row: DR, the noise over exactly the band and its top devices, the output at 1 % THD
(ngspice's fourier and the project's DFT), HD2 / HD3, power, and the driver model's DC."""
from __future__ import annotations

import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import ROOT
from ..cells.biquad import BiquadParams, biquad
from ..runs import finite_number
from ..spec import limit
from .biquad import control_of
from .dr import DynamicRange, dynamic_range

VIEWS = ROOT / "views" / "biquad"
RUNS = ROOT / "build" / "runs" / "dr"
TOP = 5


def dr_corners() -> list[tuple[str, float]]:
    return [(c, float(t)) for c, t in limit("biquad.dr.corners")]


def setting(tuning: dict, corner: str, temp_c: float) -> dict:
    """The 50 MHz (f0_nominal_hz) setting of one corner in tuning.json."""
    s = next((x for x in tuning["corners"] if (x["corner"], x["temp_c"]) == (corner, temp_c)), None)
    p = None if s is None else s["points"].get(f"{limit('biquad.f0_nominal_hz'):.0f}")
    if p is None:
        raise ValueError(f"tuning.json holds no {limit('biquad.f0_nominal_hz') / 1e6:g} MHz setting at "
                         f"{corner}/{temp_c:g} C")
    return p


def dr_row(netlist: str, p: dict, corner: str, temp_c: float, run_dir: Path) -> dict:
    return row_of(p, dynamic_range(netlist, corner, temp_c, p["i"]["IBIAS"], control_of(p), run_dir), corner, temp_c)


def row_of(p: dict, d: DynamicRange, corner: str, temp_c: float) -> dict:
    """dr.json's row of one corner: the setting p's figures and the dynamic range d measured at it (HD2,
    HD3: the 2nd and 3rd harmonics over the fundamental; the TOP largest noise devices, largest first)."""
    h1 = d.thd.h1_a
    hs = list(d.thd.harmonics)
    if len(hs) < 2 or not h1 > 0:
        raise ValueError(f"{corner}/{temp_c:g} C: a fundamental {h1!r} A and {len(hs)} harmonics: need > 0 and >= 2")
    return {"corner": corner, "temp_c": temp_c, "v": p["v"], "i": p["i"], "iout_v": p["iout_v"],
            "f0_hz": p["f0_hz"], "q": p["q"], "power_w": p["power_w"], "dr_db": d.dr_db,
            "noise_a": d.noise.total_a, "noise_band_hz": [d.noise.f_lo_hz, d.noise.f_hi_hz],
            "noise_top": [[k, v] for k, v in d.noise.top(TOP)], "amp_a": d.thd.amp_a, "thd": d.thd.thd,
            "h1_a": h1, "iout_rms_a": d.iout_rms_a, "dft_iout_rms_a": d.dft_iout_rms_a,
            "hd2": hs[0] / h1, "hd3": hs[1] / h1, "harmonics_a": hs,
            "bisection": [list(s) for s in d.steps]}


def dr_corners_gate(rows: list[dict]) -> list[tuple[str, str, str, str]]:
    """DR at VCQ = 0 >= biquad.dr_min_db at every corner of spec [biquad.dr] corners; a
    missing corner or figure is a shortfall, and so is a corner with more than one row (which one
    stands would be a guess)."""
    lim = limit("biquad.dr_min_db")
    got: dict[tuple, list[dict]] = {}
    for r in rows:
        got.setdefault((r.get("corner"), r.get("temp_c")), []).append(r)
    out = []
    for c, t in dr_corners():
        where = f"{c}/{t:g} C"
        rs = got.get((c, t), [])
        v = rs[0].get("dr_db") if len(rs) == 1 else None
        if len(rs) > 1:
            out.append((where, "DR at VCQ = 0", f">= {lim:g} dB", f"{len(rs)} rows"))
        elif not finite_number(v):
            out.append((where, "DR at VCQ = 0", f">= {lim:g} dB", "not measured"))
        elif not v >= lim:
            out.append((where, "DR at VCQ = 0", f">= {lim:g} dB", f"{v:.1f} dB"))
    return out


def flow(params: BiquadParams | None = None, views: Path = VIEWS, runs: Path = RUNS) -> list[tuple]:
    from ..runs import jobs

    net = biquad(params or BiquadParams()).netlist
    tuning = json.loads((views / "tuning.json").read_text())
    cs = dr_corners()
    with ThreadPoolExecutor(max(1, min(len(cs), jobs()))) as ex:
        rows = list(ex.map(lambda ct: dr_row(net, setting(tuning, *ct), ct[0], ct[1], runs / f"{ct[0]}_{ct[1]:g}C"),
                           cs))
    from ..views.biquad_md import write_json

    write_json(views / "dr.json", {"rows": rows})
    return write_dr_views({"rows": rows}, views)


def write_dr_views(data: dict, views: Path = VIEWS) -> list[tuple]:
    from ..views.dr_md import dr_md

    gate = dr_corners_gate(data["rows"])
    (views / "dr.md").write_text(dr_md(data, gate))
    return gate
