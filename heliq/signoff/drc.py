"""DRC runners: KLayout with the kit deck (each rule group the spec names, signoff.klayout_drc_groups), Magic in the
spec's DRC style (signoff.magic_drc_style), and our own checks (NPC, via cuts, latch-up). A run that did not finish
fails (heliq.runs.run_tool): its report is never read as a count. What the kit deck and Magic ran is read back
from their own output (the rules each group's report lists, the style Magic reports) and held to the spec."""
from __future__ import annotations

import json
import re
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import ROOT
from ..spec import limit
from ..tech import kit_file, rule, Layer
from . import check_gds, fresh_dir, klayout_cmd, layer_spec, need, run_magic, run_own_check, run_tool

# the own scripts each runner runs (the kit deck comes from the kit: kit_file("klayout_drc"))
NPC_DECK = ROOT / "flow" / "npc_check.drc"
VIA_SCRIPT = ROOT / "flow" / "via_redundancy.py"
LATCHUP_SCRIPT = ROOT / "flow" / "latchup_check.py"
MAGIC_DRC_TCL = ROOT / "flow" / "magic_drc.tcl"
DECK_VARIABLES = ("input", "top_cell", "report", "thr")  # the kit deck's run variables that are not group switches


@dataclass(frozen=True)
class DeckGroup:
    """One rule group of the kit deck, run with its own switch alone."""
    rules: int  # rules the deck ran: the categories its report lists (each group lists its own)
    violations: int  # items of its report
    report: str  # its report database


@dataclass(frozen=True)
class DrcResult:
    tool: str  # the tool and the deck or style it ran
    total: int  # violations (Magic: error tiles)
    by_rule: dict[str, int] = field(default_factory=dict)
    report: str = ""  # the report read (the kit deck: the folder of its groups' reports)
    groups: dict[str, DeckGroup] = field(default_factory=dict)  # the kit deck: each group it ran, in the spec's order
    style: str = ""  # Magic: the DRC style Magic reported after the check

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


def lyrdb_rules(path: Path) -> set[str]:
    """The rules a KLayout deck ran: the names in its report database's <categories> section, which KLayout
    fills with every category a rule wrote to, violations or none. A report without the section raises."""
    cats = ET.parse(path).getroot().find("categories")
    if cats is None:
        raise RuntimeError(f"{path}: no <categories> section: not a KLayout report database, no rule read from it")
    return {c.findtext("name", default="").strip().strip("'") for c in cats.findall("category")}


def lyrdb_counts(path: Path) -> Counter:
    """Violation count per category from a KLayout report database (its <item> elements)."""
    c: Counter = Counter()
    for it in lyrdb_items(path):
        cat = it.findtext("category", default="?").strip("'")
        c[cat] += 1
    return c


def _klayout(script: Path, gds: Path, cell: str, run_dir: Path, extra: dict[str, str], tool: str) -> DrcResult:
    """One of our own KLayout scripts on `cell` (it writes its done file last: run_own_check): its report
    database read per category."""
    check_gds(gds, cell)
    run_dir = fresh_dir(run_dir)
    report = run_dir / f"{cell}.lyrdb"
    run_own_check(script, gds, cell, run_dir, {"report": str(report), **extra})
    if not report.exists():
        raise RuntimeError(f"{tool}: no report written; see {run_dir / 'klayout.log'}")
    c = lyrdb_counts(report)
    return DrcResult(tool, sum(c.values()), dict(c), str(report))


def deck_groups(reports: dict[str, Path]) -> tuple[dict[str, int], dict[str, DeckGroup]]:
    """(violations per rule, each group's DeckGroup) from the report of each group's run. Raises when a group ran
    no rule (its switch was not read: the deck skips a group silently), when two groups list one rule (the runs
    did not each run their own group), or when a violation falls in no rule its run lists."""
    by_rule: dict[str, int] = {}
    groups: dict[str, DeckGroup] = {}
    owner: dict[str, str] = {}
    for g, report in reports.items():
        rules, c = lyrdb_rules(report), lyrdb_counts(report)
        if not rules:
            raise RuntimeError(f"the kit deck ran no rule with {g}=true ({report}): the group {g} was not run")
        both = sorted(r for r in rules if r in owner)
        if both:
            raise RuntimeError(f"group {g} lists rules group {owner[both[0]]} lists too ({both[:3]}): the runs "
                               f"did not each run their own group")
        stray = sorted(set(c) - rules)
        if stray:
            raise RuntimeError(f"{report}: violations of {stray}, which its run does not list as rules")
        owner.update(dict.fromkeys(rules, g))
        by_rule.update(c)
        groups[g] = DeckGroup(len(rules), sum(c.values()), str(report))
    return by_rule, groups


