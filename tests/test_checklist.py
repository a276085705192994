"""The customer's brief as a checklist (spec/checklist.toml) against UNMET.md, both ways: an item not built
is a row, a built item is not (a stale row fails), every 'figure' row is a shortfall of a gate over the
committed results; crafted checklists and UNMET tables (tests/cases/checklist/) that must fail do."""
import copy
import json

import pytest

from heliq import ROOT
from heliq.benches.biquad_flow import VIEWS
from heliq.benches.drflow import dr_corners_gate
from heliq.benches.iflow import interface_gate
from heliq.benches.qflow import gate as q_gates
from heliq.benches.qgates import DR_ROWS, q_gate
from heliq.benches.tuning import tuning_gate
from heliq.checklist import (Item, figure_row_errors, figure_value_errors, gate_value, items, kept_files, missing,
                             status_text, unmet_errors, unmet_rows)
from heliq.spec import brief_figures, flat_limits

CASES = ROOT / "tests" / "cases" / "checklist"
TUNING = json.loads((VIEWS / "tuning.json").read_text())
Q = json.loads((VIEWS / "q_tuning.json").read_text())
# the checklist item each gate's figure belongs to
GATE_IDS = {"f0,min": "fig.f0_range", "f0,max": "fig.f0_range", "setting": "fig.f0_range", "margin": "fig.f0_range",
            "Q by sizing": "fig.q_range", "gain": "fig.gain", "power": "fig.power", "Q by VCQ, low end": "fig.q_range",
            "Q by VCQ, high end": "fig.q_range", "RHP pole (fit)": "fig.q_range", "RHP pole (step)": "fig.q_range",
            "DR at VCQ = 0": "fig.dr_sizing_q", "DR at Q = 0.7 by VCQ": "fig.dr_q07",
            "DR at Q = 3 by VCQ": "fig.dr_q3", "interface DC": "fig.interface", "Q by VCQ": "fig.q_range",
            "Q monotonic in VCQ": "fig.q_range", "amplifier margin": "fig.q_range",
            **{f"halves' Q at Q = {q:g}": "fig.q_range" for q in (0.7, 1.5, 3.0)},
            **{f"Q of the Q = {q:g} setting": "fig.q_range" for q in (0.7, 1.5, 3.0)}}
DRJ = json.loads((VIEWS / "dr.json").read_text())
UNMET_TEXT = (ROOT / "UNMET.md").read_text()
IFJ = json.loads((VIEWS / "interface.json").read_text())


def _shortfalls(q=Q, with_ids=False):
    """Every gate's shortfalls over the committed results (with the checklist item each belongs to)."""
    out = [(*g, GATE_IDS[g[1]]) for g in tuning_gate(TUNING["corners"]) + q_gates(q) + dr_corners_gate(DRJ["rows"])]
    out += [(*g, "fig.interface") for g in interface_gate(IFJ)]
    return out if with_ids else [g[:4] for g in out]


def test_checklist_is_well_formed():
    its = items()
    lims = flat_limits()
    for i in its:
        assert set(i.keys) <= set(lims), (i.id, set(i.keys) - set(lims))
    bound = {b.key: f.kind for f in brief_figures() for b in f.bounds}
    # every figure of the customer's table is on the checklist, stretch as stretch
    for key, kind in bound.items():
        assert any(key in i.keys and i.kind == kind for i in its), key
    assert {i.id for i in its if i.kind == "stretch"} == {"stretch.dr_58", "stretch.area"}
    assert {d[1] for d in DR_ROWS.values()} <= set(GATE_IDS) and set(GATE_IDS.values()) <= {i.id for i in its}


def test_unmet_holds_the_checklist():
    """Every item not built is a row of UNMET.md; no built item is a 'not built' or 'stretch' row."""
    assert unmet_errors(items(), unmet_rows()) == []


def test_every_figure_row_is_a_current_shortfall():
    """A 'figure' row stands only while a gate over the committed results still reports it, under its id, at
    every corner it names, with the value the gate prints there."""
    rows = unmet_rows()
    assert figure_row_errors(rows, _shortfalls()) == []
    assert figure_value_errors(rows, _shortfalls()) == []
    for r in rows:
        if r["kind"] == "figure":
            ids = {i for _w, f, _l, _m, i in _shortfalls(with_ids=True) if r["figure"].startswith(f"{f} (")}
            assert ids & set(r["ids"]), (r["id"], r["figure"], ids)


