"""DRC runners: KLayout with the kit deck (feol, beol, offgrid), Magic drc(full), and our own checks (NPC, via
cuts, latch-up). A run that did not finish fails (heliq.runs.run_tool): its report is never read as a count."""
from __future__ import annotations

import json
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import ROOT
from ..tech import kit_file, rule, Layer
from . import check_gds, fresh_dir, klayout_cmd, layer_spec, need, run_magic, run_own_check, run_tool

# the own scripts each runner runs (the kit deck comes from the kit: kit_file("klayout_drc"))
NPC_DECK = ROOT / "flow" / "npc_check.drc"
VIA_SCRIPT = ROOT / "flow" / "via_redundancy.py"
LATCHUP_SCRIPT = ROOT / "flow" / "latchup_check.py"
MAGIC_DRC_TCL = ROOT / "flow" / "magic_drc.tcl"


@dataclass(frozen=True)
class DrcResult:
    tool: str
    total: int
    by_rule: dict[str, int] = field(default_factory=dict)
    report: str = ""

    @property
    def clean(self) -> bool:
        return self.total == 0


def lyrdb_items(path: Path) -> ET.Element:
    """The <items> section of a KLayout report database. KLayout writes it always (empty when clean):
    a report without it is no report, never a count of zero."""
    items = ET.parse(path).getroot().find("items")
    if items is None:
        raise RuntimeError(f"{path}: no <items> section: not a KLayout report database, no count read from it")
    return items


def lyrdb_counts(path: Path) -> Counter:
    """Violation count per category from a KLayout report database (its <item> elements)."""
    c: Counter = Counter()
    for it in lyrdb_items(path):
        cat = it.findtext("category", default="?").strip("'")
        c[cat] += 1
    return c


def _klayout(deck: Path, gds: Path, cell: str, run_dir: Path, extra: dict[str, str], tool: str,
             own: bool = True) -> DrcResult:
    """One KLayout deck or script on `cell`: its report database read per category. The kit's deck (own False)
    finishes when KLayout exits 0; our own scripts also write `done` (run_own_check)."""
    check_gds(gds, cell)
    run_dir = fresh_dir(run_dir)
    report = run_dir / f"{cell}.lyrdb"
    if own:
        run_own_check(deck, gds, cell, run_dir, {"report": str(report), **extra})
    else:  # KLayout stopped by an error part-way raises here (exit status 1)
        run_tool(klayout_cmd(deck, gds, cell, {"report": str(report), **extra}), run_dir, "klayout.log")
    if not report.exists():
        raise RuntimeError(f"{tool}: no report written; see {run_dir / 'klayout.log'}")
    c = lyrdb_counts(report)
    return DrcResult(tool, sum(c.values()), dict(c), str(report))


def klayout_drc(gds: Path, cell: str, run_dir: Path) -> DrcResult:
    deck = kit_file("klayout_drc")
    return _klayout(deck, gds, cell, run_dir, {"feol": "true", "beol": "true", "offgrid": "true", "thr": "1"},
                    "klayout sky130A_mr.drc", own=False)


def npc_check(gds: Path, cell: str, run_dir: Path) -> DrcResult:
    return _klayout(NPC_DECK, gds, cell, run_dir,
                    {"npc_enc": str(rule(Layer.NPC, "enc", Layer.LICON))}, "npc check")


def via_redundancy(gds: Path, cell: str, run_dir: Path) -> DrcResult:
    """Own check: every via between two wide wires (tech.WIDE_WIRE) has signoff.via_cuts_min cuts."""
    from ..spec import limit
    from ..tech import VIA_STACK, WIDE_WIRE

    parts = []
    for metal, cut in VIA_STACK:
        l, d = metal.gds
        parts.append(f"{metal.name.lower()}:{l}/{d}:{WIDE_WIRE[metal]:g}")
        if cut is not None:
            cl, cd = cut.gds
            parts.append(f"{cut.name.lower()}:{cl}/{cd}")
    return _klayout(VIA_SCRIPT, gds, cell, run_dir,
                    {"min_cuts": str(limit("signoff.via_cuts_min")), "stack": ",".join(parts)}, "via redundancy")


