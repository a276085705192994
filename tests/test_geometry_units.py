"""The geometry units the drawers are built of, on crafted inputs: each extreme of a bounding box in
either order, cut arrays (count, cap, the grid-floored centring), a pin's text, via landings and stacks
against both metals' enclosures (with the larger one on either metal), segments within the latch-up
length and as even as can be, the reach limits of a row, and the n-well round a pfet row."""
import itertools
import math

import pytest

from heliq.cell import add_pin
from heliq.geom import Rect, Shapes, cut_array
from heliq.primitives.row import ENDCAP_REACH, SD, SEG_MAX, STRAP_REACH, Segment, draw_row, nwell_round, segment_len, \
    segments_for
from heliq.primitives.via import landing_cuts, landing_size, via_stack
from heliq.tech import PIN_OF, RULES, Layer, Polarity, Rule, rule

E = 1e-6


def test_union_and_bbox_take_each_extreme_whichever_shape_holds_it():
    """Each side of the box comes from a different shape; every order of the shapes gives the same box."""
    a, b, c = Rect(0, 1, 2, 3), Rect(1, 0, 3, 2), Rect(-1, 0.5, 0.5, 4)
    assert a.union(b) == b.union(a) == Rect(0, 0, 3, 3)
    for order in itertools.permutations((a, b, c)):
        sh = Shapes()
        for r in order:
            sh.add(Layer.MET1, r)
        assert sh.bbox() == Rect(-1, 0, 3, 4), order
    sh.add(Layer.DIFF, Rect(5, 5, 6, 6))
    assert sh.bbox({Layer.DIFF}) == Rect(5, 5, 6, 6) and sh.bbox({Layer.MET1}) == Rect(-1, 0, 3, 4)
    with pytest.raises(ValueError, match="no shapes"):
        sh.bbox({Layer.POLY})


@pytest.mark.parametrize("region, kw, xs, ys", [
    # 0.155 um left over across: the offset floors to 0.075 (the odd 5 nm stays right); 0.005 up: 0 (it stays on top)
    (Rect(0, 0, 1.005, 0.175), {}, [0.075, 0.415, 0.755], [0.0]),
    (Rect(0, 0, 1.005, 0.175), {"max_x": 1}, [0.415], [0.0]),  # a cap below the count holds
    (Rect(0, 0, 1.005, 0.175), {"max_x": 5}, [0.075, 0.415, 0.755], [0.0]),  # one above it takes nothing
    (Rect(2, 1, 2.175, 2.005), {"max_y": 1}, [2.0], [1.415]),
    (Rect(2, 1, 2.175, 2.005), {"max_y": 4}, [2.0], [1.075, 1.415, 1.755]),
])
def test_cut_array_count_cap_and_centring(region, kw, xs, ys):
    cuts = cut_array(region, 0.17, 0.17, **kw)
    assert sorted({c.x0 for c in cuts}) == xs and sorted({c.y0 for c in cuts}) == ys
    assert len(cuts) == len(xs) * len(ys) and all(region.contains(c) and c.w == c.h == 0.17 for c in cuts)


def test_cut_array_raises_when_one_cut_does_not_fit():
    for r in (Rect(0, 0, 0.165, 1.0), Rect(0, 0, 1.0, 0.165)):
        with pytest.raises(ValueError, match="cannot hold one 0.17 um cut"):
            cut_array(r, 0.17, 0.17)


def test_pin_text_at_the_centre_floored_to_the_grid():
    """A pin whose centre falls between grid points: its two texts sit at the grid point below-left."""
    sh = Shapes()
    r = Rect(0, 0, 0.235, 0.505)  # centre (0.1175, 0.2525)
    add_pin(sh, "A", Layer.MET1, r)
    pin_l, lab_l = PIN_OF[Layer.MET1]
    assert sh.rects == [(pin_l, r)]
    assert [(lb.layer, lb.x, lb.y) for lb in sh.labels] == [(pin_l, 0.115, 0.25), (lab_l, 0.115, 0.25)]


