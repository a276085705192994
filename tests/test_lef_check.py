"""The LEF check (heliq/signoff/lef.py) on every cell that has a LEF (views/<cell>/<cell>.lef, the CELLS): the
committed LEF against the GDS the generator writes today and the committed schematic is clean, and each damaged
copy fails by its own term while every other term stays clean:
- the cases of shared/cases/c-lef-pins (copied to tests/fixtures/c-lef-pins, verdicts from its README's table),
  each also derived here from today's LEF (a fixture that no longer equals its derivation says "re-derive");
- on each cell: every two pins' shapes swapped; each pin moved off its label; each edge of each pin one grid step
  out (off its metal, must fail) and in (must pass); each pin on another metal; SIZE one grid step wider, narrower,
  taller, shorter; each pin with each wrong DIRECTION or USE (and the other allowed USE, must pass); a pin dropped,
  renamed; the macro renamed;
- the GDS damaged under a good LEF: a stray label inside a pin, a pin shape or its metal removed, a label renamed,
  the boundary moved or widened by one grid step, removed, doubled or notched; a child's label (no pin of the cell).
Every copy is written by the test from a good file; nothing in the product is switched."""
from __future__ import annotations

import functools
import itertools

import gdstk
import pytest

import lef_damage as D
from conftest import case_table, fresh_build_dir
from heliq import ROOT
from heliq.__main__ import CELLS
from heliq.signoff.lef import lef_check, lef_result, port_roles, read_gds
from heliq.signoff.lef_read import DIRECTIONS, USES, LefError, read_layer_map, read_lef
from heliq.tech import GRID, kit_file

FIXTURE = ROOT / "tests" / "fixtures" / "c-lef-pins"
STEP = round(GRID * 1000)  # nm, one manufacturing grid step
TERMS = ("missing", "extra", "misplaced", "off_metal", "wrong_kind", "size")
# the issue's three changes to today's gm_stage LEF: (fixture stem, damage)
ISSUE_CASES = (
    ("gm_stage_gp_gn_shapes_swapped", lambda t: D.swap_shapes(t, "GP", "GN")),
    ("gm_stage_out_pin_moved_5um", lambda t: D.move_pin(t, "OUT", 5000, 0)),
    ("gm_stage_size_one_grid_step_wide", lambda t: D.set_size(t, STEP, 0)),
)
# what a designer using gm_stage expects of each pin: (DIRECTION, USE)
GM_STAGE_KINDS = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "GP": ("INPUT", "ANALOG"),
                  "GN": ("INPUT", "ANALOG"), "VCP": ("INPUT", "ANALOG"), "VCN": ("INPUT", "ANALOG"),
                  "OUT": ("OUTPUT", "ANALOG")}


def lef_of(cell: str) -> str:
    return (ROOT / "views" / cell / f"{cell}.lef").read_text()


@functools.cache
def written(cell: str):
    """The cell's GDS written by the generator today, its committed schematic, and what the check reads of them."""
    d = fresh_build_dir(f"test_lef/{cell}")
    gds = CELLS[cell]().write_gds(d / f"{cell}.gds")
    spice = ROOT / "views" / cell / f"{cell}.spice"
    lm = read_layer_map(kit_file("klayout_map"))
    return gds, spice, read_gds(gds, cell, lm), port_roles(spice, cell), lm


def verdict(cell: str, text: str, gds_pins=None):
    _, _, g, roles, _ = written(cell)
    return lef_result(read_lef(text), gds_pins or g, roles)


def only(r, term: str) -> tuple[str, ...]:
    """The lines of `term`, after asserting every other term is clean."""
    assert not any(getattr(r, t) for t in TERMS if t != term), {t: getattr(r, t) for t in TERMS}
    lines = getattr(r, term)
    assert lines and not r.clean
    return lines


def fixture_table() -> dict[str, bool]:
    """{file name: the check must pass} from the fixture README's table (| file | expected | why |)."""
    return case_table(FIXTURE / "README.md", ".lef", "pass", "fail")


# ---------------------------------------------------------------- the committed LEF of every cell
@pytest.mark.parametrize("cell", sorted(CELLS))
def test_each_cell_s_committed_lef_holds_against_its_gds(cell):
    """Through the files, as `make lef` runs it: every pin on its own label and metal, SIZE the boundary."""
    gds, spice, *_ = written(cell)
    r = lef_check(ROOT / "views" / cell / f"{cell}.lef", gds, cell, spice)
    assert r.clean, {t: getattr(r, t) for t in TERMS}
    assert sorted(r.pins_lef) == list(r.pins_gds) == sorted(port_roles(spice, cell))


