"""The sign-off gates run the deck groups and the Magic styles they claim, and say what they ran (issue 51).

- The kit's KLayout deck skips a rule group whose switch is not given, silently: with `offgrid` dropped from its
  run variables it reported 0 violations on an off-grid shape and the report still read "feol+beol+offgrid".
  heliq.signoff.drc.klayout_drc now runs each group of the spec (signoff.klayout_drc_groups) with its own switch
  alone, and reads from each run's report database the rules it ran (its <categories>): a group that ran no
  rule, or two groups listing one rule, fails (deck_groups). The report row names the groups and their rule
  counts from the record (klayout_row), never typed.
- Magic takes the spec's DRC style (signoff.magic_drc_style) and its extract style (signoff.magic_extract_style)
  and reports them back (`drc list style`, `extract list style`); a run in another style fails. Magic keeps its
  current style when asked for one it does not know, so only the read-back holds the claim.
- For each named group and style, a damaged layout that only it catches, run through the gate:
  feol: two poly bars 5 nm closer than poly.2; beol: two met1 bars 5 nm closer than m1.2; offgrid: the lone met1
  square of shared/cases/c-offgrid (README copied to tests/fixtures/c-offgrid, layout derived by its recipe) and
  the same square 1 nm off the grid on each side; each fails in its own group alone, and at the limit (spacing
  exactly the rule, square on the grid) every group passes. drc(full): a lone n-well without a tap (nwell.4) fails
  in drc(full) and passes in Magic's default drc(fast). The extract style: the PEX figures in the spec's style lie
  between those of the kit's RC-corner variants ngspice(lrlc) and ngspice(hrhc).
- Independent deck run: the kit deck run once with every switch on (its own command line) on a layout holding all
  three faults lists the union of the groups' rules and the same violations as the gate's three runs.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from conftest import needs_kit, table_rows
from damage import add_pair, add_rects
from heliq import ROOT
from heliq.runs import run_tool
from heliq.signoff import drc, klayout_cmd, lvs
from heliq.signoff.drc import deck_groups, lyrdb_counts, lyrdb_rules, magic_style
from heliq.signoff.lvs import extract_style
from heliq.spec import limit
from heliq.tech import Layer, kit_file, rule
from heliq.views import signoff_md as md

FIXTURE = ROOT / "tests" / "fixtures" / "c-offgrid"
GROUPS = limit("signoff.klayout_drc_groups")


def spec_with(monkeypatch, module, key: str, value) -> None:
    """`module`'s limit() with the spec key `key` read as `value` (every other key as the spec has it)."""
    monkeypatch.setattr(module, "limit", lambda k: value if k == key else limit(k))


# ---------------------------------------------------------------- the groups' reports, crafted
def lyrdb(path: Path, rules, items=()) -> Path:
    """A KLayout report database listing `rules` as its categories and one item per name in `items`."""
    cats = "".join(f"<category><name>{r}</name><description>{r}</description><categories/></category>"
                   for r in rules)
    its = "".join(f"<item><category>'{c}'</category><cell>top</cell><values/></item>" for c in items)
    path.write_text(f"<?xml version='1.0'?><report-database><categories>{cats}</categories><cells/>"
                    f"<items>{its}</items></report-database>")
    return path


def reports(tmp_path, **spec) -> dict[str, Path]:
    """{group: report}, each group given as (rules, items)."""
    return {g: lyrdb(tmp_path / f"{g}.lyrdb", *v) for g, v in spec.items()}


def test_deck_groups_reads_each_group_s_rules_and_violations(tmp_path):
    by_rule, groups = deck_groups(reports(tmp_path, feol=(["poly.2", "diff.1"], ["poly.2"]),
                                          beol=(["m1.2"], ["m1.2", "m1.2"]), offgrid=(["m1_OFFGRID"], [])))
    assert by_rule == {"poly.2": 1, "m1.2": 2}
    assert [(g, v.rules, v.violations) for g, v in groups.items()] == [("feol", 2, 1), ("beol", 1, 2),
                                                                       ("offgrid", 1, 0)]


@pytest.mark.parametrize("empty", GROUPS)
def test_a_group_that_ran_no_rule_fails(tmp_path, empty):
    """One group's run lists no rule (its switch not read), the others do: raise, whichever group it is."""
    spec = {g: ([f"{g}.1"], []) for g in GROUPS} | {empty: ([], [])}
    with pytest.raises(RuntimeError, match=f"ran no rule with {empty}=true"):
        deck_groups(reports(tmp_path, **spec))


