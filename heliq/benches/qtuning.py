"""Q by VCQN / VCQP at f0 = 50 MHz: one setting simulated (both halves re-tuned to 50 MHz), a sweep
of both controls together, the per-half setting of a target Q, and the stability of every setting.

Each half has its own control: VCQN sets the gain of the amplifier on N1 (the n-half), VCQP the one
on N3 (the p-half). At each setting the halves are re-tuned to 50 MHz (VCP, VCN by the tuning
search's target step), and the biquad is simulated there: Q from the second-order fit (the sum's
and each half's), the poles from the high-order fit (conjugate-mirrored data), and a transient step
response whose ringing must not grow. The gates that judge these rows are in qgates.py.
"""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ..spec import limit
from .biquad import Control, Point, run_step
from .tuning import HALF_AMP, HALVES, Search, valid_runs


def q_point(netlist: str, corner: str, temp_c: float, step: float, vcq: tuple[float, float], run_root: Path) -> Point:
    """The biquad at (VCQN, VCQP) with both halves re-tuned to the nominal f0. The gain window is not
    a condition of the search here (the amplifiers' negative capacitance moves each half's 50 MHz
    setting towards weaker Gm3 and lower loop gain): each row reports its gain instead."""
    f = limit("biquad.f0_nominal_hz")
    s = Search(netlist, corner, temp_c, step, run_root, vcq=vcq, check_gain=False)
    hs = s.grid()
    valid_runs(hs, s)
    if not grid_reaches(hs, f):
        s.edges(hs)  # the grid's low end sits above f: refine it (f0 falls steeply near the edge)
    sol = s.target(hs, [f])
    return s.settle({f: (sol[f]["n"], sol[f]["p"])})[f]


def grid_reaches(hs: dict, f: float) -> bool:
    """Every half's valid grid reaches down to f (its low end f0_min at or below f); where one does not
    (or its low end is not a number), q_point refines the edges before it targets f."""
    return all(hs[h].f0_min <= f for h in hs)


