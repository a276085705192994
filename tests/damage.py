"""Damaged copies of a good GDS, each a classic layout fault, to prove the gates catch it."""
from __future__ import annotations

from pathlib import Path

import gdstk
import numpy as np

from heliq.geom import Rect
from heliq.tech import Layer


def _load(src: Path):
    lib = gdstk.read_gds(str(src))
    (top,) = lib.top_level()
    return lib, top


def _is(poly, layer: Layer, r: Rect | None = None) -> bool:
    if (poly.layer, poly.datatype) != layer.gds:
        return False
    if r is None:
        return True
    (x0, y0), (x1, y1) = poly.bounding_box()
    return np.allclose((x0, y0, x1, y1), (r.x0, r.y0, r.x1, r.y1), atol=1e-6)


def _inside(poly, r: Rect) -> bool:
    (x0, y0), (x1, y1) = poly.bounding_box()
    return r.contains(Rect(round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))


def _remove_where(src: Path, dst: Path, keep_out) -> int:
    """Write `src` to `dst` without the polygons for which keep_out(polygon) is true; how many went."""
    lib, top = _load(src)
    gone = [p for p in top.polygons if keep_out(p)]
    top.remove(*gone)
    lib.write_gds(str(dst))
    return len(gone)


def remove_cuts(src: Path, dst: Path, layer: Layer, region: Rect) -> int:
    """Delete every cut of `layer` inside `region` (a missing contact or via)."""
    return _remove_where(src, dst, lambda p: _is(p, layer) and _inside(p, region))


def widen_left(src: Path, dst: Path, layer: Layer, r: Rect, d: float) -> None:
    """Move the left edge of one shape out by d (a spacing to its left neighbour shrunk)."""
    replace_rect(src, dst, layer, r, Rect(r.x0 - d, r.y0, r.x1, r.y1))


def remove_layer(src: Path, dst: Path, layer: Layer) -> int:
    return _remove_where(src, dst, lambda p: _is(p, layer))


def rename_label(src: Path, dst: Path, old: str, new: str) -> int:
    """Rename a pin's text on every purpose (a pin renamed in layout only)."""
    lib, top = _load(src)
    n = 0
    for lb in top.labels:
        if lb.text == old:
            lb.text = new
            n += 1
    lib.write_gds(str(dst))
    return n


def add_plate(src: Path, dst: Path, layer: Layer, plate: Rect, strap: Rect) -> None:
    """Add a metal plate joined to a net by a strap (a long route on a sensitive node)."""
    add_rects(src, dst, layer, [(r.x0, r.y0, r.x1, r.y1) for r in (plate, strap)])


def keep_one_cut(src: Path, dst: Path, layer: Layer, region: Rect) -> int:
    """Delete all but one cut of `layer` inside `region` (a via stack reduced to one cut)."""
    lib, top = _load(src)
    hit = [p for p in top.polygons if _is(p, layer) and _inside(p, region)]
    top.remove(*hit[1:])
    lib.write_gds(str(dst))
    return len(hit) - 1


def add_poly_pair(src: Path, dst: Path, x: float, y: float, spacing: float) -> None:
    """Two field-poly bars (1.0 x 0.5 um) side by side, `spacing` apart, with their lower-left
    corner at (x, y): a poly-to-poly spacing placed where nothing else is."""
    add_pair(src, dst, Layer.POLY, x, y, spacing)


def add_pair(src: Path, dst: Path, layer: Layer, x: float, y: float, spacing: float) -> None:
    """Two bars of `layer` (1.0 x 0.5 um) side by side, `spacing` apart, with their lower-left corner at (x, y)."""
    x2 = round(x + 0.5 + spacing, 4)
    add_rects(src, dst, layer, [(x, y, x + 0.5, y + 1.0), (x2, y, x2 + 0.5, y + 1.0)])


def add_rects(src: Path, dst: Path, layer: Layer, rects: list[tuple[float, float, float, float]]) -> None:
    """Lone rectangles (x0, y0, x1, y1) of `layer` added to the top cell, as given: on the 5 nm grid or off it
    (heliq.geom.Rect refuses an off-grid shape; the GDS keeps them to its 1 nm unit)."""
    lib, top = _load(src)
    l, d = layer.gds
    for x0, y0, x1, y1 in rects:
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=l, datatype=d))
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(dst))


def remove_in_region(src: Path, dst: Path, layer: Layer, region: Rect) -> int:
    """Delete every shape of `layer` that overlaps `region` (a tap row removed)."""
    def overlaps(p):
        (x0, y0), (x1, y1) = p.bounding_box()
        return x0 < region.x1 and region.x0 < x1 and y0 < region.y1 and region.y0 < y1

    return _remove_where(src, dst, lambda p: _is(p, layer) and overlaps(p))


def cut_across(src: Path, dst: Path, region: Rect) -> int:
    """Cut `region` out of every shape on every layer (a ring broken across all its layers)."""
    lib, top = _load(src)
    cut = gdstk.rectangle((region.x0, region.y0), (region.x1, region.y1))
    hit = [p for p in top.polygons if gdstk.boolean(p, cut, "and")]
    for p in hit:
        top.remove(p)
        top.add(*gdstk.boolean(p, cut, "not", layer=p.layer, datatype=p.datatype))
    lib.write_gds(str(dst))
    return len(hit)


def replace_rect(src: Path, dst: Path, layer: Layer, old: Rect, new: Rect) -> None:
    """Replace one shape of `layer` by another rectangle (a side of a ring narrowed)."""
    lib, top = _load(src)
    hit = [p for p in top.polygons if _is(p, layer, old)]
    assert len(hit) == 1, f"expected one {layer.name} shape at {old}, found {len(hit)}"
    top.remove(hit[0])
    l, dt = layer.gds
    top.add(gdstk.rectangle((new.x0, new.y0), (new.x1, new.y1), layer=l, datatype=dt))
    lib.write_gds(str(dst))


def remove_rects(src: Path, dst: Path, layer: Layer, rects: list[Rect]) -> int:
    """Delete the shapes of `layer` that are exactly these rectangles (a guard ring removed, the rest kept)."""
    return _remove_where(src, dst, lambda p: any(_is(p, layer, r) for r in rects))
