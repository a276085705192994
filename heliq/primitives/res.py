"""Poly resistors: sky130_fd_pr__res_high_po (325 ohm/sq, ResParams) and sky130_fd_pr__res_xhigh_po
(2000 ohm/sq, XResParams): netlist views.

res_high_po (ResParams): Used where a design needs a
low-noise degeneration (mirror and sink sources) that no transistor gives at the same voltage drop:
its noise is 4kT/R with no excess factor, against ~4kT x 2.1 x gm for a kit nfet (probe note).
The layout drawer comes with the biquad's layout; the netlist carries what the kit model reads."""
from __future__ import annotations

from dataclasses import dataclass

from ..geom import check_length
from ..tech import MODEL, RES_HIGH_PO_WIDTHS, RES_L_RANGE

SHEET_OHM = 325.0  # kit body sheet resistance (parameters_res_nom.spice)
HEAD_OHM_SQ = 345.8312  # kit head resistance, ohm per (1 / (w + 0.1558)) at both ends together
DW = -0.001  # um, the kit's body width offset at nominal poly CD
DL = 0.247  # um, the kit's body length offset


@dataclass(frozen=True)
class _PolyRes:
    """n equal segments of w x l in series (a meander in the layout) of one kit poly resistor."""

    w: float  # um, body width; one of RES_HIGH_PO_WIDTHS (the kit's widths of both resistors)
    l: float  # um, body length of one segment; 0.5..200, 5 nm grid
    n: int = 1  # segments in series; 1..50

    def __post_init__(self):
        if self.w not in RES_HIGH_PO_WIDTHS:
            raise ValueError(f"w={self.w!r} um: legal values are {RES_HIGH_PO_WIDTHS}")
        check_length("l", self.l, *RES_L_RANGE)
        if not isinstance(self.n, int) or isinstance(self.n, bool) or not 1 <= self.n <= 50:
            raise ValueError(f"n={self.n!r}: legal range is integers 1..50")

    @property
    def model(self) -> str:
        raise NotImplementedError

    def spice(self, name: str, a: str, b: str, body: str) -> list[str]:
        """Instance lines: segments in series from a to b, body (substrate or well) on `body`."""
        nodes = [a] + [f"{name}_{k}" for k in range(1, self.n)] + [b]
        return [f"X{name}{'' if self.n == 1 else k} {nodes[k]} {nodes[k + 1]} {body} {self.model} "
                f"w={self.w:g} l={self.l:g}" for k in range(self.n)]


@dataclass(frozen=True)
class ResParams(_PolyRes):
    """One high-sheet poly resistor (res_high_po)."""

    @property
    def model(self) -> str:
        return MODEL["res_high_po"]

    @property
    def ohms(self) -> float:
        """Nominal resistance by the kit model's equations (tt, 30 C), all segments."""
        weff = self.w + DW
        return self.n * (SHEET_OHM * (self.l + DL) / weff + HEAD_OHM_SQ / (weff + 0.1558))


def res_for(ohms: float, w: float, n: int = 1) -> ResParams:
    """The resistor of n equal segments of width w nearest `ohms` (segment length on the 10 nm grid)."""
    weff = w + DW
    per = ohms / n - HEAD_OHM_SQ / (weff + 0.1558)
    l = round(per * weff / SHEET_OHM - DL, 2)
    return ResParams(w, l, n)


# sky130_fd_pr__res_xhigh_po (sky130_fd_pr__res_xhigh_po.model.spice): body 2000 ohm/sq with the kit's
# width and length offsets, a head at each end. In ngspice its body is a behavioural resistor: no
# thermal noise and no temperature coefficient (the heads carry both); a noise bench adds the body's
# noise itself (heliq/benches/resnoise.py).
XSHEET_OHM = 2000.0
X_DL = -0.0592  # um, leff = l - 0.0592
X_DW = -0.056  # um, weff = w - 0.056


def _x_weff(w: float) -> float:
    """The kit's effective width of the body, narrowed further below 0.69 um."""
    return w + X_DW - 0.0672 * max(0.69 - w, 0.0)


@dataclass(frozen=True)
class XResParams(_PolyRes):
    """One extra-high-sheet poly resistor (res_xhigh_po). Used where a bias line needs MOhm in little
    area (the start-up filters of issue 24)."""

    @property
    def model(self) -> str:
        return MODEL["res_xhigh_po"]

    @property
    def ohms(self) -> float:
        """Nominal resistance by the kit model's equations (typical, at the body's zero-bias value)."""
        we = _x_weff(self.w)
        head = 188.2 / (we + 1.41)
        return self.n * (XSHEET_OHM * (self.l + X_DL) / we + 2 * head)


def xres_for(ohms: float, w: float = 0.35, n: int = 1) -> XResParams:
    """The res_xhigh_po of n equal segments of width w nearest `ohms` (segment length on the 10 nm grid)."""
    we = _x_weff(w)
    per = ohms / n - 2 * 188.2 / (we + 1.41)
    return XResParams(w, round(per * we / XSHEET_OHM - X_DL, 2), n)
