"""Fast geometry facts of every kind of generated cell, checked on the returned Cell object (no tool run):
the boundary is the union of the shapes, every pin lies on drawn metal inside it, every contact and via
is enclosed by its layers as the rule table says, each n-well holds its diffusion and is nwell.1 wide,
each gate finger ends in a strap that spans it, the conductors join every shape to a pin and no two
pins to each other, and the named anchors are the shapes they name. DRC and LVS judge the whole layout
in sign-off; these catch a wrong extreme, end or rounding in the drawers in well under a second."""
import math

import pytest

from heliq.cells.gm_stage import GmStageParams, gm_stage
from heliq.cells.guarded import RingCellParams, ring_cell
from heliq.cells.mos_cell import MosCellParams, mos_cell
from heliq.cells.pair_cell import pair_cell
from heliq.fuzz.gen import mim_cell, tap_cell
from heliq.primitives.mim import MimParams
from heliq.primitives.mos import MosParams
from heliq.primitives.pair import PairParams
from heliq.primitives.tap import TapParams
from heliq.tech import Layer, Polarity, rule

P, N = Polarity.P, Polarity.N
E = 1e-6
PFET = MosCellParams(MosParams(P, 1.0, 0.5, 2))
CELLS = {
    "gm_stage": lambda: gm_stage(),
    # a capm lower than the top-plate landing: the met4 strap runs on along the plate
    "gm_stage_small_cap": lambda: gm_stage(GmStageParams(c_fixed=MimParams(2.0, 2.0))),
    "gm_stage_thin": lambda: gm_stage(GmStageParams(*(MosParams(q, 0.42, 0.15, 1) for q in (P, P, N, N)),
                                                    c_fixed=MimParams(30.0, 30.0))),
    "mos_n3": lambda: mos_cell(MosCellParams(MosParams(N, 2.0, 0.5, 3))),  # two drain strips on the D bus
    "mos_n1_wide_bus": lambda: mos_cell(MosCellParams(MosParams(N, 0.5, 0.5, 1), bus_h=1.0)),  # bus < its pin square
    "mos_p1": lambda: mos_cell(MosCellParams(MosParams(P, 0.42, 0.15, 1))),  # the n-well grown to nwell.1
    "mos_p1_tall_bus": lambda: mos_cell(MosCellParams(MosParams(P, 0.42, 0.15, 1), bus_h=3.0)),  # both buses < 3 um
    "mos_p_2seg": lambda: mos_cell(MosCellParams(MosParams(P, 1.0, 1.0, 30))),
    "pair_abba": lambda: pair_cell(PairParams(N, 2.0, 0.5, 8, "ABBA", 2)),
    "pair_p_thin": lambda: pair_cell(PairParams(P, 0.42, 0.15, 2, "ABAB", 3)),
    "pair_2seg": lambda: pair_cell(PairParams(N, 1.0, 1.0, 16, "ABBA", 1)),
    "ring_p": lambda: ring_cell(RingCellParams("p")),
    "ring_n": lambda: ring_cell(RingCellParams("n")),
    "ring_pn": lambda: ring_cell(RingCellParams("pn")),
    "ring_pn_pfet": lambda: ring_cell(RingCellParams("pn", PFET, n_space=0.57)),
    "tap_p_short": lambda: tap_cell(TapParams(P, 0.65)),  # met1 grown along the row to m1.6's area
    "tap_n": lambda: tap_cell(TapParams(N, 5.0)),
    "mim": lambda: mim_cell(MimParams(2.0, 3.0)),
}
INTERNAL = ("sn_bus", "sp_bus")  # a gm_stage's nets without a pin, by the anchor of their bus
_BUILT: dict = {}


@pytest.fixture(params=sorted(CELLS))
def built(request):
    name = request.param
    if name not in _BUILT:
        _BUILT[name] = CELLS[name]()
    return name, _BUILT[name]


