"""One MOSFET drawer for both polarities: N fingers on shared diffusion, a poly gate strap with
contacts, and tap columns at both ends and between segments (drawn by `row.draw_row`).

Local frame (unmirrored): diffusion from y=0 to y=w_finger, starting at x=0. Source strips run
down to y=-s_reach, drain strips up over the gate strap to y=w_finger+d_reach, where the caller
draws its buses. The gate strap is contacted in li and brought out to a met1 pad left of the row.
A device longer than one segment (row.SEG_MAX) is cut into segments with a tap column between
them, so every diffusion point lies within the latch-up distance of a tap however large it grows.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from ..geom import Rect, Shapes, check_length
from ..tech import GRID, MOS_L_RANGE, MOS_W_RANGE, MODEL, Polarity
from . import row
from .row import (ENDCAP_REACH, LICON_OFF, M1_OFF, M1_STRIP, MIN_REACH, PL_GAP, SD, SEG_MAX,  # noqa: F401
                  STRAP_REACH, Segment, draw_row)

D_REACH_MIN = STRAP_REACH  # shortest drain strip that clears the gate strap before its bus
S_REACH_MIN = ENDCAP_REACH
# The longest gate one segment can hold: a longer one leaves diffusion under it farther than
# LU.2 / LU.3 (less the margin) from the tap columns on both sides.
L_MAX = math.floor(round((SEG_MAX - 2 * SD) / GRID, 6)) * GRID
L_RANGE = (MOS_L_RANGE[0], round(min(MOS_L_RANGE[1], L_MAX), 4))


def _segments(nf: int, pitch: float) -> tuple[Segment, ...]:
    return tuple(Segment(("G",) * n, tuple("S" if i % 2 == 0 else "D" for i in range(n + 1)))
                 for n in row.segments_for(nf, pitch))


@dataclass(frozen=True)
class MosParams:
    """Parameters of one multi-finger MOSFET (both polarities)."""

    polarity: Polarity  # N: sky130_fd_pr__nfet_01v8, P: sky130_fd_pr__pfet_01v8
    w_finger: float  # um, width of one finger; 0.42..100, on the 5 nm grid
    l: float  # um, drawn gate length; 0.15..26.88 (latch-up: one finger between two tap columns), 5 nm grid
    nf: int  # number of gate fingers; 1..200, and the row (tap columns included) at most 500 um long
    pad_w: float = 0.6  # um, width of the met1 gate pad left of the diffusion; 0.3..5

    def __post_init__(self):
        if not isinstance(self.polarity, Polarity):
            raise TypeError(f"polarity must be a Polarity, got {self.polarity!r}")
        if not isinstance(self.nf, int) or isinstance(self.nf, bool) or not 1 <= self.nf <= 200:
            raise ValueError(f"nf={self.nf!r}: legal range is integers 1..200")
        for name, (lo, hi) in (("w_finger", MOS_W_RANGE), ("l", L_RANGE), ("pad_w", (0.3, 5.0))):
            check_length(name, getattr(self, name), lo, hi)
        if self.diff_len > row.ROW_MAX:
            n_max = max(n for n in range(1, self.nf) if row.row_len(_segments(n, self.pitch), self.pitch) <= row.ROW_MAX)
            raise ValueError(f"nf={self.nf} at l={self.l} um makes a {self.diff_len:g} um row: legal range is "
                             f"1..{n_max} fingers at this length (at most {row.ROW_MAX:g} um; split the device)")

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
    def segments(self) -> tuple[Segment, ...]:
        """The row as drawn: fingers split into segments of at most SEG_MAX, strips S D S D ... in each."""
        return _segments(self.nf, self.pitch)

    @property
    def diff_len(self) -> float:
        """Length of the row from the left tap column's outer edge to the right one's."""
        return row.row_len(self.segments, self.pitch)

    def spice(self, name: str, d: str, g: str, s: str, b: str) -> str:
        """Instance line of this device (W total, nf, S/D areas and perimeters as drawn)."""
        sd = self.sd_geometry()
        return (f"X{name} {d} {g} {s} {b} {self.model} L={self.l:g} W={self.w_total:g} nf={self.nf} "
                f"ad={sd['ad']:.4g} as={sd['as']:.4g} pd={sd['pd']:.4g} ps={sd['ps']:.4g}")

    def sd_geometry(self) -> dict[str, float]:
        """Drain/source area and perimeter as drawn (per device, all fingers), for the netlist."""
        ad, pd = row.sd_geometry(self.segments, self.w_finger, {"D"})
        as_, ps = row.sd_geometry(self.segments, self.w_finger, {"S"})
        return {"ad": ad, "as": as_, "pd": pd, "ps": ps}


@dataclass
class MosLayout:
    params: MosParams
    shapes: Shapes
    s_strips: list[Rect]  # met1
    d_strips: list[Rect]  # met1
    gate_pad: Rect  # met1
    diffs: list[Rect]
    taps: list[Rect]  # tap columns
    tap_m1: list[Rect]  # met1 on the tap columns


def draw_mos(p: MosParams, s_reach: float, d_reach: float, tap_reach: float | None = None) -> MosLayout:
    """Draw the device in its local frame; strips end at y=-s_reach and y=w+d_reach. With `tap_reach`
    the tap columns' met1 runs down to y=-tap_reach (body on the source bus), else it stays local."""
    r = draw_row(p.polarity, p.w_finger, p.l, p.segments, "G", {"D": d_reach}, {"S": s_reach}, p.pad_w, tap_reach)
    return MosLayout(p, r.shapes, r.strips["S"], r.strips["D"], r.gate_pad, r.diffs, r.taps, r.tap_m1)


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
