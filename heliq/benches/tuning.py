"""The tuning search: per corner, the controls (VCN, VCP) and bias step that put the biquad at
40, 50 and 65 MHz with every margin held, and the f0 range the controls reach.

The halves of the 1.8 V biquad are independent for signal (no Cj): VCP tunes the n-half alone,
VCN the p-half alone. So each search is one-dimensional per half, and one bench run carries both
halves (point k sets VCP for the n-half and VCN for the p-half). Per corner:
  1. a grid of both controls over their range (spec [biquad.tuning]);
  2. per half the valid run of the grid (the half's and the bias devices' margins, the half's
     gain), and its low-f0 end refined by bisection on the control (validity ends abruptly where
     the triode device nears its threshold);
  3. per target f0, the control of each half by bracketed secant steps on the half's fitted f0;
  4. the whole biquad simulated at the two controls together: the point that is reported.
The bias step (spec [biquad.bias] steps) is the first, in the spec's search order, whose range
covers the targets.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..runs import finite_number
from ..spec import limit
from .biquad import DRIVE_REL_TOL, Control, Point, iref, run_points

HALVES = ("n", "p")
HALF_DEVICES = {"n": ("xmns", "xmn1", "xmp2", "xmp3", "xmp5"), "p": ("xmps", "xmp1", "xmn2", "xmn3", "xmn5")}
HALF_AMP = {"n": ".xqn.", "p": ".xqp."}  # the Q-enhancement amplifier instance of each half
OTHER_HALF = {"n": "p", "p": "n"}


def half_of(device: str) -> str | None:
    """'n', 'p' or None (shared: the bias) for a device path of the bench."""
    for h in HALVES:
        if device.split(".")[-1] in HALF_DEVICES[h] or HALF_AMP[h] in f".{device}.":
            return h
    return None


def half_margin(pt: Point, half: str) -> float:
    """Least Vds - Vdsat of the half's core devices and of the devices both halves share (bias).
    The Q-enhancement amplifiers are left out: they are off at VCQ = 0 and half on while VCQ
    passes their threshold, where their CS devices sit in triode; q_tuning.md reports them."""
    other = OTHER_HALF[half]
    return min(v for k, v in pt.margins.items() if half_of(k) != other and not _in_amp(k))


def _in_amp(device: str) -> bool:
    return any(a in f".{device}." for a in HALF_AMP.values())


def half_valid(pt: Point, half: str, check_gain: bool = True) -> bool:
    """The half's (and the bias's) margins held, its gain inside the window (unless check_gain is
    off), and a sane second-order fit."""
    t = limit("biquad")
    try:
        f = pt.half_fit(half)
    except ValueError:
        return False
    gain_ok = not check_gain or t["gain_min_db"] <= pt.half_gain_db(half) <= t["gain_max_db"]
    return (half_margin(pt, half) >= t["margin_min_v"] and gain_ok and 0 < f.q < 50 and 1e6 < f.f0_hz < 1e9
            and pt.half_drive_error(half) <= DRIVE_REL_TOL)


def ctl(c: Control, half: str) -> float:
    return c.vcp if half == "n" else c.vcn


def _pair(vn: float, vp: float, vcq: tuple[float, float] = (0.0, 0.0), holds=(0.45, 1.3)) -> Control:
    """n-half control vn (VCP), p-half control vp (VCN), at one setting vcq = (VCQN, VCQP)."""
    return Control(vcn=round(vp, 5), vcp=round(vn, 5), von=holds[0], vop=holds[1], vcqn=round(vcq[0], 5),
                   vcqp=round(vcq[1], 5))


@dataclass
class HalfSearch:
    half: str
    grid: list[tuple[float, float, bool]] = field(default_factory=list)  # (control, f0, valid)
    lo_ctl: float = math.nan  # control at the valid end with the lowest f0
    hi_ctl: float = math.nan  # control at the valid end with the highest f0
    f0_min: float = math.nan
    f0_max: float = math.nan


@dataclass
class CornerResult:
    corner: str
    temp_c: float
    step: float
    iref_a: float
    halves: dict[str, HalfSearch]
    f0_min_hz: float  # of the biquad: both halves valid
    f0_max_hz: float
    points: dict[float, Point]  # target f0 -> the biquad simulated there

    @property
    def covers(self) -> bool:
        return self.f0_min_hz <= limit("biquad.f0_min_hz") and self.f0_max_hz >= limit("biquad.f0_max_hz")


class Search:
    """One corner, one bias step: a sequence of bench runs in run_root/<tag>_<n>/."""

    def __init__(self, netlist: str, corner: str, temp_c: float, step: float, run_root: Path, vcq: tuple[float, float] = (0.0, 0.0),
                 check_gain: bool = True):
        self.netlist, self.corner, self.temp_c, self.step, self.vcq = netlist, corner, temp_c, step, tuple(vcq)
        self.check_gain = check_gain
        self.i_ref = iref(step, temp_c)
        self.run_root = Path(run_root)
        self.n_runs = 0

    def run(self, controls: list[Control], tag: str) -> list[Point]:
        self.n_runs += 1
        return run_points(self.netlist, self.corner, self.temp_c, self.i_ref, controls,
                          self.run_root / f"{self.n_runs:02d}_{tag}")

    def grid(self) -> dict[str, HalfSearch]:
        t = limit("biquad.tuning")
        n = t["grid_points"]
        vn = np.linspace(t["vcp_lo_v"], t["vcp_hi_v"], n)
        vp = np.linspace(t["vcn_hi_v"], t["vcn_lo_v"], n)  # reversed: both halves strong at one end
        pts = self.run([_pair(a, b, self.vcq) for a, b in zip(vn, vp)], "grid")
        out = {}
        for half in HALVES:
            hs = HalfSearch(half)
            for p in pts:
                ok = half_valid(p, half, self.check_gain)
                hs.grid.append((ctl(p, half), p.half_fit(half).f0_hz if ok else math.nan, ok))
            out[half] = hs
        return out

    def edges(self, hs: dict[str, HalfSearch]) -> None:
        """The valid run holding the highest f0, and its low-f0 end refined by bisection."""
        brackets = valid_runs(hs, self)
        for _ in range(limit("biquad.tuning.edge_iterations")):
            mids = {h: (b[0] + b[1]) / 2 if b else hs[h].lo_ctl for h, b in brackets.items()}
            (p,) = self.run([_pair(mids["n"], mids["p"], self.vcq)], "edge")
            for half, b in brackets.items():
                if not b:
                    continue
                if half_valid(p, half, self.check_gain) and p.half_fit(half).f0_hz < hs[half].f0_min:
                    b[0] = mids[half]
                    hs[half].lo_ctl, hs[half].f0_min = mids[half], p.half_fit(half).f0_hz
                else:
                    b[1] = mids[half]

    def target(self, hs: dict[str, HalfSearch], f_targets: list[float]) -> dict[float, dict[str, float]]:
        """Per target, the control of each half whose fitted f0 is within the tolerance.

        Secant steps on log(f0) against the control, from the grid's interpolated guess, every
        step measured with both halves at their current guesses (the halves share the bias lines,
        so a half's f0 moves by up to ~1 % with the other half's setting). A step is at most two
        grid steps and stays inside the half's valid range; a secant slope of the wrong sign or
        from one point falls back to the grid's slope."""
        t = limit("biquad.tuning")
        tol = t["f0_rel_tol"]
        max_step = 2 * (t["vcp_hi_v"] - t["vcp_lo_v"]) / (t["grid_points"] - 1)
        hist: dict[tuple[float, str], list[tuple[float, float]]] = {}
        x: dict[tuple[float, str], float] = {}
        slope0: dict[tuple[float, str], float] = {}
        for f in f_targets:
            for half in HALVES:
                s = hs[half]
                pts = sorted({(g[0], g[1]) for g in s.grid if g[2] and _between(g[0], s.lo_ctl, s.hi_ctl)}
                             | {(s.lo_ctl, s.f0_min)})
                if not s.f0_min <= f <= s.f0_max:
                    raise ValueError(f"{f / 1e6:g} MHz is outside the {half}-half's range "
                                     f"{s.f0_min / 1e6:.2f}-{s.f0_max / 1e6:.2f} MHz")
                xs = np.array([q[0] for q in pts])
                ls = np.log([q[1] for q in pts])
                order = np.argsort(ls)
                x[(f, half)] = float(np.interp(math.log(f), ls[order], xs[order]))
                k = int(np.clip(np.searchsorted(ls[order], math.log(f)), 1, len(order) - 1))
                i, j = order[k - 1], order[k]
                slope0[(f, half)] = (ls[j] - ls[i]) / (xs[j] - xs[i])  # d log f0 / d control
                hist[(f, half)] = []
        sol: dict[float, dict[str, float]] = {}
        for _ in range(t["target_iterations"]):
            pts = self.run([_pair(x[(f, "n")], x[(f, "p")], self.vcq) for f in f_targets], "target")
            done = True
            for f, p in zip(f_targets, pts):
                for half in HALVES:
                    key = (f, half)
                    s = hs[half]
                    if not half_valid(p, half, self.check_gain):
                        # stepped out of the valid range: back halfway towards the high-f0 end
                        x[key] = (x[key] + s.hi_ctl) / 2
                        done = False
                        continue
                    g = math.log(p.half_fit(half).f0_hz / f)
                    hist[key].append((x[key], g))
                    if abs(g) <= math.log1p(tol):
                        sol.setdefault(f, {})[half] = x[key]
                        continue
                    done = False
                    sol.get(f, {}).pop(half, None)
                    sl = slope0[key]
                    if len(hist[key]) >= 2:
                        (xa, ga), (xb, gb) = hist[key][-2:]
                        if xb != xa and (gb - ga) / (xb - xa) * sl > 0:
                            sl = (gb - ga) / (xb - xa)
                    dx = max(-max_step, min(max_step, -g / sl))
                    lo, hi = sorted((s.lo_ctl, s.hi_ctl))
                    x[key] = min(max(x[key] + dx, lo), hi)
            if done:
                break
        missing = [(f / 1e6, h) for f in f_targets for h in HALVES if h not in sol.get(f, {})]
        if missing:
            raise RuntimeError(f"{self.corner}/{self.temp_c:g} C: no control within {tol:%} of {missing} MHz")
        return sol

    def settle(self, settings: dict) -> dict:
        """The whole biquad at each setting {key: (n control, p control)}."""
        keys = list(settings)
        pts = self.run([_pair(*settings[k], self.vcq) for k in keys], "final")
        return dict(zip(keys, pts))


