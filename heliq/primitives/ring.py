"""Guard rings: a closed tap ring round a box, contacted along every side up to a closed met1 ring.

Polarity P: p+ tap (psdm) in the substrate, tied to VSS, round nfets.
Polarity N: n+ tap (nsdm) in an n-well ring, tied to VDD, round pfets.

Each layer of the ring is four rectangles (bottom, top, left, right) that overlap at the corners:
tap, li and met1 share the tap outline; the implant and (N) the n-well are those grown by their
enclosure. Licon and mcon arrays fill every side (bottom and top take the corners, left and right
the stretch between). All values come from tech.RULES.

N rings and other n-wells: the ring's n-well is a ring of its own. Its inner edge keeps difftap.9
from n+ diffusion in the box (space_min), but an n-well inside the box is the content's business:
it must stay nwell.2a from the ring's well (ring_around checks it and raises). Merging the content's
well with the ring's well is not supported yet.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..geom import Rect, Shapes, cut_array
from ..tech import GRID, Layer, Polarity, on_grid, rule, snap_up
from .tap import TAP_W, nwell_enc

LICON = rule(Layer.LICON, "width")
W_MIN = TAP_W  # um, a licon row fits with licon.7 each side
W_MAX = 5.0  # um
SPACE_MAX = 50.0  # um
WIDTH_GRID = 2 * GRID  # the licon rows sit centred in the width: the width must be on twice the grid
E_IMP = rule(Layer.NSDM, "enc", Layer.TAP)  # nsd.5b / psd.5b
_EPS = 1e-9


def _num(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool)


def space_min(polarity: Polarity, width: float) -> float:
    """Least gap (um) from the box to the ring's tap: difftap.3 to diffusion in the box, nsd.7 from the
    ring's implant to opposite diffusion in the box, nsd.2 / psd.2 from the ring's implant to the same
    implant at the box's edge (a transistor's own tap columns), and for N difftap.9 from its well to
    n+ diffusion."""
    s = max(rule(Layer.DIFF, "space"), E_IMP + rule(Layer.NSDM, "space", "opposite"),
            E_IMP + rule(Layer.NSDM, "space"))
    if polarity is Polarity.N:
        s = max(s, nwell_enc(width) + rule(Layer.NWELL, "space", Layer.DIFF))
    return snap_up(s)


@dataclass(frozen=True)
class GuardRingParams:
    """One guard ring round a box."""

    polarity: Polarity  # P: p+ tap ring in the substrate (psdm), VSS; N: n+ tap ring in an n-well ring (nsdm), VDD
    width: float  # um, tap ring width; W_MIN (0.41, licon.1 + 2 licon.7)..5, on the 0.01 um grid
    space: float  # um, box edge to the tap's inner edge; space_min(polarity, width)..50, on the 5 nm grid

    def __post_init__(self):
        if not isinstance(self.polarity, Polarity):
            raise ValueError(f"polarity={self.polarity!r}: legal values are Polarity.P, Polarity.N")
        if not _num(self.width) or not W_MIN - _EPS <= self.width <= W_MAX + _EPS:
            raise ValueError(f"width={self.width!r} um: legal range is {W_MIN:g}..{W_MAX:g} um")
        if abs(round(self.width / WIDTH_GRID) * WIDTH_GRID - self.width) > 1e-7:
            raise ValueError(f"width={self.width!r} um is off the {WIDTH_GRID:g} um grid (licon rows sit centred)")
        lo = space_min(self.polarity, self.width)
        if not _num(self.space) or not lo - _EPS <= self.space <= SPACE_MAX + _EPS:
            raise ValueError(f"space={self.space!r} um: legal range is {lo:g}..{SPACE_MAX:g} um for a "
                             f"{self.polarity.name} ring of width {self.width:g} um")
        if not on_grid(self.space):
            raise ValueError(f"space={self.space!r} um is off the {GRID} um grid")

    @classmethod
    def tight(cls, polarity: Polarity, width: float = W_MIN) -> "GuardRingParams":
        """The ring at the least legal space for its width."""
        return cls(polarity, width, space_min(polarity, width))

    @property
    def implant(self) -> Layer:
        return Layer.NSDM if self.polarity is Polarity.N else Layer.PSDM

    @property
    def net(self) -> str:
        return "VDD" if self.polarity is Polarity.N else "VSS"


@dataclass(frozen=True)
class RingLayout:
    params: GuardRingParams
    shapes: Shapes
    inner: Rect  # the enclosed box
    tap_inner: Rect  # inner edge of the tap ring (its hole)
    tap_outer: Rect  # outer edge of the tap ring
    tap: tuple[Rect, Rect, Rect, Rect]  # tap sides: bottom, top, left, right (overlapping at the corners)
    met1: tuple[Rect, Rect, Rect, Rect]  # met1 ring sides, same order (the tap outline)
    outer: Rect  # extent of every shape of the ring (implant or n-well edge)


def _frame(outer: Rect, w: float) -> tuple[Rect, Rect, Rect, Rect]:
    return (Rect(outer.x0, outer.y0, outer.x1, outer.y0 + w), Rect(outer.x0, outer.y1 - w, outer.x1, outer.y1),
            Rect(outer.x0, outer.y0, outer.x0 + w, outer.y1), Rect(outer.x1 - w, outer.y0, outer.x1, outer.y1))


def _side_cuts(sides, enc: float, size: float, space: float) -> list[Rect]:
    """Cut arrays in every side: bottom and top run the full length, left and right fill the stretch
    between them at the cut spacing."""
    b, t, l, r = sides
    lo = cut_array(b.grown(-enc), size, space)
    hi = cut_array(t.grown(-enc), size, space)
    cuts = lo + hi
    y0 = round(max(c.y1 for c in lo) + space, 4)
    y1 = round(min(c.y0 for c in hi) - space, 4)
    if y1 - y0 >= size - _EPS:
        for s in (l, r):
            cuts += cut_array(Rect(s.x0 + enc, y0, s.x1 - enc, y1), size, space)
    return cuts


def _check_holes(p: GuardRingParams, inner: Rect, e_nw: float) -> None:
    """Each ring layer's hole must keep its own spacing rule across it."""
    checks = [(E_IMP, rule(Layer.NSDM, "space"), "nsd.2/psd.2", "implant")]
    if p.polarity is Polarity.N:
        checks.append((e_nw, rule(Layer.NWELL, "space"), "nwell.2a", "n-well"))
    for enc, need, rid, what in checks:
        hole = min(inner.w, inner.h) + 2 * (p.space - enc)
        if hole < need - _EPS:
            least = round(need - 2 * (p.space - enc), 4)
            raise ValueError(f"inner box {inner.w:g} x {inner.h:g} um is too small for this {p.polarity.name} ring: "
                             f"its {what} hole would be {hole:.3f} um across, {rid} needs {need:g} um; "
                             f"legal inner size is >= {least:g} um at space {p.space:g} um")