# ---- vias: a landing and a stack hold each cut by both metals' rules ---------------------------------

def _metals(cut):
    return {Layer.VIA1: (Layer.MET1, Layer.MET2), Layer.VIA2: (Layer.MET2, Layer.MET3),
            Layer.VIA3: (Layer.MET3, Layer.MET4)}[cut]


def _need(cut):
    """(every side, one direction) enclosure the cut needs: the larger of its two metals' rules."""
    def enc1(m):
        return max(rule(m, "enc", cut), RULES[(m, "enc1", cut)].value if (m, "enc1", cut) in RULES else 0.0)
    lo, up = _metals(cut)
    return max(rule(lo, "enc", cut), rule(up, "enc", cut)), max(enc1(lo), enc1(up))


@pytest.fixture(params=["as the kit", "lower metal larger", "upper metal larger"])
def via_rules(request, monkeypatch):
    """The kit's table, or via1's enclosures made larger on one of its two metals (in the kit they are equal)."""
    if request.param != "as the kit":
        m = Layer.MET1 if request.param.startswith("lower") else Layer.MET2
        monkeypatch.setitem(RULES, (m, "enc", Layer.VIA1), Rule("test", 0.075, "made larger for the test"))
        monkeypatch.setitem(RULES, (m, "enc1", Layer.VIA1), Rule("test", 0.1, "made larger for the test"))
    return request.param


def _held(land: Rect, c: Rect, e: float, e1: float) -> bool:
    s = (c.x0 - land.x0, land.x1 - c.x1, c.y0 - land.y0, land.y1 - c.y1)
    return min(s) >= e - E and (min(s[:2]) >= e1 - E or min(s[2:]) >= e1 - E)


@pytest.mark.parametrize("cut", [Layer.VIA1, Layer.VIA2, Layer.VIA3])
def test_landing_size_and_cuts_keep_both_metals_enclosures(cut, via_rules):
    """The narrowest landing is the cut plus twice the larger plain enclosure across and twice the larger
    one-direction enclosure along; landings from it up to one pitch more hold every cut by both rules."""
    e, e1 = _need(cut)
    w = rule(cut, "width")
    assert landing_size(cut) == (round(w + 2 * e, 4), round(w + 2 * e1, 4))
    across, along = landing_size(cut)
    for k in range(round((w + rule(cut, "space")) / 0.005) + 1):  # each side grown alone and both, up to one pitch
        x, y = round(across + k * 0.005, 4), round(along + k * 0.005, 4)
        for a, b in ((across, y), (x, along), (x, y)):
            for land in (Rect(0, 0, a, b), Rect(0, 0, b, a)):
                cuts = landing_cuts(land, cut)
                assert cuts and all(_held(land, c, e, e1) for c in cuts), (land, cuts)


def test_via_stack_holds_every_cut_by_both_metals(via_rules):
    """A stack from met1 to met4 over regions up to one pitch past the least: each cut within every plate
    by its two metals' one-direction enclosure on all sides."""
    for k in range(0, 81, 3):
        region = Rect(0, 0, round(0.5 + k * 0.005, 4), round(0.5 + k * 0.005, 4))
        sh = via_stack(region, Layer.MET1, Layer.MET4)
        for cut in (Layer.VIA1, Layer.VIA2, Layer.VIA3):
            e1 = _need(cut)[1]
            assert sh.on(cut) and all(_held(region, c, e1, e1) for c in sh.on(cut)), (cut, region)
        assert all(sh.on(m) == [region] for m in (Layer.MET1, Layer.MET2, Layer.MET3, Layer.MET4))


# ---- rows: segments, reach limits, the n-well ---------------------------------------------------------

