"""The gates of the Q-enhancement (issue 14): each returns every shortfall as (where, figure, limit,
measured); empty when the rows meet the spec. A value missing from a row is a shortfall, never a pass.

- q_gate: per swept corner, Q covers q_min..q_max, no RHP pole by the fit or by the step, power; a corner
  that must be swept (qflow.must_sweep) and is not fails.
- ends_gate: at every corner of spec [pvt], Q at VCQ = 0 and at VCQ = VDD covers q_min..q_max,
  both stable, power at both.
- monotonic_gate: Q (the sum's and each half's) non-decreasing from each sweep point to the next; a
  corner that must be swept and is not fails.
- amp_margin_gate: every saturated device of both amplifiers >= margin_min_v at every row.
- halves_gate: at each matched setting the n-half's Q within halves_rel_max of the p-half's, the
  sum's Q within q_rel_tol of the target, and power within its limit.
- dr_gate: DR at Q = 0.7 and Q = 3 at each DR corner, each against its own limit.
"""
from __future__ import annotations


from ..runs import finite_number
from ..spec import limit
from .tuning import HALVES

Shortfall = tuple[str, str, str, str]


_num = finite_number


def _v(r: dict) -> str:
    v = r.get("vcq")
    return f"VCQ {v[0]:.2f}/{v[1]:.2f}" if isinstance(v, list) and len(v) == 2 else f"VCQ {v}"


def stability_shortfalls(where: str, r: dict) -> list[Shortfall]:
    """The fit's verdict and the step's, each on its own: either one flags the row."""
    out = []
    mr = r.get("max_real_pole_rad_s")
    if not _num(mr) or mr > 0 or r.get("rhp_fit") is not False:
        out.append((where, "RHP pole (fit)", "none", f"{_v(r)}: Re {mr if not _num(mr) else f'{mr:.3g}'} rad/s"))
    g = r.get("step_growth")
    if not _num(g) or g > limit("biquad.checks.step_growth_max"):
        out.append((where, "RHP pole (step)", "ringing does not grow", f"{_v(r)}: late/early envelope {g}"))
    return out


def power_shortfalls(where: str, r: dict) -> list[Shortfall]:
    lim = limit("biquad.power_max_w")
    p = r.get("power_w")
    if not _num(p) or not p <= lim:
        return [(where, "power", f"<= {lim * 1e3:g} mW", f"{_v(r)}: {p * 1e3:.3f} mW" if _num(p) else f"{_v(r)}: missing")]
    return []


def q_gate(sweeps: dict[str, list[dict]], required: tuple[str, ...] = ()) -> list[Shortfall]:
    """Per swept corner, the Q reached by VCQ at f0 = 50 MHz covers q_min..q_max with no right-half-plane
    pole at any VCQ (fit and step) and power within its limit. A corner of required with no sweep fails."""
    b = limit("biquad")
    out = [(w, "Q by VCQ", f"{b['q_min']:g}..{b['q_max']:g}", "not swept") for w in required if w not in sweeps]
    for where, rows in sweeps.items():
        qs = [r.get("q") for r in rows]
        if not rows or not all(_num(q) for q in qs):
            out.append((where, "Q by VCQ", f"{b['q_min']:g}..{b['q_max']:g}", "missing"))
            continue
        if not min(qs) <= b["q_min"]:
            out.append((where, "Q by VCQ, low end", f"<= {b['q_min']:g}", f"{min(qs):.3f}"))
        if not max(qs) >= b["q_max"]:
            out.append((where, "Q by VCQ, high end", f">= {b['q_max']:g}", f"{max(qs):.3f}"))
        for r in rows:
            out += stability_shortfalls(where, r) + power_shortfalls(where, r)
    return out


def ends_gate(ends: list[dict]) -> list[Shortfall]:
    """Every corner of spec [pvt]: Q at the low end (VCQ = 0) <= q_min and at the high end (VCQ = VDD)
    >= q_max, no RHP pole and power within its limit at both. A corner missing fails."""
    b = limit("biquad")
    got = {(e.get("corner"), e.get("temp_c")): e for e in ends}
    out = []
    for c in limit("pvt.corners"):
        for t in limit("pvt.temps_c"):
            where = f"{c}/{t:g} C"
            e = got.get((c, float(t)))
            if e is None or not isinstance(e.get("low"), dict) or not isinstance(e.get("high"), dict):
                out.append((where, "Q by VCQ", f"{b['q_min']:g}..{b['q_max']:g}", "not measured"))
                continue
            lo, hi = e["low"].get("q"), e["high"].get("q")
            if not _num(lo) or not lo <= b["q_min"]:
                out.append((where, "Q by VCQ, low end", f"<= {b['q_min']:g}", f"{lo:.3f}" if _num(lo) else "missing"))
            if not _num(hi) or not hi >= b["q_max"]:
                out.append((where, "Q by VCQ, high end", f">= {b['q_max']:g}", f"{hi:.3f}" if _num(hi) else "missing"))
            for r in (e["low"], e["high"]):
                out += stability_shortfalls(where, r) + power_shortfalls(where, r)
    return out


