"""Runner and gate of benches/biquad_powerup.spice: every bias line and high-impedance node of the
biquad at its `.op` value against a transient in which VDD ramps from 0 (issue 13, item 4).

A filtered line (a resistor into pF; with the issue-14 pseudo-resistors GOhm-TOhm) has a DC point that
the solver may miss in `.op`; the power-up transient is what the chip does. This bench proves the
`.op` is where the lines end up (300 s); how soon they get there is the start-up bench's
(heliq/benches/startup.py, issue 24). Settled transient values must equal the
`.op` within spec/limits.toml `biquad.powerup.settle_tol_v`, and the run must prove it settled:
over the last `settle_window_frac` of the simulated time every node moves by at most
`settle_drift_frac` of the tolerance, and the geometric tail of the last two windows (what the
node would still move if it kept decaying at the rate of those windows) stays within that too.

Which nodes: derived from the netlist text, for any design that instances the bias cell --
every net of the bias instance(s), every net a pseudo-resistor touches (a device named XF* / XPR*,
or a diode-connected pfet with its body on its source off the rails), every high-impedance net
(no transistor's drain or source on it but a pseudo-resistor's: gates, bodies, resistor ends and
capacitor plates only), and the named lines that exist
(NBF PBF NL PL VBN1 VBP1 and the qamps' VBQ A1 A2). Rails and the nets the bench's voltage sources
drive are left out.
"""
from __future__ import annotations

import math
import resource
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import ROOT
from ..cells.bias import bias as bias_cell
from ..runs import check_corner, fresh_dir, run_ngspice, setup_spice, spiceinit
from ..sizing.oppoint import transistors
from ..spec import limit
from ..tech import MODEL, Polarity
from .biquad import BENCH_TOP, Control

DECK = ROOT / "benches" / "biquad_powerup.spice"
DRIVEN = ("vdd", "0", "vcn", "vcp", "vcqn", "vcqp", "ion", "iop")  # rails and nets the deck's voltage sources hold
NAMED_LINES = ("nbf", "pbf", "nl", "pl", "vbn1", "vbp1", "vbq", "a1", "a2")
PSEUDO_PREFIXES = ("xf", "xpr")
TOP = "x1"  # the biquad's instance in the deck (BENCH_TOP)


def spec() -> dict:
    return limit("biquad.powerup")


# ------------------------------------------------------------------ which nodes

def _bias_instances(netlist: str, cell: str) -> list[str]:
    """Instance names (lower case) of subckt `cell` inside the biquad subckt."""
    names, inside = [], False
    for ln in netlist.splitlines():
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            inside = t[1].lower() == "biquad"
        elif t[0].lower() == ".ends":
            inside = False
        elif inside and t[0][0] in "xX" and [w for w in t[1:] if "=" not in w][-1].lower() == cell:
            names.append(t[0].lower())
    return names


def is_pseudo_resistor(path: str, model: str, nodes: tuple[str, ...]) -> bool:
    d, g, s, b = nodes
    leaf = path.split(".")[-1]
    structural = model == MODEL[Polarity.P] and d == g and s == b and s not in DRIVEN
    return leaf.startswith(PSEUDO_PREFIXES) or structural


def powerup_nodes(netlist: str) -> list[str]:
    """The nodes the bench writes and the gate checks, as ngspice names them (lower case), sorted (the
    deck's wave columns and the JSON's node list follow this order)."""
    fets = transistors(netlist + "\n" + BENCH_TOP + "\n")
    if not fets:
        raise ValueError("the netlist holds no transistor under the bench's biquad instance")
    insts = _bias_instances(netlist, bias_cell().name)
    if not insts:
        raise ValueError(f"the biquad subckt instances no {bias_cell().name!r} cell: no bias lines to prove")
    nodes: set[str] = set()
    for inst in insts:
        pre = f"{TOP}.{inst}."
        nodes |= {n for path, _, ns in fets if path.startswith(pre) for n in ns}
    pseudo = [f for f in fets if is_pseudo_resistor(*f)]
    nodes |= {n for _, _, ns in pseudo for n in ns}
    all_nets = {n for _, _, ns in fets for n in ns}
    channel = {n for f in fets if f not in pseudo for n in (f[2][0], f[2][2])}
    nodes |= all_nets - channel  # high impedance: gates, bodies and pseudo-resistors only
    nodes |= {n for n in all_nets if n.split(".")[-1] in NAMED_LINES}
    return sorted(nodes - set(DRIVEN))