class NoValidRange(RuntimeError):
    """A half is valid at no point of the grid (at this corner, bias step and VCQ)."""


def valid_runs(hs: dict[str, HalfSearch], where) -> dict[str, list | None]:
    """Per half, the valid run of the grid holding the highest f0: sets f0_min/f0_max and their
    controls, and returns the bracket [last valid, first invalid] of the low-f0 end (or None)."""
    brackets = {}
    for half, s in hs.items():
        ok = [i for i, g in enumerate(s.grid) if g[2]]
        if not ok:
            raise NoValidRange(f"{where.corner}/{where.temp_c:g} C step {where.step} VCQ {where.vcq}: "
                               f"the {half}-half is valid nowhere")
        top = max(ok, key=lambda i: s.grid[i][1])
        # walk from the top towards falling f0 while valid and falling
        lo = top
        d = 1 if (top + 1 < len(s.grid) and s.grid[top + 1][2] and s.grid[top + 1][1] < s.grid[top][1]) else -1
        while 0 <= lo + d < len(s.grid) and s.grid[lo + d][2] and s.grid[lo + d][1] < s.grid[lo][1]:
            lo += d
        s.hi_ctl, s.f0_max = s.grid[top][0], s.grid[top][1]
        s.lo_ctl, s.f0_min = s.grid[lo][0], s.grid[lo][1]
        nxt = lo + d
        brackets[half] = [s.grid[lo][0], s.grid[nxt][0]] if 0 <= nxt < len(s.grid) else None
    return brackets


