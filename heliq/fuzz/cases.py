"""Regression cases of the fuzz: tests/cases/fuzz/<primitive>.json.

{"primitive": ..., "failed": [{"note", "params"}], "rejected": [{"note", "params", "raises"}]}
A "failed" set once drew with a sign-off failure (or failed to draw): it must now draw and sign off
clean. A "rejected" set once drew badly and is now refused: its params class must raise ValueError
matching "raises" at construction. Params are full params_to_dict dicts, independent of defaults.
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT

CASES = ROOT / "tests" / "cases" / "fuzz"


@dataclass(frozen=True)
class Case:
    note: str
    params: dict
    raises: str = ""  # rejected cases: a regex of the ValueError's message


def path(primitive: str) -> Path:
    return CASES / f"{primitive}.json"


def load(primitive: str) -> tuple[list[Case], list[Case]]:
    """(failed, rejected) cases of one primitive; none when it has no file."""
    p = path(primitive)
    if not p.exists():
        return [], []
    d = json.loads(p.read_text())
    if d.get("primitive") != primitive:
        raise ValueError(f"{p}: primitive {d.get('primitive')!r}, expected {primitive!r}")
    return ([Case(c["note"], c["params"]) for c in d.get("failed", [])],
            [Case(c["note"], c["params"], c["raises"]) for c in d.get("rejected", [])])


def keep(primitive: str, new: list[Case]) -> list[Case]:
    """Add failed sets to the primitive's file unless their params are there already; returns those added."""
    failed, rejected = load(primitive)
    seen = {json.dumps(c.params, sort_keys=True) for c in failed + rejected}
    added = []
    for c in new:
        k = json.dumps(c.params, sort_keys=True)
        if k not in seen:
            seen.add(k)
            added.append(c)
    if added:
        save(primitive, failed + added, rejected)
    return added


def save(primitive: str, failed: list[Case], rejected: list[Case]) -> Path:
    p = path(primitive)
    p.parent.mkdir(parents=True, exist_ok=True)
    def block(key, rows):  # one case a line
        return f' "{key}": [' + ",".join("\n  " + json.dumps(r) for r in rows) + ("\n ]" if rows else "]")

    text = "\n".join(["{", f' "primitive": {json.dumps(primitive)},',
                       block("failed", [{"note": c.note, "params": c.params} for c in failed]) + ",",
                       block("rejected", [{"note": c.note, "params": c.params, "raises": c.raises} for c in rejected]),
                       "}", ""])
    json.loads(text)  # well-formed, or raise before writing
    p.write_text(text)
    return p
