"""Geometry facts of the generated layout and the committed views."""
import filecmp

import gdstk
import numpy as np
import pytest

from heliq import ROOT
from heliq.cell import lef_text
from heliq.cells.gm_stage import PIN_ORDER, gm_stage
from heliq.tech import PIN_OF, Layer


def _lib(path):
    lib = gdstk.read_gds(str(path))
    (top,) = lib.top_level()
    return top


def test_origin_lower_left(good):
    top = _lib(good[0])
    (x0, y0), _ = top.bounding_box()
    assert (x0, y0) == pytest.approx((0.0, 0.0), abs=1e-9)


def test_every_vertex_on_5nm_grid(good):
    top = _lib(good[0])
    pts = np.concatenate([p.points for p in top.polygons])
    steps = pts / 0.005
    assert np.abs(steps - np.round(steps)).max() < 1e-6
    for lb in top.labels:
        assert abs(lb.origin[0] / 0.005 - round(lb.origin[0] / 0.005)) < 1e-6


def test_pins_on_pin_purpose_with_label(good, cell):
    top = _lib(good[0])
    assert [p.name for p in cell.pins] == list(PIN_ORDER)
    for p in cell.pins:
        pin_l, lab_l = PIN_OF[p.layer]
        rects = [q for q in top.polygons if (q.layer, q.datatype) == pin_l.gds]
        hit = [q for q in rects if np.allclose(q.bounding_box(), ((p.rect.x0, p.rect.y0), (p.rect.x1, p.rect.y1)))]
        assert hit, f"pin {p.name}: no rectangle on {pin_l.name}"
        for lay in (pin_l, lab_l):
            texts = [t for t in top.labels if t.text == p.name and (t.layer, t.texttype) == lay.gds]
            assert len(texts) == 1, f"pin {p.name}: one text on {lay.name}"
            x, y = texts[0].origin
            assert p.rect.x0 <= x <= p.rect.x1 and p.rect.y0 <= y <= p.rect.y1
        # the pin sits on drawn metal of its layer
        assert any(r.contains(p.rect) for r in cell.shapes.on(p.layer)), f"pin {p.name} not on drawn {p.layer.name}"


def test_gds_byte_identical(tmp_path):
    a = gm_stage().write_gds(tmp_path / "a.gds")
    b = gm_stage().write_gds(tmp_path / "b.gds")
    assert filecmp.cmp(a, b, shallow=False)


def test_committed_views_are_current(cell):
    """The committed netlist and LEF are what the generator writes today."""
    assert (ROOT / "views/gm_stage/gm_stage.spice").read_text() == cell.netlist
    assert (ROOT / "views/gm_stage/gm_stage.lef").read_text() == lef_text(cell)


def test_lef_size_and_pins(cell):
    t = lef_text(cell)
    bb = cell.bbox
    assert f"SIZE {bb.w:.3f} BY {bb.h:.3f} ;" in t
    for n in PIN_ORDER:
        assert f"  PIN {n}\n" in t
    assert "USE POWER" in t and "USE GROUND" in t


def test_no_ideal_element_in_cell(cell):
    """Only kit devices inside the signed-off cell: every element is an X line of an allowed model."""
    body = [ln.split() for ln in cell.netlist.splitlines() if ln and not ln.startswith(("*", "."))]
    assert len(body) == 5
    allowed = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1"}
    for t in body:
        assert t[0].startswith("X") and allowed & set(t), t


def test_mim_value(cell):
    """The drawn capm is the parameter's, and the default C_fixed is the kit model's 206 fF for 10 x 10 um."""
    capm = cell.anchors["capm"]
    assert (capm.w, capm.h) == (cell.params.c_fixed.w, cell.params.c_fixed.l) == (10.0, 10.0)
    assert cell.params.c_fixed.capacitance == pytest.approx(206.045e-15, rel=1e-4)


def test_finger_count_drawn(cell):
    """One poly gate crossing the diffusion per finger: 6 + 6 + 4 + 4."""
    diffs = cell.shapes.on(Layer.DIFF)
    gates = [p for p in cell.shapes.on(Layer.POLY) if any(p.x0 >= d.x0 and p.x1 <= d.x1 and p.y0 < d.y0 and p.y1 > d.y1
                                                         for d in diffs)]
    assert len(gates) == 20