# ------------------------------------------------------------------ results and gate

@dataclass(frozen=True)
class NodeResult:
    node: str
    op_v: float  # V, the .op value
    tran_v: float  # V, the transient's last point (t_stop)
    checks_v: tuple[float, ...]  # V, the transient at 1 - 2w and 1 - w of t_stop (w = settle_window_frac)
    settle_s: float  # s, from when on the transient stays within settle_tol_v of op_v (inf: never)

    @property
    def diff_v(self) -> float:
        return self.tran_v - self.op_v

    @property
    def drift_v(self) -> float:
        """What the node moved over the last window."""
        return self.tran_v - self.checks_v[-1]

    @property
    def tail_v(self) -> float:
        """What it would still move, decaying geometrically at the rate of the last two windows
        (inf when the last window moved as much as the one before)."""
        d1, d2 = abs(self.checks_v[-1] - self.checks_v[-2]), abs(self.drift_v)
        if d2 == 0:
            return 0.0
        r = d2 / d1 if d1 > 0 else math.inf
        return d2 * r / (1 - r) if r < 1 else math.inf


@dataclass(frozen=True)
class PowerupResult:
    corner: str
    temp_c: float
    control: Control
    iref_a: float
    iinn_a: float
    iinp_a: float
    expected: tuple[str, ...]  # the nodes the netlist asks for
    t_stop_s: float
    t_end_s: float  # where the transient ended (t_stop when it ran its full length, past t_stop)
    cpu_s: float  # ngspice's CPU time (user + system)
    nodes: dict[str, NodeResult]

    @property
    def worst(self) -> NodeResult:
        """The node farthest from its .op (a non-numeric one first)."""
        return max(self.nodes.values(), key=lambda r: abs(r.diff_v) if math.isfinite(r.diff_v) else math.inf)

    @property
    def slowest(self) -> NodeResult:
        """The node that entered its .op's tolerance band last: the power-up time."""
        return max(self.nodes.values(), key=lambda r: r.settle_s if not math.isnan(r.settle_s) else math.inf)


def powerup_gate(res: PowerupResult) -> list[str]:
    """Every node past the tolerance, not settled or missing, and a run that ended early: [] passes.
    Settled: the last window moved the node by at most settle_drift_frac x settle_tol_v, so would its
    geometric tail (when it moved by more than settle_floor_v, the solver's resolution), and the
    node spent that whole window within settle_tol_v of its .op."""
    s = spec()
    tol, drift_max, floor = s["settle_tol_v"], s["settle_drift_frac"] * s["settle_tol_v"], s["settle_floor_v"]
    t_window = (1 - s["settle_window_frac"]) * res.t_stop_s
    errs = []
    if not res.expected:
        errs.append("run: no node to check")
    if not (math.isfinite(res.t_end_s) and res.t_end_s >= res.t_stop_s * (1 - 1e-6)):
        errs.append(f"run: the transient ended at {res.t_end_s:g} s, before t_stop {res.t_stop_s:g} s")
    for n in res.expected:
        r = res.nodes.get(n)
        vals = (r.op_v, r.tran_v, *r.checks_v) if r else ()
        if r is None or len(r.checks_v) != 2 or not all(math.isfinite(v) for v in vals) or math.isnan(r.settle_s):
            errs.append(f"{n}: missing or non-numeric in the bench's output")
            continue
        if abs(r.diff_v) > tol:
            errs.append(f"{n}: tran {r.tran_v:.6f} V against op {r.op_v:.6f} V ({r.diff_v * 1e3:+.3f} mV, tolerance "
                        f"{tol * 1e3:g} mV)")
        if abs(r.drift_v) > drift_max or (abs(r.drift_v) > floor and r.tail_v > drift_max):
            errs.append(f"{n}: not settled: the last window moved {r.drift_v * 1e3:+.4f} mV, tail {r.tail_v * 1e3:.4f} mV "
                        f"(each at most {drift_max * 1e3:g} mV)")
        if r.settle_s > t_window:
            errs.append(f"{n}: within {tol * 1e3:g} mV of its op only from {r.settle_s:g} s, after {t_window:g} s")
    return errs


