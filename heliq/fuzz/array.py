"""Many cells in one flat array, checked once; every marker charged to the set whose placed box holds it.

Sets sit SET_GAP apart, more than the latch-up distance, so no set can borrow a neighbour's tap or
well. A marker inside no set's box (grown by HALO) belongs to the array and is never dropped.
The arrays are flat (one top cell), so KLayout and Magic report every marker in top coordinates.
Magic reports only errors inside a cell's bounding box (a standalone n-well tap row's nwell.1 error
tile lies just outside it and goes unreported): two FRAME squares of met1 at the array's corners,
SET_GAP beyond every set, put each set's surroundings inside the box.
"""
from __future__ import annotations

import datetime
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..cell import Cell
from ..runs import fresh_dir
from ..signoff import check_gds, run_magic
from ..signoff.drc import MAGIC_DRC_TCL, lyrdb_items, magic_env, magic_style
from ..tech import RULES, Layer, rule

MARGIN = 20.0  # um, added to the latch-up distance between two sets of an array
SET_GAP = rule(Layer.DIFF, "latchup", Layer.TAP) + MARGIN
HALO = 2.0  # um: a marker may stick out of its set's box this far (largest spacing rule: capm.11, 1.34 um)
LARGEST_SPACING = max(r.value for k, r in RULES.items() if k[1] in ("space", "enc", "enc1", "ext"))
assert HALO > LARGEST_SPACING and 2 * HALO < SET_GAP
ARRAY_TOP = "fuzz_array"
FRAME = 1.0  # um, side of the met1 squares at the array's lower-left and upper-right corners
# Magic's DRC of one flat array grows faster than its size (20 gm_stage sets, 381k shapes: 258 s
# as one array, 122 s one by one), KLayout's does not (75 s as one array): Magic gets chunks of at
# most this many shapes, KLayout one array per worker once there are SHARD_MIN_RECTS shapes a worker.
MAGIC_CHUNK_RECTS = 10_000
SHARD_MIN_RECTS = 50_000


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def holds(self, o: "Box", halo: float = 0.0) -> bool:
        return (o.x0 >= self.x0 - halo and o.y0 >= self.y0 - halo and o.x1 <= self.x1 + halo
                and o.y1 <= self.y1 + halo)


@dataclass(frozen=True)
class Marker:
    rule: str  # the check's category (KLayout) or why-text (Magic)
    box: Box | None  # None: no geometry to place (the array's)


@dataclass(frozen=True)
class Placed:
    name: str
    box: Box  # the set's bbox (every layer) in array coordinates
    dx: float
    dy: float


def place(cells: list[Cell], gap: float = SET_GAP) -> list[Placed]:
    """Rows of ceil(sqrt(n)) sets, `gap` between neighbouring boxes and from the array's frame."""
    cols = max(1, math.ceil(math.sqrt(len(cells))))
    out, y = [], gap
    for r0 in range(0, len(cells), cols):
        x, h = gap, 0.0
        for c in cells[r0:r0 + cols]:
            bb = c.shapes.bbox()
            out.append(Placed(c.name, Box(x, y, round(x + bb.w, 4), round(y + bb.h, 4)),
                              round(x - bb.x0, 4), round(y - bb.y0, 4)))
            x, h = round(x + bb.w + gap, 4), max(h, bb.h)
        y = round(y + h + gap, 4)
    return out


def owner(box: Box | None, placed: list[Placed], halo: float = HALO) -> int | None:
    """Index of the set whose box (grown by halo) holds the marker box; None: the array's."""
    return next((i for i, p in enumerate(placed) if box is not None and p.box.holds(box, halo)), None)


def attribute(markers: list[Box | None], placed: list[Placed], halo: float = HALO) -> tuple[list[int], int]:
    """(count per set, count charged to the array). None is a marker without geometry: the array's."""
    per, outside = [0] * len(placed), 0
    for m in markers:
        k = owner(m, placed, halo)
        if k is None:
            outside += 1
        else:
            per[k] += 1
    return per, outside


