"""Operating points from ngspice, per transistor, and the paper's node quantities summed from them.

`run_op` runs `benches/oppoint.spice` (op, then an ASCII raw file of saved device parameters) on
a netlist holding the circuit and the bench that biases it, in its own run folder. It reads, per
BSIM4 instance inside the kit's nfet_01v8 / pfet_01v8 subcircuits, these ngspice parameters:

    id gm gds gmbs vth vdsat vgs vds  cgs cgd cgso cgdo cgg cgbo capbd capbs

and returns Id, gm, gds, gmb, Vth, Vdsat, Vgs, Vds as BSIM4 reports them (pfet values in the
device's own sense: positive when on), and the capacitances (all >= 0, farads):

    Cgs = -cgs + cgso    Cgd = -cgd + cgdo    (intrinsic transcapacitance + overlap)
    Cdb = capbd          Csb = capbs          (drain / source junction)
    Cgg = cgg + cgso + cgdo + cgbo            (total gate capacitance)

A value ngspice does not give raises; nothing defaults to 0.
"""
from __future__ import annotations

import math
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from .. import ROOT
from ..runs import fresh_dir, read_ascii_raw, run_ngspice, setup_spice, spiceinit
from ..tech import MODEL, Polarity
from . import paper

DECK = ROOT / "benches" / "oppoint.spice"
READ = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "vgs", "vds", "cgs", "cgd", "cgso", "cgdo", "cgg", "cgbo",
        "capbd", "capbs")
POLARITY_OF = {v: k for k, v in MODEL.items() if isinstance(k, Polarity)}


@dataclass(frozen=True)
class DeviceOp:
    name: str  # instance path as ngspice names it, lower case: "x1.xmn3"
    model: str
    nodes: tuple[str, str, str, str]  # d g s b, hierarchical net names (lower case)
    id: float  # A
    gm: float  # S
    gds: float
    gmb: float
    vth: float  # V
    vdsat: float
    vgs: float
    vds: float
    cgs: float  # F
    cgd: float
    cdb: float
    csb: float
    cgg: float

    @property
    def polarity(self) -> Polarity:
        return POLARITY_OF[self.model]

    @property
    def sat_margin(self) -> float:
        """Vds - Vdsat (V): >= 0 in saturation."""
        return self.vds - self.vdsat


# ---------------------------------------------------------------- netlist walk

def logical_lines(text: str, base: Path | None) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        ln = raw.strip()
        if not ln or ln.startswith("*"):
            continue
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
            continue
        low = ln.lower()
        if low.startswith(".include"):
            f = Path(ln.split(None, 1)[1].strip().strip("'\""))
            if not f.is_absolute():
                f = (base or Path.cwd()) / f
            out += logical_lines(f.read_text(), f.parent)
            continue
        out.append(ln)
    return out


def transistors(text: str, base: Path | None = None) -> list[tuple[str, str, tuple[str, ...]]]:
    """Every nfet_01v8 / pfet_01v8 instance of the top level, subcircuits expanded:
    [(path, model, (d, g, s, b))], lower case as ngspice names them."""
    lines = logical_lines(text, base)
    subckts: dict[str, tuple[list[str], list[str]]] = {}
    top: list[str] = []
    cur = None
    for ln in lines:
        t = ln.split()
        key = t[0].lower()
        if key == ".subckt":
            cur = t[1].lower()
            subckts[cur] = ([p.lower() for p in t[2:] if "=" not in p], [])
        elif key == ".ends":
            cur = None
        elif cur is not None:
            subckts[cur][1].append(ln)
        else:
            top.append(ln)
    fets = {m.lower() for m in POLARITY_OF}
    found: list[tuple[str, str, tuple[str, ...]]] = []

    def walk(body: list[str], prefix: str, netmap: dict[str, str], depth: int):
        if depth > 20:
            raise ValueError("subcircuit nesting deeper than 20: a recursive .subckt?")
        for ln in body:
            if not ln[0] in "xX":
                continue
            t = [w for w in re.split(r"\s+", ln) if w]
            pos = [w for w in t[1:] if "=" not in w]
            sub = pos[-1].lower()
            nets = [n.lower() for n in pos[:-1]]
            name = prefix + t[0].lower()
            full = [netmap.get(n, n if n == "0" else (prefix + n if prefix else n)) for n in nets]
            if sub in fets:
                if len(full) != 4:
                    raise ValueError(f"{name}: {sub} needs 4 nodes (d g s b), got {nets}")
                found.append((name, sub, tuple(full)))
            elif sub in subckts:
                ports, inner = subckts[sub]
                if len(ports) != len(full):
                    raise ValueError(f"{name}: {sub} has {len(ports)} ports, the instance gives {len(full)}")
                walk(inner, name + ".", dict(zip(ports, full)), depth + 1)

    walk(top, "", {}, 0)
    return found