# ------------------------------------------------------------------ the run

def check_setting(corner: str, temp_c: float, i_ref: float, c: Control) -> None:
    """A corner of the kit, a reference current and every pin voltage of the control within their legal
    ranges (raises with the range); the transient benches of the bias lines share it."""
    vdd = limit("pvt.vdd_v")
    check_corner(corner, temp_c)
    if not 0 < i_ref < 1e-3:
        raise ValueError(f"iref={i_ref!r} A: legal range is 0..1 mA")
    if not all(0 <= v <= vdd for v in (c.vcn, c.vcp, c.vcqn, c.vcqp, c.von, c.vop)):
        raise ValueError(f"control {c}: legal range is 0..{vdd} V for every voltage")


def check_times(t_stop: float) -> tuple[float, float]:
    w = spec()["settle_window_frac"]
    if not 0 < w < 0.5:
        raise ValueError(f"settle_window_frac={w!r}: legal range is 0 < w < 0.5")
    return (t_stop * (1 - 2 * w), t_stop * (1 - w))


def run_powerup(netlist: str, corner: str, temp_c: float, i_ref: float, c: Control, run_dir: Path,
                iinn_a: float | None = None, iinp_a: float | None = None, extra: str = "", t_stop: float | None = None,
                method: str | None = None, steps_min: int | None = None) -> PowerupResult:
    """The .op and the power-up transient of one setting. iinn_a / iinp_a: DC current into IINN /
    IINP (A, ramped with VDD); None: the control's driver model (the interface). extra: lines added after the netlist (crafted faults in tests).
    t_stop, method, steps_min: the spec's (t_stop_s, method, steps_min) unless given (checks)."""
    s = spec()
    vdd = limit("pvt.vdd_v")
    check_setting(corner, temp_c, i_ref, c)
    dn, dp = c.drive(i_ref)
    iinn_a = dn if iinn_a is None else iinn_a
    iinp_a = dp if iinp_a is None else iinp_a
    for name, i in (("iinn_a", iinn_a), ("iinp_a", iinp_a)):
        if not (isinstance(i, (int, float)) and abs(i) <= 1e-3):
            raise ValueError(f"{name}={i!r}: legal range is -1..1 mA")
    t_stop = s["t_stop_s"] if t_stop is None else t_stop
    if not (isinstance(t_stop, (int, float)) and t_stop > 10 * s["ramp_s"]):
        raise ValueError(f"t_stop={t_stop!r} s: must exceed 10 ramps ({10 * s['ramp_s']:g} s)")
    method = s["method"] if method is None else method
    if method not in ("gear", "trap"):
        raise ValueError(f"method {method!r}: legal values are gear, trap")
    steps = s["steps_min"] if steps_min is None else steps_min
    if not (isinstance(steps, int) and steps >= 10):
        raise ValueError(f"steps_min={steps!r}: must be a whole number >= 10")
    nodes = powerup_nodes(netlist)
    run = fresh_dir(run_dir)
    pars = {"vdd": vdd, "iref": i_ref, "vcn": c.vcn, "vcp": c.vcp, "vcqn": c.vcqn, "vcqp": c.vcqp, "von": c.von, "vop": c.vop,
            "iinn": iinn_a, "iinp": iinp_a, "tramp": s["ramp_s"]}
    (run / "setup.spice").write_text(setup_spice(corner, temp_c, pars) + options_line(method))
    (run / "biquad.spice").write_text(netlist + "\n" + extra + "\n")
    tmax = t_stop / steps
    t_sim = t_stop + 2 * tmax  # past t_stop: ngspice shortens its last step, and the values there jump
    tc0, tc1 = check_times(t_stop)
    (run / "powerup.spice").write_text("\n".join([
        ".control", f"set nodes = ( {' '.join(nodes)} )", f"set waves = ( {' '.join(f'v({n})' for n in nodes)} )",
        f"let tc0 = {tc0:.10g}", f"let tc1 = {tc1:.10g}", f"let tend = {t_stop:.10g}", f"let tstep = {tmax:.10g}",
        f"let tsim = {t_sim:.10g}", f"let tmax = {tmax:.10g}", ".endc", ""]))
    spiceinit(run)
    shutil.copy(DECK, run / DECK.name)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_ngspice(DECK.name, run)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    found, t_end = read_output(run / "powerup.txt", run / "powerup_wave.txt", nodes, t_stop, t_sim)
    return PowerupResult(corner, temp_c, c, i_ref, iinn_a, iinp_a, tuple(nodes), t_stop, t_end, cpu, found)