def biquad_range(hs: dict[str, HalfSearch]) -> tuple[float, float]:
    """The f0 range of the biquad, where both halves are valid: the highest low end and the lowest
    top end of the halves' ranges."""
    return max(hs[h].f0_min for h in HALVES), min(hs[h].f0_max for h in HALVES)


def _between(x, a, b) -> bool:
    return min(a, b) - 1e-9 <= x <= max(a, b) + 1e-9


def tune_corner(netlist: str, corner: str, temp_c: float, run_root: Path) -> CornerResult:
    """The first bias step (spec order) whose range covers 40-65 MHz; if none covers, the widest."""
    targets = limit("biquad.tuning.targets_hz")
    best = None
    nowhere = []
    for step in limit("biquad.tuning.step_order"):
        s = Search(netlist, corner, temp_c, step, Path(run_root) / f"step{step:g}")
        hs = s.grid()
        try:
            s.edges(hs)
        except NoValidRange as e:  # this bias step biases a half nowhere: the next step may
            nowhere.append(str(e))
            continue
        f_min, f_max = biquad_range(hs)
        reach = [f for f in targets if f_min <= f <= f_max]
        sol = s.target(hs, reach) if reach else {}
        final = s.settle({f: (sol[f]["n"], sol[f]["p"]) for f in reach}) if reach else {}
        r = CornerResult(corner, temp_c, step, s.i_ref, hs, f_min, f_max, final)
        if r.covers:
            return r
        if best is None or (r.f0_max_hz - r.f0_min_hz) > (best.f0_max_hz - best.f0_min_hz):
            best = r
    if best is None:
        raise NoValidRange("; ".join(nowhere))
    return best


