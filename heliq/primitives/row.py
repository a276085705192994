"""One row of gate fingers on shared diffusion, cut into segments with a tap column between them.

The drawer behind every transistor of the generator (plain devices in `mos`, matched pairs in
`pair`). Local frame: diffusion from y = 0 to y = w; the first segment's diffusion starts at
x = 0. Each S/D strip (met1) runs either down to y = -reach (its net is in `down`) or up over the
gate strap to y = w + reach (its net is in `up`), where the caller draws its buses.

Taps: a tap column (p+ for nfets, n+ for pfets; the caller's n-well covers the latter) stands at
both ends of the row and between segments, as tall as the fingers. Every diffusion point then lies
within half a segment plus TAP_GAP of a tap, whatever the finger width: a segment is at most
SEG_MAX long (LU.2 / LU.3 less LU_MARGIN), which `segments_for` enforces.

Gates: the fingers of net `top_gate` share one poly strap above the diffusion, contacted in li to a
met1 pad left of the row. Dummy fingers (any other gate net, at the row's ends only) share a strap
below the diffusion per end, whose li is tied by an mcon to the outermost strip of that end: a
dummy's gate sits on that strip's net (the source rail).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from ..geom import Rect, Shapes, cut_array
from ..tech import GRID, Layer, Polarity, rule, snap_up
from .tap import TAP_W
from .via import landing_size

LICON = rule(Layer.LICON, "width")
MCON = rule(Layer.MCON, "width")
# S/D diffusion length between gates: licon plus its spacing to the gate on both sides, and at the
# ends licon.11 + licon + licon.5c; the larger, snapped so the licon is centred on the grid.
SD = snap_up(max(LICON + 2 * rule(Layer.LICON, "space", Layer.POLY),
                 rule(Layer.LICON, "space", Layer.POLY) + LICON + rule(Layer.DIFF, "enc1", Layer.LICON),
                 rule(Layer.DIFF, "ext", Layer.POLY)))
if round((SD - LICON) / 2 / GRID, 6) % 1:
    SD = round(SD + GRID, 4)
LICON_OFF = round((SD - LICON) / 2, 4)  # licon x offset inside an S/D region
M1_STRIP = round(LICON + 2 * rule(Layer.MET1, "enc", Layer.MCON), 4)  # met1 S/D strip width
M1_OFF = round(LICON_OFF - rule(Layer.MET1, "enc", Layer.MCON), 4)
# Poly-contact rows above (gates) and below (dummies) the diffusion.
PL_GAP = max(rule(Layer.LICON, "space", Layer.DIFF),
             rule(Layer.LICON, "space", Layer.PSDM) + rule(Layer.NSDM, "enc", Layer.DIFF),
             rule(Layer.LI, "enc1", Layer.LICON) - rule(Layer.DIFF, "enc1", Layer.LICON) + rule(Layer.LI, "space"))
MIN_REACH = 0.15  # um, the least strip length between the device and a bus
# Shortest strip that clears a gate strap (poly over its contact row) before its bus.
STRAP_REACH = snap_up(PL_GAP + LICON + rule(Layer.POLY, "enc1", Layer.LICON) + MIN_REACH)
ENDCAP_REACH = snap_up(rule(Layer.POLY, "ext", Layer.DIFF))
# Tap columns: a licon column enclosed by licon.7 across, spaced difftap.3 from the diffusion.
TAP_GAP = rule(Layer.DIFF, "space")
TAP_COL_W = TAP_W
TAP_ENC_Y = rule(Layer.DIFF, "enc1", Layer.LICON)
# met1 on a tap column: wide enough to land a via1 (the cell may take the body up to met2 there)
TAP_M1_W = round(max(M1_STRIP, landing_size(Layer.VIA1)[0]), 4)
TAP_M1_H = landing_size(Layer.VIA1)[1]  # least met1 height
LU_MARGIN = 1.0  # um, design margin kept below LU.2 / LU.3
# A bus or rail at most this tall keeps m1.2 spacing to strip ends and pads; a wider one needs m1.3b.
WIDE_MET1_MAX = rule(Layer.MET1, "wide")
ROW_MAX = 500.0  # um, the longest row drawn in one piece (a longer device is split into several)
SEG_MAX = round(2 * (rule(Layer.DIFF, "latchup", Layer.TAP) - LU_MARGIN - TAP_GAP), 4)  # longest segment


def segments_for(n: int, pitch: float, unit: int = 1) -> tuple[int, ...]:
    """Fingers per segment for n fingers at `pitch`, in whole units of `unit` fingers, as even as can be.

    Raises when one unit alone is longer than SEG_MAX (no tap column can then reach its middle)."""
    per = int(math.floor((SEG_MAX - SD) / (unit * pitch) + 1e-9))
    if per < 1:
        raise ValueError(f"a unit of {unit} finger(s) at pitch {pitch} um is longer than the {SEG_MAX} um "
                         "a segment may be (LU.2 / LU.3 less the margin)")
    units = n // unit
    n_seg = -(-units // per)
    base, extra = divmod(units, n_seg)
    return tuple(unit * (base + (1 if i < extra else 0)) for i in range(n_seg))


@dataclass(frozen=True)
class Segment:
    """One diffusion island: gate nets left to right, and the nets of the strips around them."""

    gates: tuple[str, ...]
    strips: tuple[str, ...]  # len(gates) + 1

    def __post_init__(self):
        if len(self.strips) != len(self.gates) + 1 or not self.gates:
            raise ValueError(f"a segment needs n >= 1 gates and n + 1 strips, got {self}")


@dataclass
class RowLayout:
    shapes: Shapes
    strips: dict[str, list[Rect]]  # met1 strips per net
    gate_pad: Rect  # met1 pad of the top gate net
    diffs: list[Rect]
    taps: list[Rect]  # tap columns (tap layer)
    tap_m1: list[Rect]  # met1 on each tap column


def segment_len(seg: Segment, pitch: float) -> float:
    return round(len(seg.gates) * pitch + SD, 4)


def row_len(segs: tuple[Segment, ...], pitch: float) -> float:
    """x from the left end column's outer edge to the right one's."""
    return round(sum(segment_len(s, pitch) for s in segs) + (len(segs) + 1) * (2 * TAP_GAP + TAP_COL_W)
                 - 2 * TAP_GAP, 4)


def sd_geometry(segs: tuple[Segment, ...], w: float, nets: set[str]) -> tuple[float, float]:
    """Area and perimeter (whole region outline, as Magic extracts) of the strips on `nets`."""
    n = sum(1 for s in segs for net in s.strips if net in nets)
    return n * SD * w, n * 2 * (SD + w)


def contact_column(sh: Shapes, col: Rect) -> tuple[float, float]:
    """Licons up a column of diffusion or tap, li over them, mcons on the li; returns the y span a met1
    strip needs over the mcons. The mcons stay inside the licon column: a strip's far end then stays
    within the diffusion, m1.2 from a bus a reach away (fuzz gm_stage_097: 0.125 um with 2.66 um
    fingers), and a tap column's met1 below the gate pad's spacing."""
    lcs = cut_array(col, LICON, rule(Layer.LICON, "space"), max_x=1)
    for c in lcs:
        sh.add(Layer.LICON, c)
    li_enc1 = rule(Layer.LI, "enc1", Layer.LICON)
    li = sh.add(Layer.LI, Rect(col.x0, min(c.y0 for c in lcs) - li_enc1, col.x1, max(c.y1 for c in lcs) + li_enc1))
    mcs = cut_array(Rect(col.x0, max(li.y0, col.y0), col.x1, min(li.y1, col.y1)), MCON, rule(Layer.MCON, "space"),
                    max_x=1)
    for c in mcs:
        sh.add(Layer.MCON, c)
    m1_enc1 = rule(Layer.MET1, "enc1", Layer.MCON)
    return round(min(c.y0 for c in mcs) - m1_enc1, 4), round(max(c.y1 for c in mcs) + m1_enc1, 4)


def draw_row(polarity: Polarity, w: float, l: float, segs: tuple[Segment, ...], top_gate: str,
             up: dict[str, float], down: dict[str, float], pad_w: float, tap_reach: float | None) -> RowLayout:
    """Draw the row; `up` / `down` give each strip net its reach; `tap_reach`, when given, takes the
    tap columns' met1 down to y = -tap_reach (the body on the bus there), else they stay local."""
    pitch = round(SD + l, 4)
    sh = Shapes()
    imp = Layer.NSDM if polarity is Polarity.N else Layer.PSDM
    tap_imp = Layer.PSDM if polarity is Polarity.N else Layer.NSDM
    imp_enc = rule(Layer.NSDM, "enc", Layer.DIFF)
    enc1 = rule(Layer.DIFF, "enc1", Layer.LICON)
    li_enc1 = rule(Layer.LI, "enc1", Layer.LICON)
    m1_enc1 = rule(Layer.MET1, "enc1", Layer.MCON)
    poly_enc, poly_enc1 = rule(Layer.POLY, "enc", Layer.LICON), rule(Layer.POLY, "enc1", Layer.LICON)
    npc_enc = rule(Layer.NPC, "enc", Layer.LICON)
    endcap = rule(Layer.POLY, "ext", Layer.DIFF)
    pl_y0 = round(w + PL_GAP, 4)  # top contact row
    pb_y1 = round(-PL_GAP, 4)  # bottom (dummy) contact row, top edge
    for net, reach in up.items():
        if reach < STRAP_REACH:
            raise ValueError(f"up reach {reach} um of {net}: must be >= {STRAP_REACH} um to pass the gate strap")
    has_dummy = any(g != top_gate for s in segs for g in s.gates)
    for net, reach in down.items():
        least = STRAP_REACH if has_dummy else ENDCAP_REACH
        if reach < least:
            raise ValueError(f"down reach {reach} um of {net}: must be >= {least} um")
    strips: dict[str, list[Rect]] = {n: [] for n in (*up, *down)}
    diffs, taps, tap_m1 = [], [], []
    gates: list[tuple[float, str]] = []  # (x, net) of every finger, left to right
    strip_x: list[tuple[float, str]] = []

    def tap_column(x0: float) -> None:
        t = sh.add(Layer.TAP, Rect(x0, 0, x0 + TAP_COL_W, w))
        taps.append(t)
        sh.add(tap_imp, t.grown(imp_enc))
        xc = round(x0 + TAP_COL_W / 2, 4)
        lo, hi = contact_column(sh, Rect(xc - LICON / 2, TAP_ENC_Y, xc + LICON / 2, w - TAP_ENC_Y))
        if hi - lo < TAP_M1_H - 1e-9:  # short fingers: still room to land a via1, centred on the column
            lo = math.floor(round((w - TAP_M1_H) / 2 / GRID, 6)) * GRID
            hi = round(lo + TAP_M1_H, 4)
        y0 = -tap_reach if tap_reach is not None else lo
        tap_m1.append(sh.add(Layer.MET1, Rect(xc - TAP_M1_W / 2, y0, xc + TAP_M1_W / 2, hi)))

    x = 0.0
    tap_column(round(-TAP_GAP - TAP_COL_W, 4))
    for seg in segs:
        d = sh.add(Layer.DIFF, Rect(x, 0, x + segment_len(seg, pitch), w))
        diffs.append(d)
        sh.add(imp, d.grown(imp_enc))
        for i, net in enumerate(seg.strips):
            sx = round(x + i * pitch, 4)
            strip_x.append((sx, net))
            bot, top = contact_column(sh, Rect(sx + LICON_OFF, enc1, sx + LICON_OFF + LICON, w - enc1))
            if net in up:
                strips[net].append(sh.add(Layer.MET1, Rect(sx + M1_OFF, bot, sx + M1_OFF + M1_STRIP, w + up[net])))
            elif net in down:
                strips[net].append(sh.add(Layer.MET1, Rect(sx + M1_OFF, -down[net], sx + M1_OFF + M1_STRIP, top)))
            else:
                raise ValueError(f"strip net {net!r} is neither up {list(up)} nor down {list(down)}")
        for i, net in enumerate(seg.gates):
            gates.append((round(x + SD + i * pitch, 4), net))
        x = round(d.x1 + TAP_GAP, 4)
        tap_column(x)
        x = round(x + TAP_COL_W + TAP_GAP, 4)

    # top gate strap over every finger of top_gate (these must be contiguous, dummies at the ends only)
    idx = [i for i, (_, n) in enumerate(gates) if n == top_gate]
    if not idx or idx != list(range(idx[0], idx[-1] + 1)):
        raise ValueError(f"the fingers of {top_gate} must be contiguous (dummies at the row's ends only)")

    def contact_row(xs: list[float], y0: float) -> tuple[list[Rect], Rect]:
        lcs = []
        for gx in xs:
            cx0 = math.floor(round((gx + l / 2 - LICON / 2) / GRID, 6)) * GRID  # centred on the gate
            lcs.append(sh.add(Layer.LICON, Rect(cx0, y0, cx0 + LICON, y0 + LICON)))
        strap = Rect(min(xs[0], lcs[0].x0 - poly_enc), y0 - poly_enc1, max(xs[-1] + l, lcs[-1].x1 + poly_enc),
                     y0 + LICON + poly_enc1)
        sh.add(Layer.POLY, strap)
        sh.add(Layer.NPC, Rect(lcs[0].x0 - npc_enc, y0 - npc_enc, lcs[-1].x1 + npc_enc, y0 + LICON + npc_enc))
        return lcs, strap

    top_lcs, _ = contact_row([gates[i][0] for i in idx], pl_y0)
    for i, (gx, net) in enumerate(gates):
        lo = -endcap if net == top_gate else round(pb_y1 - LICON - poly_enc1, 4)
        hi = pl_y0 if net == top_gate else round(w + endcap, 4)
        sh.add(Layer.POLY, Rect(gx, lo, gx + l, hi))
    # dummies: one bottom strap per end, its li tied to the outermost strip of that end
    for run, tie in ((range(0, idx[0]), strip_x[0]), (range(idx[-1] + 1, len(gates)), strip_x[-1])):
        if not len(run):
            continue
        if tie[1] not in down:
            raise ValueError(f"dummy fingers tie to the end strip's net {tie[1]!r}, which must run down")
        lcs, _ = contact_row([gates[i][0] for i in run], round(pb_y1 - LICON, 4))
        mc = sh.add(Layer.MCON, Rect(tie[0] + LICON_OFF, pb_y1 - LICON, tie[0] + LICON_OFF + LICON, pb_y1))
        sh.add(Layer.LI, Rect(min(mc.x0, lcs[0].x0 - li_enc1), mc.y0, max(mc.x1, lcs[-1].x1 + li_enc1), mc.y1))

    # top gate strap in li, contacted to a met1 pad left of the row
    m1_space = rule(Layer.MET1, "space")
    pad_x1 = round(M1_OFF - m1_space, 4)
    pad = sh.add(Layer.MET1, Rect(pad_x1 - pad_w, pl_y0 - m1_enc1, pad_x1, pl_y0 + LICON + m1_enc1))
    mc = sh.add(Layer.MCON, Rect(pad_x1 - m1_enc1 - MCON, pl_y0, pad_x1 - m1_enc1, pl_y0 + LICON))
    sh.add(Layer.LI, Rect(mc.x0, pl_y0, top_lcs[-1].x1 + li_enc1, pl_y0 + LICON))
    return RowLayout(sh, strips, pad, diffs, taps, tap_m1)


def nwell_round(sh: Shapes) -> Rect:
    """The n-well a pfet row needs: its diffusion and tap columns, enclosed by difftap.8 / .10, and
    at least nwell.1 wide each way (a 0.42 um finger alone would leave it 0.78 um)."""
    enc = max(rule(Layer.NWELL, "enc", Layer.DIFF), rule(Layer.NWELL, "enc", Layer.TAP))
    r = sh.bbox({Layer.DIFF, Layer.TAP}).grown(enc)
    least = rule(Layer.NWELL, "width")
    gx, gy = (max(0.0, snap_up((least - v) / 2)) for v in (r.w, r.h))
    return r.grown(gx, gy)
