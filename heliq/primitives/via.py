"""Via stacks between metal layers, sized from the rule table."""
from __future__ import annotations

from ..geom import Rect, Shapes, cut_array
from ..tech import Layer, rule

METALS = [Layer.MET1, Layer.MET2, Layer.MET3, Layer.MET4]
CUT_BETWEEN = {Layer.MET1: Layer.VIA1, Layer.MET2: Layer.VIA2, Layer.MET3: Layer.VIA3}


def _enc(metal: Layer, cut: Layer) -> float:
    """Enclosure of `cut` by `metal`, taking the one-direction value on every side (simple and safe)."""
    v = rule(metal, "enc", cut)
    try:
        v = max(v, rule(metal, "enc1", cut))
    except KeyError:
        pass
    return v


def via_stack(region: Rect, bottom: Layer, top: Layer) -> Shapes:
    """Cut arrays from `bottom` metal up to `top` metal inside `region`; every metal gets a plate
    that encloses its cuts, each at least `region` large."""
    lo, hi = METALS.index(bottom), METALS.index(top)
    if hi <= lo:
        raise ValueError(f"via stack from {bottom} to {top}: top must be above bottom")
    sh = Shapes()
    plates = {m: region for m in METALS[lo:hi + 1]}
    for m in METALS[lo:hi]:
        cut = CUT_BETWEEN[m]
        up = METALS[METALS.index(m) + 1]
        e = max(_enc(m, cut), _enc(up, cut))
        cuts = cut_array(region.grown(-e), rule(cut, "width"), rule(cut, "space"))
        for c in cuts:
            sh.add(cut, c)
    for m, r in plates.items():
        sh.add(m, r)
    return sh


def _metals_of(cut: Layer) -> tuple[Layer, Layer]:
    lo = next(m for m, c in CUT_BETWEEN.items() if c is cut)
    return lo, METALS[METALS.index(lo) + 1]


def landing_size(cut: Layer) -> tuple[float, float]:
    """(width, length) of the narrowest landing of one `cut`: both metals' plain enclosure across it,
    their one-direction enclosure along it."""
    lo, up = _metals_of(cut)
    w = rule(cut, "width")
    return (round(w + 2 * max(rule(lo, "enc", cut), rule(up, "enc", cut)), 4),
            round(w + 2 * max(_enc(lo, cut), _enc(up, cut)), 4))


def landing_cuts(land: Rect, cut: Layer) -> list[Rect]:
    """The cuts of `cut` in a landing as narrow as the rules allow: both metals' plain enclosure across
    it, their one-direction enclosure along it (the longer side)."""
    lo, up = _metals_of(cut)
    e = max(rule(lo, "enc", cut), rule(up, "enc", cut))
    e1 = max(_enc(lo, cut), _enc(up, cut))
    inner = land.grown(-e, -e1) if land.w <= land.h else land.grown(-e1, -e)
    return cut_array(inner, rule(cut, "width"), rule(cut, "space"))
