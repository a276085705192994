"""Plain geometry: rectangles on named layers, labels, and their transforms.

All coordinates are um. Shapes are kept as exact multiples of the 5 nm grid; a shape that
falls off the grid raises, it is never rounded silently.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from .tech import GRID, Layer, on_grid


def g(v: float) -> float:
    """Round a computed coordinate that is on the grid up to float noise; raise if it is not."""
    if not on_grid(v):
        raise ValueError(f"coordinate {v!r} is off the {GRID} um grid")
    return round(round(v / GRID) * GRID, 4)


def check_length(name: str, v, lo: float, hi: float, grid: float = GRID, why: str = "") -> None:
    """Raise unless v is a number in lo..hi on `grid` (a length a centred shape sits on needs 2 x GRID);
    the message names the legal range, and `why` the rule behind it."""
    if not isinstance(v, (int, float)) or isinstance(v, bool) or not lo <= v <= hi:
        raise ValueError(f"{name}={v!r} um: legal range is {lo:g}..{hi:g} um{f' ({why})' if why else ''}")
    if abs(round(v / grid) * grid - v) > 1e-7:
        raise ValueError(f"{name}={v!r} um is off the {grid:g} um grid")


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        for name in ("x0", "y0", "x1", "y1"):
            object.__setattr__(self, name, g(getattr(self, name)))
        if not (self.x1 > self.x0 and self.y1 > self.y0):
            raise ValueError(f"empty or inverted rectangle {self}")

    @property
    def w(self) -> float:
        return round(self.x1 - self.x0, 4)

    @property
    def h(self) -> float:
        return round(self.y1 - self.y0, 4)

    @property
    def cx(self) -> float:
        return (self.x0 + self.x1) / 2

    @property
    def cy(self) -> float:
        return (self.y0 + self.y1) / 2

    def moved(self, dx: float, dy: float) -> "Rect":
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def mirrored_y(self) -> "Rect":
        """Mirror about the x axis (y -> -y)."""
        return Rect(self.x0, -self.y1, self.x1, -self.y0)

    def grown(self, d: float, dy: float | None = None) -> "Rect":
        dy = d if dy is None else dy
        return Rect(self.x0 - d, self.y0 - dy, self.x1 + d, self.y1 + dy)

    def union(self, o: "Rect") -> "Rect":
        return Rect(min(self.x0, o.x0), min(self.y0, o.y0), max(self.x1, o.x1), max(self.y1, o.y1))

    def contains(self, o: "Rect") -> bool:
        e = 1e-9
        return o.x0 >= self.x0 - e and o.y0 >= self.y0 - e and o.x1 <= self.x1 + e and o.y1 <= self.y1 + e


@dataclass(frozen=True)
class Label:
    text: str
    layer: Layer  # the pin layer's label purpose
    x: float
    y: float


@dataclass
class Shapes:
    """An ordered bag of rectangles and labels; the one geometry container of the generator."""

    rects: list[tuple[Layer, Rect]] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)

    def add(self, layer: Layer, r: Rect) -> Rect:
        self.rects.append((layer, r))
        return r

    def extend(self, other: "Shapes") -> None:
        self.rects.extend(other.rects)
        self.labels.extend(other.labels)

    def transformed(self, dx: float = 0.0, dy: float = 0.0, mirror_y: bool = False) -> "Shapes":
        out = Shapes()
        for layer, r in self.rects:
            r2 = r.mirrored_y() if mirror_y else r
            out.rects.append((layer, r2.moved(dx, dy)))
        for lb in self.labels:
            y = -lb.y if mirror_y else lb.y
            out.labels.append(Label(lb.text, lb.layer, g(lb.x + dx), g(y + dy)))
        return out

    def on(self, layer: Layer) -> list[Rect]:
        return [r for l, r in self.rects if l == layer]

    def bbox(self, layers: set[Layer] | None = None) -> Rect:
        rs = [r for l, r in self.rects if layers is None or l in layers]
        if not rs:
            raise ValueError("no shapes")
        b = rs[0]
        for r in rs[1:]:
            b = b.union(r)
        return b


def cut_array(region: Rect, size: float, space: float, max_x: int | None = None, max_y: int | None = None) -> list[Rect]:
    """Largest centred array of square cuts of `size` at `space` that fits inside `region`."""
    pitch = size + space
    nx = int(math.floor((region.w - size) / pitch + 1e-9)) + 1
    ny = int(math.floor((region.h - size) / pitch + 1e-9)) + 1
    if region.w + 1e-9 < size or region.h + 1e-9 < size:
        raise ValueError(f"region {region} cannot hold one {size} um cut")
    nx = min(nx, max_x) if max_x else nx
    ny = min(ny, max_y) if max_y else ny
    span_x = nx * size + (nx - 1) * space
    span_y = ny * size + (ny - 1) * space
    # centre on the grid: floor the offset to a grid step
    ox = math.floor(round((region.w - span_x) / 2 / GRID, 6)) * GRID
    oy = math.floor(round((region.h - span_y) / 2 / GRID, 6)) * GRID
    cuts = []
    for i in range(nx):
        for j in range(ny):
            x0 = region.x0 + ox + i * pitch
            y0 = region.y0 + oy + j * pitch
            cuts.append(Rect(round(x0, 4), round(y0, 4), round(x0 + size, 4), round(y0 + size, 4)))
    return cuts