def write_array(cells: list[Cell], placed: list[Placed], gds: Path, top: str = ARRAY_TOP) -> Path:
    """One flat top cell holding every set's shapes and labels at its placement, and the frame."""
    import gdstk

    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    t = lib.new_cell(top)
    x1, y1 = max(p.box.x1 for p in placed) + SET_GAP, max(p.box.y1 for p in placed) + SET_GAP
    fl, fd = Layer.MET1.gds
    for x, y in ((0.0, 0.0), (x1 - FRAME, y1 - FRAME)):
        t.add(gdstk.rectangle((x, y), (x + FRAME, y + FRAME), layer=fl, datatype=fd))
    for c, p in zip(cells, placed):
        for layer, r in c.shapes.rects:
            l, d = layer.gds
            t.add(gdstk.rectangle((r.x0 + p.dx, r.y0 + p.dy), (r.x1 + p.dx, r.y1 + p.dy), layer=l, datatype=d))
        for lb in c.shapes.labels:
            l, d = lb.layer.gds
            t.add(gdstk.Label(lb.text, (lb.x + p.dx, lb.y + p.dy), layer=l, texttype=d))
    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(gds), timestamp=datetime.datetime(2026, 1, 1))
    return gds


def shards(sizes: list[int], n: int) -> list[list[int]]:
    """Indices split into n groups of about equal total size (largest first to the lightest group),
    each group in its original order; empty groups left out."""
    groups, load = [[] for _ in range(max(1, n))], [0] * max(1, n)
    for i in sorted(range(len(sizes)), key=lambda i: -sizes[i]):
        k = load.index(min(load))
        groups[k].append(i)
        load[k] += sizes[i]
    return [sorted(g) for g in groups if g]


def chunks(sizes: list[int], max_size: int) -> list[list[int]]:
    """Consecutive indices in groups of at most max_size total (a larger one alone)."""
    out, cur, tot = [], [], 0
    for i, s in enumerate(sizes):
        if cur and tot + s > max_size:
            out.append(cur)
            cur, tot = [], 0
        cur.append(i)
        tot += s
    return out + ([cur] if cur else [])


_PAIR = re.compile(r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?),(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)")
_GEOMETRY = ("polygon", "box", "edge", "edge-pair", "path", "point")


def lyrdb_markers(path: Path, top: str = ARRAY_TOP) -> list[Marker]:
    """One marker per <item> of a KLayout report: its category and the bbox of its geometry in um (None
    when it has none or sits in another cell than `top`: it cannot be placed, the array's)."""
    out: list[Marker] = []
    for it in lyrdb_items(path):
        xs, ys = [], []
        if it.findtext("cell", default="").strip() == top:
            for v in it.iter("value"):
                kind, _, rest = (v.text or "").partition(":")
                if kind.strip() in _GEOMETRY:
                    for a, b in _PAIR.findall(rest):
                        xs.append(float(a))
                        ys.append(float(b))
        out.append(Marker(it.findtext("category", default="?").strip().strip("'"),
                          Box(min(xs), min(ys), max(xs), max(ys)) if xs else None))
    return out


def magic_drc_boxes(gds: Path, cell: str, run_dir: Path) -> tuple[int, list[Marker]]:
    """Magic DRC of `cell` in the spec's style: (error tiles, one marker a tile in um), from the JSON of
    flow/magic_drc.tcl."""
    check_gds(gds, cell)
    run_dir = fresh_dir(run_dir)
    out = run_dir / "drc.json"
    run_magic(MAGIC_DRC_TCL, run_dir, "magic.log", magic_env(gds, cell, out))
    if not out.exists():
        raise RuntimeError(f"magic drc wrote no result; see {run_dir / 'magic.log'}")
    d = json.loads(out.read_text())
    magic_style(d)  # the spec's style, read back from Magic
    s = float(d["scale_um"])
    boxes = [Marker(r["rule"], Box(*(round(v * s, 4) for v in b))) for r in d["rules"] for b in r["boxes"]]
    if len(boxes) != int(d["total"]):
        raise RuntimeError(f"magic drc: {len(boxes)} boxes for a total of {d['total']} in {out}")
    return int(d["total"]), boxes
