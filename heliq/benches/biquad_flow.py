"""`python -m heliq biquad`: the biquad's netlist, the tuning search over every corner, the sizing
prediction and the step check at tt/27 C, and every committed view of the biquad."""
from __future__ import annotations

import json
from pathlib import Path

from .. import ROOT
from ..cells.biquad import BiquadParams, biquad
from ..sizing.biquad import predict
from ..spec import limit
from ..views.biquad_md import headroom_md, operating_points, tuning_md, tuning_plot, write_json
from .biquad import BENCH_TOP, Control, control_of, run_points, run_step  # noqa: F401
from .tuning import tune_all, tuning_gate

VIEWS = ROOT / "views" / "biquad"
RUNS = ROOT / "build" / "runs" / "biquad"

# The bench of the op-point prediction: the same pins as benches/biquad_points.spice, at one setting.
OP_BENCH = f"""
VDD vdd 0 {{vdd}}
IREF vdd ibias {{iref}}
VCN vcn 0 {{vcn}}
VCP vcp 0 {{vcp}}
VCQN vcqn 0 {{vcqn}}
VCQP vcqp 0 {{vcqp}}
IINN 0 iinn {{iinn}}
IINP 0 iinp {{iinp}}
VON ion 0 {{von}}
VOP iop 0 {{vop}}
{BENCH_TOP}
"""




def op_pars(row: dict) -> dict:
    """The parameters of OP_BENCH at a committed setting (a tuning.json point): its pins, output
    holds and the driver model's DC (IINN, IINP) as written, or the nominal one."""
    c = control_of(row)
    iinn, iinp = c.drive(row["i"]["IBIAS"])
    return {"vdd": limit("pvt.vdd_v"), "iref": row["i"]["IBIAS"], "vcn": c.vcn, "vcp": c.vcp, "vcqn": c.vcqn,
            "vcqp": c.vcqp, "von": c.von, "vop": c.vop, "iinn": iinn, "iinp": iinp}


def prediction(params: BiquadParams, p50: dict, run_dir: Path) -> dict:
    """The paper's f0 and Q per half from op-point values, beside the AC fit of that half."""
    c = control_of(p50)
    q = predict(params, "tt", 27.0, OP_BENCH, run_dir / "op", op_pars(p50))
    (pt,) = run_points(biquad(params).netlist, "tt", 27.0, p50["i"]["IBIAS"], [c], run_dir / "ac", hold=False)
    out = {}
    for h, r in q.items():
        f = pt.half_fit(h)
        out[h] = {**{k: getattr(r, k) for k in ("c2", "c3", "gm1", "gm3_eff", "f0_hz", "q")},
                  **_corrected(r), "f0_ac_hz": f.f0_hz, "q_ac": f.q}
    return out


def _corrected(r) -> dict:
    """Eqs. (14)/(15) with the degeneration shared by Gm3 and Gm5 and gm1 + gmb1 (see tuning.md)."""
    from ..sizing import paper

    g3 = r.gm3 / (1 + (r.gm3 + r.gm5) / r.gdr) if r.gdr > 0 else r.gm3
    f0, q = paper.f0_q(r.gm1 + r.gmb1, g3, r.c2, r.c3, r.c4, r.c5)
    return {"f0_corr_hz": f0, "q_corr": q}


def step_check(params: BiquadParams, p50: dict, run_dir: Path) -> dict:
    s = run_step(biquad(params).netlist, "tt", 27.0, p50["i"]["IBIAS"], control_of(p50), run_dir, p50["f0_hz"],
                 hold=False)
    return {"f0_hz": s.f0_hz, "q": s.q, "final": s.final, "f0_ac_hz": p50["f0_hz"], "q_ac": p50["q"]}


def write_netlist(params: BiquadParams | None = None, views: Path = VIEWS) -> Path:
    views.mkdir(parents=True, exist_ok=True)
    path = views / "biquad.spice"
    path.write_text(biquad(params or BiquadParams()).netlist)
    return path


