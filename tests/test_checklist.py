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
from heliq.checklist import Item, figure_row_errors, items, kept_files, missing, status_text, unmet_errors, unmet_rows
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
    """A 'figure' row stands only while a gate over the committed results still reports it, under its id."""
    rows = unmet_rows()
    assert figure_row_errors(rows, _shortfalls()) == []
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
    errs = unmet_errors(items(case / "checklist.toml"), unmet_rows((case / "UNMET.md").read_text()))
    assert bool(errs) == case.name.startswith("fail_"), errs
    want = (case / "expect.txt").read_text().strip()
    assert not want or any(want in e for e in errs), (want, errs)


def test_proof_of_a_test_needs_the_function():
    it = Item("deliv.x", "deliverable", "x", ("tests/test_spec.py::test_limits_are_pinned_to_the_brief",))
    assert missing(it) == []
    assert missing(Item("deliv.x", "deliverable", "x", ("tests/test_spec.py::test_crafted_limits_against_the_pin[x]",))) == []
    assert missing(Item("deliv.x", "deliverable", "x", ("tests/test_spec.py::test_nokit",))) == \
        ["tests/test_spec.py::test_nokit (no such test)"]
    assert missing(Item("deliv.x", "deliverable", "x", ("views/biquad/*.json", "views/nokit/*.md"))) == ["views/nokit/*.md"]


@pytest.mark.parametrize("kw, msg", [(dict(proof=("build/biquad/biquad.gds",)), "committed path"),
                                     (dict(proof=("../x",)), "committed path"), (dict(kind="later"), "kind"),
                                     (dict(id="Fig-1"), "id"), (dict(keys=("biquad.dr_min_db",)), "deliverable none"),
                                     (dict(proof=()), "proof")])
def test_item_rejects(kw, msg):
    with pytest.raises(ValueError, match=msg):
        Item(**{"id": "deliv.x", "kind": "deliverable", "text": "x", "proof": ("spec/brief.toml",), **kw})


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
