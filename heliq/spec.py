"""The one spec file (spec/limits.toml): every limit of the project is read from here."""
from __future__ import annotations

import functools
import re
import tomllib
from dataclasses import dataclass

from . import ROOT

SPEC_FILE = ROOT / "spec" / "limits.toml"


@functools.cache
def spec() -> dict:
    with open(SPEC_FILE, "rb") as f:
        return tomllib.load(f)


def limit(path: str):
    """A value by dotted path, e.g. limit('gm_stage.pex.gm_delta_max')."""
    d = spec()
    for k in path.split("."):
        if not isinstance(d, dict) or k not in d:
            raise KeyError(f"spec key {path!r} is not in {SPEC_FILE.relative_to(ROOT)}")
        d = d[k]
    return d


README = SPEC_FILE.parent / "README.md"
BRIEF_FILE = SPEC_FILE.parent / "brief.toml"
KINDS = ("figure", "stretch")
UP = ("min", "reach_high")  # the limit may only rise
DOWN = ("max", "reach_low")  # the limit may only fall
WINDOW = ("center", "tol")  # a window center +- tol: its low side may only rise, its high side only fall
REL = 1e-12


@dataclass(frozen=True)
class Bound:
    """One limits.toml key bound to a figure of the customer's table, with the brief's number."""
    key: str
    value: float
    sense: str
    unit: str

    def __post_init__(self):
        if self.sense not in UP + DOWN + WINDOW:
            raise ValueError(f"{self.key}: sense {self.sense!r} is not one of {UP + DOWN + WINDOW}")
        if isinstance(self.value, bool) or not isinstance(self.value, (int, float)):
            raise TypeError(f"{self.key}: the brief's value must be a number, got {self.value!r}")


@dataclass(frozen=True)
class Figure:
    """A row of the customer's table (spec/brief.toml)."""
    id: str
    kind: str
    text: str
    brief: str
    bounds: tuple[Bound, ...]
    window: str | None = None

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"{self.id}: kind {self.kind!r} is not one of {KINDS}")
        if not self.bounds:
            raise ValueError(f"{self.id}: binds no limit")
        senses = sorted(b.sense for b in self.bounds)
        if (self.window is None) == (senses == sorted(WINDOW)) or self.window not in (None, "abs", "rel"):
            raise ValueError(f"{self.id}: a window (\"abs\" or \"rel\") binds exactly a center and a tol, "
                             f"got window {self.window!r} with {senses}")


def brief_figures(path=BRIEF_FILE) -> list[Figure]:
    with open(path, "rb") as f:
        d = tomllib.load(f)
    figs = [Figure(x["id"], x["kind"], x["text"], x["brief"], tuple(Bound(**b) for b in x["bind"]), x.get("window"))
            for x in d["figure"]]
    ids = [f.id for f in figs]
    keys = [b.key for f in figs for b in f.bounds]
    for what, xs in (("figure id", ids), ("key", keys)):
        if len(set(xs)) != len(xs):
            raise ValueError(f"{path}: a {what} appears twice: {sorted(x for x in set(xs) if xs.count(x) > 1)}")
    return figs


def _sides(c: float, t: float, window: str) -> tuple[float, float]:
    return (c - t, c + t) if window == "abs" else (c * (1 - t), c * (1 + t))


def _num(limits: dict, key: str):
    v = limits.get(key)
    return v if isinstance(v, (int, float)) and not isinstance(v, bool) else None


def pin_errors(limits: dict | None = None, figures: list[Figure] | None = None) -> list[str]:
    """Every limit bound to a figure of the customer's table at least as strict as the brief's, on its
    side of the window (spec/brief.toml gives the senses). limits: flat dotted keys (flat_limits())."""
    limits = flat_limits() if limits is None else limits
    errs = []
    for f in brief_figures() if figures is None else figures:
        for b in f.bounds:
            if _num(limits, b.key) is None:
                errs.append(f"{b.key}: not a number in spec/limits.toml ({limits.get(b.key)!r}); binds {f.id}")
        if any(_num(limits, b.key) is None for b in f.bounds):
            continue
        if f.window:
            by = {b.sense: b for b in f.bounds}
            c, t = limits[by["center"].key], limits[by["tol"].key]
            (lo, hi), (blo, bhi) = _sides(c, t, f.window), _sides(by["center"].value, by["tol"].value, f.window)
            if t < 0:
                errs.append(f"{by['tol'].key}: {t:g} < 0 is no window ({f.id})")
            if lo < blo - REL * abs(blo):
                errs.append(f"{f.id}: the window's low side {lo:g} is below the brief's {blo:g} ({f.brief}): eased")
            if hi > bhi + REL * abs(bhi):
                errs.append(f"{f.id}: the window's high side {hi:g} is above the brief's {bhi:g} ({f.brief}): eased")
            continue
        for b in f.bounds:
            v, tol = limits[b.key], REL * abs(b.value)
            if b.sense in UP and v < b.value - tol:
                errs.append(f"{b.key}: {v:g} is below the brief's {b.value:g} ({f.text}: {f.brief}; {b.sense}, "
                            f"may only rise): eased")
            if b.sense in DOWN and v > b.value + tol:
                errs.append(f"{b.key}: {v:g} is above the brief's {b.value:g} ({f.text}: {f.brief}; {b.sense}, "
                            f"may only fall): eased")
    return errs