def flow(params: BiquadParams | None = None, views: Path = VIEWS, runs: Path = RUNS) -> list[tuple]:
    params = params or BiquadParams()
    c = biquad(params)
    write_netlist(params, views)
    summaries = tune_all(c.netlist, runs / "tune")
    core_q(params, summaries, runs / "core")
    tt = next(s for s in summaries if (s["corner"], s["temp_c"]) == ("tt", 27.0))
    p50 = tt["points"][f"{50e6:.0f}"]
    data = {"corners": summaries, "prediction": prediction(params, p50, runs / "predict"),
            "step_check": step_check(params, p50, runs / "step")}
    write_json(views / "tuning.json", data)
    gate = write_views(data, views)
    reproduce_all(params, json.loads((views / "operating_points.json").read_text()), runs / "reproduce")
    return gate


def core_q(params: BiquadParams, summaries: list[dict], run_root: Path) -> None:
    """The Q set by sizing at every corner: the core alone (the biquad generated without its
    Q-enhancement circuit) re-tuned to the nominal f0 at the corner's bias step; written into each
    summary as "core". The amplifiers run at every VCQ (issue 14), so the full biquad's Q at VCQ = 0
    is below the sizing window by design: the window judges the core."""
    import dataclasses
    from concurrent.futures import ThreadPoolExecutor

    from ..runs import jobs
    from .qtuning import q_point

    net = biquad(dataclasses.replace(params, qenh=None)).netlist

    def one(s):
        p = q_point(net, s["corner"], s["temp_c"], s["step"], (0.0, 0.0), run_root / f"{s['corner']}_{s['temp_c']:g}C")
        return {"f0_hz": p.f0_hz, "q": p.q, "q_halves": {h: p.half_fit(h).q for h in "np"}, "gain_db": p.gain_db}

    with ThreadPoolExecutor(jobs()) as ex:
        for s, c in zip(summaries, ex.map(one, summaries)):
            s["core"] = c


def reproduce_all(params: BiquadParams, ops: dict, run_root: Path) -> int:
    """Every point of operating_points.json re-simulated at its pins (outputs held as written), one
    run per corner: f0 within 1 %, Q within 2 %, gain within 0.1 dB, or this raises."""
    from concurrent.futures import ThreadPoolExecutor

    from ..runs import jobs

    groups: dict = {}
    for p in ops["points"]:
        groups.setdefault((p["corner"], p["temp_c"], p["i"]["IBIAS"]), []).append(p)
    net = biquad(params).netlist

    def one(item):
        (corner, temp_c, i_ref), pts = item
        fresh = run_points(net, corner, temp_c, i_ref, [control_of(p) for p in pts],
                           run_root / f"{corner}_{temp_c:g}C", hold=False)
        return [(corner, temp_c, p["setting_hz"], f.f0_hz, f.q, f.gain_db) for p, f in zip(pts, fresh)
                if not reproduced(p, f)]

    with ThreadPoolExecutor(jobs()) as ex:
        bad = [b for r in ex.map(one, groups.items()) for b in r]
    if bad:
        raise RuntimeError(f"operating points not reproduced: {bad}")
    return sum(len(v) for v in groups.values())


def reproduced(row: dict, fresh) -> bool:
    """A committed operating point (row) against its fresh simulation: f0 within 1 %, Q within 2 %,
    gain within 0.1 dB, each on either side; a missing committed figure is not reproduced."""
    try:
        f0, q, gain = (float(row[k]) for k in ("f0_hz", "q", "gain_db"))
    except (KeyError, TypeError, ValueError):
        return False
    return (abs(fresh.f0_hz / f0 - 1) <= 0.01 and abs(fresh.q / q - 1) <= 0.02
            and abs(fresh.gain_db - gain) <= 0.1)


def write_views(data: dict, views: Path = VIEWS) -> list[tuple]:
    """Every text view and the plot from tuning.json's content; returns the gate's shortfalls."""
    summaries = data["corners"]
    gate = tuning_gate(summaries)
    write_json(views / "operating_points.json", operating_points(summaries))
    (views / "tuning.md").write_text(tuning_md(summaries, gate, data["prediction"], data["step_check"]))
    (views / "headroom.md").write_text(headroom_md(summaries))
    tuning_plot(summaries, views / "plots" / "tuning.png")
    return gate