@pytest.mark.parametrize("a, b", [(0, 1), (1, 2), (0, 2)])
def test_a_rule_listed_by_two_groups_fails(tmp_path, a, b):
    """Two runs list one rule (a run given more than its own switch): raise."""
    spec = {g: ([f"{g}.1"], []) for g in GROUPS}
    spec[GROUPS[b]] = ([f"{GROUPS[b]}.1", f"{GROUPS[a]}.1"], [])
    with pytest.raises(RuntimeError, match=f"group {GROUPS[b]} lists rules group {GROUPS[a]} lists too"):
        deck_groups(reports(tmp_path, **spec))


def test_a_violation_of_a_rule_its_run_does_not_list_fails(tmp_path):
    with pytest.raises(RuntimeError, match="violations of \\['m9.9'\\]"):
        deck_groups(reports(tmp_path, feol=(["poly.2"], ["poly.2"]), beol=(["m1.2"], ["m9.9"])))


@pytest.mark.parametrize("text", ["<report-database><items/></report-database>", "<report-database>"])
def test_a_report_without_its_categories_is_no_report(tmp_path, text):
    (tmp_path / "x.lyrdb").write_text(text)
    with pytest.raises(Exception):
        lyrdb_rules(tmp_path / "x.lyrdb")


# ---------------------------------------------------------------- the report's rows, worded from the records
def klayout_record(rules=(83, 78, 75), violations=(0, 0, 0), groups=GROUPS, total=None) -> dict:
    total = sum(violations) if total is None else total
    return {"tool": "klayout sky130A_mr.drc", "total": total, "ok": total == 0,
            "groups": {g: {"rules": n, "violations": v, "report": f"{g}.lyrdb"}
                       for g, n, v in zip(groups, rules, violations)}}


def test_the_klayout_row_names_what_each_group_ran():
    row = md.klayout_row(klayout_record((83, 78, 75)))
    assert row.startswith("| KLayout DRC (sky130A_mr.drc, each group run alone: feol 83 rules, beol 78 rules, "
                          "offgrid 75 rules) | 0 violations | 0 | pass |"), row
    assert "feol 7 rules, beol 9 rules, offgrid 11 rules" in md.klayout_row(klayout_record((7, 9, 11)))
    assert md.klayout_row(klayout_record(violations=(0, 0, 4))).endswith("| 4 violations | 0 | FAIL |")


@pytest.mark.parametrize("groups", [GROUPS[:2], GROUPS[1:], GROUPS + ["seal"], list(reversed(GROUPS)),
                                    ["feol", "beol", "ofgrid"]], ids=str)
def test_the_klayout_row_refuses_groups_other_than_the_spec_s(groups):
    with pytest.raises(RuntimeError, match="the spec's are"):
        md.klayout_row(klayout_record(rules=[5] * len(groups), violations=[0] * len(groups), groups=groups))


@pytest.mark.parametrize("i", range(3))
def test_the_klayout_row_refuses_a_group_that_ran_no_rule(i):
    rules = [83, 78, 75]
    rules[i] = 0
    with pytest.raises(RuntimeError, match="a group ran no rule"):
        md.klayout_row(klayout_record(rules))


@pytest.mark.parametrize("total", [3, 5])
def test_the_klayout_row_refuses_groups_that_do_not_add_up(total):
    with pytest.raises(RuntimeError, match="do not add up"):
        md.klayout_row(klayout_record(violations=(1, 2, 1), total=total))


@pytest.mark.parametrize("key", ["groups", "tool", "total", "ok"])
def test_the_klayout_row_refuses_a_record_without_a_field(key):
    x = klayout_record()
    del x[key]
    with pytest.raises(RuntimeError, match=repr(key)):
        md.klayout_row(x)


def test_the_magic_row_names_the_style_magic_reported():
    assert md.magic_row({"style": "drc(full)", "total": 2, "ok": False}) == \
        "| Magic DRC (style drc(full), as Magic reported it) | 2 violations | 0 | FAIL |"
    for style in ("drc(fast)", "drc(routing)", ""):
        with pytest.raises(RuntimeError, match="the spec's is 'drc\\(full\\)'"):
            md.magic_row({"style": style, "total": 0, "ok": True})
    with pytest.raises(RuntimeError, match="'style'"):
        md.magic_row({"total": 0, "ok": True})


def test_the_pex_sentence_names_the_extract_style_magic_reported():
    assert md.pex_style({"extract_style": "ngspice()"}) == "ngspice()"
    for style in ("ngspice(hrhc)", "ngspice(lrlc)", "ngspice(si)"):
        with pytest.raises(RuntimeError, match="the spec's is 'ngspice\\(\\)'"):
            md.pex_style({"extract_style": style})
    with pytest.raises(RuntimeError, match="'extract_style'"):
        md.pex_style({})