# ---------------------------------------------------------------- all corners, summaries, the gate

def point_summary(p: Point) -> dict:
    """What the views and the gate need of one simulated setting (JSON-ready)."""
    dev, m = p.min_margin
    return {
        "v": {"VCN": p.vcn, "VCP": p.vcp, "VCQN": p.vcqn, "VCQP": p.vcqp}, "i": {"IBIAS": p.iref_a, "IINN": p.i_iinn, "IINP": p.i_iinp},
        "iout_v": {"IOUTN": p.v_ioutn, "IOUTP": p.v_ioutp},
        "f0_hz": p.f0_hz, "q": p.q, "gain_db": p.gain_db, "power_w": p.power_w, "fit_residual": p.fit.residual,
        "min_margin_v": m, "min_margin_device": dev, "margins": dict(sorted(p.margins.items())),
        "drive_error": p.drive_error,
        "halves": {h: {"f0_hz": p.half_fit(h).f0_hz, "q": p.half_fit(h).q, "gain_db": p.half_gain_db(h)}
                   for h in HALVES},
    }


def corner_summary(r: CornerResult) -> dict:
    return {
        "corner": r.corner, "temp_c": r.temp_c, "step": r.step, "iref_a": r.iref_a,
        "f0_min_hz": r.f0_min_hz, "f0_max_hz": r.f0_max_hz,
        "halves": {h: {"control": "VCP" if h == "n" else "VCN", "f0_min_hz": s.f0_min, "f0_max_hz": s.f0_max,
                       "control_at_min_v": s.lo_ctl, "control_at_max_v": s.hi_ctl,
                       "grid": [[c, None if math.isnan(f) else f, ok] for c, f, ok in s.grid]}
                   for h, s in r.halves.items()},
        "points": {f"{f:.0f}": point_summary(p) for f, p in sorted(r.points.items())},
    }