def _contains(o, r, e=0.0) -> bool:
    return o.x0 <= r.x0 - e + E and o.y0 <= r.y0 - e + E and o.x1 >= r.x1 + e - E and o.y1 >= r.y1 + e - E


def _encloses(o, c, enc: float, enc1: float) -> bool:
    """o holds c by `enc` on every side and by `enc1` on two opposite sides."""
    sides = (c.x0 - o.x0, o.x1 - c.x1, c.y0 - o.y0, o.y1 - c.y1)
    return min(sides) >= enc - E and (min(sides[:2]) >= enc1 - E or min(sides[2:]) >= enc1 - E)


def _touch(a, b) -> bool:
    """Overlapping or abutting along an edge (a shared corner alone joins nothing)."""
    ox, oy = min(a.x1, b.x1) - max(a.x0, b.x0), min(a.y1, b.y1) - max(a.y0, b.y0)
    return ox >= -E and oy >= -E and (ox > E or oy > E)


def _overlap(a, b) -> bool:
    return a.x0 < b.x1 - E and b.x0 < a.x1 - E and a.y0 < b.y1 - E and b.y0 < a.y1 - E


def _holders(cell, layer, r):
    return [o for o in _on(cell, layer) if _contains(o, r)]


_ON: dict = {}


def _on(cell, layer):
    """cell.shapes.on(layer), listed once per cell and layer."""
    key = (id(cell), layer)
    if key not in _ON or _ON[key][0] is not cell:
        _ON[key] = (cell, cell.shapes.on(layer))  # the cell kept with its list: its id is not reused
    return _ON[key][1]


def test_boundary_is_the_union_of_every_shape(built):
    """One boundary rectangle, lower-left at the origin, exactly the extent of every other shape and label."""
    _, c = built
    (b,) = c.shapes.on(Layer.PRBOUNDARY)
    rs = [r for lyr, r in c.shapes.rects if lyr is not Layer.PRBOUNDARY]
    assert (b.x0, b.y0) == (0.0, 0.0) and c.bbox == b
    assert (b.x1, b.y1) == (max(r.x1 for r in rs), max(r.y1 for r in rs))
    assert (min(r.x0 for r in rs), min(r.y0 for r in rs)) == (0.0, 0.0)
    assert all(0 <= lb.x <= b.x1 and 0 <= lb.y <= b.y1 for lb in c.shapes.labels)


def test_pins_lie_on_drawn_metal_inside_the_boundary(built):
    """Each pin: on its pin purpose, inside one drawn rectangle of its metal (a pin beyond its bus would
    reach past the metal in the abstract) and the boundary, its two texts inside it."""
    _, c = built
    for p in c.pins:
        assert _contains(c.bbox, p.rect), p.name
        assert _holders(c, p.layer, p.rect), f"pin {p.name} is not on drawn {p.layer.name}"
        texts = [lb for lb in c.shapes.labels if lb.text == p.name]
        assert len(texts) == 2 and all(p.rect.x0 <= t.x <= p.rect.x1 and p.rect.y0 <= t.y <= p.rect.y1 for t in texts)


R = rule


def _enc(lyr, cut, one_dir=True):
    """(layer, enclosure on every side, on two opposite sides) of `cut` by `lyr`, from the rule table."""
    return lyr, R(lyr, "enc", cut), R(lyr, "enc1" if one_dir else "enc", cut)


# per cut: its size, then each layer it needs as alternatives of (layer, every side, two opposite sides)
CUTS = {
    Layer.LICON: (R(Layer.LICON, "width"), [
        (_enc(Layer.DIFF, Layer.LICON), (Layer.TAP, 0.0, R(Layer.TAP, "enc1", Layer.LICON)),
         _enc(Layer.POLY, Layer.LICON)),
        ((Layer.LI, 0.0, R(Layer.LI, "enc1", Layer.LICON)),)]),
    Layer.MCON: (R(Layer.MCON, "width"), [((Layer.LI, 0.0, 0.0),), (_enc(Layer.MET1, Layer.MCON),)]),
    Layer.VIA1: (R(Layer.VIA1, "width"), [(_enc(Layer.MET1, Layer.VIA1),), (_enc(Layer.MET2, Layer.VIA1),)]),
    Layer.VIA2: (R(Layer.VIA2, "width"), [(_enc(Layer.MET2, Layer.VIA2),), (_enc(Layer.MET3, Layer.VIA2, False),)]),
    Layer.VIA3: (R(Layer.VIA3, "width"), [(_enc(Layer.MET3, Layer.VIA3), _enc(Layer.CAPM, Layer.VIA3, False)),
                                         (_enc(Layer.MET4, Layer.VIA3, False),)]),
}


