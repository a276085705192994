"""Magic extraction (devices and connectivity) and netgen LVS, decided from netgen's JSON and the two
netlists' .subckt lines.

netgen pairs pins by name and passes a schematic whose .subckt line lists the same ports in another order
("Circuits match uniquely"). A parent instances a cell by position, so the order is the cell's interface:
the verdict also requires the extracted layout's port line to be the schematic's, port by port."""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

from .. import ROOT
from ..spec import limit
from ..tech import kit_file
from . import check_gds, fresh_dir, need, run_magic, run_tool

MAGIC_EXTRACT_TCL = ROOT / "flow" / "magic_extract.tcl"
NETGEN_LVS = ROOT / "flow" / "netgen_lvs.tcl"  # reads the kit's setup through flow/netgen_setup.tcl


@dataclass(frozen=True)
class ExtractResult:
    spice: Path
    subckt: str
    ports: tuple[str, ...]
    style: str  # the extract style Magic reported after the extraction (the spec's: extract_style)


@dataclass(frozen=True)
class LvsResult:
    match: bool
    devices_layout: dict[str, int]
    devices_schematic: dict[str, int]
    nets_layout: int
    nets_schematic: int
    bad_nets: int
    bad_elements: int
    property_errors: int
    pins_layout: tuple[str, ...]  # netgen's pin lists, as it paired them
    pins_schematic: tuple[str, ...]
    unmatched_pins: tuple[str, ...] = field(default_factory=tuple)  # schematic ports netgen did not pair
    ports_layout: tuple[str, ...] = ()  # the extracted layout's .subckt line, in its order
    ports_schematic: tuple[str, ...] = ()  # the schematic's .subckt line, in its order
    misplaced_ports: tuple[str, ...] = ()  # misplaced_ports(ports_layout, ports_schematic)
    report: str = ""


def subckt_ports(spice: Path, name: str) -> tuple[str, ...]:
    """Port list of one .subckt, continuation lines included."""
    if not Path(spice).is_file():
        raise FileNotFoundError(f"no netlist file {spice}")
    lines = Path(spice).read_text().splitlines()
    for i, ln in enumerate(lines):
        t = ln.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == name:
            ports = t[2:]
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                ports += lines[j][1:].split()
                j += 1
            return tuple(p for p in ports if "=" not in p)
    raise ValueError(f"no .subckt {name} in {spice}")


def misplaced_ports(layout, schematic) -> tuple[str, ...]:
    """The ports standing where the layout's .subckt line and the schematic's differ, sorted: place by
    place, the port on either side when the two differ (a port one line lacks, or has beyond the other's
    end, counts). Empty exactly when both lines list the same ports in the same order."""
    layout, schematic = tuple(layout), tuple(schematic)
    n = max(len(layout), len(schematic))
    return tuple(sorted({p for i in range(n) if layout[i:i + 1] != schematic[i:i + 1]
                         for p in layout[i:i + 1] + schematic[i:i + 1]}))


def extract_style(d: dict) -> str:
    """The extract style flow/magic_extract.tcl's JSON reports (Magic's own read-back), which must be the spec's
    (signoff.magic_extract_style: the kit's nominal R and C); an RC-corner variant or any other style raises."""
    style, want = need(d, "style", "magic extraction JSON"), limit("signoff.magic_extract_style")
    if style != want:
        raise RuntimeError(f"magic extraction ran style {style!r}, the spec's is {want!r} "
                           f"(signoff.magic_extract_style)")
    return style


def extract(gds: Path, cell: str, run_dir: Path, mode: str = "lvs", name: str | None = None) -> ExtractResult:
    """mode 'lvs': devices and connectivity; 'rc': with parasitic R, C and coupling C. Both in the spec's extract
    style, read back from Magic."""
    if mode not in ("lvs", "rc"):
        raise ValueError(f"mode={mode!r}: legal values are 'lvs', 'rc'")
    check_gds(gds, cell)
    run_dir = fresh_dir(run_dir)
    name = name or cell
    out = run_dir / (f"{name}.lvs.spice" if mode == "lvs" else f"{name}.spice")
    style_out = run_dir / "extract.json"
    run_magic(MAGIC_EXTRACT_TCL, run_dir, "magic.log",
              {"GDS": str(Path(gds).resolve()), "CELL": cell, "OUT": str(out), "MODE": mode, "NAME": name,
               "STYLE": limit("signoff.magic_extract_style"), "STYLE_OUT": str(style_out)})
    if not out.exists() or not style_out.exists():
        raise RuntimeError(f"magic extraction wrote no netlist or no style; see {run_dir / 'magic.log'}")
    style = extract_style(json.loads(style_out.read_text()))
    return ExtractResult(out, name, subckt_ports(out, name), style)