def options_line(method: str) -> str:
    """The solver options of the run: the integration method, the spec's reltol and gmin."""
    s = spec()
    return f".options method={method} reltol={s['reltol']:g} gmin={s['gmin']:g}\n"


def run_end(t_last: float, t_stop: float, t_sim: float) -> float:
    """Where the transient ended, as the gate reads it: t_stop when it ran its full length (to t_sim,
    past t_stop), else its last time (nan: not written; the gate fails both)."""
    return t_stop if t_last >= t_sim * (1 - 1e-9) else t_last


def settle_time(t: np.ndarray, v: np.ndarray, target: float, tol: float, t_stop: float) -> float:
    """The first time from which v stays within tol of target up to t_stop (0: always; inf: not at
    t_stop)."""
    keep = t <= t_stop
    t, v = t[keep], v[keep]
    out = np.nonzero(np.abs(v - target) > tol)[0]
    if len(out) == 0:
        return 0.0
    k = out[-1]
    return math.inf if k == len(t) - 1 else float(t[k + 1])


def read_output(path: Path, wave: Path, nodes: list[str], t_stop: float, t_sim: float) -> tuple[dict[str, NodeResult], float]:
    """NodeResult per node written (a value missing or not numeric reads as nan; the settle time
    within settle_tol_v of the op, from the wave file) and where the run ended (run_end)."""
    if not path.exists():
        raise RuntimeError(f"the bench wrote no {path}")
    vals: dict[str, dict[str, float]] = {}
    cur, t_end = None, math.nan
    for ln in path.read_text().splitlines():
        t = ln.split()
        if len(t) == 2 and t[0] == "node":
            cur = vals.setdefault(t[1], {})
        elif len(t) == 3 and t[1] == "=":
            try:
                v = float(t[2])
            except ValueError:
                v = math.nan
            if t[0] == "tlast":
                t_end = v
            elif cur is not None and t[0] in ("op", "c0", "c1", "ce"):
                cur[t[0]] = v
    tol = spec()["settle_tol_v"]
    data = np.loadtxt(wave, ndmin=2) if wave.exists() else np.zeros((0, 0))
    waves_ok = data.shape[1:] == (len(nodes) + 1,) and len(data) > 2
    out = {}
    for n, d in vals.items():
        op = d.get("op", math.nan)
        settle = math.nan
        if waves_ok and n in nodes and math.isfinite(op):
            settle = settle_time(data[:, 0], data[:, 1 + nodes.index(n)], op, tol, t_stop)
        out[n] = NodeResult(n, op, d.get("ce", math.nan), (d.get("c0", math.nan), d.get("c1", math.nan)), settle)
    return out, run_end(t_end, t_stop, t_sim)


# ------------------------------------------------------------------ the committed settings

def setting(corner: str, temp_c: float, ops: dict | None = None) -> tuple[Control, float]:
    """The f0_nominal_hz setting of views/biquad/operating_points.json at one corner: (control, Iref)."""
    import json

    from .biquad_flow import VIEWS, control_of

    ops = ops or json.loads((VIEWS / "operating_points.json").read_text())
    f0 = limit("biquad.f0_nominal_hz")
    for p in ops["points"]:
        if (p["corner"], p["temp_c"], p["setting_hz"]) == (corner, temp_c, f0):
            return control_of(p), p["i"]["IBIAS"]
    raise ValueError(f"operating_points.json holds no {f0:g} Hz setting at {corner}/{temp_c:g} C")


def run_corners(netlist: str, run_root: Path) -> list[PowerupResult]:
    """The spec's corners (biquad.powerup.corners / temps_c), each at its committed setting."""
    s = spec()
    if len(s["corners"]) != len(s["temps_c"]):
        raise ValueError("biquad.powerup.corners and temps_c must pair up")
    out = []
    for corner, temp in zip(s["corners"], s["temps_c"]):
        c, i_ref = setting(corner, temp)
        out.append(run_powerup(netlist, corner, temp, i_ref, c, Path(run_root) / f"{corner}_{temp:g}"))
    return out