def test_gm_stage_pins_are_of_the_kinds_a_designer_expects():
    m = read_lef(lef_of("gm_stage"))
    assert {p.name: (p.direction, p.use) for p in m.pins} == GM_STAGE_KINDS


@pytest.mark.parametrize("missing", ["lef", "gds", "spice"])
def test_a_missing_input_raises(missing, tmp_path):
    gds, spice, *_ = written("gm_stage")
    files = {"lef": ROOT / "views" / "gm_stage" / "gm_stage.lef", "gds": gds, "spice": spice}
    files[missing] = tmp_path / "none"
    with pytest.raises(FileNotFoundError):
        lef_check(files["lef"], files["gds"], "gm_stage", files["spice"])


def test_a_cell_not_in_the_gds_raises():
    gds, spice, *_ = written("gm_stage")
    with pytest.raises(LefError, match="not in"):
        lef_check(ROOT / "views" / "gm_stage" / "gm_stage.lef", gds, "nokit", spice)


# ---------------------------------------------------------------- the issue's cases
def test_fixture_table_names_every_copy_and_the_good_lef():
    table = fixture_table()
    assert sorted(n for n, ok in table.items() if not ok) == sorted(p.name for p in FIXTURE.glob("*.lef"))
    assert sorted(n for n, ok in table.items() if not ok) == sorted(f"{s}.lef" for s, _ in ISSUE_CASES)
    assert (FIXTURE / "README.md").read_text().count("| the committed gm_stage.lef | pass |") == 1


@pytest.mark.parametrize("stem, damage", ISSUE_CASES, ids=[s for s, _ in ISSUE_CASES])
def test_fixture_copies_are_the_changes_derived_from_today_s_lef(stem, damage):
    """The fixture, less its first line (which says it is a deliberate test bug), is today's LEF with its one
    change; when the layout changes this fails: make the same change to the new LEF (fixture README)."""
    text = (FIXTURE / f"{stem}.lef").read_text()
    assert text.startswith("# DELIBERATE TEST BUG")
    assert text.split("\n", 1)[1] == damage(lef_of("gm_stage")), f"re-derive tests/fixtures/c-lef-pins/{stem}.lef"


@pytest.mark.parametrize("name", sorted(fixture_table()))
def test_issue_cases_through_the_files(name):
    gds, spice, *_ = written("gm_stage")
    r = lef_check(FIXTURE / name, gds, "gm_stage", spice)
    assert r.clean is False and fixture_table()[name] is False
    if "swapped" in name:
        assert only(r, "misplaced")[:2] == ("PIN GP on met1: labels inside its rect: GN",
                                            "PIN GN on met1: labels inside its rect: GP")
    elif "moved" in name:
        assert r.misplaced[0] == "PIN OUT on met1: labels inside its rect: none"
        assert all("OUT" in ln for ln in r.misplaced + r.off_metal) and not (r.size or r.wrong_kind)
    else:
        assert only(r, "size") == ("SIZE 19.690 BY 21.460: the GDS boundary is 19.685 BY 21.460",)


# ---------------------------------------------------------------- the same kinds of damage on every cell
def _pins(cell):
    return [p.name for p in read_lef(lef_of(cell)).pins]


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_every_two_pins_swapped_fail_on_both(cell):
    for a, b in itertools.combinations(_pins(cell), 2):
        got = only(verdict(cell, D.swap_shapes(lef_of(cell), a, b)), "misplaced")
        assert f"PIN {a} on met1: labels inside its rect: {b}" in got, (a, b, got)
        assert f"PIN {b} on met1: labels inside its rect: {a}" in got, (a, b, got)


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_each_pin_moved_off_its_label_fails_as_itself(cell):
    text = lef_of(cell)
    for p in _pins(cell):
        (x0, _, x1, _), = D.pin_boxes(text, p)
        r = verdict(cell, D.move_pin(text, p, x1 - x0 + STEP, 0))
        assert r.misplaced and all(f" {p} " in ln + " " for ln in r.misplaced) and not (r.size or r.wrong_kind), p


@pytest.mark.parametrize("cell", sorted(CELLS))
@pytest.mark.parametrize("side", D.SIDES)
def test_each_edge_one_step_out_fails_one_step_in_passes(cell, side):
    """A RECT one grid step past its pin shape on one side is off its metal; one step inside is a legal smaller pin."""
    text = lef_of(cell)
    for p in _pins(cell):
        got = only(verdict(cell, D.move_edge(text, p, side, STEP)), "off_metal")
        assert all(ln.startswith(f"PIN {p} on ") for ln in got) and "pin shapes" in got[0], (p, got)
        assert verdict(cell, D.move_edge(text, p, side, -STEP)).clean, (p, side)


