"""The recheck's verdict (issue 39) on the committed results and the fresh ones: no simulator here.

A miss is one line of text; the recheck passes only with none. Four kinds:
1. a fresh figure further from the committed one than its tolerance (spec [biquad.recheck]), or missing
   on either side, or a row the runs did not re-simulate; at the recheck corners the tuning grid point by
   point and the f0 range it gives (grid_misses), at every corner the range against its halves';
2. a DR row whose fresh THD at its committed 1 % THD amplitude lies outside [1 - dr_thd_window, 1] x
   thd_max (past it: the committed amplitude is beyond 1 % THD; below: the 1 % point lies higher);
3. a shortfall (where, figure) of the project's gates over the fresh results that the committed results do
   not have, or one they have that the fresh results do not;
4. a fresh shortfall with no 'figure' row of UNMET.md naming its corner and its fresh value
   (checklist.figure_value_errors).
"""
from __future__ import annotations

import math

from ..runs import finite_number
from ..spec import limit
from .drflow import dr_corners_gate
from .qflow import gate as q_gates
from .qflow import narrowest
from .recheck import Fresh, dr_rows, get, grid_corners, settings, step_settings
from .tuning import tuning_gate

REL, ABS, SAME = "rel", "abs", "same"
HALF_FIGS = tuple((f"halves.{h}.{k}", kind, tol) for h in "np"
                  for k, kind, tol in (("f0_hz", REL, "f0_rel_tol"), ("q", REL, "q_rel_tol"), ("gain_db", ABS, "gain_abs_db")))
FIGS = {
    "tuning": (("f0_hz", REL, "f0_rel_tol"), ("q", REL, "q_rel_tol"), ("gain_db", ABS, "gain_abs_db"),
               ("power_w", REL, "power_rel_tol"), ("min_margin_v", ABS, "margin_abs_v"),
               ("drive_error", ABS, "drive_abs_tol"), *HALF_FIGS),
    "q": (("f0_hz", REL, "f0_rel_tol"), ("q", REL, "q_rel_tol"), ("q_halves.n", REL, "q_rel_tol"),
          ("q_halves.p", REL, "q_rel_tol"), ("f0_halves.n", REL, "f0_rel_tol"), ("f0_halves.p", REL, "f0_rel_tol"),
          ("gain_db", ABS, "gain_abs_db"), ("power_w", REL, "power_rel_tol"), ("amp_margin_v.n", ABS, "margin_abs_v"),
          ("amp_margin_v.p", ABS, "margin_abs_v"), ("core_margin_v", ABS, "margin_abs_v"), ("rhp_fit", SAME, None)),
    "dr_setting": (("f0_hz", REL, "f0_rel_tol"), ("q", REL, "q_rel_tol"), ("power_w", REL, "power_rel_tol")),
}
STEP_FIGS = (("step_growth", ABS, "step_growth_abs"),)
# a DR row: its figures (the output's second and third harmonics, the largest), and those it copies from its
# setting's row (held there too); the noise's top devices by noise_top_misses
DR_FIGS = (("dr_db", ABS, "dr_abs_db"), ("noise_a", REL, "noise_rel_tol"), ("iout_rms_a", REL, "iout_rel_tol"),
           ("harmonics_a.0", REL, "iout_rel_tol"), ("harmonics_a.1", REL, "iout_rel_tol"),
           ("f0_hz", REL, "f0_rel_tol"), ("q", REL, "q_rel_tol"), ("power_w", REL, "power_rel_tol"))
VCQ0_DR_FIGS = DR_FIGS + (("dft_iout_rms_a", REL, "iout_rel_tol"), ("hd2", REL, "iout_rel_tol"),
                          ("hd3", REL, "iout_rel_tol"))
Q_DR_FIGS = DR_FIGS + (("q_halves.n", REL, "q_rel_tol"), ("q_halves.p", REL, "q_rel_tol"),
                       ("noise_amp_a.n", REL, "noise_rel_tol"), ("noise_amp_a.p", REL, "noise_rel_tol"))


_num = finite_number


def dig(row, key: str):
    """row["a"]["b"] for key "a.b" (a digit indexes a list: "harmonics_a.0"); None where any step is missing."""
    for k in key.split("."):
        if isinstance(row, list) and k.isdigit() and int(k) < len(row):
            row = row[int(k)]
        elif isinstance(row, dict) and k in row:
            row = row[k]
        else:
            return None
    return row


def noise_top_misses(label: str, committed, fresh) -> list[str]:
    """The devices that carry the most noise, committed against fresh: the same devices in the same order,
    each share within noise_rel_tol."""
    tol = limit("biquad.recheck.noise_rel_tol")
    ok = (isinstance(committed, list) and isinstance(fresh, list) and len(committed) == len(fresh) > 0
          and all(isinstance(x, list) and len(x) == 2 for x in committed + fresh)
          and all(a[0] == b[0] and apart(REL, a[1], b[1]) <= tol for a, b in zip(committed, fresh)))
    return [] if ok else [f"{label}: noise_top committed {committed!r}, fresh {fresh!r}"]


