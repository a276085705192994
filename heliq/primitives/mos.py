"""One MOSFET drawer for both polarities: N fingers, shared diffusion, poly gate strap with contacts.

Local frame (unmirrored): diffusion from y=0 to y=w_finger, starting at x=0. Source strips
(even index) run down to y=-s_reach, drain strips (odd index) run up over the gate strap to
y=w_finger+d_reach, where the caller draws its buses. The gate strap is contacted in li and
brought out to a met1 pad left of the diffusion.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from ..geom import Rect, Shapes, cut_array
from ..tech import GRID, MOS_L_RANGE, MOS_W_RANGE, MODEL, Layer, Polarity, on_grid, rule, snap_up

# Derived drawing constants, each from the rule table.
LICON = rule(Layer.LICON, "width")
MCON = rule(Layer.MCON, "width")
# S/D diffusion length between gates: licon plus its spacing to the gate on both sides, and
# at the ends licon.11 + licon + licon.5c; the larger of the two, snapped so the licon is centred on grid.
SD = snap_up(max(LICON + 2 * rule(Layer.LICON, "space", Layer.POLY),
                 rule(Layer.LICON, "space", Layer.POLY) + LICON + rule(Layer.DIFF, "enc1", Layer.LICON),
                 rule(Layer.DIFF, "ext", Layer.POLY)))
if round((SD - LICON) / 2 / GRID, 6) % 1:
    SD = round(SD + GRID, 4)
LICON_OFF = round((SD - LICON) / 2, 4)  # licon x offset inside an S/D region
M1_STRIP = round(LICON + 2 * rule(Layer.MET1, "enc", Layer.MCON), 4)  # met1 S/D strip width
M1_OFF = round(LICON_OFF - rule(Layer.MET1, "enc", Layer.MCON), 4)
# Poly-contact row above the diffusion.
PL_GAP = max(rule(Layer.LICON, "space", Layer.DIFF),
             rule(Layer.LICON, "space", Layer.PSDM) + rule(Layer.NSDM, "enc", Layer.DIFF),
             rule(Layer.LI, "enc1", Layer.LICON) - rule(Layer.DIFF, "enc1", Layer.LICON) + rule(Layer.LI, "space"))
MIN_REACH = 0.15  # um, the least strip length between the device and a bus
# Shortest drain strip that clears the gate strap (poly over the contact row) before its bus.
D_REACH_MIN = snap_up(PL_GAP + LICON + rule(Layer.POLY, "enc1", Layer.LICON) + MIN_REACH)
S_REACH_MIN = snap_up(rule(Layer.POLY, "ext", Layer.DIFF))


@dataclass(frozen=True)
class MosParams:
    """Parameters of one multi-finger MOSFET (both polarities)."""

    polarity: Polarity  # N: sky130_fd_pr__nfet_01v8, P: sky130_fd_pr__pfet_01v8
    w_finger: float  # um, width of one finger; 0.42..100, on the 5 nm grid
    l: float  # um, drawn gate length; 0.15..100, on the 5 nm grid
    nf: int  # number of gate fingers; 1..200
    pad_w: float = 0.6  # um, width of the met1 gate pad left of the diffusion; 0.3..5

    def __post_init__(self):
        if not isinstance(self.polarity, Polarity):
            raise TypeError(f"polarity must be a Polarity, got {self.polarity!r}")
        if not isinstance(self.nf, int) or isinstance(self.nf, bool) or not 1 <= self.nf <= 200:
            raise ValueError(f"nf={self.nf!r}: legal range is integers 1..200")
        for name, (lo, hi) in (("w_finger", MOS_W_RANGE), ("l", MOS_L_RANGE), ("pad_w", (0.3, 5.0))):
            v = getattr(self, name)
            if not isinstance(v, (int, float)) or not lo <= v <= hi:
                raise ValueError(f"{name}={v!r} um: legal range is {lo}..{hi} um")
            if not on_grid(v):
                raise ValueError(f"{name}={v!r} um is off the {GRID} um grid")

    @property
    def w_total(self) -> float:
        return round(self.w_finger * self.nf, 4)

    @property
    def model(self) -> str:
        return MODEL[self.polarity]

    @property
    def pitch(self) -> float:
        return round(SD + self.l, 4)

    @property
    def diff_len(self) -> float:
        return round(self.nf * self.pitch + SD, 4)

    def spice(self, name: str, d: str, g: str, s: str, b: str) -> str:
        """Instance line of this device (W total, nf, S/D areas and perimeters as drawn)."""
        sd = self.sd_geometry()
        return (f"X{name} {d} {g} {s} {b} {self.model} L={self.l:g} W={self.w_total:g} nf={self.nf} "
                f"ad={sd['ad']:.4g} as={sd['as']:.4g} pd={sd['pd']:.4g} ps={sd['ps']:.4g}")

    def sd_geometry(self) -> dict[str, float]:
        """Drain/source area and perimeter as drawn (per device, all fingers), for the netlist."""
        n_strips = self.nf + 1
        n_d = n_strips // 2  # odd-indexed strips
        n_s = n_strips - n_d
        area = SD * self.w_finger
        perim = 2 * (SD + self.w_finger)  # whole region outline, gate edges included (as Magic extracts)
        ad, as_, pd, ps = n_d * area, n_s * area, n_d * perim, n_s * perim
        return {"ad": ad, "as": as_, "pd": pd, "ps": ps}


@dataclass
class MosLayout:
    params: MosParams
    shapes: Shapes
    s_strips: list[Rect]  # met1
    d_strips: list[Rect]  # met1
    gate_pad: Rect  # met1
    diff: Rect


def draw_mos(p: MosParams, s_reach: float, d_reach: float) -> MosLayout:
    """Draw the device in its local frame; strips end at y=-s_reach and y=w+d_reach."""
    w = p.w_finger
    sh = Shapes()
    diff = sh.add(Layer.DIFF, Rect(0, 0, p.diff_len, w))
    imp = Layer.NSDM if p.polarity is Polarity.N else Layer.PSDM
    sh.add(imp, diff.grown(rule(Layer.NSDM, "enc", Layer.DIFF)))

    # poly contact row
    pl_y0 = round(w + PL_GAP, 4)
    if d_reach < D_REACH_MIN:
        raise ValueError(f"d_reach={d_reach} um: must be >= {D_REACH_MIN} um to pass the gate strap")
    endcap = rule(Layer.POLY, "ext", Layer.DIFF)
    if s_reach < S_REACH_MIN:
        raise ValueError(f"s_reach={s_reach} um: must be >= {S_REACH_MIN} um (poly endcap)")
    poly_enc = rule(Layer.POLY, "enc", Layer.LICON)
    poly_enc1 = rule(Layer.POLY, "enc1", Layer.LICON)
    gate_x = [round(SD + i * p.pitch, 4) for i in range(p.nf)]
    licons_poly = []
    for x in gate_x:
        sh.add(Layer.POLY, Rect(x, -endcap, x + p.l, pl_y0))
        x0 = math.floor(round((x + p.l / 2 - LICON / 2) / GRID, 6)) * GRID  # centred on the gate
        lc = Rect(x0, pl_y0, x0 + LICON, pl_y0 + LICON)
        licons_poly.append(sh.add(Layer.LICON, lc))
    strap = Rect(min(gate_x[0], licons_poly[0].x0 - poly_enc), pl_y0 - poly_enc1,
                 max(gate_x[-1] + p.l, licons_poly[-1].x1 + poly_enc), pl_y0 + LICON + poly_enc1)
    sh.add(Layer.POLY, strap)
    npc_enc = rule(Layer.NPC, "enc", Layer.LICON)
    sh.add(Layer.NPC, Rect(licons_poly[0].x0 - npc_enc, pl_y0 - npc_enc, licons_poly[-1].x1 + npc_enc,
                           pl_y0 + LICON + npc_enc))

    # S/D contacts and met1 strips
    s_strips, d_strips = [], []
    enc1 = rule(Layer.DIFF, "enc1", Layer.LICON)
    li_enc1 = rule(Layer.LI, "enc1", Layer.LICON)
    m1_enc1 = rule(Layer.MET1, "enc1", Layer.MCON)
    for i in range(p.nf + 1):
        x = round(i * p.pitch, 4)
        col = Rect(x + LICON_OFF, enc1, x + LICON_OFF + LICON, w - enc1)
        lcs = cut_array(col, LICON, rule(Layer.LICON, "space"), max_x=1)
        for c in lcs:
            sh.add(Layer.LICON, c)
        li = sh.add(Layer.LI, Rect(col.x0, min(c.y0 for c in lcs) - li_enc1, col.x1, max(c.y1 for c in lcs) + li_enc1))
        mcs = cut_array(li, MCON, rule(Layer.MCON, "space"), max_x=1)
        for c in mcs:
            sh.add(Layer.MCON, c)
        top = max(c.y1 for c in mcs) + m1_enc1
        bot = min(c.y0 for c in mcs) - m1_enc1
        if i % 2 == 0:
            s_strips.append(sh.add(Layer.MET1, Rect(x + M1_OFF, -s_reach, x + M1_OFF + M1_STRIP, top)))
        else:
            d_strips.append(sh.add(Layer.MET1, Rect(x + M1_OFF, bot, x + M1_OFF + M1_STRIP, w + d_reach)))

    # gate strap in li, contacted to a met1 pad left of the diffusion
    m1_space = rule(Layer.MET1, "space")
    pad_x1 = round(M1_OFF - m1_space, 4)
    pad = Rect(pad_x1 - p.pad_w, pl_y0 - m1_enc1, pad_x1, pl_y0 + LICON + m1_enc1)
    mc = Rect(pad_x1 - m1_enc1 - MCON, pl_y0, pad_x1 - m1_enc1, pl_y0 + LICON)
    sh.add(Layer.MCON, mc)
    sh.add(Layer.LI, Rect(mc.x0, pl_y0, licons_poly[-1].x1 + li_enc1, pl_y0 + LICON))
    sh.add(Layer.MET1, pad)
    return MosLayout(p, sh, s_strips, d_strips, pad, diff)


def check_mos(owner: object, *names_polarities: tuple[str, Polarity]) -> None:
    """Raise unless each named field of `owner` is a MosParams of the stated polarity."""
    for name, pol in names_polarities:
        d = getattr(owner, name)
        if not isinstance(d, MosParams):
            raise TypeError(f"{name} must be MosParams, got {type(d).__name__}")
        if d.polarity is not pol:
            raise ValueError(f"{name} must be polarity {pol.name}, got {d.polarity.name}")


def pseudo_resistor(p: MosParams, name: str, a: str, b: str) -> list[str]:
    """Two diode-connected pfets back to back in one n-well (node <name>W): a MOS pseudo-resistor
    (GOhm at zero bias) for bias paths that must pass DC and block signal and noise."""
    if p.polarity is not Polarity.P:
        raise ValueError("a pseudo-resistor is made of pfets (each in its own n-well)")
    w = f"{name}W"
    return [p.spice(f"{name}A", a, a, w, w), p.spice(f"{name}B", b, b, w, w)]