@pytest.mark.parametrize("cell", sorted(CELLS))
@pytest.mark.parametrize("dw, dh", [(STEP, 0), (-STEP, 0), (0, STEP), (0, -STEP)])
def test_size_one_grid_step_off_each_way_fails(cell, dw, dh):
    got = only(verdict(cell, D.set_size(lef_of(cell), dw, dh)), "size")
    assert len(got) == 1 and got[0].startswith("SIZE ")


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_each_wrong_direction_or_use_fails_as_itself(cell):
    """Every DIRECTION but the pin's own fails; for a supply every USE but its own, for a signal POWER, GROUND
    and CLOCK; a signal's other of SIGNAL / ANALOG passes."""
    text, m = lef_of(cell), read_lef(lef_of(cell))
    for p in m.pins:
        for d in DIRECTIONS:
            r = verdict(cell, D.set_kind(text, p.name, direction=d))
            assert r.clean if d == p.direction else only(r, "wrong_kind")[0].startswith(f"PIN {p.name}: "), (p, d)
        for u in USES:
            r = verdict(cell, D.set_kind(text, p.name, use=u))
            good = u == p.use or (p.use in ("SIGNAL", "ANALOG") and u in ("SIGNAL", "ANALOG"))
            assert r.clean if good else len(only(r, "wrong_kind")) == 1, (p, u)


def test_gm_stage_supply_pins_wrong_kind_message():
    got = only(verdict("gm_stage", D.set_kind(lef_of("gm_stage"), "VDD", direction="INPUT", use="GROUND")),
               "wrong_kind")
    assert got == ("PIN VDD: DIRECTION INPUT USE GROUND; its port is power in the schematic: DIRECTION INOUT "
                   "USE POWER",)


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_each_pin_on_another_layer_fails_as_itself(cell):
    """A pin's RECT written on a metal above its own holds no label there, lies on no pin shape there, and leaves
    its GDS label outside every RECT; a layer the kit's map does not route on raises."""
    text, m = lef_of(cell), read_lef(lef_of(cell))
    for p in m.pins:
        (layer, _), = p.shapes
        other = {"li1": "met1", "met1": "met2", "met2": "met3", "met3": "met4", "met4": "met5"}[layer]
        r = verdict(cell, D.set_layer(text, p.name, other))
        assert r.misplaced[0] == f"PIN {p.name} on {other}: labels inside its rect: none", p
        assert r.misplaced[-1].startswith(f"GDS label {p.name} on {layer} at ") and len(r.misplaced) == 2, p
        assert r.off_metal and all(ln.startswith(f"PIN {p.name} on {other}: ") for ln in r.off_metal), p
        assert not (r.missing or r.extra or r.wrong_kind or r.size), p
        with pytest.raises(LefError, match="not a routing layer"):
            verdict(cell, D.set_layer(text, p.name, "nokit"))


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_a_pin_dropped_or_renamed_fails(cell):
    text = lef_of(cell)
    for p in _pins(cell):
        assert only(verdict(cell, D.drop_pin(text, p)), "missing") == (
            f"{p}: no PIN in the LEF (a GDS label, a schematic port)",)
        r = verdict(cell, D.rename_pin(text, p, "NOKIT"))
        assert r.missing == (f"{p}: no PIN in the LEF (a GDS label, a schematic port)",)
        assert r.extra == ("PIN NOKIT: no GDS label and no schematic port",)


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_the_macro_renamed_fails(cell):
    assert only(verdict(cell, D.rename_macro(lef_of(cell), "nokit")), "size")[0].startswith("MACRO nokit")


# ---------------------------------------------------------------- the GDS damaged under a good LEF
def _gds_copy(cell: str, name: str, change) -> object:
    """The cell's written GDS with one change (change(top, lib) edits the top cell, and may add cells to the
    library), read as the check reads it."""
    gds, *_, lm = written(cell)
    lib = gdstk.read_gds(str(gds))
    top = next(c for c in lib.cells if c.name == cell)
    change(top, lib)
    out = gds.parent / f"{name}.gds"
    lib.write_gds(str(out))
    return read_gds(out, cell, lm)


def _rect_of(cell, pin):
    return next(b for layer, b in read_lef(lef_of(cell)).pin(pin).shapes)