def apart(kind: str, a, b) -> float:
    """How far b is from a: relative (|b/a - 1|), absolute (|b - a|) or same (0 or inf)."""
    if kind == SAME:
        return 0.0 if a is b or (type(a) is type(b) and a == b) else math.inf
    if not (_num(a) and _num(b)):
        return math.inf
    if kind == REL:
        return abs(b / a - 1) if a != 0 else (0.0 if b == 0 else math.inf)
    return abs(b - a)


def figure_misses(label: str, committed: dict, fresh: dict, figs) -> list[str]:
    """Each figure of figs (key, kind, tolerance key of [biquad.recheck]) of the fresh row against the committed."""
    tol = limit("biquad.recheck")
    out = []
    for key, kind, tk in figs:
        a, b = dig(committed, key), dig(fresh, key)
        t = 0.0 if tk is None else tol[tk]
        if not apart(kind, a, b) <= t:
            out.append(f"{label}: {key} committed {a!r}, fresh {b!r} (tolerance {'equal' if tk is None else f'{kind} {t:g}'})")
    return out


def thd_window_misses(label: str, thd) -> list[str]:
    """The fresh THD at the committed 1 % THD amplitude within [1 - dr_thd_window, 1] x thd_max."""
    top = limit("biquad.dr.thd_max")
    lo = (1 - limit("biquad.recheck.dr_thd_window")) * top
    if _num(thd) and lo <= thd <= top:
        return []
    return [f"{label}: THD at the committed 1 % THD amplitude is {thd!r}, outside {lo:g}..{top:g}"]


def range_misses(label: str, s: dict) -> list[str]:
    """A corner's f0 range against its halves': the biquad's low end is the halves' highest f0_min (both halves
    valid above it), its top their lowest f0_max."""
    tol = limit("biquad.recheck.f0_rel_tol")
    hv = [s.get("halves", {}).get(h, {}) for h in "np"]
    lo, hi = [x.get("f0_min_hz") for x in hv], [x.get("f0_max_hz") for x in hv]
    if not all(_num(v) for v in lo + hi):
        return [f"{label}: a half's f0 range is missing"]
    out = []
    if not apart(REL, max(lo), s.get("f0_min_hz")) <= tol:
        out.append(f"{label}: f0_min_hz {s.get('f0_min_hz')!r} is not the halves' highest low end {max(lo)!r}")
    if not apart(REL, min(hi), s.get("f0_max_hz")) <= tol:
        out.append(f"{label}: f0_max_hz {s.get('f0_max_hz')!r} is not the halves' lowest top {min(hi)!r}")
    return out


def grid_misses(label: str, committed: dict, fresh: dict) -> list[str]:
    """One corner's tuning search grid: committed (the tuning.json summary) against fresh (recheck._grid_job).
    Per half: every grid point at the same control, valid where it was, its f0 within f0_rel_tol; the top of
    the valid run (f0_max, a grid point) the same; the refined low end (f0_min) at or below the grid's lowest
    valid f0 and its control inside the fresh bracket [last valid, first invalid grid control]."""
    tol = limit("biquad.recheck.f0_rel_tol")
    out = []
    for h in "np":
        c, f = committed.get("halves", {}).get(h, {}), fresh.get(h)
        at = f"{label}, {h}-half"
        if f is None:
            out.append(f"{at}: grid not re-run")
            continue
        cg, fg = c.get("grid") or [], f["grid"]
        if len(cg) != len(fg):
            out.append(f"{at}: grid of {len(cg)} points committed, {len(fg)} fresh")
        for k, (a, b) in enumerate(zip(cg, fg)):
            if not (len(a) == 3 and _num(a[0]) and abs(a[0] - b[0]) <= 1e-6 and a[2] is b[2]):
                out.append(f"{at}: grid point {k} committed {a}, fresh {b}")
            elif b[2] and not apart(REL, a[1], b[1]) <= tol:
                out.append(f"{at}: grid point {k} f0 committed {a[1]!r}, fresh {b[1]!r}")
        if not apart(REL, c.get("f0_max_hz"), f["f0_max_hz"]) <= tol:
            out.append(f"{at}: f0_max_hz committed {c.get('f0_max_hz')!r}, fresh {f['f0_max_hz']!r}")
        lo, ctl, br = c.get("f0_min_hz"), c.get("control_at_min_v"), f["bracket_v"]
        if not (_num(lo) and lo <= f["grid_f0_min_hz"] * (1 + tol)):
            out.append(f"{at}: f0_min_hz committed {lo!r}, above the fresh grid's lowest valid f0 {f['grid_f0_min_hz']!r}")
        if br is None and not apart(REL, lo, f["grid_f0_min_hz"]) <= tol:
            out.append(f"{at}: f0_min_hz committed {lo!r}; the valid run ends at the grid's end, {f['grid_f0_min_hz']!r}")
        if br is not None and not (_num(ctl) and min(br) - 1e-9 <= ctl <= max(br) + 1e-9):
            out.append(f"{at}: control at f0_min {ctl!r} outside the fresh grid's bracket {br}")
    return out


