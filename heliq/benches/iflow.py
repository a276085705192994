"""`python -m heliq interface`: the biquad driving an identical biquad, and its bias lines at power-up;
views/biquad/interface.json and interface.md.

- The two-stage bench (benches/biquad_chain.spice) at every corner of spec [pvt] and every setting of
  the tuning search (40, 50, 65 MHz), stage 1 fed the driver model's DC that the points bench found
  (operating point "i"): every saturated device of both stages at margin >= biquad.margin_min_v; at the
  corners of spec [biquad.interface] figure_corners also stage 2's f0, Q and gain against the single
  stage's at the same setting (the tuning search's point).
- The power-up transient (benches/biquad_powerup.spice) at the corners of [biquad.powerup] corners, the
  50 MHz setting: every filtered line and high-impedance gate settles where `.op` put it (how soon:
  `make startup`, heliq/benches/suflow.py).
"""
from __future__ import annotations

import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import ROOT
from ..cells.biquad import BiquadParams, biquad
from ..spec import limit
from .biquad import control_of
from .chain import ChainResult, chain_figures, chain_gate, run_chain
from .powerup import NodeResult, PowerupResult, powerup_gate

VIEWS = ROOT / "views" / "biquad"
RUNS = ROOT / "build" / "runs" / "interface"


def _key(f: float) -> str:
    return f"{f:.0f}"


def figure_corners() -> list[tuple[str, float]]:
    return [(c, float(t)) for c, t in limit("biquad.interface.figure_corners")]


def chain_row(net: str, s: dict, f: float, run_dir: Path) -> dict:
    p = s["points"][_key(f)]
    return chain_record(s, f, run_chain(net, s["corner"], s["temp_c"], p["i"]["IBIAS"], control_of(p), run_dir))


def least_margin(margins: dict[str, float]) -> tuple[str, float]:
    """(device, margin) of the least Vds - Vdsat over both stages: interface.md's least margin. A
    non-numeric margin ranks first (the gate fails it); no margin at all raises."""
    if not margins:
        raise ValueError("no margin to rank")
    dev = min(margins, key=lambda d: margins[d] if math.isfinite(margins[d]) else -math.inf)
    return dev, margins[dev]


def chain_record(s: dict, f: float, r: ChainResult) -> dict:
    """The JSON row of one chain run (a ChainResult) at setting f of tuning.json's corner s."""
    p = s["points"][_key(f)]
    c = chain_figures(r)
    single = {"f0_hz": p["f0_hz"], "q": p["q"], "gain_db": p["gain_db"]}
    dev, m = least_margin(c["margins"])
    return {"corner": s["corner"], "temp_c": s["temp_c"], "setting_hz": f, "single": single,
            "stage1": c["stage1"], "stage2": c["stage2"], "min_margin_v": m, "min_margin_device": dev,
            "drive_a": [r.drive_n, r.drive_p], "link_a": [r.link_n, r.link_p], "gate_input": c}


def row_gate(row: dict) -> list[tuple[str, str, str, str]]:
    """The chain gate of one row: margins everywhere; stage 2's figures at the figure corners."""
    g = chain_gate(row["gate_input"], row["single"])
    at = f"{row['setting_hz'] / 1e6:g} MHz setting"
    figs = (row["corner"], row["temp_c"]) in figure_corners()
    return [(f"{w}, {at}", fig, lim, meas) for w, fig, lim, meas in g if figs or ", stage 2" not in w]


def interface_gate(data: dict) -> list[tuple[str, str, str, str]]:
    """Every row's shortfalls, a corner or setting missing from the chain runs, and the power-up's."""
    out = []
    want = {(c, float(t), f) for c in limit("pvt.corners") for t in limit("pvt.temps_c")
            for f in limit("biquad.tuning.targets_hz")}
    have = {(r["corner"], r["temp_c"], r["setting_hz"]) for r in data.get("chain", [])}
    for c, t, f in sorted(want - have):
        out.append((f"{c}/{t:g} C, {f / 1e6:g} MHz setting", "two-stage chain", "simulated", "missing"))
    for r in data.get("chain", []):
        out += row_gate(r)
    want_pu = set(powerup_corners())
    have_pu = {(r["corner"], r["temp_c"]) for r in data.get("powerup", [])}
    for c, t in sorted(want_pu - have_pu):
        out.append((f"{c}/{t:g} C", "power-up transient", "simulated", "missing"))
    for r in data.get("powerup", []):
        out += [(f"{r['corner']}/{r['temp_c']:g} C", "power-up", f"within {limit('biquad.powerup.settle_tol_v') * 1e3:g} mV "
                 "of the .op, settled", e) for e in powerup_gate(_result(r))]
    return out