# ---------------------------------------------------------------- the run

def run_op(netlist: str | Path, corner: str, temp_c: float, run_dir: Path,
           params: dict[str, float] | None = None) -> dict[str, DeviceOp]:
    """Operating point of a netlist (circuit + biasing bench, no .lib/.temp: the runner adds them,
    with `params` as .param lines the netlist may use)."""
    base = None
    if isinstance(netlist, Path):
        base, netlist = netlist.parent, netlist.read_text()
    if not netlist.strip():
        raise ValueError("empty netlist")
    setup = setup_spice(corner, temp_c, params)  # validates the corner and temperature
    fets = transistors(netlist, base)
    if not fets:
        raise ValueError("the netlist holds no sky130_fd_pr__nfet_01v8 / pfet_01v8 instance")
    run = fresh_dir(run_dir)
    (run / "setup.spice").write_text(setup)
    text = "\n".join(ln for ln in logical_lines(netlist, base) if ln.lower() not in (".end",))
    (run / "circuit.spice").write_text(text + "\n")
    saves = [f"@m.{path}.m{model}[{p}]" for path, model, _ in fets for p in READ]
    (run / "saves.spice").write_text("".join(f".save {s}\n" for s in saves))
    shutil.copy(DECK, run / DECK.name)
    spiceinit(run)
    run_ngspice(DECK.name, run)
    return device_ops(read_ascii_raw(run / "op.raw"), fets)


def device_ops(raw: dict[str, list[float]], fets) -> dict[str, DeviceOp]:
    """DeviceOp per transistor from the raw file's vectors; a missing or non-finite value raises."""
    out = {}
    for path, model, nodes in fets:
        v = {}
        for p in READ:
            key = f"@m.{path}.m{model}[{p}]"
            if key not in raw or len(raw[key]) != 1 or not math.isfinite(raw[key][0]):
                raise RuntimeError(f"{path}: ngspice gave no {p} (no finite {key} in the op point's raw file)")
            v[p] = raw[key][0]
        out[path] = DeviceOp(path, model, nodes, abs(v["id"]), v["gm"], v["gds"], v["gmbs"], v["vth"], v["vdsat"],
                             v["vgs"], v["vds"], -v["cgs"] + v["cgso"], -v["cgd"] + v["cgdo"], v["capbd"], v["capbs"],
                             v["cgg"] + v["cgso"] + v["cgdo"] + v["cgbo"])
    return out


# ---------------------------------------------------------------- the paper's node sums

ROLES = ("M1", "M2", "M3", "M5", "MR", "other")
NODES = ("0", "1", "2", "3", "4", "5", "6")


@dataclass(frozen=True)
class Placement:
    """Where one transistor sits in the paper's Fig. 1/2."""

    role: str  # M1: CG input pair (gm1); M2: Rm loads; M3: Gm3; M5: Gm5; MR: triode degeneration (gdr); other
    d: str  # paper node of the drain: "1".."6", or "0" for AC ground (rails, bias lines)
    g: str
    s: str
    b: str

    def __post_init__(self):
        if self.role not in ROLES:
            raise ValueError(f"role {self.role!r}: legal values are {ROLES}")
        for t in ("d", "g", "s", "b"):
            if getattr(self, t) not in NODES:
                raise ValueError(f"{t}={getattr(self, t)!r}: legal paper nodes are {NODES} (0 = AC ground)")


