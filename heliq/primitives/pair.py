"""Interdigitated matched pair: devices A and B of equal size in one row, common gate and source.

The row is built of two-finger units (S D S: the two fingers share their drain strip), placed in
the order of `pattern` (ABAB... or ABBA...), with `n_dummy` dummy fingers at each end whose gates
and strips sit on the source net. Tap columns stand at both ends and between segments (row.py).

Local frame: diffusion from y = 0 to y = w. Buses, bottom to top: S (met1) below the dummies' gate
strap; above the gate strap DB (met2, each DB strip lands on it by a via1) and DA (met1). The
common gate G is a met1 pad left of the row.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from ..geom import Rect, Shapes, check_length
from ..tech import GRID, MODEL, MOS_W_RANGE, Layer, Polarity, rule
from . import row
from .mos import L_RANGE
from .row import SD, SEG_MAX, STRAP_REACH, WIDE_MET1_MAX, Segment, draw_row
from .via import landing_cuts, landing_size

PATTERNS = ("ABAB", "ABBA")


@dataclass(frozen=True)
class PairParams:
    """A matched pair, A and B each `nf` fingers of w_finger x l, interdigitated by two-finger units."""

    polarity: Polarity  # N: sky130_fd_pr__nfet_01v8, P: sky130_fd_pr__pfet_01v8
    w_finger: float  # um, width of one finger; 0.42..100, on the 5 nm grid
    l: float  # um, gate length; 0.15..26.88 less what the dummies take from a segment, on the 5 nm grid
    nf: int  # fingers per device, even (two-finger units); 2..100
    pattern: str = "ABAB"  # unit order: "ABAB" (alternate) or "ABBA" (mirrored, common centroid in a row)
    n_dummy: int = 1  # dummy fingers at each end; 1..4
    bus_h: float = 0.5  # um, height of the S, DA and DB buses; 0.5..3 (m1.3b), on the 0.01 um grid (pins centred)
    pad_w: float = 0.6  # um, width of the met1 gate pad left of the row; 0.3..5

    def __post_init__(self):
        if not isinstance(self.polarity, Polarity):
            raise TypeError(f"polarity must be a Polarity, got {self.polarity!r}")
        if not isinstance(self.nf, int) or isinstance(self.nf, bool) or not 2 <= self.nf <= 100 or self.nf % 2:
            raise ValueError(f"nf={self.nf!r}: legal range is even integers 2..100 (fingers per device)")
        if self.pattern not in PATTERNS:
            raise ValueError(f"pattern={self.pattern!r}: legal values are {PATTERNS}")
        if not isinstance(self.n_dummy, int) or isinstance(self.n_dummy, bool) or not 1 <= self.n_dummy <= 4:
            raise ValueError(f"n_dummy={self.n_dummy!r}: legal range is integers 1..4")
        for name, (lo, hi), grid in (("w_finger", MOS_W_RANGE, GRID), ("l", L_RANGE, GRID),
                                     ("bus_h", (0.5, WIDE_MET1_MAX), 2 * GRID), ("pad_w", (0.3, 5.0), GRID)):
            check_length(name, getattr(self, name), lo, hi, grid)
        if self.units_per_segment < 1:
            l_max = math.floor(round(((SEG_MAX - SD) / (2 + 2 * self.n_dummy) - SD) / GRID, 6)) * GRID
            raise ValueError(f"l={self.l!r} um with n_dummy={self.n_dummy}: one unit and the dummies exceed a "
                             f"segment ({SEG_MAX} um, LU.2 / LU.3 less the margin); legal range is "
                             f"{L_RANGE[0]}..{l_max:.3f} um")

    @property
    def pitch(self) -> float:
        return round(SD + self.l, 4)

    @property
    def model(self) -> str:
        return MODEL[self.polarity]

    @property
    def units_per_segment(self) -> int:
        """Two-finger units in one segment; every segment keeps room for both ends' dummies (a row of one
        segment carries both; fuzz pair_029 overran LU.2 with room for one end only)."""
        return int(math.floor((SEG_MAX - SD - 2 * self.n_dummy * self.pitch) / (2 * self.pitch) + 1e-9))

    @property
    def order(self) -> str:
        """Unit order along the row, e.g. ABAB or ABBAAB."""
        n = self.nf // 2
        if self.pattern == "ABAB":
            return "AB" * n
        return "".join("AB" if i % 2 == 0 else "BA" for i in range(n))

    @property
    def segments(self) -> tuple[Segment, ...]:
        units = self.order
        n_seg = -(-len(units) // self.units_per_segment)
        base, extra = divmod(len(units), n_seg)
        out, i = [], 0
        for k in range(n_seg):
            chunk = units[i:i + base + (1 if k < extra else 0)]
            i += len(chunk)
            gates, strips = [], ["S"]
            for u in chunk:
                gates += ["G", "G"]
                strips += [f"D{u}", "S"]
            if k == 0:
                gates, strips = ["DUM"] * self.n_dummy + gates, ["S"] * self.n_dummy + strips
            if k == n_seg - 1:
                gates, strips = gates + ["DUM"] * self.n_dummy, strips + ["S"] * self.n_dummy
            out.append(Segment(tuple(gates), tuple(strips)))
        return tuple(out)

    def sd_geometry(self, device: str) -> dict[str, float]:
        """Drain and source area / perimeter of device A, B or DUM, as drawn: a strip shared by two
        fingers counts half to each (the dummies' strips are all on the source net)."""
        area, perim = SD * self.w_finger, 2 * (SD + self.w_finger)
        d = s = 0.0
        for seg in self.segments:
            for i, g in enumerate(seg.gates):
                if (g == "DUM") != (device == "DUM") or (g == "G" and device != "DUM" and not self._owns(seg, i, device)):
                    continue
                for j in (i, i + 1):
                    share = 1.0 if j in (0, len(seg.strips) - 1) else 0.5
                    if seg.strips[j] == "S":
                        s += share
                    else:
                        d += share
        return {"ad": d * area, "as": s * area, "pd": d * perim, "ps": s * perim}

    @staticmethod
    def _owns(seg: Segment, i: int, device: str) -> bool:
        """Finger i of a unit belongs to the device whose drain strip it touches."""
        return f"D{device}" in (seg.strips[i], seg.strips[i + 1])

    def spice(self, name: str, s: str, g: str, da: str, db: str, b: str) -> list[str]:
        """Instance lines of A, B and the dummies (gate, drain and source all on the source net)."""
        out = []
        for dev, d, gate, nf in (("A", da, g, self.nf), ("B", db, g, self.nf), ("DUM", s, s, 2 * self.n_dummy)):
            x = self.sd_geometry(dev)
            out.append(f"X{name}{dev} {d} {gate} {s} {b} {self.model} L={self.l:g} W={self.w_finger * nf:g} nf={nf} "
                       f"ad={x['ad']:.4g} as={x['as']:.4g} pd={x['pd']:.4g} ps={x['ps']:.4g}")
        return out


@dataclass
class PairLayout:
    params: PairParams
    shapes: Shapes
    s_bus: Rect  # met1
    da_bus: Rect  # met1
    db_bus: Rect  # met2
    gate_pad: Rect  # met1
    taps: list[Rect]
    dummy_ties: list[Rect]  # the mcons that tie each end's dummy gates to the source net
    dummy_li: list[Rect]  # the li straps of the dummy gates


def draw_pair(p: PairParams) -> PairLayout:
    """Row, buses and the DB landings, in the local frame (diffusion from y = 0)."""
    w = p.w_finger
    db_y0 = round(w + STRAP_REACH, 4)
    db_y1 = round(db_y0 + p.bus_h, 4)
    da_y0 = round(db_y1 + rule(Layer.MET1, "space"), 4)
    da_y1 = round(da_y0 + p.bus_h, 4)
    r = draw_row(p.polarity, w, p.l, p.segments, "G", {"DA": da_y1 - w, "DB": db_y1 - w}, {"S": STRAP_REACH},
                 p.pad_w, STRAP_REACH)
    sh = r.shapes
    land_w = landing_size(Layer.VIA1)[0]
    for st in r.strips["DB"]:
        x0 = round(st.x0 - (land_w - st.w) / 2, 4)
        land = sh.add(Layer.MET1, Rect(x0, db_y0, x0 + land_w, db_y1))
        for c in landing_cuts(land, Layer.VIA1):
            sh.add(Layer.VIA1, c)
    lands = [s.x0 - (land_w - s.w) / 2 for s in r.strips["DB"]]
    db_bus = sh.add(Layer.MET2, Rect(round(min(lands), 4), db_y0, round(max(lands) + land_w, 4), db_y1))
    x0 = min(t.x0 for t in r.tap_m1)
    x1 = max(t.x1 for t in r.tap_m1)
    s_bus = sh.add(Layer.MET1, Rect(x0, -STRAP_REACH - p.bus_h, x1, -STRAP_REACH))
    da = r.strips["DA"]
    da_bus = sh.add(Layer.MET1, Rect(min(s.x0 for s in da), da_y0, max(s.x1 for s in da), da_y1))
    bottom = round(-row.PL_GAP, 4)  # the dummies' contact row ends here
    ties = [c for c in sh.on(Layer.MCON) if c.y1 == bottom]
    lis = [x for x in sh.on(Layer.LI) if x.y1 == bottom]
    return PairLayout(p, sh, s_bus, da_bus, db_bus, r.gate_pad, r.taps, ties, lis)
