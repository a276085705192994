"""The LEF held against the layout it abstracts: the written LEF and the written GDS, both read back from their
files (heliq/signoff/lef_read.py, gdstk), never from the generator's objects.

A router or a parent's designer sees only the LEF, so each of its claims must hold in the GDS:
- every PIN's RECT on its layer holds the GDS label of that name, on that layer's pin or label purpose, and no
  other label; and every such GDS label of a LEF pin lies inside a RECT of that pin on its layer ("misplaced");
- every PIN's RECT is covered by the GDS's pin shapes and by its drawn metal on that layer ("off metal");
- the LEF's pins are the GDS's labelled pins and the schematic's ports, none missing, none extra;
- each pin's DIRECTION and USE are those the schematic gives its port ("wrong kind"): the port on the pfet bulks
  is the power supply (INOUT, USE POWER), the one on the nfet bulks the ground (INOUT, USE GROUND); a port on a
  drain or source is an OUTPUT, one on gates (and passive devices) an INPUT, one on passive devices alone INOUT;
  a port that is not a supply is USE SIGNAL or ANALOG;
- SIZE equals the GDS boundary (prBoundary), whose lower-left corner is the LEF's origin, and MACRO and FOREIGN
  name the GDS cell ("size").
The GDS layer numbers of each LEF layer come from the kit's LEF/DEF layer map (sky130A.map), not from heliq.tech.
Not judged: the OBS section (whether it covers the metal that is not a pin). A LEF, map, GDS or schematic this
check cannot read in full raises: it is never judged a pass.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..tech import MODEL, Polarity, kit_file
from .lef_read import NM_PER_UM, Box, LayerMap, LefError, LefMacro, read_layer_map, read_lef


@dataclass(frozen=True)
class GdsPins:
    """What the LEF is held against, read from the written GDS: shapes flattened, labels of the top cell."""

    cell: str
    boundary: Box  # the one prBoundary rectangle, nm
    labels: tuple[tuple[str, str, int, int], ...]  # (text, LEF layer, x, y): on a layer's pin or label purpose
    pin_shapes: dict[str, list]  # LEF layer -> gdstk polygons on its pin purpose
    metal: dict[str, list]  # LEF layer -> gdstk polygons on its drawing purpose


def read_gds(gds: Path, cell: str, lmap: LayerMap) -> GdsPins:
    import gdstk

    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"no GDS file {gds}")
    lib = gdstk.read_gds(str(gds), unit=1e-6)
    top = next((c for c in lib.cells if c.name == cell), None)
    if top is None:
        raise LefError(f"cell {cell!r} is not in {gds}")
    bl, bd = lmap.boundary
    bounds = top.get_polygons(depth=None, layer=bl, datatype=bd)
    if len(bounds) != 1:
        raise LefError(f"{gds.name}: {len(bounds)} boundary shapes on {bl}/{bd}, one expected: no SIZE to hold")
    (x0, y0), (x1, y1) = bounds[0].bounding_box()
    if abs(bounds[0].area() - (x1 - x0) * (y1 - y0)) > 1e-9:
        raise LefError(f"{gds.name}: the boundary on {bl}/{bd} is not a rectangle")
    labels = set()
    for layer in lmap.layers:
        for ld in (lmap.pin[layer], lmap.label[layer]):
            # the top cell's own labels: a child's labels are not the cell's ports
            for lb in top.get_labels(depth=0, layer=ld[0], texttype=ld[1]):
                labels.add((lb.text, layer, _nm(lb.origin[0]), _nm(lb.origin[1])))
    pins = {layer: top.get_polygons(depth=None, layer=lmap.pin[layer][0], datatype=lmap.pin[layer][1])
            for layer in lmap.layers}
    metal = {layer: top.get_polygons(depth=None, layer=lmap.drawing[layer][0], datatype=lmap.drawing[layer][1])
             for layer in lmap.layers}
    return GdsPins(cell, tuple(_nm(v) for v in (x0, y0, x1, y1)), tuple(sorted(labels)), pins, metal)


def _nm(um: float) -> int:
    return int(round(um * NM_PER_UM))


MOS_TERMINALS = ("drain", "gate", "source", "bulk")
MOS_BULK = {MODEL[Polarity.P]: "pbulk", MODEL[Polarity.N]: "nbulk"}  # the kit's MOS models, by their bulk's kind
PASSIVE = {MODEL[k] for k in ("mim", "res_high_po", "res_xhigh_po")}  # the kit's passive devices the cells use


def port_roles(spice: Path, cell: str) -> dict[str, str]:
    """Each port of the schematic's .subckt `cell` by what it touches: 'power' (a pfet bulk), 'ground' (an nfet
    bulk), 'output' (a drain or source), 'input' (gates, and passive terminals beside them), 'passive' (passive
    devices alone). A port on both bulks or on nothing, or a line not read, raises."""
    from ..sizing.oppoint import logical_lines
    from .lvs import subckt_ports

    ports = subckt_ports(spice, cell)
    lines = logical_lines(Path(spice).read_text(), Path(spice).parent)  # continuations joined, comments gone
    start = next(i for i, ln in enumerate(lines) if ln.split()[0].lower() == ".subckt" and ln.split()[1:2] == [cell])
    body: list[str] = []
    for ln in lines[start + 1:]:
        if ln.split()[0].lower() == ".ends":
            break
        body.append(ln)
    else:
        raise LefError(f"{Path(spice).name}: .subckt {cell} has no .ends")
    touched: dict[str, set[str]] = {p: set() for p in ports}
    for ln in body:
        t = [w for w in ln.split() if "=" not in w]
        if t[0][0].upper() not in "XM" or len(t) < 4:
            raise LefError(f"{Path(spice).name}: {ln!r} is not a device line this check reads")
        model, nodes = t[-1], t[1:-1]
        if model in MOS_BULK:
            if len(nodes) != 4:
                raise LefError(f"{Path(spice).name}: {ln!r}: a MOS needs drain gate source bulk")
            kinds = [*MOS_TERMINALS[:3], MOS_BULK[model]]
        elif model in PASSIVE:
            kinds = ["passive"] * len(nodes)
        else:
            raise LefError(f"{Path(spice).name}: {ln!r}: {model} is not a kit device this check reads (a "
                           f"subcircuit instance is not read)")
        for node, kind in zip(nodes, kinds):
            if node in touched:
                touched[node].add(kind)
    roles = {}
    for p, kinds in touched.items():
        if {"pbulk", "nbulk"} <= kinds or not kinds:
            raise LefError(f"port {p} of {cell} touches {sorted(kinds) or 'no device'}: its kind is not decided")
        roles[p] = ("power" if "pbulk" in kinds else "ground" if "nbulk" in kinds else
                    "output" if kinds & {"drain", "source"} else "input" if "gate" in kinds else "passive")
    return roles


# role -> (the DIRECTIONs, the USEs its pin may have)
KIND = {"power": (("INOUT",), ("POWER",)), "ground": (("INOUT",), ("GROUND",)),
        "input": (("INPUT",), ("SIGNAL", "ANALOG")), "output": (("OUTPUT",), ("SIGNAL", "ANALOG")),
        "passive": (("INOUT",), ("SIGNAL", "ANALOG"))}


@dataclass(frozen=True)
class LefResult:
    pins_lef: tuple[str, ...]  # the LEF's pins, in its order
    pins_gds: tuple[str, ...]  # the GDS's label texts on the pin layers, sorted
    missing: tuple[str, ...] = ()  # one line per GDS pin or schematic port with no LEF PIN
    extra: tuple[str, ...] = ()  # one line per LEF PIN that is no GDS label or no schematic port
    misplaced: tuple[str, ...] = ()  # a RECT not holding exactly its own label; a label outside its pin's RECTs
    off_metal: tuple[str, ...] = ()  # a RECT not covered by the GDS's pin shapes or metal on its layer
    wrong_kind: tuple[str, ...] = ()  # a DIRECTION or USE other than the schematic's port gives
    size: tuple[str, ...] = ()  # SIZE, origin, MACRO or FOREIGN against the GDS cell and its boundary
    report: str = ""

    @property
    def clean(self) -> bool:
        return not (self.missing or self.extra or self.misplaced or self.off_metal or self.wrong_kind or self.size)


def _um(v: int) -> str:
    return f"{v / NM_PER_UM:.3f}"


def _rect(b: Box) -> str:
    return " ".join(_um(v) for v in b)


def _covered(b: Box, polys: list) -> bool:
    import gdstk

    r = gdstk.rectangle((b[0] / NM_PER_UM, b[1] / NM_PER_UM), (b[2] / NM_PER_UM, b[3] / NM_PER_UM))
    rest = gdstk.boolean(r, polys, "not", precision=1e-4)
    return sum(p.area() for p in rest) < 1e-9


def _inside(b: Box, x: int, y: int) -> bool:
    return b[0] <= x <= b[2] and b[1] <= y <= b[3]


def lef_result(m: LefMacro, g: GdsPins, roles: dict[str, str], report: str = "") -> LefResult:
    """The verdict of one LEF macro against its GDS and its schematic's port roles (see the module's rules)."""
    lef_names, gds_names = [p.name for p in m.pins], sorted({t for t, *_ in g.labels})
    sides = (("a GDS label", "no GDS label", gds_names), ("a schematic port", "no schematic port", roles))
    missing = [f"{n}: no PIN in the LEF ({', '.join(has for has, _, s in sides if n in s)})"
               for n in sorted(set(gds_names) | set(roles)) if n not in lef_names]
    extra = [f"PIN {n}: {' and '.join(lacks for _, lacks, s in sides if n not in s)}"
             for n in lef_names if n not in gds_names or n not in roles]
    misplaced, off_metal, wrong_kind = [], [], []
    for p in m.pins:
        if not p.shapes:
            misplaced.append(f"PIN {p.name}: no RECT")
        for layer, b in p.shapes:
            if layer not in g.metal:
                raise LefError(f"PIN {p.name} on {layer}: not a routing layer of the kit's map {sorted(g.metal)}")
            inside = sorted({t for t, ly, x, y in g.labels if ly == layer and _inside(b, x, y)})
            if inside != [p.name]:
                misplaced.append(f"PIN {p.name} on {layer}: labels inside its rect: {', '.join(inside) or 'none'}")
            for what, polys in (("pin shapes", g.pin_shapes[layer]), ("metal", g.metal[layer])):
                if not _covered(b, polys):
                    off_metal.append(f"PIN {p.name} on {layer}: RECT {_rect(b)} not covered by the GDS's {what}")
        if p.name in roles:
            dirs, uses = KIND[roles[p.name]]
            if p.direction not in dirs or p.use not in uses:
                wrong_kind.append(f"PIN {p.name}: DIRECTION {p.direction} USE {p.use}; its port is {roles[p.name]} "
                                  f"in the schematic: DIRECTION {'/'.join(dirs)} USE {'/'.join(uses)}")
    for t, layer, x, y in g.labels:
        if t in lef_names and not any(ly == layer and _inside(b, x, y) for ly, b in m.pin(t).shapes):
            misplaced.append(f"GDS label {t} on {layer} at ({_um(x)}, {_um(y)}): in no RECT of PIN {t} on {layer}")
    size = []
    if m.name != g.cell or m.foreign != g.cell:
        size.append(f"MACRO {m.name}, FOREIGN {m.foreign}: the GDS cell is {g.cell}")
    bx0, by0, bx1, by1 = g.boundary
    if m.size != (bx1 - bx0, by1 - by0):
        size.append(f"SIZE {_um(m.size[0])} BY {_um(m.size[1])}: the GDS boundary is {_um(bx1 - bx0)} BY "
                    f"{_um(by1 - by0)}")
    if (bx0, by0) != (0, 0):
        size.append(f"the GDS boundary's lower-left corner is at ({_um(bx0)}, {_um(by0)}), the LEF's origin at (0, 0)")
    return LefResult(tuple(lef_names), tuple(gds_names), tuple(missing), tuple(extra), tuple(misplaced),
                     tuple(off_metal), tuple(wrong_kind), tuple(size), report)


def lef_check(lef: Path, gds: Path, cell: str, spice: Path, layer_map: Path | None = None) -> LefResult:
    """The written LEF of `cell` against its written GDS and its schematic netlist."""
    lef = Path(lef)
    if not lef.is_file():
        raise FileNotFoundError(f"no LEF file {lef}")
    lmap = read_layer_map(kit_file("klayout_map") if layer_map is None else layer_map)
    return lef_result(read_lef(lef.read_text()), read_gds(gds, cell, lmap), port_roles(spice, cell), str(lef))
