"""`python -m heliq fuzz`: per primitive, n random valid sets drawn and signed off under
build/runs/fuzz/<primitive>/, the report in views/fuzz/, and the first failing set of each kind
kept as a regression case in tests/cases/fuzz/<primitive>.json."""
from __future__ import annotations

import time

from .. import ROOT
from . import cases
from .gen import DEFAULT_SEED, REGISTRY, generate, reason_text
from .report import PrimitiveReport, summarize, write_report
from .run import sign_off

RUNS = ROOT / "build" / "runs" / "fuzz"


def largest(g, run_dir) -> dict:
    """The largest set drawn and the latch-up distances measured on it alone (its own GDS from sign_off)."""
    from ..signoff.drc import latchup_check

    if not g.cells:
        return {}
    c = max(g.cells, key=lambda c: c.bbox.w * c.bbox.h)
    r = latchup_check(run_dir / "sets" / c.name / f"{c.name}.gds", c.name, run_dir / "largest_latchup")
    return {"name": c.name, "area_um2": round(c.bbox.w * c.bbox.h, 1), "farthest_n_um": r.farthest_n_um,
            "farthest_p_um": r.farthest_p_um}


def fuzz_primitive(prim: str, n: int, seed: int = DEFAULT_SEED) -> PrimitiveReport:
    t = time.monotonic()
    g = generate(prim, n, seed)
    results = sign_off(g.cells, RUNS / prim) if g.cells else []
    return summarize(g, results, time.monotonic() - t, largest(g, RUNS / prim))


def failure_kind(f: dict) -> tuple:
    """What went wrong, without the numbers: failed gates, the rules that fired, the drawing error."""
    return (tuple(f["gates"]), tuple(sorted(f.get("by_rule", {}))), tuple(reason_text(e) for e in f["errors"]))


def keep_failures(rep: PrimitiveReport) -> list[cases.Case]:
    """The first failing set of each kind of failure (failure_kind), added to the regression cases."""
    firsts: dict[tuple, dict] = {}
    for f in rep.failures:
        firsts.setdefault(failure_kind(f), f)
    new = [cases.Case(f"fuzz seed {rep.seed} {f['name']}: failed {', '.join(f['gates'])}: "
                      + "; ".join([f"{k} x{v}" for k, v in f.get("by_rule", {}).items()] + f["errors"]), f["params"])
           for f in firsts.values()]
    return cases.keep(rep.primitive, new)


def main(n: int, seed: int = DEFAULT_SEED, only: list[str] | None = None, keep: bool = True) -> int:
    prims = only or list(REGISTRY)
    bad = sorted(set(prims) - set(REGISTRY))
    if bad:
        raise SystemExit(f"unknown primitive(s) {bad}: legal values are {sorted(REGISTRY)}")
    reports = []
    for prim in prims:
        rep = fuzz_primitive(prim, n, seed)
        reports.append(rep)
        kept = keep_failures(rep) if keep else []
        print(f"fuzz {prim}: seed {seed}, {rep.tried} tried, {rep.rejected} rejected at construction, "
              f"{rep.clean} clean, {len(rep.failures)} failed, {rep.seconds:.0f} s"
              + (f"; kept {len(kept)} new regression case(s) in {cases.path(prim).relative_to(ROOT)}" if kept else ""),
              flush=True)
    md, js = write_report(reports)
    print(f"wrote {md.relative_to(ROOT)}, {js.relative_to(ROOT)}")
    return 0 if all(r.ok for r in reports) else 1
