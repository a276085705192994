"""Issue 52: each term of the LEF verdict (heliq/signoff/lef.py) fails alone, on every cell with a LEF, for each
coordinate and each side, while every other term stays clean; the same change one grid step short passes.

With the FOREIGN comparison or the y of the boundary's corner dropped from the verdict, the whole suite passed: the
only damage that touched them renamed MACRO and FOREIGN together and moved the boundary to the right. Here:
- the cases of shared/cases/c-lef-terms (README copied to tests/fixtures/c-lef-terms with its LEF; the two GDS
  files derived from the written GDS by the README's recipe, GDS files not being committed), verdicts read from
  the README's table;
- MACRO alone and FOREIGN alone renamed; the boundary moved one grid step left, right, down and up;
- each edge of each pin's RECT moved in until it lies on the pin's label (passes: a label on the edge is inside)
  and one grid step further (fails, the label outside);
- each side of the missing and extra terms alone: a schematic port with no pin and no label, a GDS label of no
  port, a pin of no schematic port, a pin of no GDS label; a pin with no RECT;
- each label purpose alone: the pins' labels on one purpose only pass, a stray label on one purpose only fails;
- the GDS's shapes in a child cell (the check flattens them): passes;
- every DIRECTION and USE for each port kind, against the check's docstring (the kinds themselves, from crafted
  schematics: tests/test_lef_read.py).
The SIZE term's four ways, the pin shapes and metal, and the swap and move cases are in tests/test_lef_check.py."""
from __future__ import annotations

import re

import gdstk
import pytest

import lef_damage as D
from lef_damage import um
from conftest import fresh_build_dir, table_rows
from heliq import ROOT
from heliq.__main__ import CELLS
from heliq.signoff.lef import lef_check, lef_result, read_gds
from heliq.signoff.lef_read import DIRECTIONS, USES, read_lef
from test_lef_check import STEP, _gds_copy, _pins, lef_of, only, verdict, written

FIXTURE = ROOT / "tests" / "fixtures" / "c-lef-terms"
FOREIGN_CASE = "gm_stage_foreign_renamed.lef"
# the README's GDS inputs: the prBoundary moved by (dx, dy) nm
BOUNDARY_CASES = {"gm_stage_boundary_up_5nm.gds": (0, 5), "gm_stage_boundary_down_5nm.gds": (0, -5)}
MOVES = {"left": (-STEP, 0), "right": (STEP, 0), "down": (0, -STEP), "up": (0, STEP)}


def corner_line(dx: int, dy: int) -> str:
    return f"the GDS boundary's lower-left corner is at ({um(dx)}, {um(dy)}), the LEF's origin at (0, 0)"


# ---------------------------------------------------------------- shared/cases/c-lef-terms
def readme_cases() -> dict[str, tuple[str, str]]:
    """{input: (change, expected verdict)} from the fixture README's table, the input's file name alone."""
    rows = table_rows(FIXTURE / "README.md")
    assert rows[0] == ["input", "change", "expected verdict of the LEF check"], rows[0]
    return {r[0].split(" (")[0]: (r[1], r[2]) for r in rows[1:]}


def boundary_moved(cell: str, dx: int, dy: int, name: str):
    """The cell's written GDS with its prBoundary moved by (dx, dy) nm, same size, nothing else (the recipe of
    shared/cases/c-lef-terms); its path."""
    gds, *_, lm = written(cell)
    lib = gdstk.read_gds(str(gds))
    top = next(c for c in lib.cells if c.name == cell)
    (b,) = [p for p in top.polygons if (p.layer, p.datatype) == lm.boundary]
    b.translate(dx / 1000, dy / 1000)
    out = fresh_build_dir(f"test_lef_terms/{cell}/{name}") / f"{cell}.gds"
    lib.write_gds(str(out))
    return out


def shapes(gds) -> tuple[list, list]:
    """(polygons as (layer, datatype, points in nm), labels as (text, layer, texttype, x, y)), sorted."""
    top = gdstk.read_gds(str(gds)).top_level()[0]
    polys = sorted((p.layer, p.datatype, tuple((round(x * 1000), round(y * 1000)) for x, y in p.points))
                   for p in top.get_polygons(depth=None))
    labels = sorted((lb.text, lb.layer, lb.texttype, round(lb.origin[0] * 1000), round(lb.origin[1] * 1000))
                    for lb in top.get_labels(depth=None))
    return polys, labels