def step_growth(t: np.ndarray, y: np.ndarray) -> float:
    """Envelope of the ringing (peak to peak) in the last third over that in the first third (after the
    edge): above 1 means the ringing grows (a right-half-plane pole); no ringing early reads as growth."""
    y = np.asarray(y, dtype=float)  # peak to peak: the settled level does not enter
    n = len(y)
    early = np.ptp(y[n // 10: n // 3])
    late = np.ptp(y[2 * n // 3:])
    return float(late / early) if early > 0 else math.inf


def fit_verdict(p: Point) -> dict:
    """The fit's verdict on stability: every pole that weighs in the response (no transient run)."""
    ff = p.fit_full
    return {"rhp_fit": ff.rhp, "max_real_pole_rad_s": max(q.real for q in ff.modes),
            "rhp_poles_rad_s": [[q.real, q.imag] for q in ff.modes if q.real > 0]}


def step_verdict(netlist: str, p: Point, run_dir: Path) -> dict:
    """The step's verdict: the transient step response at the point's setting, outputs held as simulated."""
    c = Control(p.vcn, p.vcp, p.v_ioutn, p.v_ioutp, p.vcqn, p.vcqp, p.i_iinn, p.i_iinp)
    s = run_step(netlist, p.corner, p.temp_c, p.iref_a, c, run_dir, p.f0_hz, hold=False)
    return {"step_growth": step_growth(s.t, s.y), "step_f0_hz": s.f0_hz, "step_q": s.q}


def stability(netlist: str, p: Point, run_dir: Path) -> dict:
    """The fit's verdict (every pole that weighs in the response) and the step's, each on its own."""
    return {**fit_verdict(p), **step_verdict(netlist, p, run_dir)}


def amp_margins(p: Point) -> dict[str, tuple[str, float] | None]:
    """Per half, the least Vds - Vdsat of its amplifier's saturated devices (name, V); None where the
    amplifier has none (a missing measure: the margin gate fails it)."""
    out: dict[str, tuple[str, float] | None] = {}
    for h in HALVES:
        m = {k: v for k, v in p.margins.items() if HALF_AMP[h] in f".{k}."}
        out[h] = min(m.items(), key=lambda kv: kv[1]) if m else None
    return out


def q_row(netlist: str, corner: str, temp_c: float, step: float, vcq: tuple[float, float], run_root: Path) -> dict:
    p = q_point(netlist, corner, temp_c, step, vcq, run_root / "tune")
    return q_summary(p, stability(netlist, p, run_root / "step"))


def q_summary(p: Point, st: dict) -> dict:
    """One row of q_tuning.json from a simulated setting and its stability verdicts (st)."""
    am = amp_margins(p)
    core_dev, core_m = min(((k, v) for k, v in p.margins.items() if not any(a in f".{k}." for a in HALF_AMP.values())),
                           key=lambda kv: kv[1])
    return {"vcq": [p.vcqn, p.vcqp], "v": {"VCN": p.vcn, "VCP": p.vcp, "VCQN": p.vcqn, "VCQP": p.vcqp},
            "i": {"IBIAS": p.iref_a, "IINN": p.i_iinn, "IINP": p.i_iinp},
            "iout_v": {"IOUTN": p.v_ioutn, "IOUTP": p.v_ioutp}, "f0_hz": p.f0_hz, "q": p.q,
            "q_halves": {h: p.half_fit(h).q for h in HALVES}, "f0_halves": {h: p.half_fit(h).f0_hz for h in HALVES},
            "gain_db": p.gain_db, "power_w": p.power_w,
            "amp_margin_v": {h: (None if v is None else v[1]) for h, v in am.items()},
            "amp_margin_device": {h: (None if v is None else v[0]) for h, v in am.items()},
            "core_margin_v": core_m, "core_margin_device": core_dev, **st}


def q_sweep(netlist: str, corner: str, temp_c: float, step: float, vcqs: list[float], run_root: Path,
            jobs: int) -> list[dict]:
    """Both controls together over vcqs (VCQN = VCQP at every point)."""
    with ThreadPoolExecutor(jobs) as ex:
        return list(ex.map(lambda v: q_row(netlist, corner, temp_c, step, (v, v), Path(run_root) / f"vcq{v:.3f}"), vcqs))


def _bracket(pairs: list[tuple[float, float]], q_target: float) -> tuple[tuple[float, float], tuple[float, float]] | None:
    """The two points (control, Q) of a rising curve that bracket q_target: the highest Q at or
    below it and the lowest at or above it; None where the curve does not reach it."""
    lo = max((p for p in pairs if p[1] <= q_target), key=lambda p: p[1], default=None)
    hi = min((p for p in pairs if p[1] >= q_target), key=lambda p: p[1], default=None)
    return None if lo is None or hi is None else (lo, hi)


def q_match(netlist: str, corner: str, temp_c: float, step: float, rows: list[dict], q_target: float,
            run_root: Path) -> dict | None:
    """The setting (VCQN, VCQP) at which each half's Q is q_target (spec biquad.qtuning.q_half_rel_tol):
    per half, secant steps (on log Q) on its own control from the sweep rows that bracket the target (each
    control moves only its own half's amplifier, so both halves step in one run). None where a half's
    sweep does not reach the target."""
    t = limit("biquad.qtuning")
    br = {}
    for k, h in enumerate(HALVES):
        b = _bracket([(r["vcq"][k], r["q_halves"][h]) for r in rows], q_target)
        if b is None:
            return None
        br[h] = list(b)
    best, x = None, {}
    for i in range(t["q_iterations"]):
        for h in HALVES:
            (xa, qa), (xb, qb) = br[h]
            # on log Q: the amplifiers raise Q about geometrically with their gain
            x[h] = xa if qb == qa else xa + math.log(q_target / qa) * (xb - xa) / math.log(qb / qa)
        r = q_row(netlist, corner, temp_c, step, (round(x["n"], 4), round(x["p"], 4)), Path(run_root) / f"q{q_target:g}_{i}")
        err = max(abs(r["q_halves"][h] / q_target - 1) for h in HALVES)
        if best is None or err < best[0]:
            best = (err, r)
        if err <= t["q_half_rel_tol"]:
            break
        for k, h in enumerate(HALVES):
            pt = (r["vcq"][k], r["q_halves"][h])
            br[h] = [pt, br[h][1]] if pt[1] <= q_target else [br[h][0], pt]
    return best[1]
