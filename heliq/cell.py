"""The one object a cell function returns: pins, netlist and layout made in the same call."""
from __future__ import annotations

import enum
import math
from dataclasses import dataclass, field
from pathlib import Path

from .geom import Label, Rect, Shapes
from .tech import DBU, GRID, LEF_NAME, PIN_OF, Layer


class PinUse(enum.Enum):
    POWER = "POWER"
    GROUND = "GROUND"
    SIGNAL = "SIGNAL"
    ANALOG = "ANALOG"


class PinDir(enum.Enum):
    INPUT = "INPUT"
    OUTPUT = "OUTPUT"
    INOUT = "INOUT"


@dataclass(frozen=True)
class Pin:
    name: str
    layer: Layer  # drawing layer the pin sits on
    rect: Rect
    direction: PinDir
    use: PinUse


@dataclass
class Cell:
    name: str
    params: object
    pins: list[Pin]  # in subcircuit port order
    netlist: str  # SPICE .subckt text
    shapes: Shapes
    anchors: dict[str, Rect] = field(default_factory=dict)  # named geometry for benches and tests

    @property
    def bbox(self) -> Rect:
        return self.shapes.bbox({Layer.PRBOUNDARY})

    def pin(self, name: str) -> Pin:
        for p in self.pins:
            if p.name == name:
                return p
        raise KeyError(name)

    def to_gdstk(self):
        import gdstk

        lib = gdstk.Library(unit=1e-6, precision=DBU * 1e-6)
        c = lib.new_cell(self.name)
        for layer, r in self.shapes.rects:
            l, d = layer.gds
            c.add(gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1), layer=l, datatype=d))
        for lb in self.shapes.labels:
            l, d = lb.layer.gds
            c.add(gdstk.Label(lb.text, (lb.x, lb.y), layer=l, texttype=d))
        return lib

    def write_gds(self, path: Path) -> Path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        # fixed timestamp: the same parameters give the same bytes
        import datetime

        self.to_gdstk().write_gds(str(path), timestamp=datetime.datetime(2026, 1, 1))
        return path


def add_pin(shapes: Shapes, name: str, layer: Layer, rect: Rect) -> None:
    """Pin rectangle on the pin purpose, and the name as text on both pin (Magic) and label (KLayout) purposes."""
    pin_layer, label_layer = PIN_OF[layer]
    shapes.add(pin_layer, rect)
    # the text at the pin's centre, floored to the grid (a cell that places this one moves it on grid)
    x, y = (math.floor(round(v / GRID, 6)) * GRID for v in (rect.cx, rect.cy))
    shapes.labels.append(Label(name, pin_layer, round(x, 4), round(y, 4)))
    shapes.labels.append(Label(name, label_layer, round(x, 4), round(y, 4)))


def lef_text(cell: Cell) -> str:
    """Abstract view: size, pins on their metal, obstruction per routing layer used."""
    bb = cell.bbox
    out = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', f"MACRO {cell.name}",
           "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell.name} 0 0 ;",
           f"  SIZE {bb.w:.3f} BY {bb.h:.3f} ;", "  SYMMETRY X Y ;"]
    for p in cell.pins:
        out += [f"  PIN {p.name}", f"    DIRECTION {p.direction.value} ;", f"    USE {p.use.value} ;",
                "    PORT", f"      LAYER {LEF_NAME[p.layer]} ;",
                f"        RECT {p.rect.x0:.3f} {p.rect.y0:.3f} {p.rect.x1:.3f} {p.rect.y1:.3f} ;",
                "    END", f"  END {p.name}"]
    out.append("  OBS")
    for layer in (Layer.LI, Layer.MET1, Layer.MET2, Layer.MET3, Layer.MET4):
        rs = cell.shapes.on(layer)
        if not rs:
            continue
        out.append(f"    LAYER {LEF_NAME[layer]} ;")
        for r in rs:
            out.append(f"      RECT {r.x0:.3f} {r.y0:.3f} {r.x1:.3f} {r.y1:.3f} ;")
    out += ["  END", f"END {cell.name}", "END LIBRARY", ""]
    return "\n".join(out)


@dataclass(frozen=True)
class Circuit:
    """A netlist-level cell: ports, its own .subckt, and the child circuits it instances.

    Cells whose layout is not drawn yet return one of these; a hierarchical cell instances its
    children by subcircuit name and never repeats their devices."""

    name: str
    params: object
    ports: tuple[str, ...]  # subcircuit port order
    subckt: str  # this cell's own .subckt ... .ends text
    children: tuple["Circuit", ...] = ()

    def subckts(self) -> list["Circuit"]:
        """Every circuit of the hierarchy once, children before their parents."""
        out: list[Circuit] = []
        for c in self.children:
            for d in c.subckts():
                if all(d.name != o.name for o in out):
                    out.append(d)
                elif next(o for o in out if o.name == d.name).subckt != d.subckt:
                    raise ValueError(f"two different subcircuits named {d.name}")
        out.append(self)
        return out

    @property
    def netlist(self) -> str:
        return "\n".join(c.subckt for c in self.subckts())


NOT_SATURATED_TAG = "not saturated by design:"  # a header line of a .subckt: its triode / pseudo-resistor devices


def subckt_text(name: str, ports, header: list[str], body: list[str], not_saturated: tuple[str, ...] = ()) -> str:
    """A .subckt block: comment header, port line, body lines, .ends. not_saturated: the instance
    names (as ngspice spells them, lower case) of the devices that carry no saturation margin by
    design (triode, pseudo-resistors); written as a header line that the benches read."""
    if not_saturated:
        header = [*header, f"{NOT_SATURATED_TAG} {' '.join(not_saturated)}"]
    return "\n".join([*(f"* {h}" if h else "*" for h in header), f".subckt {name} {' '.join(ports)}", *body,
                      f".ends {name}", ""])


def not_saturated_of(netlist: str) -> set[str]:
    """Every device name that a .subckt header of the netlist marks as not saturated by design."""
    out: set[str] = set()
    for ln in netlist.splitlines():
        if ln.startswith("* " + NOT_SATURATED_TAG):
            out.update(ln[len("* " + NOT_SATURATED_TAG):].split())
    return out