def test_the_readme_names_the_three_inputs_and_the_good_pair():
    cases = readme_cases()
    assert sorted(cases) == sorted([FOREIGN_CASE, *BOUNDARY_CASES, "the committed LEF against the GDS as written"])
    assert sorted(p.name for p in FIXTURE.glob("*.lef")) == [FOREIGN_CASE]


def test_the_foreign_case_is_today_s_lef_with_its_one_change():
    """Less its first line (a deliberate test bug), the fixture is today's LEF with FOREIGN renamed: when the
    layout changes this fails, and the README says to make the same change to the new LEF."""
    text = (FIXTURE / FOREIGN_CASE).read_text()
    assert text.startswith("# DELIBERATE TEST BUG")
    assert text.split("\n", 1)[1] == D.rename_foreign(lef_of("gm_stage"), "gm_stage_other"), "re-derive"


@pytest.mark.parametrize("name", sorted(BOUNDARY_CASES))
def test_each_boundary_case_differs_from_the_written_gds_in_its_boundary_alone(name):
    """The README's recipe: the prBoundary (its layer read from the README) moved by 5 nm, same size, the rest
    unchanged; the derived file is the test's input, as GDS files are not committed."""
    dx, dy = BOUNDARY_CASES[name]
    assert re.search(r"moved (up|down) (\d+) nm", readme_cases()[name][0]).groups() == \
        ("up" if dy > 0 else "down", str(abs(dy)))
    (layer,) = {(int(a), int(b)) for a, b in re.findall(r"prBoundary rectangle \((\d+)/(\d+)\)",
                                                         (FIXTURE / "README.md").read_text())}
    assert written("gm_stage")[4].boundary == layer
    (p0, l0), (p1, l1) = shapes(written("gm_stage")[0]), shapes(boundary_moved("gm_stage", dx, dy, name))
    assert l0 == l1
    gone, new = [p for p in p0 if p not in p1], [p for p in p1 if p not in p0]
    assert [p[:2] for p in gone] == [p[:2] for p in new] == [layer]
    assert sorted((x + dx, y + dy) for x, y in gone[0][2]) == sorted(new[0][2])


# the README's verdicts, as the check words them
FOREIGN_LINE = "MACRO gm_stage, FOREIGN gm_stage_other: the GDS cell is gm_stage"
VERDICTS = {"pass": lambda r, dx, dy: r.clean,
            "fail, on FOREIGN alone": lambda r, dx, dy: only(r, "size") == (FOREIGN_LINE,),
            "fail, on the boundary's lower-left corner alone":
                lambda r, dx, dy: only(r, "size") == (corner_line(dx, dy),)}


@pytest.mark.parametrize("name", sorted(readme_cases()))
def test_each_c_lef_terms_case_through_the_files(name):
    """lef_check on the files, as `make lef` runs it; the verdict from the README's table."""
    gds, spice, *_ = written("gm_stage")
    lef, (dx, dy) = ROOT / "views" / "gm_stage" / "gm_stage.lef", (0, 0)
    if name == FOREIGN_CASE:
        lef = FIXTURE / name
    elif name in BOUNDARY_CASES:
        dx, dy = BOUNDARY_CASES[name]
        gds = boundary_moved("gm_stage", dx, dy, name)
    expected = readme_cases()[name][1]
    assert expected in VERDICTS, f"a verdict this test does not read: {expected!r}"
    assert VERDICTS[expected](lef_check(lef, gds, "gm_stage", spice), dx, dy), expected


# ---------------------------------------------------------------- the size term: MACRO, FOREIGN, the corner
@pytest.mark.parametrize("cell", sorted(CELLS))
@pytest.mark.parametrize("which", ["MACRO", "FOREIGN"])
def test_macro_or_foreign_alone_renamed_fails(cell, which):
    text = (D.rename_macro_only if which == "MACRO" else D.rename_foreign)(lef_of(cell), "nokit")
    name, foreign = ("nokit", cell) if which == "MACRO" else (cell, "nokit")
    assert only(verdict(cell, text), "size") == (f"MACRO {name}, FOREIGN {foreign}: the GDS cell is {cell}",)