def test_every_shortfall_is_a_figure_row_of_its_item():
    rows = [r for r in unmet_rows() if r["kind"] == "figure"]
    for where, fig, _l, _m, gid in _shortfalls(with_ids=True):
        assert any(r["figure"].startswith(f"{fig} (") and where.split(",")[0] in r["figure"]
                   and gid in r["ids"] for r in rows), (where, fig)


def test_a_figure_row_met_by_the_committed_results_is_stale():
    """Crafted results: every DR row at 52.0 dB; the DR rows of UNMET.md are then no shortfall and fail.
    And the other way: a crafted Q sweep whose top is 2.99 at one corner makes a Q shortfall that no
    row of UNMET.md holds (the Q row is met by the committed results)."""
    q = copy.deepcopy(Q)
    for r in q["dr"]:
        r["dr_db"] = 52.0
    errs = figure_row_errors(unmet_rows(), _shortfalls(q))
    ids = {r["id"] for r in unmet_rows() if r["kind"] == "figure"}
    assert ids & {"fig.dr_q07", "fig.dr_q3"}
    for i in ids & {"fig.dr_q07", "fig.dr_q3"}:
        assert any(e.startswith(i + ":") for e in errs), (i, errs)
    q = copy.deepcopy(Q)
    rows = next(iter(q["sweeps"].values()))
    for r in rows:
        r["q"] = min(r["q"], 2.99)
    new = [g for g in q_gate(q["sweeps"]) if g[1] == "Q by VCQ, high end"]
    assert new and not any(r["figure"].startswith("Q by VCQ, high end (") for r in unmet_rows())


@pytest.mark.parametrize("case", sorted(p for p in CASES.iterdir() if p.is_dir()), ids=lambda p: p.name)
def test_crafted_checklists(case):
    """Each crafted checklist and UNMET table: a fail_ case fails with its expect.txt, a pass_ case passes,
    with the items and the rows (and the ids in each row) read in either order."""
    its, rows = items(case / "checklist.toml"), unmet_rows((case / "UNMET.md").read_text())
    want = (case / "expect.txt").read_text().strip()
    back = [{**r, "ids": r["ids"][::-1]} for r in rows[::-1]]
    for i, r in ((its, rows), (its[::-1], back)):
        errs = unmet_errors(i, r)
        assert bool(errs) == case.name.startswith("fail_"), errs
        assert not want or any(want in e for e in errs), (want, errs)


def test_the_issue_40_cases_are_there():
    """A stale 'stretch' row and a stale 'not built' row, alone and beside an item still open."""
    names = {p.name for p in CASES.iterdir()}
    assert {"fail_built_stretch_item_still_listed", "fail_built_stretch_listed_among_others",
            "fail_built_item_still_listed", "fail_built_item_listed_among_others"} <= names


HEAD = "| id | kind | block | figure | limit | measured | why |\n|---|---|---|---|---|---|---|\n"
DR3 = "DR at Q = 3 by VCQ"


def _row(figure: str, i: str = "fig.dr_q3") -> str:
    """A 'figure' row reading 46.8 dB at each corner its figure cell names."""
    measured = " / ".join(["46.8"] * max(1, figure.count(" C"))) + " dB"
    return f"| {i} | figure | biquad | {figure} | >= 52 dB | {measured} | why |\n"


def _short(*corners: str, fig: str = DR3) -> list[tuple[str, str, str, str]]:
    return [(c, fig, ">= 52 dB", "46.8 dB") for c in corners]


