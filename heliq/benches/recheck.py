"""CI's short form of every bench (issue 39): each figure of the spec table that the committed results
claim, re-simulated from its committed setting, held against the committed value and against the spec.

Re-simulated, at every corner the committed results hold it (`settings`, `dr_rows`):
- every committed setting with an AC figure: tuning.json's 40, 50 and 65 MHz points (f0, Q, gain, power,
  least margin, interface DC, each half's f0, Q and gain), q_tuning.json's ends, sweeps and matched settings
  (f0 and Q with each half's, gain, power, amplifier and core margins, the fit's RHP verdict) and dr.json's
  settings; one points-bench run per corner (outputs and driver DC as written, benches/biquad_points.spice);
- every DR row (dr.json at VCQ = 0, q_tuning.json at Q = 0.7 and Q = 3): the noise over the band by a fresh
  .noise run (its total, top devices and each amplifier's share), and the THD at the row's committed 1 % THD
  amplitude by a fresh .tran run. That THD must lie in [1 - dr_thd_window, 1] x thd_max, so the amplitude
  is the 1 % THD point to within the THD's slope (about 0.6 % of amplitude, 0.05 dB); the fresh DR is the
  fresh output there (fourier's and the project's DFT, HD2, HD3) over the fresh noise;
- at the recheck corners (spec [biquad.recheck] corners: typical and both extremes; `step_settings`,
  `grid_corners`): the step response's ringing at VCQ = VDD (the step's own RHP verdict), and the tuning
  search's grid (each half's grid, the top of its range f0_max, the bracket its refined low end must lie in).
Held (recheck_gates.py): every fresh figure within its tolerance of the committed one; the project's gates
over the results with every re-simulated figure replaced by its fresh value give the shortfalls they give
over the committed results; each fresh shortfall is a 'figure' row of UNMET.md naming its corner and its
fresh measured value.
Not re-simulated here, and why:
- the grid at the other twelve corners and the edge bisection that refines f0_min: there the range is held
  against its halves' only; at every corner the 40 and 65 MHz settings' fresh f0, margins, gain, power and
  interface DC stand for the f0 range's verdict;
- the core-alone Q by sizing: tuning.json keeps no setting of it (`make biquad` re-finds it);
- the step at the other corners and VCQ: the fit's verdict is fresh at every row;
- the DR bisection itself: tests/test_drflow.py and test_qtuning.py run it at tt/27 C (VCQ = 0, Q = 3);
- the rejected amplifier designs (dr_attempts.json), the interface chain, power-up and start-up: tests/
  test_chain.py, test_powerup.py and test_startup.py re-run the last three at their own corners.
"""
from __future__ import annotations

import copy
import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import ROOT
from ..spec import limit
from .biquad import control_of, run_points
from .dr import run_noise, run_thd
from .qflow import amp_noise
from .qtuning import fit_verdict, q_summary, step_verdict
from .tuning import Search, point_summary, valid_runs

VIEWS = ROOT / "views" / "biquad"
RUNS = ROOT / "build" / "runs" / "recheck"
FILES = {"tuning": "tuning.json", "q": "q_tuning.json", "dr": "dr.json"}
STEP_KEYS = ("step_growth", "step_f0_hz", "step_q")


def load(views: Path = VIEWS) -> dict:
    """The committed results the recheck reads: {"tuning", "q", "dr"}; a file missing or garbled raises."""
    out = {}
    for k, name in FILES.items():
        path = Path(views) / name
        if not path.is_file():
            raise FileNotFoundError(f"{path}: the recheck cannot run without it")
        out[k] = json.loads(path.read_text())
    return out


def get(res: dict, path: tuple):
    x = res
    for k in path:
        x = x[k]
    return x


def where(corner: str, temp_c: float) -> str:
    return f"{corner}/{temp_c:g} C"


def _corner(w: str) -> tuple[str, float]:
    c, t = w.split("/")
    return c, float(t.split()[0])