def test_every_contact_and_via_is_enclosed_by_rule(built):
    """Each cut has its exact size and sits in one rectangle of every layer it joins with the table's
    enclosures; a licon on poly also lies in npc by licon.15."""
    _, c = built
    npc = R(Layer.NPC, "enc", Layer.LICON)
    for cut, (size, needs) in CUTS.items():
        for k in c.shapes.on(cut):
            assert (k.w, k.h) == (size, size), (cut.name, k)
            for alts in needs:
                assert any(_encloses(o, k, e, e1) for lyr, e, e1 in alts for o in _holders(c, lyr, k)), \
                    f"{cut.name} {k}: not enclosed by {'/'.join(a[0].name for a in alts)} as the rules need"
            if cut is Layer.LICON and not _holders(c, Layer.DIFF, k) and not _holders(c, Layer.TAP, k):
                assert any(_encloses(o, k, npc, npc) for o in _holders(c, Layer.NPC, k)), f"poly licon {k} outside npc"


def test_n_wells_hold_their_diffusion_and_are_nwell1_wide(built):
    """Every p+ diffusion (difftap.8) and n+ tap (difftap.10) lies in one n-well rectangle by the rule,
    and every n-well rectangle is at least nwell.1 across both ways."""
    _, c = built
    wells = c.shapes.on(Layer.NWELL)
    for lyr, imp, e in ((Layer.DIFF, Layer.PSDM, R(Layer.NWELL, "enc", Layer.DIFF)),
                        (Layer.TAP, Layer.NSDM, R(Layer.NWELL, "enc", Layer.TAP))):
        for d in c.shapes.on(lyr):
            if any(_overlap(i, d) for i in c.shapes.on(imp)):
                assert any(_contains(w, d, e) for w in wells), f"{lyr.name} {d}: not in an n-well by {e} um"
    least = R(Layer.NWELL, "width")
    assert all(min(w.w, w.h) >= least - E for w in wells), [w for w in wells if min(w.w, w.h) < least - E]


def test_every_gate_finger_ends_in_a_strap_that_spans_it(built):
    """A finger (poly across a diffusion) meets, at one of its ends, a poly strap at least as wide as it."""
    _, c = built
    poly, diffs = c.shapes.on(Layer.POLY), c.shapes.on(Layer.DIFF)
    fingers = [f for f in poly if any(d.x0 <= f.x0 and f.x1 <= d.x1 and f.y0 < d.y0 and f.y1 > d.y1 for d in diffs)]
    for f in fingers:
        assert any(s is not f and s.x0 <= f.x0 + E and s.x1 >= f.x1 - E and
                   (s.y0 - E <= f.y1 <= s.y1 + E or s.y0 - E <= f.y0 <= s.y1 + E) for s in poly), f"finger {f}"


_JOINS = {Layer.LICON: ((Layer.POLY,), (Layer.LI,)), Layer.MCON: ((Layer.LI,), (Layer.MET1,)),
          Layer.VIA1: ((Layer.MET1,), (Layer.MET2,)), Layer.VIA2: ((Layer.MET2,), (Layer.MET3,)),
          Layer.VIA3: ((Layer.CAPM, Layer.MET3), (Layer.MET4,))}  # a via3 on the capm joins it, not the met3 below