def draw_ring(p: GuardRingParams, inner: Rect) -> RingLayout:
    """The ring round `inner` (on the 5 nm grid, so every ring edge is too)."""
    if not isinstance(p, GuardRingParams):
        raise ValueError(f"p must be GuardRingParams, got {type(p).__name__}")
    if not isinstance(inner, Rect):
        raise ValueError(f"inner must be a Rect on the {GRID} um grid, got {inner!r}")
    e_nw = nwell_enc(p.width)
    _check_holes(p, inner, e_nw)
    sh = Shapes()
    ti = inner.grown(p.space)
    to = ti.grown(p.width)
    sides = _frame(to, p.width)
    for s in sides:
        sh.add(Layer.TAP, s)
    for s in sides:
        sh.add(p.implant, s.grown(E_IMP))
    outer = to.grown(E_IMP)
    if p.polarity is Polarity.N:
        for s in sides:
            sh.add(Layer.NWELL, s.grown(e_nw))
        outer = to.grown(max(E_IMP, e_nw))
    for c in _side_cuts(sides, rule(Layer.TAP, "enc1", Layer.LICON), LICON, rule(Layer.LICON, "space")):
        sh.add(Layer.LICON, c)
    for s in sides:  # li over the whole tap: licon.7 >= li.5 on every side
        sh.add(Layer.LI, s)
    m1_enc = max(rule(Layer.MET1, "enc", Layer.MCON), rule(Layer.MET1, "enc1", Layer.MCON))
    for c in _side_cuts(sides, m1_enc, rule(Layer.MCON, "width"), rule(Layer.MCON, "space")):
        sh.add(Layer.MCON, c)
    for s in sides:
        sh.add(Layer.MET1, s)
    return RingLayout(p, sh, inner, ti, to, sides, sides, outer)


def _gap(a: Rect, hole: Rect) -> float:
    """Least distance from a rectangle inside `hole` to the hole's edge."""
    return min(a.x0 - hole.x0, hole.x1 - a.x1, a.y0 - hole.y0, hole.y1 - a.y1)


def ring_around(shapes_inside: Shapes, p: GuardRingParams) -> tuple[Shapes, RingLayout]:
    """The content and a ring round its bounding box (every drawn layer but the boundary).

    An N ring raises when an n-well of the content lies closer than nwell.2a to the ring's well."""
    rs = [r for l, r in shapes_inside.rects if l is not Layer.PRBOUNDARY]
    if not rs:
        raise ValueError("ring_around: the content has no shapes (use draw_ring with a box)")
    box = shapes_inside.bbox({l for l, _ in shapes_inside.rects} - {Layer.PRBOUNDARY})
    lay = draw_ring(p, box)
    if p.polarity is Polarity.N:
        hole = lay.tap_inner.grown(-nwell_enc(p.width))
        need = rule(Layer.NWELL, "space")
        for r in shapes_inside.on(Layer.NWELL):
            d = _gap(r, hole)
            if d < need - _EPS:
                raise ValueError(f"content n-well {r} lies {d:.3f} um from the ring's n-well; nwell.2a needs "
                                 f"{need:g} um: raise space to >= {round(p.space + need - d, 3):g} um")
    out = Shapes()
    out.extend(shapes_inside)
    out.extend(lay.shapes)
    return out, lay