@dataclass(frozen=True)
class Setting:
    """One committed row with a setting to re-simulate: its kind, its path in the results, its corner."""

    kind: str  # "tuning" (a tuning.json point), "q" (a q_tuning.json row), "dr_setting" (a dr.json row)
    path: tuple
    corner: str
    temp_c: float

    @property
    def where(self) -> str:
        return where(self.corner, self.temp_c)

    def label(self, res: dict) -> str:
        """Where the row stands, in words: corner and setting."""
        p = self.path
        if self.kind == "tuning":
            return f"{self.where}, {float(p[-1]) / 1e6:g} MHz setting"
        if self.kind == "dr_setting":
            return f"{self.where}, DR at VCQ = 0 setting"
        v = get(res, p).get("vcq", [math.nan, math.nan])
        part = {"ends": f"{p[-1]} end", "sweeps": "sweep", "matched": f"Q = {p[-1]} setting"}[p[1]]
        return f"{self.where}, {part}, VCQ {v[0]:.3f}/{v[1]:.3f}"


@dataclass(frozen=True)
class DrRow:
    """One committed DR row: where it is, its label, its path, and the path of its setting's row."""

    path: tuple  # ("dr", "rows", k) or ("q", "dr", k)
    setting: tuple  # the row holding v / i / iout_v (the row itself for dr.json)
    corner: str
    temp_c: float
    label: str  # "VCQ = 0", "Q = 0.7", "Q = 3"

    @property
    def where(self) -> str:
        return where(self.corner, self.temp_c)


def settings(res: dict) -> list[Setting]:
    """Every committed row with an AC figure, in file order."""
    out = []
    for i, s in enumerate(res["tuning"]["corners"]):
        out += [Setting("tuning", ("tuning", "corners", i, "points", f), s["corner"], s["temp_c"]) for f in s["points"]]
    q = res["q"]
    for i, e in enumerate(q["ends"]):
        out += [Setting("q", ("q", "ends", i, end), e["corner"], e["temp_c"]) for end in ("low", "high")]
    for w, rows in q["sweeps"].items():
        out += [Setting("q", ("q", "sweeps", w, k), *_corner(w)) for k in range(len(rows))]
    for w, ms in q["matched"].items():
        out += [Setting("q", ("q", "matched", w, lab), *_corner(w)) for lab, r in ms.items() if r is not None]
    for i, r in enumerate(res["dr"]["rows"]):
        out.append(Setting("dr_setting", ("dr", "rows", i), r["corner"], r["temp_c"]))
    return out


def dr_rows(res: dict) -> list[DrRow]:
    """Every committed DR row and the row that holds its setting."""
    out = [DrRow(("dr", "rows", i), ("dr", "rows", i), r["corner"], r["temp_c"], "VCQ = 0")
           for i, r in enumerate(res["dr"]["rows"])]
    for i, r in enumerate(res["q"]["dr"]):
        q = r["label"].split(" = ")[1]
        out.append(DrRow(("q", "dr", i), ("q", "matched", r["where"], q), *_corner(r["where"]), r["label"]))
    return out


def _at_recheck_corners(rows: list[dict], what: str) -> list[int]:
    """The index of the row at each recheck corner (spec biquad.recheck.corners, in its order); a corner
    with no row raises: the recheck cannot run there."""
    at = {(r["corner"], r["temp_c"]): i for i, r in enumerate(rows)}
    missing = [tuple(c) for c in limit("biquad.recheck.corners") if tuple(c) not in at]
    if missing:
        raise ValueError(f"{what} holds no row at {missing}: the recheck cannot run there")
    return [at[tuple(c)] for c in limit("biquad.recheck.corners")]


def step_settings(res: dict) -> list[Setting]:
    """The VCQ = VDD end at each recheck corner: the step response is re-run there."""
    ends = res["q"]["ends"]
    return [Setting("q", ("q", "ends", i, "high"), ends[i]["corner"], ends[i]["temp_c"])
            for i in _at_recheck_corners(ends, "q_tuning.json's ends")]


# ---------------------------------------------------------------- the runs