def table_text(limits: dict | None = None) -> str:
    """As CI prints it: each limit bound to the customer's table beside the brief's figure, a verdict per
    figure (ok, or EASED), then every easing found."""
    limits = flat_limits() if limits is None else limits
    figs = brief_figures()
    rows = [f"{'key':32s} {'limit':>10s} {'brief':>10s} {'unit':4s} {'sense':10s} {'pin':5s} figure (brief)"]
    for f in figs:
        fig_errs = pin_errors(limits, [f])
        for b in f.bounds:
            bad = any(e.startswith(f.id + ":") or e.startswith(b.key + ":") for e in fig_errs)
            ok = "EASED" if bad else "ok"
            v = _num(limits, b.key)
            shown = f"{v:>10g}" if v is not None else f"{limits.get(b.key, 'MISSING')!s:>10s}"
            rows.append(f"{b.key:32s} {shown} {b.value:>10g} {b.unit:4s} {b.sense:10s} {ok:5s} {f.text} ({f.brief})"
                        + ("  [stretch]" if f.kind == "stretch" else ""))
        if f.window and all(_num(limits, b.key) is not None for b in f.bounds):
            by = {b.sense: b for b in f.bounds}
            lo, hi = _sides(limits[by["center"].key], limits[by["tol"].key], f.window)
            blo, bhi = _sides(by["center"].value, by["tol"].value, f.window)
            rows.append(f"{'  (window)':32s} {f'{lo:g}..{hi:g}':>21s} against the brief's {blo:g}..{bhi:g}")
    errs = pin_errors(limits, figs)
    rows.append("pin: every limit at least as strict as the brief's" if not errs else
                "pin: EASED\n" + "\n".join("  " + e for e in errs))
    return "\n".join(rows)


def binding_rows(text: str | None = None) -> list[list[str]]:
    """spec/README.md's machine-read table of the binding rows: key | brief | limit | unit | sense | reading."""
    text = README.read_text() if text is None else text
    out, on = [], False
    for ln in text.splitlines():
        if ln.startswith("## "):
            on = "binding rows" in ln
            continue
        t = [c.strip() for c in ln.strip().strip("|").split("|")]
        if on and len(t) == 6 and t[0] != "key" and not re.fullmatch(r":?-+:?", t[0]):  # the |---| line
            if not t[0]:
                raise ValueError(f"a binding row of spec/README.md with no key: {ln}")
            out.append(t)
    if not out:
        raise ValueError("no binding-rows table in the spec README")
    return out


def brief_readme_errors(text: str | None = None) -> list[str]:
    """spec/README.md against spec/brief.toml: the table as given (figure | brief, in order) and the binding
    rows' brief and sense columns."""
    text = README.read_text() if text is None else text
    figs, errs = brief_figures(), []
    for f in figs:
        if f"| {f.text} | {f.brief} |" not in text:
            errs.append(f"{f.id}: the row '| {f.text} | {f.brief} |' of spec/brief.toml is not in spec/README.md")
    want = {b.key: (b.value, b.sense) for f in figs for b in f.bounds}
    have = {r[0]: (float(r[1]), r[4]) for r in binding_rows(text)}
    errs += [f"{k}: bound in spec/brief.toml, no binding row in spec/README.md" for k in sorted(set(want) - set(have))]
    errs += [f"{k}: a binding row of spec/README.md, bound by no figure of spec/brief.toml"
             for k in sorted(set(have) - set(want))]
    errs += [f"{k}: spec/README.md gives brief {have[k][0]:g} / {have[k][1]}, spec/brief.toml {want[k][0]:g} / "
             f"{want[k][1]}" for k in sorted(set(want) & set(have))
             if abs(have[k][0] - want[k][0]) > REL * abs(want[k][0]) or have[k][1] != want[k][1]]
    return errs


def flat_limits(d: dict | None = None, pre: str = "") -> dict:
    """Every leaf of spec/limits.toml by dotted key."""
    out = {}
    for k, v in (spec() if d is None else d).items():
        if isinstance(v, dict):
            out.update(flat_limits(v, f"{pre}{k}."))
        else:
            out[f"{pre}{k}"] = v
    return out


def readme_values(text: str | None = None) -> dict:
    """Every value spec/README.md writes: the binding rows' limit column and the 'every other limit' table."""
    text = README.read_text() if text is None else text
    vals = {r[0]: float(r[2]) for r in binding_rows(text)}
    on = False
    for ln in text.splitlines():
        if ln.startswith("## "):
            on = "Every other limit" in ln
            continue
        t = [c.strip() for c in ln.strip().strip("|").split("|")]
        if on and len(t) == 3 and t[1].startswith("`") and t[1].endswith("`"):
            vals[t[0]] = tomllib.loads(f"v = {t[1][1:-1]}")["v"]
    return vals


def same_value(a, b) -> bool:
    """spec/README.md's value a is spec/limits.toml's b: a number within REL of b relative to b (a 1e-13 F
    limit is held to its own size, not to 1e-12 absolute), a bool the same bool, a string the same string,
    a list the same length and item by item the same; a number never equals a string or a bool."""
    if isinstance(b, list):
        return isinstance(a, list) and len(a) == len(b) and all(same_value(x, y) for x, y in zip(a, b))
    if isinstance(a, bool) or isinstance(b, bool):
        return type(a) is type(b) and a == b
    if isinstance(b, (int, float)):
        return isinstance(a, (int, float)) and abs(float(a) - float(b)) <= REL * abs(float(b))
    return type(a) is type(b) and a == b


def readme_errors(text: str | None = None) -> list[str]:
    """Differences between spec/README.md and spec/limits.toml, both ways (same_value), in key order."""
    want, have = readme_values(text), flat_limits()
    errs = [f"{k}: in spec/limits.toml ({have[k]!r}) but not in spec/README.md" for k in sorted(set(have) - set(want))]
    errs += [f"{k}: in spec/README.md but not in spec/limits.toml" for k in sorted(set(want) - set(have))]
    errs += [f"{k}: spec/limits.toml holds {have[k]!r}, spec/README.md {want[k]!r}"
             for k in sorted(set(want) & set(have)) if not same_value(want[k], have[k])]
    return errs

