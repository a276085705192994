# KLayout Python (klayout -b -r): is there a closed guard ring of one kind round a box, wide enough,
# contacted all along, with a closed met1 ring over it (and, for an n ring, its n-well under it)?
# -rd input=ABS.gds -rd top_cell=CELL -rd json=ABS.json -rd report=ABS.lyrdb -rd kind=p|n -rd done=ABS (written last)
# -rd box=x0,y0,x1,y1 (um) -rd min_width=UM -rd contact_gap=UM
# -rd layers="tap:65/44,psdm:94/20,nsdm:93/44,nwell:64/20,licon:66/44,met1:68/20"
#
# Ring tap: p: tap & psdm outside the n-well; n: tap & nsdm inside the n-well; in both, outside the box.
# closed_loops: merged ring-tap polygons with a hole that holds the whole box.
# width_violations: edge pairs of the ring tap closer than min_width (KLayout width check, euclidian).
# contact_gaps: pieces of the ring tap farther than contact_gap from every licon on the ring
#   (sizing keeps square corners: the distance is the larger of dx, dy).
# metal_closed: a met1 polygon (outside the box, touching the ring tap) with a hole that holds the box.
# nwell_uncovered (n only): pieces of n+ tap outside the box not inside the n-well.
import json as _json

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from klayout_io import load, regions  # noqa: E402

ly, top = load(input, top_cell)
if kind not in ("p", "n"):
    raise RuntimeError(f"kind={kind!r}: legal values are p, n")
dbu = ly.dbu


def um(v):
    return int(round(float(v) / dbu))


L = regions(ly, top, layers)
bx = [um(v) for v in box.split(",")]
if len(bx) != 4 or not (bx[2] > bx[0] and bx[3] > bx[1]):
    raise RuntimeError(f"box={box!r}: want x0,y0,x1,y1 with x1 > x0, y1 > y0")
boxr = pya.Region(pya.Box(*bx))
w_min, gap = um(min_width), um(contact_gap)

if kind == "p":
    ring = ((L["tap"] & L["psdm"]) - L["nwell"] - boxr).merged()
    uncovered = pya.Region()
else:
    ntap = (L["tap"] & L["nsdm"]) - boxr
    ring = (ntap & L["nwell"]).merged()
    uncovered = (ntap - L["nwell"]).merged()


def loops(region):
    """Polygons of `region` with a hole that holds the whole box."""
    hits = []
    for poly in region.each():
        for h in range(poly.holes()):
            hole = pya.Region(pya.Polygon([pt for pt in poly.each_point_hole(h)]))
            if (boxr - hole).is_empty():
                hits.append(poly)
                break
    return hits


def narrowest(region):
    """Least width (um) of the region: the largest d whose width check is empty; None when empty."""
    if region.is_empty():
        return None
    lo, hi = 0, um(20.0)
    if region.width_check(hi).is_empty():
        return round(hi * dbu, 6)
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if region.width_check(mid).is_empty():
            lo = mid
        else:
            hi = mid
    return round(lo * dbu, 6)


ring_loops = loops(ring)
narrow = ring.width_check(w_min)
licon_on_ring = L["licon"] & ring
far = (ring - licon_on_ring.sized(gap)).merged() if not ring.is_empty() else pya.Region()
m1 = (L["met1"] - boxr).merged().interacting(ring)
metal_loops = loops(m1)

rdb = pya.ReportDatabase("guard ring")
rdb.top_cell_name = top_cell
rcell = rdb.create_cell(top_cell)


def put(cat_name, text, polys=(), pairs=()):
    cat = rdb.create_category(cat_name)
    cat.description = text
    for p in polys:
        rdb.create_item(rcell.rdb_id(), cat.rdb_id()).add_value(pya.DPolygon(p.to_dtype(dbu)))
    for e in pairs:
        rdb.create_item(rcell.rdb_id(), cat.rdb_id()).add_value(e.to_dtype(dbu))


if not ring_loops:
    pieces = list(ring.each()) or [pya.Polygon(pya.Box(*bx))]
    put("ring.open", f"no closed {kind} tap ring round the box (the pieces found, or the box)", polys=pieces)
put("ring.width", f"ring tap narrower than {float(min_width):g} um", pairs=list(narrow.each()))
put("ring.contact", f"ring tap farther than {float(contact_gap):g} um from a licon", polys=list(far.each()))
if not metal_loops:
    pieces = list(m1.each()) or [pya.Polygon(pya.Box(*bx))]
    put("ring.metal_open", "no closed met1 ring over the tap ring (the pieces found, or the box)", polys=pieces)
put("ring.nwell", "n+ ring tap outside the n-well", polys=list(uncovered.each()))
rdb.save(report)

out = {
    "kind": kind,
    "box_um": [round(v * dbu, 6) for v in bx],
    "ring_polygons": ring.count(),
    "closed_loops": len(ring_loops),
    "min_width_um": narrowest(ring),
    "min_width_limit_um": float(min_width),
    "width_violations": narrow.count(),
    "contact_gap_um": float(contact_gap),
    "contact_gaps": far.count(),
    "metal_loops": len(metal_loops),
    "metal_closed": bool(metal_loops),
    "nwell_uncovered": uncovered.count(),
}
with open(json, "w") as f:
    _json.dump(out, f, indent=1)
# the last line: the run got here (heliq.runs.run_tool fails a run without this file)
with open(done, "w") as f:
    f.write("done\n")