def _ac_job(net: str, res: dict, group: list[Setting], run_dir: Path) -> dict:
    rows = [get(res, s.path) for s in group]
    s0 = group[0]
    pts = run_points(net, s0.corner, s0.temp_c, rows[0]["i"]["IBIAS"], [control_of(r) for r in rows], run_dir,
                     hold=False)
    out = {}
    for s, r, p in zip(group, rows, pts):
        if s.kind == "tuning":
            out[s.path] = point_summary(p)
        elif s.kind == "q":
            out[s.path] = q_summary(p, {**fit_verdict(p), **{k: r[k] for k in STEP_KEYS if k in r}})
        else:
            out[s.path] = {"f0_hz": p.f0_hz, "q": p.q, "power_w": p.power_w}
    return out


def _dr_job(net: str, res: dict, d: DrRow, what: str, run_dir: Path) -> dict:
    row, st = get(res, d.path), get(res, d.setting)
    c = control_of(st)
    if what == "noise":
        nz = run_noise(net, d.corner, d.temp_c, st["i"]["IBIAS"], c, run_dir)
        n_top = len(row.get("noise_top") or ()) or 5
        return {"noise_a": nz.total_a, "noise_top": [[k, v] for k, v in nz.top(n_top)],
                "noise_amp_a": amp_noise(nz.by_device)}
    return thd_figures(run_thd(net, d.corner, d.temp_c, st["i"]["IBIAS"], c, row["amp_a"], run_dir))


def thd_figures(t) -> dict:
    """A DR row's fresh figures from a THD run (dr.Thd): the output's rms (fourier's and the DFT's), its
    harmonics 2..n and HD2, HD3 (the second and third harmonic over the fundamental)."""
    h = list(t.harmonics)
    return {"thd": t.thd, "h1_a": t.h1_a, "iout_rms_a": t.h1_a / math.sqrt(2), "dft_iout_rms_a": t.dft.h1_rms_a,
            "harmonics_a": h, "hd2": h[0] / t.h1_a, "hd3": h[1] / t.h1_a}


def grid_corners(res: dict) -> list[int]:
    """The tuning.json corners at the recheck corners: their search grid is re-run."""
    return _at_recheck_corners(res["tuning"]["corners"], "tuning.json")


def _grid_job(net: str, res: dict, i: int, run_dir: Path) -> dict:
    """The tuning search's grid at one corner and bias step (the same controls, outputs re-held as the search
    holds them): per half the grid, the top of its valid run (f0_max) and the bracket of its low end."""
    s = res["tuning"]["corners"][i]
    search = Search(net, s["corner"], s["temp_c"], s["step"], run_dir)
    hs = search.grid()
    brackets = valid_runs(hs, search)
    return {h: {"grid": [[c, None if math.isnan(f) else f, ok] for c, f, ok in x.grid], "f0_max_hz": x.f0_max,
                "grid_f0_min_hz": x.f0_min, "bracket_v": brackets[h]} for h, x in hs.items()}


def _step_job(net: str, res: dict, s: Setting, run_dir: Path) -> dict:
    r = get(res, s.path)
    (p,) = run_points(net, s.corner, s.temp_c, r["i"]["IBIAS"], [control_of(r)], run_dir / "ac", hold=False)
    return step_verdict(net, p, run_dir / "step")


def _tag(corner: str, temp_c: float) -> str:
    return f"{corner}_{temp_c:g}C"


@dataclass
class Fresh:
    """What the runs gave: per path, the fresh fields; the errors of runs that could not finish."""

    ac: dict
    dr: dict  # DrRow.path -> {"noise": {...}, "thd": {...}}
    step: dict  # Setting.path -> step verdict
    errors: list[str]
    grid: dict = field(default_factory=dict)  # index of a tuning.json corner -> _grid_job's result