def _nets(c):
    """Conductor shapes (poly, li, metals, capm) and a find() joining those that touch or share a cut."""
    items = [(lyr, r) for lyr, r in c.shapes.rects if lyr in (Layer.POLY, Layer.LI, Layer.MET1, Layer.MET2,
                                                                Layer.MET3, Layer.MET4, Layer.CAPM)]
    parent = list(range(len(items)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    by: dict = {}
    for i, (lyr, _) in enumerate(items):
        by.setdefault(lyr, []).append(i)
    for idx in by.values():  # same layer: sweep along x
        active: list[int] = []
        for i in sorted(idx, key=lambda j: items[j][1].x0):
            r = items[i][1]
            active = [j for j in active if items[j][1].x1 >= r.x0 - E]
            for j in active:
                if _touch(r, items[j][1]):
                    parent[find(i)] = find(j)
            active.append(i)
    for cut, (lo, up) in _JOINS.items():
        for k in c.shapes.on(cut):
            ends = []
            for lays in (lo, up):
                hit = next(([i for i in by.get(lyr, []) if _overlap(items[i][1], k)] for lyr in lays
                            if any(_overlap(items[i][1], k) for i in by.get(lyr, []))), [])
                ends.append(hit)
            if cut is Layer.LICON and not ends[0]:
                continue  # on diffusion or tap
            assert ends[0] and ends[1], f"{cut.name} {k} does not join two conductors"
            for i in ends[0] + ends[1]:
                parent[find(i)] = find(ends[0][0])
    return items, find


def test_conductors_join_every_shape_to_a_pin_and_no_two_pins(built):
    """No floating poly, li or metal (a strip off its bus, a plate off its strap), and no two pins (nor
    a pin and an internal net) on one conductor."""
    name, c = built
    items, find = _nets(c)
    roots = {}
    for n, r, lyr in [(p.name, p.rect, p.layer) for p in c.pins] + \
            [(a, c.anchors[a], Layer.MET1) for a in INTERNAL if name.startswith("gm_stage")]:
        hit = [i for i, (l2, q) in enumerate(items) if l2 is lyr and _contains(q, r)]
        assert hit, n
        roots[n] = find(hit[0])
    assert len(set(roots.values())) == len(roots), f"shorted: {roots}"
    floating = [items[i] for i in range(len(items)) if find(i) not in set(roots.values())]
    assert not floating, floating[:3]


def test_gm_stage_anchors_name_their_shapes():
    """Anchors the damage tests cut at: MN3's leftmost source / drain strip, its gate pad, its rightmost
    tap column, the buses and rails under their pins."""
    c = CELLS["gm_stage"]()
    a, m1 = c.anchors, c.shapes.on(Layer.MET1)
    for k, pin in (("vss_rail", "VSS"), ("vdd_rail", "VDD"), ("out_bus", "OUT")):
        assert a[k] in m1 and _contains(a[k], c.pin(pin).rect), k
    assert a["mn3_pad"] == c.pin("GN").rect and a["capm"] in c.shapes.on(Layer.CAPM)
    s = [r for r in m1 if r.y0 == a["sn_bus"].y1 and r.x1 - r.x0 < 1]  # MN3's source strips stand on SN
    d = [r for r in m1 if r.y1 == a["out_bus"].y0 and r.x1 - r.x0 < 1]  # its drain strips hang from OUT
    assert a["mn3_s0"] == min(s, key=lambda r: r.x0) and a["mn3_d0"] == min(d, key=lambda r: r.x0)
    row = [t for t in c.shapes.on(Layer.TAP) if t.y0 < a["mn3_s0"].y1 and t.y1 > a["mn3_d0"].y0]
    assert a["mn3_tap_right"] == max(row, key=lambda t: t.x0) and len(row) >= 2


def test_gm_stage_pfet_wells_split_at_the_bus_centres():
    """MP3's n-well runs from the OUT bus centre to the SP bus centre, MPR's from there to the top of the
    n-well tap row's well (each row's well holds its own tap columns; one well over the stack did not)."""
    c = CELLS["gm_stage"]()
    a = c.anchors
    mid = {k: round((a[k].y0 + a[k].y1) / 2, 4) for k in ("out_bus", "sp_bus")}
    wells = sorted(c.shapes.on(Layer.NWELL), key=lambda w: (w.y0, -w.y1))
    rows = [w for w in wells if w.y0 in (mid["out_bus"], mid["sp_bus"])]
    assert [(w.y0, w.y1) for w in rows] == [(mid["out_bus"], mid["sp_bus"]), (mid["sp_bus"], max(w.y1 for w in wells))]


def _bus_pin(bus, h):
    """The pin of a bus: a square of the bus's height at its left end, within the bus."""
    return type(bus)(bus.x0, bus.y0, min(bus.x1, bus.x0 + h), bus.y1)


@pytest.mark.parametrize("name", ["mos_n3", "mos_p_2seg", "mos_p1", "mos_p1_tall_bus", "mos_n1_wide_bus"])
def test_mos_cell_anchors_and_bus_pins(name):
    """Taps left and right are the outermost columns; S and D pins are their bus's left square, cut to
    the bus where it is shorter than its height (the long and the short case of each bus)."""
    c = _BUILT.get(name) or CELLS[name]()
    a, taps, h = c.anchors, c.shapes.on(Layer.TAP), c.params.bus_h
    assert a["tap_left"] == min(taps, key=lambda t: t.x0) and a["tap_right"] == max(taps, key=lambda t: t.x1)
    assert a["gate_pad"] == c.pin("G").rect
    for n, bus in (("S", a["s_bus"]), ("D", a["d_bus"])):
        assert bus in c.shapes.on(Layer.MET1) and c.pin(n).rect == _bus_pin(bus, h), n
    short = {n: a[b].w < h for n, b in (("S", "s_bus"), ("D", "d_bus"))}
    assert short == {"mos_p1_tall_bus": {"S": True, "D": True}, "mos_n1_wide_bus": {"S": False, "D": True},
                     "mos_p1": {"S": False, "D": True}}.get(name, {"S": False, "D": False})


@pytest.mark.parametrize("name", ["pair_abba", "pair_p_thin"])
def test_pair_cell_bus_pins(name):
    """S, DA and DB pins: their bus's left square, cut to the bus (a one-unit device's drain bus is one strip)."""
    c = _BUILT.get(name) or CELLS[name]()
    h = c.params.bus_h
    for n, k in (("S", "s_bus"), ("DA", "da_bus"), ("DB", "db_bus")):
        assert c.pin(n).rect == _bus_pin(c.anchors[k], h), n
    assert c.pin("G").rect == c.anchors["gate_pad"] and c.pin("DB").layer is Layer.MET2
    assert (c.anchors["da_bus"].w < h) == (name == "pair_p_thin") and c.anchors["s_bus"].w > h


@pytest.mark.parametrize("name", ["ring_p", "ring_n", "ring_pn", "ring_pn_pfet"])
def test_ring_cell_anchors_and_pins(name):
    """The box is the transistor cell's outline, the first ring stands its space round it, and each
    ring's pin is the bottom side of its met1."""
    c = _BUILT.get(name) or CELLS[name]()
    p, a = c.params, c.anchors
    dev = mos_cell(p.device).bbox
    assert (a["inner"].w, a["inner"].h) == (dev.w, dev.h)
    first = p.rings[0]
    assert a["inner"].grown(first.space) == a[f"{first.polarity.value}_tap_inner"]
    for r in p.rings:
        k = r.polarity.value
        assert c.pin(r.net).rect == a[f"{k}_tap_bottom"] and a[f"{k}_tap_bottom"] in c.shapes.on(Layer.MET1)
        assert c.pin(r.net).use.value == {"VDD": "POWER", "VSS": "GROUND"}[r.net]
        assert a[f"{k}_tap_bottom"].y0 == a[f"{k}_tap_outer"].y0 and math.isclose(a[f"{k}_tap_bottom"].h, p.width)