def reach_gate(summaries: list[dict]) -> list[tuple[str, str, str, str]]:
    """The f0 range's verdict from its settings: at every corner, each half's f0 at each target setting
    within the tuning's f0_rel_tol of the target, the criterion the search met (the settings' margins,
    gain, power and interface DC: tuning_gate)."""
    tol = limit("biquad.tuning.f0_rel_tol")
    out = []
    for s in summaries:
        for f in limit("biquad.tuning.targets_hz"):
            p = s["points"].get(f"{f:.0f}")
            at = f"{s['corner']}/{s['temp_c']:g} C, {f / 1e6:g} MHz setting"
            for h in "np":
                got = None if p is None else dig(p, f"halves.{h}.f0_hz")
                if not _num(got) or not abs(got / f - 1) <= tol:
                    out.append((at, f"f0 of the {h}-half at its setting", f"{f / 1e6:g} MHz ± {tol:.1%}",
                                f"{got / 1e6:.3f} MHz" if _num(got) else "missing"))
    return out


def shortfalls(res: dict) -> list[tuple[str, str, str, str]]:
    """Every gate of the project over one set of results: the tuning's, the f0 settings', the Q's, DR's."""
    return (tuning_gate(res["tuning"]["corners"]) + reach_gate(res["tuning"]["corners"]) + q_gates(res["q"])
            + dr_corners_gate(res["dr"]["rows"]))


def verdict_misses(committed: list[tuple], fresh: list[tuple]) -> list[str]:
    """The gates' shortfalls (where, figure) over the fresh results against those over the committed."""
    a = {(w, f) for w, f, _l, _m in committed}
    b = {(w, f) for w, f, _l, _m in fresh}
    return ([f"{w}: {f} falls short in the fresh run, not in the committed results" for w, f in sorted(b - a)]
            + [f"{w}: {f} falls short in the committed results, not in the fresh run" for w, f in sorted(a - b)])


def misses(res: dict, new: dict, fresh: Fresh, unmet: list[dict] | None = None) -> list[str]:
    """Every miss of the recheck (module docstring): res the committed results, new fresh_results(res, fresh),
    unmet UNMET.md's rows (checklist.unmet_rows; None: the committed file's)."""
    from ..checklist import figure_value_errors, unmet_rows

    out = list(fresh.errors)
    for s in settings(res):
        label = s.label(res)
        if s.path not in fresh.ac:
            out.append(f"{label}: not re-simulated")
            continue
        out += figure_misses(label, get(res, s.path), get(new, s.path), FIGS[s.kind])
    for i in grid_corners(res):
        s = res["tuning"]["corners"][i]
        label = f"{s['corner']}/{s['temp_c']:g} C, tuning grid"
        out += grid_misses(label, s, fresh.grid[i]) if i in fresh.grid else [f"{label}: not re-run"]
    for s in res["tuning"]["corners"]:
        out += range_misses(f"{s['corner']}/{s['temp_c']:g} C, f0 range", s)
    for s in step_settings(res):
        if s.path not in fresh.step:
            out.append(f"{s.label(res)}: step not re-run")
        else:
            out += figure_misses(f"{s.label(res)}, step", get(res, s.path), get(new, s.path), STEP_FIGS)
    for d in dr_rows(res):
        label = f"{d.where}, DR at {d.label}"
        got = fresh.dr.get(d.path, {})
        if not ("noise" in got and "thd" in got):
            out.append(f"{label}: not re-simulated")
            continue
        out += figure_misses(label, get(res, d.path), get(new, d.path), Q_DR_FIGS if d.path[0] == "q" else VCQ0_DR_FIGS)
        out += noise_top_misses(label, get(res, d.path).get("noise_top"), get(new, d.path).get("noise_top"))
        out += thd_window_misses(label, got["thd"]["thd"])
    # the corners whose Q range is narrowest (the sweeps were run there) follow from the ends' fresh Q
    narrow = [f"{c}/{t:g} C" for c, t in narrowest(new["q"]["ends"])]
    if narrow != res["q"].get("narrowest"):
        out.append(f"narrowest Q ranges: committed at {res['q'].get('narrowest')}, fresh at {narrow}")
    fresh_short = shortfalls(new)
    out += verdict_misses(shortfalls(res), fresh_short)
    out += figure_value_errors(unmet_rows() if unmet is None else unmet, fresh_short)
    return out


def summary(res: dict, fresh: Fresh, found: list[str]) -> str:
    """What the recheck ran and what it found, for the command line."""
    corners = sorted({s.where for s in settings(res)})
    lines = [f"recheck: {len(fresh.ac)} of {len(settings(res))} committed settings re-simulated at {len(corners)} corners "
             f"(f0, Q, gain, power, margins, interface DC, the fit's RHP verdict)",
             f"recheck: {len(fresh.dr)} of {len(dr_rows(res))} DR rows (fresh noise, THD at the committed amplitude), "
             f"{len(fresh.step)} of {len(step_settings(res))} steps at VCQ = VDD, "
             f"{len(fresh.grid)} of {len(grid_corners(res))} tuning grids",
             *(f"recheck MISS: {m}" for m in found),
             f"recheck: {len(found)} misses"]
    return "\n".join(lines)