@dataclass(frozen=True)
class NodeMap:
    devices: dict[str, Placement]  # instance path (as run_op names it) -> placement
    external: tuple[tuple[str, str, float], ...] = ()  # capacitors (node, node, farads), e.g. C_fixed
    merge: dict[str, str] = field(default_factory=lambda: {"3": "1", "5": "4"})  # the paper's merged nodes

    def __post_init__(self):
        for a, b, c in self.external:
            if a not in NODES or b not in NODES:
                raise ValueError(f"external capacitor ({a}, {b}): legal paper nodes are {NODES}")
            if not isinstance(c, (int, float)) or not c >= 0:
                raise ValueError(f"external capacitor ({a}, {b}) = {c!r} F: must be >= 0")


@dataclass(frozen=True)
class PaperQuantities:
    c2: float  # F, node 1/3 to ground (and to the Gm sources, as the paper lumps them)
    c3: float  # node 2
    c4: float  # node 1/3 to the output node 6
    c5: float  # node 1/3 to node 2
    c6: float  # node 6
    gm1: float  # S
    gmb1: float  # body transconductance of the M1 devices (not in the paper's equations)
    gm3: float
    gm5: float
    gdr: float
    gm3_eff: float  # Gm3, eq. (2)
    gm5_eff: float  # Gm5, eq. (3)
    f0_hz: float  # eq. (14)
    q: float  # eq. (15)
    f0_simplified_hz: float  # eq. (19), with Gm3 as the paper evaluates it
    q_simplified: float  # eq. (20)
    gain: float  # |Ai| = Gm5/Gm3, eq. (4)


def node_quantities(ops: dict[str, DeviceOp], nmap: NodeMap) -> PaperQuantities:
    missing = sorted(set(ops) - set(nmap.devices))
    extra = sorted(set(nmap.devices) - set(ops))
    if missing or extra:
        raise ValueError(f"node map and op points differ: unmapped devices {missing}, mapped but absent {extra}")
    m = dict(nmap.merge)

    def node(n):
        return m.get(n, n)

    caps: list[tuple[str, str, float]] = []
    for name, op in ops.items():
        pl = nmap.devices[name]
        for c, a, b in ((op.cgs, pl.g, pl.s), (op.cgd, pl.g, pl.d), (op.cdb, pl.d, pl.b), (op.csb, pl.s, pl.b)):
            if c < 0:
                raise ValueError(f"{name}: negative capacitance {c:g} F between paper nodes {a} and {b}")
            caps.append((node(a), node(b), c))
    caps += [(node(a), node(b), c) for a, b, c in nmap.external]
    n1, n2, n6 = node("1"), node("2"), node("6")
    c = {"c2": 0.0, "c3": 0.0, "c4": 0.0, "c5": 0.0, "c6": 0.0}
    for a, b, v in caps:
        if a == b:
            continue
        pair = {a, b}
        if pair == {n1, n6}:
            c["c4"] += v
        elif pair == {n1, n2}:
            c["c5"] += v
        elif n1 in pair:
            c["c2"] += v
        elif n2 in pair:
            c["c3"] += v  # node 2 to ground, to the Gm sources, or to the output
        elif n6 in pair:
            c["c6"] += v

    def total(role, attr):
        return sum(getattr(ops[n], attr) for n, pl in nmap.devices.items() if pl.role == role)

    gm1, gm3, gm5, gdr = total("M1", "gm"), total("M3", "gm"), total("M5", "gm"), total("MR", "gds")
    gmb1 = total("M1", "gmb")
    g3 = paper.gm_degenerated(gm3, gdr) if gdr > 0 else gm3
    g5 = paper.gm_degenerated(gm5, gdr) if gdr > 0 else gm5
    f0, q = paper.f0_q(gm1, g3, c["c2"], c["c3"], c["c4"], c["c5"])
    f0s, qs = paper.f0_q_simplified(gm1, g3, c["c2"], c["c3"])
    return PaperQuantities(c["c2"], c["c3"], c["c4"], c["c5"], c["c6"], gm1, gmb1, gm3, gm5, gdr, g3, g5, f0, q, f0s, qs,
                           paper.current_gain(g3, g5))
