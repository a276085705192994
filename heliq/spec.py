"""The one spec file (spec/limits.toml): every limit of the project is read from here."""
from __future__ import annotations

import functools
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
DB_MAX = 6.0  # a revised dB figure stays within 6 dB of the brief's
RATIO_MAX = 2.0  # any other figure within a factor of 2


@dataclass(frozen=True)
class Revision:
    key: str
    brief: float
    revised: float
    unit: str
    reason: str


def revisions(text: str | None = None) -> list[Revision]:
    """The machine-read table of spec/README.md ("Milestone 1: the table, fixed")."""
    text = README.read_text() if text is None else text
    out, on = [], False
    for ln in text.splitlines():
        if ln.startswith("## "):
            on = "the table, fixed" in ln
            continue
        t = [c.strip() for c in ln.strip().strip("|").split("|")]
        if not on or len(t) != 5 or t[0] in ("key", "---") or set(t[0]) <= {"-"}:
            continue
        out.append(Revision(t[0], float(t[1]), float(t[2]), t[3], t[4]))
    if not out:
        raise ValueError("no revision table in the spec README")
    return out


def ratio_errors(revs: list[Revision]) -> list[str]:
    """Every revised figure within a factor of 2 of the brief's (6 dB for a dB figure)."""
    errs = []
    for r in revs:
        if r.unit == "dB":
            if abs(r.revised - r.brief) > DB_MAX + 1e-12:
                errs.append(f"{r.key}: {r.revised:g} dB is more than {DB_MAX:g} dB from the brief's {r.brief:g} dB")
        elif r.brief == 0 or r.revised == 0 or r.brief * r.revised < 0 or \
                not 1 / RATIO_MAX - 1e-12 <= r.revised / r.brief <= RATIO_MAX + 1e-12:
            errs.append(f"{r.key}: {r.revised:g} is not within a factor of {RATIO_MAX:g} of the brief's {r.brief:g}")
    return errs


def toml_errors(revs: list[Revision]) -> list[str]:
    """spec/limits.toml holds each Milestone 1 figure of the table."""
    errs = []
    for r in revs:
        try:
            v = limit(r.key)
        except KeyError:
            errs.append(f"{r.key}: not in spec/limits.toml")
            continue
        if abs(v - r.revised) > 1e-9 * max(1.0, abs(v)):
            errs.append(f"{r.key}: spec/limits.toml holds {v:g}, the README {r.revised:g}")
    return errs


def table_text() -> str:
    """The table as CI prints it: each limit, the brief's figure beside the Milestone 1 one."""
    rows = [f"{r.key:34s} brief {r.brief:<10g} Milestone 1 {r.revised:<10g} {r.unit}"
            + ("   REVISED" if r.revised != r.brief else "") for r in revisions()]
    return "\n".join(rows)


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
    """Every value spec/README.md writes: the Milestone 1 column and the 'every other limit' table."""
    text = README.read_text() if text is None else text
    vals = {r.key: r.revised for r in revisions(text)}
    on = False
    for ln in text.splitlines():
        if ln.startswith("## "):
            on = "Every other limit" in ln
            continue
        t = [c.strip() for c in ln.strip().strip("|").split("|")]
        if on and len(t) == 3 and t[1].startswith("`") and t[1].endswith("`"):
            vals[t[0]] = tomllib.loads(f"v = {t[1][1:-1]}")["v"]
    return vals


def readme_errors(text: str | None = None) -> list[str]:
    """Differences between spec/README.md and spec/limits.toml, both ways."""
    want, have = readme_values(text), flat_limits()
    errs = [f"{k}: in spec/limits.toml ({have[k]!r}) but not in spec/README.md" for k in sorted(set(have) - set(want))]
    errs += [f"{k}: in spec/README.md but not in spec/limits.toml" for k in sorted(set(want) - set(have))]
    for k in sorted(set(want) & set(have)):
        a, b = want[k], have[k]
        same = a == b if not isinstance(b, (int, float)) or isinstance(b, bool) else \
            abs(float(a) - float(b)) <= 1e-12 * max(1.0, abs(float(b)))
        if not same:
            errs.append(f"{k}: spec/limits.toml holds {b!r}, spec/README.md {a!r}")
    return errs