@dataclass(frozen=True)
class LatchupResult:
    total: int  # diffusion regions beyond the rule
    farthest_n_um: float | None  # n-diffusion to the nearest p-tap (None: no p-tap at all)
    farthest_p_um: float | None  # p-diffusion to the nearest n-tap
    limit_um: float
    report: str = ""


LATCHUP_LAYERS = (("diff", Layer.DIFF), ("tap", Layer.TAP), ("nwell", Layer.NWELL), ("nsdm", Layer.NSDM),
                  ("psdm", Layer.PSDM), ("licon", Layer.LICON))


def latchup_result(d: dict, lim: float, report: str = "") -> LatchupResult:
    """The verdict of flow/latchup_check.py's JSON: LU.2 (n-diffusion to p-tap) and LU.3 (p-diffusion to
    n-tap), each its regions beyond `lim` plus one when it has diffusion but no tap of the other kind at
    all (farthest None). A kind missing a figure, or whose farthest distance and violation count disagree
    about `lim`, raises: the check's output is not read as a pass."""
    out = {}
    for kind in ("LU.2", "LU.3"):
        k = need(d, kind, "latch-up JSON")
        viol, diffs, far = (need(k, f, f"latch-up JSON {kind}") for f in ("violations", "diffusions", "farthest_um"))
        if far is not None and (far > lim + 1e-9) != (viol > 0):
            raise RuntimeError(f"latch-up JSON {kind}: farthest {far} um against the rule's {lim:g} um, but "
                               f"{viol} regions beyond it: the check's output is inconsistent")
        out[kind] = (viol + (diffs > 0 and far is None), far)
    (tn, fn), (tp, fp) = out["LU.2"], out["LU.3"]
    return LatchupResult(int(tn + tp), fn, fp, lim, report)


def latchup_check(gds: Path, cell: str, run_dir: Path) -> LatchupResult:
    """Own check: the largest diffusion-to-tap distance of each kind (LU.2 / LU.3), from JSON."""
    check_gds(gds, cell)
    run_dir = fresh_dir(run_dir)
    report, js = run_dir / f"{cell}.lyrdb", run_dir / "latchup.json"
    lim = rule(Layer.DIFF, "latchup", Layer.TAP)
    run_own_check(LATCHUP_SCRIPT, gds, cell, run_dir, {"report": str(report), "json": str(js), "max_um": f"{lim:g}",
                                                       "layers": layer_spec(LATCHUP_LAYERS)})
    if not js.exists():
        raise RuntimeError(f"latch-up check wrote no result; see {run_dir / 'klayout.log'}")
    return latchup_result(json.loads(js.read_text()), lim, str(report))


def magic_drc(gds: Path, cell: str, run_dir: Path) -> DrcResult:
    check_gds(gds, cell)
    run_dir = fresh_dir(run_dir)
    out = run_dir / "drc.json"
    run_magic(MAGIC_DRC_TCL, run_dir, "magic.log", {"GDS": str(Path(gds).resolve()), "CELL": cell, "OUT": str(out)})
    if not out.exists():
        raise RuntimeError(f"magic drc wrote no result; see {run_dir / 'magic.log'}")
    return magic_drc_result(json.loads(out.read_text()), str(out))


def magic_drc_result(d: dict, report: str = "") -> DrcResult:
    """The result of flow/magic_drc.tcl's JSON: its total, and the count of each rule, which must add up
    to that total (a rule listed twice or a count lost raises rather than reads as fewer errors)."""
    total = int(need(d, "total", "magic drc JSON"))
    by_rule: dict[str, int] = {}
    for r in need(d, "rules", "magic drc JSON"):
        why, n = need(r, "rule", "magic drc JSON rule"), int(need(r, "count", "magic drc JSON rule"))
        if why in by_rule:
            raise RuntimeError(f"magic drc JSON lists rule {why!r} twice")
        by_rule[why] = n
    if sum(by_rule.values()) != total:
        raise RuntimeError(f"magic drc JSON: the rules count {sum(by_rule.values())} errors, its total is {total}")
    return DrcResult("magic drc(full)", total, by_rule, report)