UNNAMED = f"{DR3} falls short and no figure row of UNMET.md names"
P = pytest.param
FIGURE_ROWS = [  # (figure cells of the rows, shortfalls, an error expected or None)
    P([f"{DR3} (tt/27 C, ss/-40 C)"], _short("tt/27 C", "ss/-40 C"), None, id="both_short"),
    P([f"{DR3} (ss/-40 C, tt/27 C)"], _short("tt/27 C", "ss/-40 C"), None, id="both_short_other_order"),
    P([f"{DR3} (tt/27 C)"], _short("tt/27 C"), None, id="one_short"),
    # a row that names a met corner beside a short one, the met one last and first
    P([f"{DR3} (tt/27 C, ff/125 C)"], _short("tt/27 C"), "names ff/125 C but the gates find no", id="met_corner_last"),
    P([f"{DR3} (ff/125 C, tt/27 C)"], _short("tt/27 C"), "names ff/125 C but the gates find no", id="met_corner_first"),
    P([f"{DR3} (ff/125 C)"], _short("tt/27 C"), "names ff/125 C but", id="only_a_met_corner"),
    # a shortfall at a corner no row names, in either order of the gates
    P([f"{DR3} (tt/27 C)"], _short("tt/27 C", "ss/-40 C"), f"ss/-40 C: {UNNAMED}", id="short_corner_unnamed"),
    P([f"{DR3} (tt/27 C)"], _short("ss/-40 C", "tt/27 C"), f"ss/-40 C: {UNNAMED}", id="short_corner_unnamed_rev"),
    # the corner is where's first part; a temperature is read as a number
    P([f"{DR3} (tt/27 C)"], _short("tt/27 C, 65 MHz setting"), None, id="where_with_a_setting"),
    P([f"{DR3} (tt/27.0 C)"], _short("tt/27 C"), None, id="temp_as_27.0"),
    P([f"{DR3} (ss/-40 C)"], _short("tt/27 C, ss/-40 C"), "names ss/-40 C but", id="corner_only_first_in_where"),
    # two rows of one figure, each corner named by one of them, in both orders
    P([f"{DR3} (tt/27 C)", f"{DR3} (ss/-40 C)"], _short("tt/27 C", "ss/-40 C"), None, id="two_rows"),
    P([f"{DR3} (ss/-40 C)", f"{DR3} (tt/27 C)"], _short("tt/27 C", "ss/-40 C"), None, id="two_rows_reversed"),
    P([f"{DR3} (ss/-40 C)", f"{DR3} (ff/125 C)"], _short("ss/-40 C"), "names ff/125 C but", id="second_row_met"),
    # another figure short at that corner; a figure whose name starts like the row's
    P([f"{DR3} (tt/27 C)"], _short("tt/27 C", fig="DR at Q = 0.7 by VCQ"), "names tt/27 C but", id="other_figure"),
    P(["Q by VCQ, high end (tt/27 C)"], _short("tt/27 C", fig="Q by VCQ"), "names tt/27 C but", id="longer_name"),
    P([f"{DR3} (tt/27 C)"], _short("tt/27 C") + _short("tt/27 C", fig="Q by VCQ"), "Q by VCQ falls short and no",
      id="second_figure_unnamed"),
    # a row that names no corner; no shortfall at all
    P([f"{DR3} (10 MHz tone)"], _short("tt/27 C"), "names no corner", id="no_corner"),
    P([f"{DR3} (tt/27 C)"], [], "names tt/27 C but", id="no_shortfall"),
]


@pytest.mark.parametrize("figures, shorts, want", FIGURE_ROWS)
def test_figure_rows_name_only_short_corners(figures, shorts, want):
    """A row of UNMET.md stands only while its own figure falls short at every corner it names, and every
    shortfall is named, over committed (figure_row_errors) and fresh (figure_value_errors) results alike."""
    rows = unmet_rows(HEAD + "".join(_row(f) for f in figures))
    for errs in (figure_row_errors(rows, shorts), figure_value_errors(rows, shorts)):
        assert (errs == []) if want is None else any(want in e for e in errs), errs
    assert figure_row_errors(rows, shorts[::-1]) == figure_row_errors(rows, shorts)


def test_a_row_met_at_one_of_its_corners_fails_on_the_committed_results():
    """UNMET.md's DR at Q = 3 row with a met corner (sf/-40 C) named beside its short ones is stale."""
    cell = "(tt/27 C, ff/125 C, ss/-40 C; 10 MHz tone)"
    text = UNMET_TEXT.replace(cell, "(tt/27 C, ff/125 C, ss/-40 C, sf/-40 C; 10 MHz tone)")
    assert text != UNMET_TEXT
    assert any("names sf/-40 C but" in e for e in figure_row_errors(unmet_rows(text), _shortfalls()))
    # and a short corner left out of the row
    text = UNMET_TEXT.replace(cell, "(tt/27 C, ss/-40 C; 10 MHz tone)")
    assert any(e.startswith(f"ff/125 C: {UNNAMED}") for e in figure_row_errors(unmet_rows(text), _shortfalls()))


def test_unnamed_shortfalls_are_listed_by_figure_and_corner():
    """Every shortfall no row names is an error of its own, in (figure, corner) order, whatever the gates' order."""
    rows = unmet_rows(HEAD + _row("Q by VCQ (ff/125 C)"))
    shorts = _short("tt/27 C", "ss/-40 C") + _short("ff/125 C", fig="Q by VCQ") + _short("ff/125 C")
    for sh in (shorts, shorts[::-1]):
        assert [e.split(" falls")[0] for e in figure_row_errors(rows, sh)] == \
            [f"ff/125 C: {DR3}", f"ss/-40 C: {DR3}", f"tt/27 C: {DR3}"]