@pytest.mark.parametrize("l", [0.15, 0.5, 1.0, 3.3, 12.0, 26.88])
@pytest.mark.parametrize("n, unit", [(1, 1), (7, 1), (21, 1), (22, 1), (64, 1), (200, 1), (40, 2), (98, 2)])
def test_segments_within_the_latch_up_length_fewest_and_even(n, unit, l):
    """Every segment fits SEG_MAX, no fewer segments could (one more unit would not fit), and they differ
    by one unit at most, the longer ones first."""
    pitch = round(SD + l, 4)
    per = max(k for k in range(1, 500) if k * unit * pitch + SD <= SEG_MAX + E) if unit * pitch + SD <= SEG_MAX else 0
    if not per:
        with pytest.raises(ValueError, match="longer than"):
            segments_for(n, pitch, unit)
        return
    segs = segments_for(n, pitch, unit)
    assert sum(segs) == n - n % unit and all(s % unit == 0 for s in segs)
    assert all(s * pitch + SD <= SEG_MAX + E for s in segs)
    assert len(segs) == math.ceil((n // unit) / per)
    assert max(segs) - min(segs) <= unit and list(segs) == sorted(segs, reverse=True)


DUMMIES = (Segment(("DUM", "G", "G", "DUM"), ("S", "S", "D", "S", "S")),)
PLAIN = (Segment(("G", "G"), ("S", "D", "S")),)


@pytest.mark.parametrize("segs, up, down, ok", [
    (PLAIN, STRAP_REACH, ENDCAP_REACH, True),
    (PLAIN, STRAP_REACH, ENDCAP_REACH - 0.005, False),  # a source strip shorter than the endcap
    (PLAIN, STRAP_REACH - 0.005, ENDCAP_REACH, False),  # a drain strip that does not clear the gate strap
    (DUMMIES, STRAP_REACH, STRAP_REACH, True),
    (DUMMIES, STRAP_REACH, STRAP_REACH - 0.005, False),  # dummies: the strips below pass their strap too
])
def test_row_reach_limits_each_side(segs, up, down, ok):
    args = (Polarity.N, 1.0, 0.5, segs, "G", {"D": round(up, 4)}, {"S": round(down, 4)}, 0.6, None)
    if ok:
        assert draw_row(*args).diffs[0].w == segment_len(segs[0], round(SD + 0.5, 4))
    else:
        with pytest.raises(ValueError, match="reach"):
            draw_row(*args)


@pytest.mark.parametrize("diff, grow", [
    (Rect(0, 0, 0.42, 0.42), (0.03, 0.03)),  # 0.78 um each way: grown to nwell.1
    (Rect(0, 0, 2.0, 0.42), (0.0, 0.03)),
    (Rect(0, 0, 0.42, 2.0), (0.03, 0.0)),
    (Rect(0, 0, 2.0, 1.0), (0.0, 0.0)),  # wide enough: difftap.8 alone, never shrunk
])
def test_nwell_round_encloses_and_reaches_nwell1_each_way(diff, grow):
    sh = Shapes()
    sh.add(Layer.DIFF, diff)
    e = rule(Layer.NWELL, "enc", Layer.DIFF)
    assert nwell_round(sh) == diff.grown(e + grow[0], e + grow[1])


@pytest.mark.parametrize("larger", [(Layer.NWELL, "enc", Layer.DIFF), (Layer.NWELL, "enc", Layer.TAP)])
def test_nwell_round_takes_the_larger_of_diffusion_and_tap_enclosure(larger, monkeypatch):
    """In the kit difftap.8 and .10 are equal: made unequal each way, the well keeps the larger."""
    monkeypatch.setitem(RULES, larger, Rule("test", 0.25, "made larger for the test"))
    sh = Shapes()
    sh.add(Layer.DIFF, Rect(0, 0, 2.0, 2.0))
    sh.add(Layer.TAP, Rect(2.27, 0, 2.68, 2.0))
    assert nwell_round(sh) == Rect(0, 0, 2.68, 2.0).grown(0.25)