def corners() -> list[tuple[str, float]]:
    return [(c, float(t)) for c in limit("pvt.corners") for t in limit("pvt.temps_c")]


def tune_all(netlist: str, run_root: Path, jobs: int | None = None) -> list[dict]:
    """Every corner of spec [pvt], in parallel (one ngspice thread each), each in its own folder."""
    from concurrent.futures import ThreadPoolExecutor

    from ..runs import jobs as run_jobs

    cs = corners()
    jobs = jobs or max(1, min(len(cs), run_jobs()))
    with ThreadPoolExecutor(jobs) as ex:
        res = list(ex.map(lambda c: tune_corner(netlist, c[0], c[1], Path(run_root) / f"{c[0]}_{c[1]:g}C"), cs))
    return [corner_summary(r) for r in res]


NOT_MEASURED = "not measured"


def measured(row: dict, key: str) -> float | None:
    """The figure `key` of a summary row, or None when it is missing or not a finite number (a
    missing measurement is a shortfall of its own, never a default that passes)."""
    v = row.get(key)
    return float(v) if finite_number(v) else None


def tuning_gate(summaries: list[dict]) -> list[tuple[str, str, str, str]]:
    """Every shortfall as (corner, figure, limit, measured); empty when the tuning meets the spec.
    A figure missing from a summary (or not a finite number) is the shortfall "not measured"."""
    b = limit("biquad")
    out = []

    def judge(at, row, key, figure, lim, ok, shown):
        v = measured(row if isinstance(row, dict) else {}, key)
        if v is None:
            out.append((at, figure, lim, NOT_MEASURED))
        elif not ok(v):
            out.append((at, figure, lim, shown(v)))

    for s in summaries:
        where = f"{s['corner']}/{s['temp_c']:g} C"
        judge(where, s, "f0_min_hz", "f0,min", f"<= {b['f0_min_hz'] / 1e6:g} MHz", lambda v: v <= b["f0_min_hz"],
              lambda v: f"{v / 1e6:.3f} MHz")
        judge(where, s, "f0_max_hz", "f0,max", f">= {b['f0_max_hz'] / 1e6:g} MHz", lambda v: v >= b["f0_max_hz"],
              lambda v: f"{v / 1e6:.3f} MHz")
        for f in limit("biquad.tuning.targets_hz"):
            p = (s.get("points") or {}).get(f"{f:.0f}")
            at = f"{where}, {f / 1e6:g} MHz setting"
            if p is None:
                out.append((at, "setting", "exists", "not reached"))
                continue
            judge(at, p, "gain_db", "gain", f"{b['gain_min_db']:+g}..{b['gain_max_db']:+g} dB",
                  lambda v: b["gain_min_db"] <= v <= b["gain_max_db"], lambda v: f"{v:+.3f} dB")
            judge(at, p, "min_margin_v", "margin", f">= {b['margin_min_v'] * 1e3:g} mV", lambda v: v >= b["margin_min_v"],
                  lambda v: f"{v * 1e3:.1f} mV ({p.get('min_margin_device', 'device not named')})")
            judge(at, p, "drive_error", "interface DC", f"driver model within {DRIVE_REL_TOL:.1%} of the output DC",
                  lambda v: v <= DRIVE_REL_TOL, lambda v: f"{v}")
            judge(at, p, "power_w", "power", f"<= {b['power_max_w'] * 1e3:g} mW", lambda v: v <= b["power_max_w"],
                  lambda v: f"{v * 1e3:.3f} mW")
        # the Q set by sizing: the core alone at its nominal-f0 setting (biquad_flow.core_q)
        judge(f"{where}, {b['f0_nominal_hz'] / 1e6:g} MHz setting of the core alone", s.get("core", {}), "q",
              "Q by sizing", f"{b['q_sizing_min']:g}..{b['q_sizing_max']:g}",
              lambda v: b["q_sizing_min"] <= v <= b["q_sizing_max"], lambda v: f"{v:.3f}")
    return out