def klayout_drc(gds: Path, cell: str, run_dir: Path) -> DrcResult:
    """The kit's KLayout deck on `cell`, once per rule group the spec names (signoff.klayout_drc_groups), with that
    group's switch the only one on: each run's report lists the rules it ran, so a group the deck did not run
    fails here (deck_groups) instead of passing as 0 violations. The groups are independent in the deck; their
    union is the deck run with every switch on (tests/test_drc_groups.py compares the two)."""
    deck = kit_file("klayout_drc")
    names = limit("signoff.klayout_drc_groups")
    if not names or len(set(names)) != len(names) or \
            not all(re.fullmatch(r"[a-z_]+", str(g)) and g not in DECK_VARIABLES for g in names):
        raise ValueError(f"signoff.klayout_drc_groups = {names!r}: the deck's switch names, one word each "
                         f"(lower case), each once, none of {DECK_VARIABLES}")
    check_gds(gds, cell)
    run_dir = fresh_dir(run_dir)
    reports = {}
    for g in names:
        sub = fresh_dir(run_dir / g)
        reports[g] = sub / f"{cell}.lyrdb"
        # the kit's deck writes no done file: KLayout stopped by an error part-way raises here (exit status 1)
        run_tool(klayout_cmd(deck, gds, cell, {"report": str(reports[g]), g: "true", "thr": "1"}), sub, "klayout.log")
        if not reports[g].exists():
            raise RuntimeError(f"klayout {deck.name} ({g}): no report written; see {sub / 'klayout.log'}")
    by_rule, groups = deck_groups(reports)
    return DrcResult(f"klayout {deck.name}", sum(by_rule.values()), by_rule, str(run_dir), groups)


def npc_check(gds: Path, cell: str, run_dir: Path) -> DrcResult:
    return _klayout(NPC_DECK, gds, cell, run_dir,
                    {"npc_enc": str(rule(Layer.NPC, "enc", Layer.LICON))}, "npc check")


def via_redundancy(gds: Path, cell: str, run_dir: Path) -> DrcResult:
    """Own check: every via between two wide wires (tech.WIDE_WIRE) has signoff.via_cuts_min cuts."""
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


def magic_env(gds: Path, cell: str, out: Path) -> dict[str, str]:
    """flow/magic_drc.tcl's environment: the layout, its cell, the JSON to write and the spec's DRC style."""
    return {"GDS": str(Path(gds).resolve()), "CELL": cell, "OUT": str(out), "STYLE": limit("signoff.magic_drc_style")}


def magic_style(d: dict) -> str:
    """The DRC style flow/magic_drc.tcl's JSON reports (Magic's own read-back), which must be the spec's: a run in
    another style (Magic's default drc(fast) lacks the latch-up and tap rules) raises, never a pass."""
    style, want = need(d, "style", "magic drc JSON"), limit("signoff.magic_drc_style")
    if style != want:
        raise RuntimeError(f"magic drc ran style {style!r}, the spec's is {want!r} (signoff.magic_drc_style)")
    return style


def magic_drc(gds: Path, cell: str, run_dir: Path) -> DrcResult:
    check_gds(gds, cell)
    run_dir = fresh_dir(run_dir)
    out = run_dir / "drc.json"
    run_magic(MAGIC_DRC_TCL, run_dir, "magic.log", magic_env(gds, cell, out))
    if not out.exists():
        raise RuntimeError(f"magic drc wrote no result; see {run_dir / 'magic.log'}")
    return magic_drc_result(json.loads(out.read_text()), str(out))


def magic_drc_result(d: dict, report: str = "") -> DrcResult:
    """The result of flow/magic_drc.tcl's JSON: its style (the spec's: magic_style), its total, and the count of
    each rule, which must add up to that total (a rule listed twice or a count lost raises rather than reads as
    fewer errors)."""
    style = magic_style(d)
    total = int(need(d, "total", "magic drc JSON"))
    by_rule: dict[str, int] = {}
    for r in need(d, "rules", "magic drc JSON"):
        why, n = need(r, "rule", "magic drc JSON rule"), int(need(r, "count", "magic drc JSON rule"))
        if why in by_rule:
            raise RuntimeError(f"magic drc JSON lists rule {why!r} twice")
        by_rule[why] = n
    if sum(by_rule.values()) != total:
        raise RuntimeError(f"magic drc JSON: the rules count {sum(by_rule.values())} errors, its total is {total}")
    return DrcResult(f"magic {style}", total, by_rule, report, style=style)