def powerup_corners() -> list[tuple[str, float]]:
    return [(c, float(t)) for c, t in zip(limit("biquad.powerup.corners"), limit("biquad.powerup.temps_c"))]


def _result(r: dict):
    """A PowerupResult again from its JSON row (the gate reads the committed results)."""
    nodes = {n: NodeResult(n, v["op_v"], v["tran_v"], tuple(v["checks_v"]), v["settle_s"]) for n, v in r["nodes"].items()}
    return PowerupResult(r["corner"], r["temp_c"], None, r["iref_a"], r["iinn_a"], r["iinp_a"], tuple(r["expected"]),
                         r["t_stop_s"], r["t_end_s"], math.nan, nodes)  # CPU time: not a result, not committed


def powerup_row(net: str, corner: str, temp_c: float, p: dict, run_dir: Path) -> dict:
    """The power-up transient at one setting of tuning.json, its inputs fed the driver model's DC."""
    from .powerup import run_powerup

    c = control_of(p)
    dn, dp = c.drive(p["i"]["IBIAS"])
    return powerup_record(run_powerup(net, corner, temp_c, p["i"]["IBIAS"], c, run_dir, iinn_a=dn, iinp_a=dp))


def powerup_record(res: PowerupResult) -> dict:
    """The JSON row of one power-up run (a PowerupResult): every node's values, and the figures
    interface.md reports: the node farthest from its op and the node that settles last."""
    w, slow = res.worst, res.slowest
    return {"corner": res.corner, "temp_c": res.temp_c, "iref_a": res.iref_a, "iinn_a": res.iinn_a, "iinp_a": res.iinp_a,
            "expected": list(res.expected), "t_stop_s": res.t_stop_s, "t_end_s": res.t_end_s,
            "nodes": {n: {"op_v": v.op_v, "tran_v": v.tran_v, "checks_v": list(v.checks_v), "settle_s": v.settle_s}
                      for n, v in res.nodes.items()},
            "n_nodes": len(res.expected), "worst_node": w.node, "worst_v": w.diff_v, "worst_drift_v": w.drift_v,
            "slowest_node": slow.node, "slowest_s": slow.settle_s}


def flow(params: BiquadParams | None = None, views: Path = VIEWS, runs: Path = RUNS) -> list[tuple]:
    from ..runs import jobs

    net = biquad(params or BiquadParams()).netlist
    tuning = json.loads((views / "tuning.json").read_text())
    work = [(s, f) for s in tuning["corners"] for f in limit("biquad.tuning.targets_hz") if _key(f) in s["points"]]

    def one(sf: tuple[dict, float]) -> dict:
        s, f = sf
        return chain_row(net, s, f, runs / "chain" / f"{s['corner']}_{s['temp_c']:g}C_{f / 1e6:g}MHz")

    with ThreadPoolExecutor(jobs()) as ex:
        rows = list(ex.map(one, work))
    data = {"chain": rows, "powerup": powerup_rows(net, tuning, runs / "powerup")}
    from ..views.biquad_md import write_json

    write_json(views / "interface.json", data)
    return write_interface_views(data, views)


def powerup_rows(net: str, tuning: dict, run_root: Path) -> list[dict]:
    from .drflow import setting

    def one(ct: tuple[str, float]) -> dict:
        corner, temp_c = ct
        return powerup_row(net, corner, temp_c, setting(tuning, corner, temp_c), run_root / f"{corner}_{temp_c:g}C")

    cs = powerup_corners()
    with ThreadPoolExecutor(len(cs)) as ex:
        return list(ex.map(one, cs))


def write_interface_views(data: dict, views: Path = VIEWS) -> list[tuple]:
    from ..views.interface_md import interface_md

    gate = interface_gate(data)
    (views / "interface.md").write_text(interface_md(data, gate))
    return gate