def _polys_on(top, gds, box):
    return [p for p in top.polygons if (p.layer, p.datatype) == gds
            and all(abs(round(v * 1000) - w) == 0 for v, w in zip([*p.bounding_box()[0], *p.bounding_box()[1]], box))]


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_a_stray_label_inside_a_pin_fails(cell):
    """A RECT must hold its own label and no other: a second pin's label inside it fails both pins."""
    a, b = _pins(cell)[:2]
    x0, y0, x1, y1 = _rect_of(cell, a)
    lm = written(cell)[4]
    g = _gds_copy(cell, "stray", lambda top, lib: top.add(
        *(gdstk.Label(b, ((x0 + x1) / 2000, (y0 + y1) / 2000), layer=ld[0], texttype=ld[1])
          for ld in (lm.pin["met1"], lm.label["met1"]))))
    got = only(verdict(cell, lef_of(cell), g), "misplaced")
    assert got[0] == f"PIN {a} on met1: labels inside its rect: {', '.join(sorted((a, b)))}"
    assert got[1].startswith(f"GDS label {b} on met1 at ") and len(got) == 2


@pytest.mark.parametrize("cell", sorted(CELLS))
@pytest.mark.parametrize("what", ["pin", "drawing"])
def test_a_pin_shape_or_its_metal_removed_fails(cell, what):
    lm = written(cell)[4]
    p = _pins(cell)[2]
    box = _rect_of(cell, p)
    gds = lm.pin["met1"] if what == "pin" else lm.drawing["met1"]

    def cut(top, lib):
        gone = _polys_on(top, gds, box)
        assert gone, f"no {what} shape of {p} equal to its RECT"
        top.remove(*gone)

    got = only(verdict(cell, lef_of(cell), _gds_copy(cell, f"no_{what}", cut)), "off_metal")
    assert got == (f"PIN {p} on met1: RECT {' '.join(D.um(v) for v in box)} not covered by the GDS's "
                   f"{'pin shapes' if what == 'pin' else 'metal'}",)


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_a_gds_label_renamed_fails(cell):
    p = _pins(cell)[0]

    def rename(top, lib):
        for lb in top.labels:
            if lb.text == p:
                lb.text = "NOKIT"

    r = verdict(cell, lef_of(cell), _gds_copy(cell, "renamed", rename))
    assert r.missing == ("NOKIT: no PIN in the LEF (a GDS label)",) and r.extra == (f"PIN {p}: no GDS label",)
    assert r.misplaced == (f"PIN {p} on met1: labels inside its rect: NOKIT",)


def _boundary_copy(cell: str, how: str):
    """The written GDS with its boundary moved or widened by one grid step, removed, doubled or notched."""
    lm = written(cell)[4]

    def change(top, lib):
        (b,) = [p for p in top.polygons if (p.layer, p.datatype) == lm.boundary]
        (x0, y0), (x1, y1) = b.bounding_box()
        s, (bl, bd) = STEP / 1000, lm.boundary
        top.remove(b)
        top.add(*{"moved": [gdstk.rectangle((x0 + s, y0), (x1 + s, y1), layer=bl, datatype=bd)],
                  "wider": [gdstk.rectangle((x0, y0), (x1 + s, y1), layer=bl, datatype=bd)],
                  "removed": [], "doubled": [b, b.copy().translate(1, 0)],
                  "notched": [gdstk.Polygon([(x0, y0), (x1, y0), (x1, y1 - 1), (x1 - 1, y1 - 1), (x1 - 1, y1),
                                             (x0, y1)], layer=bl, datatype=bd)]}[how])

    return _gds_copy(cell, f"boundary_{how}", change)


@pytest.mark.parametrize("cell", sorted(CELLS))
@pytest.mark.parametrize("how", ["moved", "wider"])
def test_the_boundary_one_grid_step_off_fails(cell, how):
    got = only(verdict(cell, lef_of(cell), _boundary_copy(cell, how)), "size")
    assert got[0].startswith("the GDS boundary's lower-left" if how == "moved" else "SIZE ") and len(got) == 1


@pytest.mark.parametrize("cell", sorted(CELLS))
@pytest.mark.parametrize("how", ["removed", "doubled", "notched"])
def test_a_gds_without_one_rectangular_boundary_raises(cell, how):
    with pytest.raises(LefError, match="not a rectangle" if how == "notched" else "boundary shapes"):
        _boundary_copy(cell, how)


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_a_child_s_label_is_no_pin_of_the_cell(cell):
    """Labels of an instanced child are the child's ports, not the cell's: only the top cell's labels are pins."""
    lm = written(cell)[4]

    def child(top, lib):
        c = lib.new_cell("nokit_child")
        c.add(gdstk.Label("NOKIT", (0.5, 0.5), layer=lm.pin["met1"][0], texttype=lm.pin["met1"][1]))
        top.add(gdstk.Reference(c))

    assert verdict(cell, lef_of(cell), _gds_copy(cell, "child_label", child)).clean