@pytest.mark.parametrize("cell", sorted(CELLS))
@pytest.mark.parametrize("way", sorted(MOVES))
def test_the_boundary_moved_one_grid_step_each_way_fails_on_its_corner(cell, way):
    dx, dy = MOVES[way]
    g = read_gds(boundary_moved(cell, dx, dy, way), cell, written(cell)[4])
    assert only(verdict(cell, lef_of(cell), g), "size") == (corner_line(dx, dy),)


# ---------------------------------------------------------------- the misplaced term: the label at each edge
def _label(cell: str, pin: str) -> tuple[str, int, int]:
    (lab,) = {(ly, x, y) for t, ly, x, y in written(cell)[2].labels if t == pin}
    return lab


@pytest.mark.parametrize("cell", sorted(CELLS))
@pytest.mark.parametrize("side", D.SIDES)
def test_each_edge_in_to_its_label_passes_one_step_past_fails(cell, side):
    """A label on the RECT's edge is inside it; one grid step past the edge, the RECT holds no label and the label
    lies in no RECT of its pin: misplaced alone (the smaller RECT stays on its metal)."""
    text = lef_of(cell)
    for p in _pins(cell):
        layer, lx, ly = _label(cell, p)
        (b,) = D.pin_boxes(text, p)
        d = {"left": lx - b[0], "bottom": ly - b[1], "right": b[2] - lx, "top": b[3] - ly}[side]
        assert d > STEP, (p, side, d)
        assert verdict(cell, D.move_edge(text, p, side, -d)).clean, (p, side)
        got = only(verdict(cell, D.move_edge(text, p, side, -d - STEP)), "misplaced")
        assert got == (f"PIN {p} on {layer}: labels inside its rect: none",
                       f"GDS label {p} on {layer} at ({um(lx)}, {um(ly)}): in no RECT of PIN {p} on {layer}"), got


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_a_pin_without_a_rect_fails(cell):
    for p in _pins(cell):
        layer, lx, ly = _label(cell, p)
        assert only(verdict(cell, D.drop_rects(lef_of(cell), p)), "misplaced") == (
            f"PIN {p}: no RECT", f"GDS label {p} on {layer} at ({um(lx)}, {um(ly)}): in no RECT of PIN {p} on {layer}")


# ---------------------------------------------------------------- the missing and extra terms, each side
def _without_labels(cell: str, pin: str, name: str):
    def cut(top, lib):
        gone = [lb for lb in top.labels if lb.text == pin]
        assert gone, pin
        top.remove(*gone)
    return _gds_copy(cell, name, cut)


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_a_port_with_no_pin_and_no_label_fails_on_missing_alone(cell):
    for p in _pins(cell):
        r = verdict(cell, D.drop_pin(lef_of(cell), p), _without_labels(cell, p, f"no_label_{p}"))
        assert only(r, "missing") == (f"{p}: no PIN in the LEF (a schematic port)",), p


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_a_gds_label_of_no_port_fails_on_missing_alone(cell):
    """A label NOKIT on the pin layer, in no pin's RECT: a GDS pin the LEF and the schematic lack."""
    lm, m = written(cell)[4], read_lef(lef_of(cell))
    rects = [b for p in m.pins for _, b in p.shapes]
    x, y = next((x, y) for x in range(0, m.size[0], 500) for y in range(0, m.size[1], 500)
                if not any(b[0] <= x <= b[2] and b[1] <= y <= b[3] for b in rects))
    g = _gds_copy(cell, "stray_nokit", lambda top, lib: top.add(
        gdstk.Label("NOKIT", (x / 1000, y / 1000), layer=lm.pin["met1"][0], texttype=lm.pin["met1"][1])))
    assert only(verdict(cell, lef_of(cell), g), "missing") == ("NOKIT: no PIN in the LEF (a GDS label)",)


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_a_pin_of_no_schematic_port_fails_on_extra_alone(cell):
    _, _, g, roles, _ = written(cell)
    for p in _pins(cell):
        r = lef_result(read_lef(lef_of(cell)), g, {k: v for k, v in roles.items() if k != p})
        assert only(r, "extra") == (f"PIN {p}: no schematic port",), p


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_a_pin_of_no_gds_label_fails_on_extra_and_its_empty_rect(cell):
    for p in _pins(cell):
        layer, *_ = _label(cell, p)
        r = verdict(cell, lef_of(cell), _without_labels(cell, p, f"no_label_{p}"))
        assert (r.extra, r.misplaced) == ((f"PIN {p}: no GDS label",), (f"PIN {p} on {layer}: labels inside its rect: "
                                                                       f"none",)), p
        assert not (r.missing or r.off_metal or r.wrong_kind or r.size or r.clean), p