@pytest.mark.parametrize("module, key, read_back, styles", [
    (drc, "signoff.magic_drc_style", magic_style, ("drc(full)", "drc(fast)")),
    (lvs, "signoff.magic_extract_style", extract_style, ("ngspice()", "ngspice(hrhc)"))], ids=("drc", "extract"))
def test_the_reported_style_is_held_to_the_spec_s(monkeypatch, module, key, read_back, styles):
    """The style Magic reported passes only when it is the spec's, whichever of the two is the other style."""
    for read in styles:
        for want in styles:
            spec_with(monkeypatch, module, key, want)
            if read == want:
                assert read_back({"style": read}) == read
            else:
                with pytest.raises(RuntimeError, match=f"ran style '{re.escape(read)}'"):
                    read_back({"style": read})


def test_a_magic_json_without_its_style_is_refused():
    with pytest.raises(RuntimeError, match="'style'"):
        drc.magic_drc_result({"total": 0, "rules": []})
    with pytest.raises(RuntimeError, match="'style'"):
        extract_style({})


# ---------------------------------------------------------------- through the gates, with the kit
def offgrid_square(good_gds: Path, dst: Path, dx: float = 2.0025, dy: float = 2.0025) -> Path:
    """shared/cases/c-offgrid's recipe (tests/fixtures/c-offgrid/README.md): a lone 1 x 1 um met1 square whose
    lower-left corner lies dx right of the cell's left edge and dy above its top edge."""
    import gdstk

    (top,) = gdstk.read_gds(str(good_gds)).top_level()
    (x0, _), (_, y1) = top.bounding_box()
    x, y = x0 + dx, y1 + dy
    add_rects(good_gds, dst, Layer.MET1, [(x, y, x + 1.0, y + 1.0)])
    return dst


def readme_verdicts() -> list[str]:
    """The 'expected' column of tests/fixtures/c-offgrid/README.md's table (conftest.table_rows), row by row (three
    rows: only the first names a file, so case_rows does not read it)."""
    rows = table_rows(FIXTURE / "README.md")
    assert rows[0] == ["input", "gate", "expected"] and len(rows) == 4, rows
    return [r[2] for r in rows[1:]]


@pytest.fixture(scope="module")
def offgrid_case(good, test_dir):
    return offgrid_square(good[0], test_dir / "offgrid" / "gm_stage_offgrid_met1.gds")


@needs_kit
def test_the_c_offgrid_case_fails_the_klayout_gate_through_its_offgrid_rules(offgrid_case, test_dir):
    """README row 1: the gate fails, with the off-grid violations the kit deck gave (4 x m1_OFFGRID)."""
    want = readme_verdicts()[0]
    n, name = re.search(r"reports (\d+) x (\w+)", want).groups()
    assert want.startswith("fail")
    r = drc.klayout_drc(offgrid_case, "gm_stage", test_dir / "offgrid" / "gate")
    assert r.by_rule == {name: int(n)}
    assert [g for g, v in r.groups.items() if v.violations] == ["offgrid"]
    assert r.total > limit("signoff.klayout_drc_max")


@needs_kit
def test_the_c_offgrid_case_by_the_deck_s_own_command_line(offgrid_case, test_dir):
    """README rows 1 and 2: the kit deck with every switch on flags the square; without offgrid, 0 violations."""
    want = readme_verdicts()
    n, name = re.search(r"reports (\d+) x (\w+)", want[0]).groups()
    assert want[1].startswith("0 violations")
    deck = kit_file("klayout_drc")
    for switches, expect in (({g: "true" for g in GROUPS}, {name: int(n)}), ({"feol": "true", "beol": "true"}, {})):
        run = test_dir / "offgrid" / ("own_" + "_".join(switches))
        run.mkdir(parents=True, exist_ok=True)
        rep = run / "gm_stage.lyrdb"
        run_tool(klayout_cmd(deck, offgrid_case, "gm_stage", {"report": str(rep), "thr": "1", **switches}), run,
                 "klayout.log")
        assert dict(lyrdb_counts(rep)) == expect, switches


@needs_kit
def test_the_c_offgrid_case_passes_magic(offgrid_case, test_dir):
    """README row 3: Magic's DRC does not flag the off-grid square: the KLayout gate alone holds the grid."""
    assert readme_verdicts()[2].startswith("0 violations")
    assert drc.magic_drc(offgrid_case, "gm_stage", test_dir / "offgrid" / "magic").total == 0


