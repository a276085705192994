"""DRC runners: KLayout with the kit deck (feol, beol, offgrid), Magic drc(full), and our NPC check."""
from __future__ import annotations

import json
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import ROOT
from ..tech import kit_file, rule, Layer
from . import check_gds, fresh_dir, magic_cmd, run_tool


@dataclass(frozen=True)
class DrcResult:
    tool: str
    total: int
    by_rule: dict[str, int] = field(default_factory=dict)
    report: str = ""

    @property
    def clean(self) -> bool:
        return self.total == 0


def lyrdb_counts(path: Path) -> Counter:
    """Violation count per category from a KLayout report database (its <item> elements)."""
    root = ET.parse(path).getroot()
    c: Counter = Counter()
    items = root.find("items")
    for it in (items if items is not None else []):
        cat = it.findtext("category", default="?").strip("'")
        c[cat] += 1
    return c


def _klayout(deck: Path, gds: Path, cell: str, run_dir: Path, extra: dict[str, str], tool: str) -> DrcResult:
    check_gds(gds, cell)
    run_dir = fresh_dir(run_dir)
    report = run_dir / f"{cell}.lyrdb"
    cmd = ["klayout", "-b", "-r", str(deck), "-rd", f"input={Path(gds).resolve()}", "-rd", f"top_cell={cell}",
           "-rd", f"report={report}"]
    for k, v in extra.items():
        cmd += ["-rd", f"{k}={v}"]
    proc = run_tool(cmd, run_dir, "klayout.log")
    if not report.exists():
        raise RuntimeError(f"{tool}: no report written (exit {proc.returncode}); see {run_dir / 'klayout.log'}")
    c = lyrdb_counts(report)
    return DrcResult(tool, sum(c.values()), dict(c), str(report))


def klayout_drc(gds: Path, cell: str, run_dir: Path) -> DrcResult:
    deck = kit_file("klayout_drc")
    return _klayout(deck, gds, cell, run_dir, {"feol": "true", "beol": "true", "offgrid": "true", "thr": "1"},
                    "klayout sky130A_mr.drc")


def npc_check(gds: Path, cell: str, run_dir: Path) -> DrcResult:
    return _klayout(ROOT / "flow" / "npc_check.drc", gds, cell, run_dir,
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
    return _klayout(ROOT / "flow" / "via_redundancy.py", gds, cell, run_dir,
                    {"min_cuts": str(limit("signoff.via_cuts_min")), "stack": ",".join(parts)}, "via redundancy")


@dataclass(frozen=True)
class LatchupResult:
    total: int  # diffusion regions beyond the rule
    farthest_n_um: float | None  # n-diffusion to the nearest p-tap (None: no p-tap at all)
    farthest_p_um: float | None  # p-diffusion to the nearest n-tap
    limit_um: float
    report: str = ""


def latchup_check(gds: Path, cell: str, run_dir: Path) -> LatchupResult:
    """Own check: the largest diffusion-to-tap distance of each kind (LU.2 / LU.3), from JSON."""
    check_gds(gds, cell)
    run_dir = fresh_dir(run_dir)
    report, js = run_dir / f"{cell}.lyrdb", run_dir / "latchup.json"
    lim = rule(Layer.DIFF, "latchup", Layer.TAP)
    lay = ",".join(f"{n}:{l.gds[0]}/{l.gds[1]}" for n, l in (("diff", Layer.DIFF), ("tap", Layer.TAP),
                                                              ("nwell", Layer.NWELL), ("nsdm", Layer.NSDM),
                                                              ("psdm", Layer.PSDM), ("licon", Layer.LICON)))
    cmd = ["klayout", "-b", "-r", str(ROOT / "flow" / "latchup_check.py"), "-rd", f"input={Path(gds).resolve()}",
           "-rd", f"top_cell={cell}", "-rd", f"report={report}", "-rd", f"json={js}", "-rd", f"max_um={lim:g}",
           "-rd", f"layers={lay}"]
    run_tool(cmd, run_dir, "klayout.log")
    if not js.exists():
        raise RuntimeError(f"latch-up check wrote no result; see {run_dir / 'klayout.log'}")
    d = json.loads(js.read_text())
    n, p = d["LU.2"], d["LU.3"]
    total = n["violations"] + p["violations"] + (n["diffusions"] > 0 and n["farthest_um"] is None) + \
        (p["diffusions"] > 0 and p["farthest_um"] is None)
    return LatchupResult(total, n["farthest_um"], p["farthest_um"], lim, str(report))


def magic_drc(gds: Path, cell: str, run_dir: Path) -> DrcResult:
    check_gds(gds, cell)
    run_dir = fresh_dir(run_dir)
    out = run_dir / "drc.json"
    run_tool(magic_cmd(ROOT / "flow" / "magic_drc.tcl"), run_dir, "magic.log",
             {"GDS": str(Path(gds).resolve()), "CELL": cell, "OUT": str(out)})
    if not out.exists():  # magic exits 0 whatever happens: the missing JSON is the failure
        raise RuntimeError(f"magic drc wrote no result; see {run_dir / 'magic.log'}")
    d = json.loads(out.read_text())
    return DrcResult("magic drc(full)", int(d["total"]), {r["rule"]: int(r["count"]) for r in d["rules"]}, str(out))