# ---------------------------------------------------------------- each label purpose alone
@pytest.mark.parametrize("cell", sorted(CELLS))
@pytest.mark.parametrize("purpose", ["pin", "label"])
def test_each_label_purpose_alone(cell, purpose):
    """A label on the layer's pin purpose or its label purpose is a pin label: the pins' labels kept on one purpose
    alone pass; a second pin's label inside a pin's RECT on that purpose alone fails."""
    lm = written(cell)[4]
    keep = (lm.pin if purpose == "pin" else lm.label)["met1"]
    other = (lm.label if purpose == "pin" else lm.pin)["met1"]

    def one_purpose(top, lib):
        gone = [lb for lb in top.labels if (lb.layer, lb.texttype) == other]
        assert gone
        top.remove(*gone)
    assert verdict(cell, lef_of(cell), _gds_copy(cell, f"only_{purpose}", one_purpose)).clean

    a, b = _pins(cell)[:2]
    (x0, y0, x1, y1), = D.pin_boxes(lef_of(cell), a)
    g = _gds_copy(cell, f"stray_{purpose}", lambda top, lib: top.add(
        gdstk.Label(b, ((x0 + x1) / 2000, (y0 + y1) / 2000), layer=keep[0], texttype=keep[1])))
    got = only(verdict(cell, lef_of(cell), g), "misplaced")
    assert got[0] == f"PIN {a} on met1: labels inside its rect: {', '.join(sorted((a, b)))}"
    assert got[1].startswith(f"GDS label {b} on met1 at ") and len(got) == 2


# ---------------------------------------------------------------- shapes in a child cell
@pytest.mark.parametrize("cell", sorted(CELLS))
def test_the_shapes_in_a_child_cell_pass(cell):
    """Every polygon of the top cell (boundary, metal, pin shapes) moved into a child instanced at the origin, the
    labels left in the top cell: the same layout, so the same clean verdict."""
    def nest(top, lib):
        child = lib.new_cell("nokit_child")
        child.add(*top.polygons)
        top.remove(*top.polygons)
        top.add(gdstk.Reference(child))
    assert verdict(cell, lef_of(cell), _gds_copy(cell, "nested", nest)).clean


# ---------------------------------------------------------------- the wrong_kind term: kinds and what each allows
# the check's docstring: each port kind's DIRECTIONs and USEs (the kinds from the schematic: tests/test_lef_read.py)
ALLOWED = {"power": ({"INOUT"}, {"POWER"}), "ground": ({"INOUT"}, {"GROUND"}),
           "output": ({"OUTPUT"}, {"SIGNAL", "ANALOG"}), "input": ({"INPUT"}, {"SIGNAL", "ANALOG"}),
           "passive": ({"INOUT"}, {"SIGNAL", "ANALOG"})}


@pytest.mark.parametrize("role", sorted(ALLOWED))
def test_each_kind_allows_its_direction_and_use_alone(role):
    """gm_stage's pin GP given each kind in turn, and each DIRECTION and USE: wrong_kind alone unless both are the
    kind's."""
    _, _, g, roles, _ = written("gm_stage")
    dirs, uses = ALLOWED[role]
    for d in DIRECTIONS:
        for u in USES:
            r = lef_result(read_lef(D.set_kind(lef_of("gm_stage"), "GP", direction=d, use=u)), g, {**roles, "GP": role})
            assert r.clean if d in dirs and u in uses else len(only(r, "wrong_kind")) == 1, (role, d, u)
