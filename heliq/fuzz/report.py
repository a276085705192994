"""The fuzz report: views/fuzz/fuzz.md (short) and views/fuzz/fuzz.json (every failure with its parameters)."""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .. import ROOT
from .gen import Generated
from .run import ARRAY_NAME, SetResult

VIEWS = ROOT / "views" / "fuzz"


@dataclass(frozen=True)
class PrimitiveReport:
    primitive: str
    seed: int
    tried: int  # valid sets drawn or failing to draw
    rejected: int  # sampled sets refused at construction (not tried)
    rejected_why: dict[str, int]
    clean: int
    failures: list[dict] = field(default_factory=list)  # in draw order: name, gates, params, counts, errors
    array_markers: dict[str, int] = field(default_factory=dict)  # markers in no set's box, per gate
    areas_um2: dict[str, float] = field(default_factory=dict)  # min / median / max cell area of the sets drawn
    largest: dict = field(default_factory=dict)  # the largest set: name, area, latch-up farthest n / p (um)
    seconds: float = field(default=0.0, compare=False)  # wall time (printed, kept out of the views)

    @property
    def ok(self) -> bool:
        return self.clean == self.tried and not self.array_markers


def areas(g: Generated) -> dict[str, float]:
    a = sorted(c.bbox.w * c.bbox.h for c in g.cells)
    return {"min": round(a[0], 1), "median": round(a[len(a) // 2], 1), "max": round(a[-1], 1)} if a else {}


def summarize(g: Generated, results: list[SetResult], seconds: float,
              largest: dict | None = None) -> PrimitiveReport:
    fails = [{"name": f.name, "gates": ["draw"], "params": f.params, "counts": {}, "errors": [f.error]}
             for f in g.draw_failures]
    fails += [{"name": r.name, "gates": list(r.failed_gates), "params": r.params, "counts": r.counts,
               "by_rule": r.by_rule, "errors": list(r.errors)} for r in results if not r.ok and r.name != ARRAY_NAME]
    fails.sort(key=lambda f: f["name"])
    arr = next((r.counts for r in results if r.name == ARRAY_NAME), {})
    clean = sum(r.ok for r in results if r.name != ARRAY_NAME)
    return PrimitiveReport(g.primitive, g.seed, g.tried, g.rejected,
                           g.rejected_why, clean, fails, {k: v for k, v in arr.items() if v}, areas(g),
                           largest or {}, round(seconds, 1))


def markdown(reports: list[PrimitiveReport]) -> str:
    out = ["# Sign-off fuzz", "",
           "Random valid parameter sets per layout primitive (fixed seed), each drawn and checked: KLayout kit DRC,",
           "Magic DRC, NPC, via redundancy, latch-up, LVS. Written by `make fuzz` (`python -m heliq fuzz`).", "",
           "| primitive | seed | sets tried | rejected at construction | clean | failed | area min / median / max, um^2 "
           "| largest set: latch-up farthest n / p, um |",
           "|---|---|---|---|---|---|---|---|"]
    for r in reports:
        a, big = r.areas_um2, r.largest
        lu = (f"{big['name']} ({big['area_um2']:g} um^2): {_um(big['farthest_n_um'])} / {_um(big['farthest_p_um'])}"
              if big else "-")
        out.append(f"| {r.primitive} | {r.seed} | {r.tried} | {r.rejected} | {r.clean} | {len(r.failures)} "
                   f"| {a.get('min', '-')} / {a.get('median', '-')} / {a.get('max', '-')} | {lu} |")
    for r in reports:
        out += ["", f"## {r.primitive}", ""]
        if r.rejected_why:
            top = sorted(r.rejected_why.items(), key=lambda kv: -kv[1])[:3]
            out.append("Rejected at construction, most often: " + "; ".join(f"{why} ({k})" for why, k in top) + ".")
            out.append("")
        if r.array_markers:
            out += [f"Markers in no set's box (a failure of the array): {r.array_markers}.", ""]
        if not r.failures:
            out.append("Every set clean.")
            continue
        by_gate: dict[str, int] = {}
        for f in r.failures:
            for gname in f["gates"]:
                by_gate[gname] = by_gate.get(gname, 0) + 1
        f = r.failures[0]
        out += [f"Failing sets per gate: {', '.join(f'{k} {v}' for k, v in sorted(by_gate.items()))}.", "",
                f"First failure: `{f['name']}`, gates {', '.join(f['gates'])}, counts {json.dumps(f['counts'])}"
                + (f", by rule {json.dumps(f.get('by_rule', {}))}" if f.get("by_rule") else "")
                + (f", errors {f['errors']}" if f["errors"] else "") + ".", "",
                "```json", json.dumps(f["params"]), "```"]
    return "\n".join(out) + "\n"


def _um(v) -> str:
    return "no such diffusion" if v == 0.0 else "no tap" if v is None else f"{v:.2f}"


def write_report(reports: list[PrimitiveReport], out_dir: Path = VIEWS) -> tuple[Path, Path]:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    md, js = out_dir / "fuzz.md", out_dir / "fuzz.json"
    md.write_text(markdown(reports))
    js.write_text(_json_text({r.primitive: {k: v for k, v in dict(asdict(r), ok=r.ok).items() if k != "seconds"}
                              for r in reports}))
    return md, js


def _json_text(prims: dict) -> str:
    """{"primitives": {...}} with one failure a line (readable diffs); well-formed or raise."""
    parts = []
    for name, d in prims.items():
        head = {k: v for k, v in d.items() if k != "failures"}
        rows = ",".join("\n    " + json.dumps(f) for f in d["failures"])
        parts.append(f'  {json.dumps(name)}: ' + json.dumps(head)[:-1] + ', "failures": ['
                     + rows + ("\n  ]}" if rows else "]}"))
    text = '{"primitives": {\n' + ",\n".join(parts) + "\n}}\n"
    json.loads(text)
    return text
