"""Q by VCQ at f0 = 50 MHz, the stability of every setting, and the Q / RHP gates.

At each VCQ the halves are re-tuned to 50 MHz (VCP, VCN by the tuning search's target step), and
the biquad is simulated there: Q from the second-order fit, the poles from the high-order fit
(conjugate-mirrored data), and a transient step response whose ringing must not grow.
"""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ..spec import limit
from .biquad import Control, Point, run_step
from .tuning import HALVES, Search, _in_amp, valid_runs


def q_point(netlist: str, corner: str, temp_c: float, step: float, vcq: float, run_root: Path) -> Point:
    """The biquad at VCQ with both halves re-tuned to the nominal f0. The gain window is not a
    condition of the search here (the amplifiers' negative capacitance moves each half's 50 MHz
    setting towards weaker Gm3 and lower loop gain): each row reports its gain instead."""
    f = limit("biquad.f0_nominal_hz")
    s = Search(netlist, corner, temp_c, step, run_root, vcq=vcq, check_gain=False)
    hs = s.grid()
    valid_runs(hs, s)
    if not all(hs[h].f0_min <= f for h in hs):
        s.edges(hs)  # the grid's low end sits above f: refine it (f0 falls steeply near the edge)
    sol = s.target(hs, [f])
    return s.settle({f: (sol[f]["n"], sol[f]["p"])})[f]


