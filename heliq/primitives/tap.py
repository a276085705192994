"""Substrate (p+ in p-sub) and n-well (n+ in nwell) tap rows, contacted up to met1."""
from __future__ import annotations

from dataclasses import dataclass

from ..geom import Rect, Shapes, cut_array
from ..tech import GRID, Layer, Polarity, on_grid, rule, snap_up

LICON = rule(Layer.LICON, "width")
# The narrowest contacted tap: one licon with licon.7 on both sides. A tap row's height, a transistor's
# tap column (row.py) and the thinnest guard ring (ring.py) all take it.
TAP_W = round(LICON + 2 * rule(Layer.TAP, "enc1", Layer.LICON), 4)
TAP_H = TAP_W  # tap row height


def nwell_enc(width: float) -> float:
    """N-well enclosure of an n+ tap `width` wide: difftap.10, or more so the well is nwell.1 wide across it."""
    return snap_up(max(rule(Layer.NWELL, "enc", Layer.TAP), (rule(Layer.NWELL, "width") - width) / 2))


@dataclass(frozen=True)
class TapParams:
    """A straight tap row. Polarity N is an n-well tap (n+ tap, nsdm), P a substrate tap (p+ tap, psdm)."""

    polarity: Polarity  # N: n+ tap for an n-well, P: p+ tap for the substrate
    length: float  # um, tap row length; 0.65..1000, on the 5 nm grid

    def __post_init__(self):
        if not isinstance(self.polarity, Polarity):
            raise TypeError(f"polarity must be a Polarity, got {self.polarity!r}")
        if not isinstance(self.length, (int, float)) or not 0.65 <= self.length <= 1000:
            raise ValueError(f"length={self.length!r} um: legal range is 0.65..1000 um")
        if not on_grid(self.length):
            raise ValueError(f"length={self.length!r} um is off the {GRID} um grid")


def draw_tap(p: TapParams) -> tuple[Shapes, Rect]:
    """Tap row from (0,0); returns shapes and the met1 rectangle that covers its contacts."""
    sh = Shapes()
    tap = sh.add(Layer.TAP, Rect(0, 0, p.length, TAP_H))
    imp = Layer.NSDM if p.polarity is Polarity.N else Layer.PSDM
    sh.add(imp, tap.grown(rule(Layer.NSDM, "enc", Layer.DIFF)))
    if p.polarity is Polarity.N:
        sh.add(Layer.NWELL, tap.grown(nwell_enc(TAP_H)))
    e = rule(Layer.TAP, "enc1", Layer.LICON)
    lcs = cut_array(Rect(e, e, p.length - e, e + LICON), LICON, rule(Layer.LICON, "space"), max_y=1)
    for c in lcs:
        sh.add(Layer.LICON, c)
    li_e = rule(Layer.LI, "enc1", Layer.LICON)
    li = sh.add(Layer.LI, Rect(lcs[0].x0 - li_e, e, lcs[-1].x1 + li_e, e + LICON))
    mcs = cut_array(li, rule(Layer.MCON, "width"), rule(Layer.MCON, "space"), max_y=1)
    for c in mcs:
        sh.add(Layer.MCON, c)
    m1_e1 = rule(Layer.MET1, "enc1", Layer.MCON)
    m1 = Rect(mcs[0].x0 - m1_e1, e - rule(Layer.MET1, "enc", Layer.MCON), mcs[-1].x1 + m1_e1,
              e + LICON + rule(Layer.MET1, "enc", Layer.MCON))
    short = rule(Layer.MET1, "area") / m1.h - m1.w  # a short row's met1 grows along it to m1.6's area
    if short > 0:
        m1 = m1.grown(snap_up(short / 2), 0)
    sh.add(Layer.MET1, m1)
    return sh, m1