def _devices(lst, what: str) -> dict[str, int]:
    """netgen's [[model, count], ...] of one side as {model: count}; a model listed twice or a count that is
    not a whole number >= 0 raises (never the later entry hiding the earlier)."""
    out: dict[str, int] = {}
    for d in lst:
        if not isinstance(d, list) or len(d) != 2 or not isinstance(d[1], int) or isinstance(d[1], bool) \
                or d[1] < 0:
            raise RuntimeError(f"{what}: device entry {d!r} is not [model, count >= 0]")
        if d[0] in out:
            raise RuntimeError(f"{what}: model {d[0]!r} listed twice")
        out[d[0]] = d[1]
    return out


def netgen_lvs(layout_spice: Path, schematic_spice: Path, cell: str, run_dir: Path) -> LvsResult:
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / "lvs.out"
    js, done = run_dir / "lvs.json", run_dir / "netgen.done"
    js.unlink(missing_ok=True)
    # netgen exits 0 whatever happens: the run finished only when flow/netgen_lvs.tcl wrote `done`
    run_tool(["netgen", "-batch", "source", str(NETGEN_LVS)], run_dir, "netgen.log",
             {"HELIQ_LAYOUT": str(Path(layout_spice).resolve()),
              "HELIQ_SCHEMATIC": str(Path(schematic_spice).resolve()), "HELIQ_CELL": cell,
              "HELIQ_SETUP": str(kit_file("netgen_setup")), "HELIQ_OUT": str(out), "HELIQ_DONE": str(done)}, done=done)
    if not js.exists():
        raise RuntimeError(f"netgen wrote no JSON; see {run_dir / 'netgen.log'}")
    return lvs_result(json.loads(js.read_text()), cell, subckt_ports(schematic_spice, cell),
                      subckt_ports(layout_spice, cell), str(js))


def lvs_result(data: list, cell: str, sch_ports, lay_ports, report: str = "") -> LvsResult:
    """The verdict on `cell` of netgen's JSON and of the two .subckt lines (`sch_ports`, `lay_ports`, in
    order): device counts by model and net counts equal on both sides, no bad net, no bad element, no
    property error (netgen's, within the kit's tolerances), every schematic port matched, and no port
    misplaced (misplaced_ports). netgen writes "badnets" and "badelements" always (empty lists when clean):
    a comparison without them raises, never reads as zero; it writes "properties" only when a property
    differs."""
    top = next((c for c in data if c.get("name") == [cell, cell]), None)
    if top is None:
        raise RuntimeError(f"netgen JSON has no comparison of {cell}")
    what = f"netgen JSON comparison of {cell}"
    dev_l, dev_s = _devices(need(top, "devices", what)[0], what), _devices(top["devices"][1], what)
    nets_l, nets_s = int(need(top, "nets", what)[0]), int(top["nets"][1])
    props = top.get("properties", [])
    n_prop = len(props) if isinstance(props, list) else 1
    pins_l = tuple(top.get("pins", [[], []])[0])
    pins_s = tuple(top.get("pins", [[], []])[1])
    # a matched pin appears with the same name on both sides, at the same index
    matched = {a for a, b in zip(pins_l, pins_s) if a == b}
    unmatched = tuple(sorted(set(sch_ports) - matched))
    bad_nets, bad_el = len(need(top, "badnets", what)), len(need(top, "badelements", what))
    misplaced = misplaced_ports(lay_ports, sch_ports)
    ok = (dev_l == dev_s and nets_l == nets_s and bad_nets == 0 and bad_el == 0 and n_prop == 0
          and not unmatched and not misplaced)
    return LvsResult(ok, dev_l, dev_s, nets_l, nets_s, bad_nets, bad_el, n_prop, pins_l, pins_s, unmatched,
                     tuple(lay_ports), tuple(sch_ports), misplaced, report)


def lvs(gds: Path, cell: str, schematic_spice: Path, run_dir: Path) -> LvsResult:
    subckt_ports(schematic_spice, cell)  # the schematic holds the cell, before anything runs
    run_dir = Path(run_dir)
    ex = extract(gds, cell, run_dir / "extract", "lvs")
    return netgen_lvs(ex.spice, schematic_spice, cell, run_dir / "netgen")