def step_growth(t: np.ndarray, y: np.ndarray) -> float:
    """Envelope of the ringing in the last third over that in the first third (after the edge):
    above 1 means the ringing grows (a right-half-plane pole)."""
    y = np.asarray(y) - np.mean(y[-max(3, len(y) // 20):])
    n = len(y)
    early = np.ptp(y[n // 10: n // 3])
    late = np.ptp(y[2 * n // 3:])
    return float(late / early) if early > 0 else math.inf


def stability(netlist: str, p: Point, run_dir: Path) -> dict:
    ff = p.fit_full
    s = run_step(netlist, p.corner, p.temp_c, p.iref_a, Control(p.vcn, p.vcp, p.v_ioutn, p.v_ioutp, p.vcq, p.i_iinn, p.i_iinp),
                 run_dir, p.f0_hz, hold=False)
    return {"rhp_fit": ff.rhp, "max_real_pole_rad_s": max(q.real for q in ff.modes),
            "rhp_poles_rad_s": [[q.real, q.imag] for q in ff.modes if q.real > 0],
            "step_growth": step_growth(s.t, s.y), "step_f0_hz": s.f0_hz, "step_q": s.q}


def q_row(netlist: str, corner: str, temp_c: float, step: float, vcq: float, run_root: Path) -> dict:
    p = q_point(netlist, corner, temp_c, step, vcq, run_root / "tune")
    st = stability(netlist, p, run_root / "step")
    amp = {k: v for k, v in p.margins.items() if _in_amp(k)}
    return {"vcq": vcq, "v": {"VCN": p.vcn, "VCP": p.vcp, "VCQ": p.vcq},
            "i": {"IBIAS": p.iref_a, "IINN": p.i_iinn, "IINP": p.i_iinp},
            "iout_v": {"IOUTN": p.v_ioutn, "IOUTP": p.v_ioutp}, "f0_hz": p.f0_hz, "q": p.q,
            "q_halves": {h: p.half_fit(h).q for h in HALVES}, "gain_db": p.gain_db, "power_w": p.power_w,
            "amp_min_margin_v": min(amp.values()) if amp else None, **st}


def q_sweep(netlist: str, corner: str, temp_c: float, step: float, vcqs: list[float], run_root: Path,
            jobs: int) -> list[dict]:
    with ThreadPoolExecutor(jobs) as ex:
        return list(ex.map(lambda v: q_row(netlist, corner, temp_c, step, v, Path(run_root) / f"vcq{v:.3f}"), vcqs))


def q_gate(sweeps: dict[str, list[dict]]) -> list[tuple[str, str, str, str]]:
    """Shortfalls of the Q row: per corner, the Q reached by VCQ at f0 = 50 MHz must cover
    q_min..q_max with no right-half-plane pole at any VCQ (fit and step)."""
    b = limit("biquad")
    out = []
    for where, rows in sweeps.items():
        qs = [r["q"] for r in rows]
        if not min(qs) <= b["q_min"]:
            out.append((where, "Q by VCQ, low end", f"<= {b['q_min']:g}", f"{min(qs):.3f}"))
        if not max(qs) >= b["q_max"]:
            out.append((where, "Q by VCQ, high end", f">= {b['q_max']:g}", f"{max(qs):.3f}"))
        for r in rows:
            if r["max_real_pole_rad_s"] > 0 or r["rhp_fit"]:
                out.append((where, "RHP pole (fit)", "none", f"VCQ {r['vcq']:.2f}: Re {r['max_real_pole_rad_s']:.3g} rad/s"))
            if r.get("power_w", 0.0) > b["power_max_w"]:
                out.append((where, "power", f"<= {b['power_max_w'] * 1e3:g} mW",
                            f"VCQ {r['vcq']:.2f}: {r['power_w'] * 1e3:.3f} mW"))
            if r["step_growth"] > limit("biquad.checks.step_growth_max"):
                out.append((where, "RHP pole (step)", "ringing does not grow",
                            f"VCQ {r['vcq']:.2f}: late/early envelope {r['step_growth']:.2f}"))
    return out


def top_power_gate(top: list[dict]) -> list[tuple[str, str, str, str]]:
    """Power at VCQ = VDD (the amplifiers' largest current) at every corner of spec [pvt]: the
    biquad.power_max_w row at its worst VCQ; a corner missing is a shortfall."""
    lim = limit("biquad.power_max_w")
    got = {(r.get("corner"), r.get("temp_c")): r.get("power_w") for r in top}
    out = []
    for c in limit("pvt.corners"):
        for t in limit("pvt.temps_c"):
            p = got.get((c, float(t)))
            if not isinstance(p, (int, float)):
                out.append((f"{c}/{t:g} C", "power", f"<= {lim * 1e3:g} mW", "not measured at VCQ = VDD"))
            elif not p <= lim:
                out.append((f"{c}/{t:g} C", "power", f"<= {lim * 1e3:g} mW", f"VCQ {limit('pvt.vdd_v'):.2f}: {p * 1e3:.3f} mW"))
    return out


def q_for(netlist: str, corner: str, temp_c: float, step: float, rows: list[dict], q_target: float,
          run_root: Path) -> dict:
    """The row whose Q is q_target (relative tolerance of spec [biquad.qtuning]): secant steps on VCQ
    from the two sweep rows that bracket it on the rising branch (above the amplifiers' turn-on)."""
    t = limit("biquad.qtuning")
    rows = sorted(rows, key=lambda r: r["vcq"])
    branch = rows[min(range(len(rows)), key=lambda i: rows[i]["q"]):]  # from the dip at turn-on upwards
    lo = max((r for r in branch if r["q"] <= q_target), key=lambda r: r["q"], default=None)
    hi = min((r for r in branch if r["q"] >= q_target), key=lambda r: r["q"], default=None)
    if lo is None or hi is None:
        raise ValueError(f"Q {q_target} is not reached by VCQ at {corner}/{temp_c:g} C")
    best = min((lo, hi), key=lambda r: abs(r["q"] / q_target - 1))
    for i in range(t["q_iterations"]):
        if abs(best["q"] / q_target - 1) <= t["q_rel_tol"] or hi["vcq"] == lo["vcq"]:
            break
        v = lo["vcq"] + (q_target - lo["q"]) * (hi["vcq"] - lo["vcq"]) / (hi["q"] - lo["q"])
        r = q_row(netlist, corner, temp_c, step, round(v, 4), Path(run_root) / f"q{q_target:g}_{i}")
        lo, hi = (r, hi) if r["q"] <= q_target else (lo, r)
        best = min((best, r), key=lambda x: abs(x["q"] / q_target - 1))
    return best


DR_ROWS = {"Q by sizing (VCQ = 0)": ("dr_min_db", "DR at the Q set by sizing"),
           "Q = 0.7": ("dr_min_db", "DR at Q = 0.7 by VCQ"),
           "Q = 3": ("dr_q3_min_db", "DR at Q = 3 by VCQ")}


def dr_gate(drs: list[dict]) -> list[tuple[str, str, str, str]]:
    """Shortfalls of the DR rows (spec/README.md: at the Q set by sizing, at Q = 0.7 and at Q = 3, each
    >= its limit). A row missing from the results is a shortfall too: a missing measure never passes."""
    out = []
    seen = {r["label"] for r in drs}
    for label, (key, figure) in DR_ROWS.items():
        if label not in seen:
            out.append(("tt/27 C", figure, f">= {limit(f'biquad.{key}'):g} dB", "not measured"))
    for r in drs:
        if r["label"] not in DR_ROWS:
            continue
        key, figure = DR_ROWS[r["label"]]
        lim = limit(f"biquad.{key}")
        d = r.get("dr_db")
        if not isinstance(d, (int, float)):
            out.append(("tt/27 C", figure, f">= {lim:g} dB", "not measured"))
        elif not d >= lim:  # NaN fails too
            out.append(("tt/27 C", figure, f">= {lim:g} dB", f"{d:.1f} dB"))
    return out