def run(net: str, res: dict, run_root: Path = RUNS, jobs: int | None = None, only: set | None = None) -> Fresh:
    """Every run of the recheck, in parallel (one ngspice thread each), each in its own folder
    run_root/<corner>/<what>/. A run that raises is an error of the result, never a pass. only: the paths
    of the rows to re-simulate (None: every row)."""
    from ..runs import jobs as run_jobs

    run_root = Path(run_root)
    keep = (lambda p: True) if only is None else (lambda p: p in only)  # noqa: E731
    groups: dict = {}
    for s in settings(res):
        if keep(s.path):
            groups.setdefault((s.corner, s.temp_c, get(res, s.path)["i"]["IBIAS"]), []).append(s)
    tasks = []
    for k, ((c, t, _i), g) in enumerate(groups.items()):
        tasks.append((("ac", k), lambda g=g, c=c, t=t, k=k: _ac_job(net, res, g, run_root / _tag(c, t) / f"ac{k}")))
    for d in filter(lambda d: keep(d.path), dr_rows(res)):
        for what in ("noise", "thd"):
            tasks.append((("dr", d.path, what), lambda d=d, what=what: _dr_job(
                net, res, d, what, run_root / _tag(d.corner, d.temp_c) / f"dr_{d.label.replace(' ', '')}_{what}")))
    for s in filter(lambda s: keep(s.path), step_settings(res)):
        tasks.append((("step", s.path), lambda s=s: _step_job(net, res, s, run_root / _tag(s.corner, s.temp_c) / "step")))
    for i in filter(lambda i: keep(("tuning", "corners", i)), grid_corners(res)):
        s = res["tuning"]["corners"][i]
        tasks.append((("grid", i), lambda i=i, s=s: _grid_job(net, res, i, run_root / _tag(s["corner"], s["temp_c"]) / "grid")))

    def one(task):
        key, fn = task
        try:
            return key, fn(), None
        except Exception as e:  # noqa: BLE001  (a run that cannot finish is a failure of the recheck)
            return key, None, f"{key}: {type(e).__name__}: {e}"

    n = jobs or max(1, run_jobs())
    with ThreadPoolExecutor(n) as ex:
        return collect(list(ex.map(one, tasks)))


def collect(done: list[tuple]) -> Fresh:
    """The runs' results (key, value, error) sorted into a Fresh by the key's kind: ("ac", k), ("dr", path,
    "noise" | "thd"), ("grid", i), ("step", path). A run with an error is an error of the result; a key of no
    kind raises."""
    fresh = Fresh({}, {}, {}, [e for _k, _v, e in done if e])
    for key, val, err in done:
        if err:
            continue
        kind = key[0]
        if kind == "ac":
            fresh.ac.update(val)
        elif kind == "dr":
            fresh.dr.setdefault(key[1], {})[key[2]] = val
        elif kind == "grid":
            fresh.grid[key[1]] = val
        elif kind == "step":
            fresh.step[key[1]] = val
        else:
            raise ValueError(f"run result {key!r}: kind {kind!r} is not one of ac, dr, grid, step")
    return fresh


def fresh_results(res: dict, fresh: Fresh) -> dict:
    """The committed results with every re-simulated figure replaced by its fresh value. A row whose run
    did not finish keeps its committed figures here; recheck_gates.misses fails it as not re-simulated."""
    out = copy.deepcopy(res)
    for s in settings(res):
        if s.path in fresh.ac:
            get(out, s.path).update(fresh.ac[s.path])
    for path, st in fresh.step.items():
        get(out, path).update(st)
    for i, g in fresh.grid.items():  # the range's top is a grid point; its low end is refined below the grid's
        s = out["tuning"]["corners"][i]
        for h, x in g.items():
            s["halves"][h].update(grid=x["grid"], f0_max_hz=x["f0_max_hz"])
        s["f0_max_hz"] = min(x["f0_max_hz"] for x in g.values())
    for d in dr_rows(res):
        row, got = get(out, d.path), fresh.dr.get(d.path, {})
        if "noise" in got and "thd" in got:
            row.update(got["noise"], **got["thd"])
            row["dr_db"] = 20 * math.log10(row["iout_rms_a"] / row["noise_a"])
        if d.path[0] == "q":  # the Q = 0.7 / 3 rows copy their setting's figures (qflow.dr_row)
            st = get(out, d.setting)
            row.update({k: st.get(k) for k in ("q", "q_halves", "f0_hz", "power_w")})
    return out