def monotonic_gate(sweeps: dict[str, list[dict]], required: tuple[str, ...] = ()) -> list[Shortfall]:
    """Q non-decreasing from each point of a sweep to the next (by rising VCQ): the sum's and each
    half's. Fewer points than spec biquad.qtuning.vcq_points fails too, and so does a corner of required
    with no sweep."""
    n = limit("biquad.qtuning.vcq_points")
    out = [(w, "Q monotonic in VCQ", f">= {n} points", "not swept") for w in required if w not in sweeps]
    for where, rows in sweeps.items():
        rows = sorted(rows, key=lambda r: r["vcq"])
        if len(rows) < n:
            out.append((where, "Q monotonic in VCQ", f">= {n} points", f"{len(rows)} points"))
        for key, name in (("q", "Q"), *((h, f"Q of the {h}-half") for h in HALVES)):
            qs = [r.get("q") if key == "q" else r.get("q_halves", {}).get(key) for r in rows]
            if not all(_num(q) for q in qs):
                out.append((where, "Q monotonic in VCQ", "non-decreasing", f"{name}: missing"))
                continue
            for a, b, ra, rb in zip(qs, qs[1:], rows, rows[1:]):
                if not b >= a:
                    out.append((where, "Q monotonic in VCQ", "non-decreasing",
                                f"{name} falls {a:.4f} -> {b:.4f} from {_v(ra)} to {_v(rb)}"))
    return out


def amp_margin_gate(rows_by_where: dict[str, list[dict]]) -> list[Shortfall]:
    """Every saturated device of both amplifiers at least margin_min_v from its edge at every row; a
    half with no margin measured fails."""
    lim = limit("biquad.margin_min_v")
    out = []
    for where, rows in rows_by_where.items():
        for r in rows:
            for h in HALVES:
                m = r.get("amp_margin_v", {}).get(h)
                if not _num(m) or not m >= lim:
                    dev = r.get("amp_margin_device", {}).get(h)
                    out.append((where, "amplifier margin", f">= {lim * 1e3:g} mV",
                                f"{_v(r)}: {m * 1e3:.1f} mV ({dev})" if _num(m) else f"{_v(r)}: {h}-half missing"))
    return out


def halves_gate(matched: dict[str, dict[str, dict | None]]) -> list[Shortfall]:
    """At every corner and Q of spec biquad.qtuning (match_corners x match_q): a setting exists, the
    n-half's Q is within halves_rel_max of the p-half's (both signs), and its power within its limit."""
    t = limit("biquad.qtuning")
    out = []
    for c, temp in t["match_corners"]:
        where = f"{c}/{temp:g} C"
        for q in t["match_q"]:
            r = matched.get(where, {}).get(f"{q:g}")
            qs = None if r is None else r.get("q_halves", {})
            if not qs or not all(_num(qs.get(h)) for h in HALVES) or qs["p"] <= 0:
                out.append((where, f"halves' Q at Q = {q:g}", f"within ±{t['halves_rel_max']:.0%}", "not reached"))
                continue
            d = qs["n"] / qs["p"] - 1
            if not abs(d) <= t["halves_rel_max"]:
                out.append((where, f"halves' Q at Q = {q:g}", f"within ±{t['halves_rel_max']:.0%}",
                            f"n {qs['n']:.3f} / p {qs['p']:.3f} ({d:+.1%})"))
            s = r.get("q")
            if not _num(s) or not abs(s / q - 1) <= t["q_rel_tol"]:
                out.append((where, f"Q of the Q = {q:g} setting", f"within ±{t['q_rel_tol']:.0%}",
                            f"{s:.3f}" if _num(s) else "missing"))
            out += power_shortfalls(where, r)  # a setting like any other: power at every setting and VCQ
    return out


DR_ROWS = {"Q = 0.7": ("dr_min_db", "DR at Q = 0.7 by VCQ"), "Q = 3": ("dr_q3_min_db", "DR at Q = 3 by VCQ")}


def dr_gate(drs: list[dict]) -> list[Shortfall]:
    """DR at Q = 0.7 and at Q = 3 at every corner of spec biquad.qtuning.dr_corners, each >= its limit
    (spec/README.md). A row missing from the results is a shortfall too, and so is a row written twice (the
    gate judges one row per corner and Q, so a second one would hide the first)."""
    out = []
    got: dict[tuple, list[dict]] = {}
    for r in drs:
        got.setdefault((r.get("where"), r.get("label")), []).append(r)
    for c, temp in limit("biquad.qtuning.dr_corners"):
        where = f"{c}/{temp:g} C"
        for label, (key, figure) in DR_ROWS.items():
            lim = limit(f"biquad.{key}")
            rs = got.get((where, label), [])
            d = rs[0].get("dr_db") if len(rs) == 1 else None
            if len(rs) > 1:
                out.append((where, figure, f">= {lim:g} dB", f"{len(rs)} rows"))
            elif not _num(d):
                out.append((where, figure, f">= {lim:g} dB", "not measured"))
            elif not d >= lim:
                out.append((where, figure, f">= {lim:g} dB", f"{d:.1f} dB"))
    return out
