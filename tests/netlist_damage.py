"""Damaged copies of a good schematic netlist, to prove that LVS alone catches them: two ports swapped on
the .subckt line, or one device's W or L scaled to just past (or, as a control, just inside) the kit's
netgen tolerance. The tolerances are read from the kit's netgen setup file, never typed here.

Every copy says in its first line what was changed and whether LVS must fail ("Deliberate test bug") or
match ("Control (not a bug)")."""
from __future__ import annotations

import re
from pathlib import Path

from heliq.tech import kit_file

BUG = "* Deliberate test bug (damaged copy for an LVS check): {what}; LVS must fail"
CONTROL = "* Control (not a bug): {what}; LVS must match"
PAST, INSIDE = 1.1, 0.9  # the change as a multiple of the tolerance: just past it, just inside it


def kit_tolerances(setup: Path | None = None) -> dict[str, dict[str, float]]:
    """{model: {property: relative tolerance}} from the kit's netgen setup (sky130A_setup.tcl): each
    `foreach dev $devices { ... }` block's `property "-circuit1 $dev" tolerance {p v} ...` (and -circuit2's,
    which must agree) for the models that the `set devices` / `lappend devices` lines before it name.
    A model given two different tolerances, or a block whose two circuits differ, raises."""
    setup = Path(setup or kit_file("netgen_setup"))
    out: dict[str, dict[str, float]] = {}
    devices: list[str] = []
    block: dict[str, dict[str, float]] | None = None
    for ln in setup.read_text().splitlines():
        t = ln.strip()
        if m := re.fullmatch(r"set devices \{(.*)\}", t):
            devices = m.group(1).split()
        elif t.startswith("lappend devices "):
            devices += t.split()[2:]
        elif t.startswith("foreach dev $devices {"):
            block = {}
        elif block is not None and (m := re.match(r'property "-(circuit[12]) \$dev" tolerance (.*)', t)):
            pairs = re.findall(r"\{(\w+) ([-+.\deE]+)\}", m.group(2))
            if not pairs:
                raise ValueError(f"{setup}: tolerance line without {{property value}} pairs: {t}")
            block[m.group(1)] = {p: float(v) for p, v in pairs}
        elif block is not None and ln.startswith("}"):
            if len({tuple(sorted(v.items())) for v in block.values()}) > 1:
                raise ValueError(f"{setup}: the two circuits' tolerances differ for {devices}: {block}")
            for dev in devices if block else ():
                tol = next(iter(block.values()))
                if out.get(dev, tol) != tol:
                    raise ValueError(f"{setup}: {dev} has two tolerances, {out[dev]} and {tol}")
                out[dev] = tol
            block = None
    return out


def subckt_line(lines: list[str], cell: str) -> int:
    """Index of the `.subckt <cell>` line; raises when there is none."""
    for i, ln in enumerate(lines):
        t = ln.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == cell:
            return i
    raise ValueError(f"no .subckt {cell}")


def swap_ports(text: str, cell: str, a: str, b: str) -> str:
    """The netlist with ports a and b of `cell` trading places on its .subckt line (one line, no '+')."""
    lines = text.splitlines()
    i = subckt_line(lines, cell)
    t = lines[i].split()
    if i + 1 < len(lines) and lines[i + 1].startswith("+"):
        raise ValueError(f".subckt {cell} goes on over '+' lines: swap_ports reads one line")
    if a == b or t[2:].count(a) != 1 or t[2:].count(b) != 1:
        raise ValueError(f"ports {a}, {b}: each must stand once on '{lines[i]}'")
    ia, ib = t.index(a), t.index(b)
    t[ia], t[ib] = b, a
    lines[i] = " ".join(t)
    return "\n".join([BUG.format(what=f"ports {a} and {b} swapped on the .subckt line"), *lines]) + "\n"


def device_lines(text: str, cell: str) -> list[tuple[str, str]]:
    """(instance name, model) of each device line of `cell` (an X or M line), in netlist order."""
    lines = text.splitlines()
    out = []
    for ln in lines[subckt_line(lines, cell) + 1:]:
        t = ln.split()
        if t and t[0].lower().startswith(".ends"):
            break
        if t and t[0][0].upper() in "XM":
            model = next(x for x in t[1:] if "=" not in x and x.startswith("sky130_"))
            out.append((t[0], model))
    return out


def scale_size(text: str, cell: str, device: str, key: str, factor: float, bug: bool) -> str:
    """The netlist with `key` (W or L) of one device line of `cell` times `factor`, written to 6 significant
    digits; its first line says the change and whether LVS must fail (bug) or match (a control)."""
    lines = text.splitlines()
    start = subckt_line(lines, cell)
    hits = [i for i in range(start + 1, len(lines)) if lines[i].split()[:1] == [device]]
    if len(hits) != 1:
        raise ValueError(f"device {device}: {len(hits)} lines in .subckt {cell}, expected 1")
    t = lines[hits[0]].split()
    at = [j for j, x in enumerate(t) if x.upper().startswith(f"{key.upper()}=")]
    if len(at) != 1:
        raise ValueError(f"device {device}: {len(at)} {key}= values, expected 1")
    j = at[0]
    name, old = t[j].split("=")
    new = f"{float(old) * factor:.6g}"
    if float(new) == float(old):
        raise ValueError(f"device {device}: {key} {old} x {factor} rounds back to itself")
    t[j] = f"{name}={new}"
    lines[hits[0]] = " ".join(t)
    what = f"{device} {key} {old} -> {new} um ({(factor - 1) * 100:+.2f} %)"
    return "\n".join([(BUG if bug else CONTROL).format(what=what), *lines]) + "\n"


def lvs_copies(text: str, cell: str, tolerances: dict[str, dict[str, float]]) -> dict[str, tuple[str, bool]]:
    """{case name: (netlist, LVS must match)} for one cell: the clean netlist; its first two ports swapped
    and its last two swapped; W of its first device and L of its last, each up and down by PAST x the
    model's kit tolerance (must fail) and by INSIDE x it (controls, must match)."""
    lines = text.splitlines()
    ports = [p for p in lines[subckt_line(lines, cell)].split()[2:] if "=" not in p]
    out = {"clean": (text, True)}
    if len(ports) >= 2:
        out[f"swap_{ports[0]}_{ports[1]}"] = (swap_ports(text, cell, ports[0], ports[1]), False)
        out[f"swap_{ports[-2]}_{ports[-1]}"] = (swap_ports(text, cell, ports[-2], ports[-1]), False)
    devs = device_lines(text, cell)
    for key, (dev, model) in (("W", devs[0]), ("L", devs[-1])) if devs else ():
        tol = tolerances[model][key.lower()]
        for sign, side in ((1, "up"), (-1, "down")):
            for k, how, bug in ((PAST, "past", True), (INSIDE, "inside", False)):
                out[f"{dev}_{key}_{side}_{how}"] = (scale_size(text, cell, dev, key, 1 + sign * k * tol, bug),
                                                    not bug)
    return out