def _fault(good_gds: Path, cell, dst: Path, kind: str, shift: float = 0.0) -> Path:
    """One damaged layout: a bar pair placed 2 um above the cell (and `shift` right), where nothing else is, or
    a met1 square placed by the c-offgrid recipe."""
    bb = cell.bbox
    x, y = bb.x0 + 2.0 + shift, bb.y1 + 2.0
    if kind == "poly.2 - 5 nm":
        add_pair(good_gds, dst, Layer.POLY, x, y, round(rule(Layer.POLY, "space") - 0.005, 4))
    elif kind == "poly.2 exactly":
        add_pair(good_gds, dst, Layer.POLY, x, y, rule(Layer.POLY, "space"))
    elif kind == "m1.2 - 5 nm":
        add_pair(good_gds, dst, Layer.MET1, x, y, round(rule(Layer.MET1, "space") - 0.005, 4))
    elif kind == "m1.2 exactly":
        add_pair(good_gds, dst, Layer.MET1, x, y, rule(Layer.MET1, "space"))
    else:
        dx = {"square 1 nm past the grid": 2.001, "square 1 nm short of the grid": 2.004, "square on the grid": 2.005,
              "c-offgrid": 2.0025}[kind]
        offgrid_square(good_gds, dst, dx, dx)
    return dst


@needs_kit
@pytest.mark.parametrize("kind, group, rule_name", [
    ("poly.2 - 5 nm", "feol", "poly.2"), ("m1.2 - 5 nm", "beol", "m1.2"),
    ("square 1 nm past the grid", "offgrid", "m1_OFFGRID"), ("square 1 nm short of the grid", "offgrid", "m1_OFFGRID"),
    ("poly.2 exactly", None, None), ("m1.2 exactly", None, None), ("square on the grid", None, None)])
def test_each_group_alone_catches_its_fault(good, cell, test_dir, kind, group, rule_name):
    """Just past its limit, a fault fails the gate in its own group and in no other; at the limit it passes."""
    dst = _fault(good[0], cell, test_dir / "groups" / f"{kind}.gds", kind)
    r = drc.klayout_drc(dst, "gm_stage", test_dir / "groups" / kind.replace(" ", "_"))
    assert list(r.groups) == GROUPS and all(v.rules > 0 for v in r.groups.values())
    if group is None:
        assert r.total == 0, r.by_rule
    else:
        assert [g for g, v in r.groups.items() if v.violations] == [group], r.by_rule
        assert rule_name in r.by_rule and r.total > limit("signoff.klayout_drc_max")


@needs_kit
def test_the_groups_run_alone_are_the_deck_run_whole(good, cell, test_dir):
    """A layout with the three faults: the kit deck run once with every switch on lists exactly the union of the
    groups' rules and the same violations per rule as the gate's one run per group."""
    base = good[0]
    for i, kind in enumerate(("poly.2 - 5 nm", "m1.2 - 5 nm", "c-offgrid")):  # the square above the bars
        base = _fault(base, cell, test_dir / "whole" / f"{kind}.gds", kind, shift=4.0 * i)
    r = drc.klayout_drc(base, "gm_stage", test_dir / "whole" / "gate")
    assert [g for g, v in r.groups.items() if v.violations] == GROUPS
    run = test_dir / "whole" / "own"
    run.mkdir(parents=True, exist_ok=True)
    rep = run / "gm_stage.lyrdb"
    run_tool(klayout_cmd(kit_file("klayout_drc"), base, "gm_stage",
                         {"report": str(rep), "thr": "1", **{g: "true" for g in GROUPS}}), run, "klayout.log")
    assert dict(lyrdb_counts(rep)) == r.by_rule
    assert lyrdb_rules(rep) == set().union(*(lyrdb_rules(Path(v.report)) for v in r.groups.values()))
    assert len(lyrdb_rules(rep)) == sum(v.rules for v in r.groups.values())


@needs_kit
@pytest.mark.parametrize("group", ["ofgrid", "seal_ring"])
def test_a_garbled_group_fails_the_gate(good, test_dir, monkeypatch, group):
    """A group name the deck does not know runs no rule: the gate raises, never 0 violations."""
    spec_with(monkeypatch, drc, "signoff.klayout_drc_groups", ["feol", "beol", group])
    with pytest.raises(RuntimeError, match=f"ran no rule with {group}=true"):
        drc.klayout_drc(good[0], "gm_stage", test_dir / "garbled_group" / group)


