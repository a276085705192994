"""MIM capacitor (sky130_fd_pr__cap_mim_m3_1): met3 bottom plate, capm, via3 to a met4 top plate."""
from __future__ import annotations

from dataclasses import dataclass

from ..geom import Rect, Shapes, cut_array
from ..tech import GRID, MIM_CAP_PER_AREA, MIM_EDGE_GROW, MODEL, Layer, on_grid, rule

CONTACT_H = 0.8  # um, height of the bottom-plate contact strip below the capm (via2 lands here)


@dataclass(frozen=True)
class MimParams:
    """One MIM capacitor; w and l are the capm dimensions."""

    w: float  # um, capm width (x); 2..30, on the 5 nm grid
    l: float  # um, capm length (y); 2..30, on the 5 nm grid

    def __post_init__(self):
        for name in ("w", "l"):
            v = getattr(self, name)
            if not isinstance(v, (int, float)) or not 2.0 <= v <= 30.0:
                raise ValueError(f"{name}={v!r} um: legal range is 2..30 um")
            if not on_grid(v):
                raise ValueError(f"{name}={v!r} um is off the {GRID} um grid")

    @property
    def model(self) -> str:
        return MODEL["mim"]

    @property
    def capacitance(self) -> float:
        """Kit model value, F (area term with the model's edge growth)."""
        return MIM_CAP_PER_AREA * (self.w + MIM_EDGE_GROW) * (self.l + MIM_EDGE_GROW)


@dataclass(frozen=True)
class MimBank:
    """m equal MIM units in parallel (one instance line with m=, which the model scales)."""

    unit: MimParams  # one unit capacitor
    m: int  # number of units; 1..64

    def __post_init__(self):
        if not isinstance(self.unit, MimParams):
            raise TypeError(f"unit must be MimParams, got {type(self.unit).__name__}")
        if not isinstance(self.m, int) or isinstance(self.m, bool) or not 1 <= self.m <= 64:
            raise ValueError(f"m={self.m!r}: legal range is integers 1..64")

    @property
    def capacitance(self) -> float:
        return self.m * self.unit.capacitance

    def spice(self, name: str, top: str, bottom: str) -> str:
        """top = met4 plate (capm side), bottom = met3 plate."""
        return f"X{name} {top} {bottom} {self.unit.model} W={self.unit.w:g} L={self.unit.l:g} m={self.m}"


@dataclass
class MimLayout:
    params: MimParams
    shapes: Shapes
    capm: Rect
    bottom_plate: Rect  # met3
    bottom_contact: Rect  # region for a via stack up to met3 (outside the capm by capm.8)
    top_plate: Rect  # met4


def draw_mim(p: MimParams) -> MimLayout:
    """Bottom plate from (0,0); the contact strip runs along its lower edge."""
    sh = Shapes()
    e3 = rule(Layer.MET3, "enc", Layer.CAPM)
    gap = rule(Layer.CAPM, "space", Layer.VIA2)
    contact = Rect(0, 0, p.w + 2 * e3, CONTACT_H)
    capm = Rect(e3, CONTACT_H + gap + e3, e3 + p.w, CONTACT_H + gap + e3 + p.l)
    bp = Rect(0, 0, capm.x1 + e3, capm.y1 + e3)
    sh.add(Layer.MET3, bp)
    sh.add(Layer.CAPM, capm)
    for c in cut_array(capm.grown(-rule(Layer.CAPM, "enc", Layer.VIA3)), rule(Layer.VIA3, "width"),
                       rule(Layer.VIA3, "space")):
        sh.add(Layer.VIA3, c)
    top = sh.add(Layer.MET4, capm)
    return MimLayout(p, sh, capm, bp, contact, top)