@pytest.mark.parametrize("measured, want", [("VCQ 1.80/1.80: 3.012 mW", (3.012, "mW")), ("46.8 dB", (46.8, "dB")),
                                            ("ss/-40 C: VCQ 0.90: -0.6 mV", (-0.6, "mV")), ("2.94", (2.94, "")),
                                            ("not measured", None)])
def test_gate_value_reads_after_the_last_colon(measured, want):
    """The value a gate prints is the first number after the last ': ' (the setting is named before it)."""
    assert gate_value(measured) == want


def test_unmet_rows_skip_only_the_rule_line():
    """The |---| line (with or without alignment colons) is skipped; a row of hyphenated or empty cells is read."""
    rows = unmet_rows(HEAD.replace("|---|---|", "|:---|---:|") + "| a-b | not-built | x-y | p-q | r-s | t-u | v-w |\n"
                      + "|  |  |  |  |  |  |  |\n")
    assert [r["id"] for r in rows] == ["a-b", ""] and rows[1]["ids"] == []
    # a row with a cell of hyphens alone (a limit or measured cell '-') is read too, first cell or last
    rows = unmet_rows(HEAD + "| deliv.x | not built | b | f | - | --- | why |\n| - | not built | b | f | l | m | - |\n")
    assert [r["id"] for r in rows] == ["deliv.x", "-"]
    with pytest.raises(ValueError, match="6 cells"):
        unmet_rows(HEAD + "| a | not built | b | c | d | e |\n")


def test_proof_of_a_test_needs_the_function():
    it = Item("deliv.x", "deliverable", "x", ("tests/test_spec.py::test_limits_are_pinned_to_the_brief",))
    assert missing(it) == []
    pin = "tests/test_spec.py::test_crafted_limits_against_the_pin[x]"
    assert missing(Item("deliv.x", "deliverable", "x", (pin,))) == []
    assert missing(Item("deliv.x", "deliverable", "x", ("tests/test_spec.py::test_nokit",))) == \
        ["tests/test_spec.py::test_nokit (no such test)"]
    assert missing(Item("deliv.x", "deliverable", "x", ("views/biquad/*.json", "views/nokit/*.md"))) == \
        ["views/nokit/*.md"]


@pytest.mark.parametrize("kw, msg", [(dict(proof=("build/biquad/biquad.gds",)), "committed path"),
                                     (dict(proof=("../x",)), "committed path"), (dict(kind="later"), "kind"),
                                     (dict(id="Fig-1"), "id"), (dict(keys=("biquad.dr_min_db",)), "deliverable none"),
                                     (dict(proof=()), "proof"),
                                     (dict(proof=("tests/test_spec.py::",)), "committed path"),
                                     (dict(proof=("spec/brief.toml::test_x",)), "committed path"),
                                     (dict(proof=("/tmp/x",)), "committed path"), (dict(text=""), "text")])
def test_item_rejects(kw, msg):
    with pytest.raises(ValueError, match=msg):
        Item(**{"id": "deliv.x", "kind": "deliverable", "text": "x", "proof": ("spec/brief.toml",), **kw})


def test_an_id_twice_is_named(tmp_path):
    """A checklist with ids twice raises and names each of them, in order."""
    item = '[[item]]\nid = "{}"\nkind = "deliverable"\ntext = "x"\nproof = ["spec/brief.toml"]\n'
    ids = ("deliv.b", "deliv.a", "deliv.c", "deliv.a", "deliv.b")
    (tmp_path / "c.toml").write_text("".join(item.format(i) for i in ids))
    with pytest.raises(ValueError, match=r"ids twice: \['deliv.a', 'deliv.b'\]"):
        items(tmp_path / "c.toml")


def test_generated_output_never_proves():
    assert not any(f.startswith("build/") for f in kept_files())


def test_unmet_columns_are_checked():
    with pytest.raises(ValueError, match="columns"):
        unmet_rows("| block | figure | limit | measured | why |\n|---|---|---|---|---|\n")


def test_status_names_every_item():
    text = status_text()
    for i in items():
        assert f" {i.id} " in text
    assert text.splitlines()[-1].startswith("checklist: ")