@pytest.mark.parametrize("groups", [[], ["feol", "feol"], ["feol", ""], ["OFFGRID"], ["feol", "../beol"],
                                    ["feol", "report"], ["thr"]], ids=str)
def test_a_group_list_that_names_no_switch_raises_before_any_run(tmp_path, monkeypatch, groups):
    spec_with(monkeypatch, drc, "signoff.klayout_drc_groups", groups)
    with pytest.raises(ValueError, match="one word each"):
        drc.klayout_drc(tmp_path / "none.gds", "gm_stage", tmp_path / "run")
    assert not (tmp_path / "run").exists()


@pytest.fixture(scope="module")
def lone_nwell(good, cell, test_dir):
    """A lone 2 x 2 um n-well without a tap, 2 um above the cell (nwell.4 in Magic's drc(full) alone)."""
    bb = cell.bbox
    dst = test_dir / "styles" / "lone_nwell.gds"
    dst.parent.mkdir(parents=True, exist_ok=True)
    add_rects(good[0], dst, Layer.NWELL, [(bb.x0 + 2.0, bb.y1 + 2.0, bb.x0 + 4.0, bb.y1 + 4.0)])
    return dst


@needs_kit
def test_the_magic_style_alone_catches_its_fault(lone_nwell, test_dir, monkeypatch):
    """The lone n-well fails Magic in the spec's drc(full) (nwell.4) and passes in Magic's default drc(fast):
    the fault is caught through the style alone."""
    r = drc.magic_drc(lone_nwell, "gm_stage", test_dir / "styles" / "full")
    assert r.style == limit("signoff.magic_drc_style") and r.tool == f"magic {r.style}"
    assert [k for k in r.by_rule if "(nwell.4)" in k] and r.total > limit("signoff.magic_drc_max")
    spec_with(monkeypatch, drc, "signoff.magic_drc_style", "drc(fast)")
    f = drc.magic_drc(lone_nwell, "gm_stage", test_dir / "styles" / "fast")
    assert (f.style, f.total) == ("drc(fast)", 0), f.by_rule


@needs_kit
@pytest.mark.parametrize("style", ["drc(nokit)", "drc(Full)"])
def test_a_style_magic_does_not_know_fails(good, test_dir, monkeypatch, style):
    """Magic keeps its current style (drc(fast)) when asked for one it does not know: the read-back fails the
    gate (the gate's and the fuzz's Magic DRC)."""
    from heliq.fuzz import array

    spec_with(monkeypatch, drc, "signoff.magic_drc_style", style)
    with pytest.raises(RuntimeError, match=r"ran style 'drc\(fast\)'"):
        drc.magic_drc(good[0], "gm_stage", test_dir / "styles" / f"unknown_{style}")
    with pytest.raises(RuntimeError, match=r"ran style 'drc\(fast\)'"):
        array.magic_drc_boxes(good[0], "gm_stage", test_dir / "styles" / f"unknown_fuzz_{style}")


@needs_kit
def test_an_extract_style_magic_does_not_know_fails(good, test_dir, monkeypatch):
    spec_with(monkeypatch, lvs, "signoff.magic_extract_style", "ngspice(nokit)")
    with pytest.raises(RuntimeError, match=r"ran style 'ngspice\(\)'"):
        lvs.extract(good[0], "gm_stage", test_dir / "styles" / "extract_unknown", "rc")


@needs_kit
def test_the_extract_style_lies_between_the_kit_s_rc_corners(good, test_dir, monkeypatch):
    """The PEX figures in the spec's style (the kit's nominal R and C) lie strictly between those of the kit's
    ngspice(lrlc) and ngspice(hrhc) variants: C at OUT below hrhc's and above lrlc's, Gm (degenerated by the
    wiring's R) above hrhc's and below lrlc's. A style not set (Magic's default ngspice()) would fail at hrhc."""
    from heliq.signoff.pex import gm_stage_pex

    out = {}
    for style in ("ngspice(lrlc)", limit("signoff.magic_extract_style"), "ngspice(hrhc)"):
        spec_with(monkeypatch, lvs, "signoff.magic_extract_style", style)
        r = gm_stage_pex(good[0], good[1], test_dir / "styles" / f"pex_{style}")
        assert r.extract_style == style
        out[style] = r
    lo, nom, hi = out.values()
    assert lo.c_ext < nom.c_ext < hi.c_ext, (lo.c_ext, nom.c_ext, hi.c_ext)
    assert lo.gm_ext > nom.gm_ext > hi.gm_ext, (lo.gm_ext, nom.gm_ext, hi.gm_ext)
