"""Runner and gate of benches/biquad_startup.spice: the biquad biased within a deadline of power-up
(issue 24; spec/limits.toml [biquad.startup]).

VDD ramps linearly from 0 to 1.8 V over one of the spec's ramp times, the reference current, the
controls, the input DC and the output hold voltages with it. Every bias line and high-impedance gate
(the nodes of heliq/benches/powerup.py: the bias cell's nets, the named lines, every net that only
gates, bodies or resistor ends touch) must be within line_tol_v of its `.op` value, and each output's
DC current (through the hold sources VON / VOP) within current_rel_tol of its `.op` value, from no
later than deadline_s after VDD first reaches vdd_ready_v, to the end of the run (hold_s past the
ramp). The `.op` is the settled value: the power-up bench (heliq/benches/powerup.py, 300 s) holds
the long transient to it, and a node that settles elsewhere never enters its band here.

The verdict is computed from the wave file alone (time, VDD, each node, each current), so crafted
traces test the gate (tests/test_startup.py).
"""
from __future__ import annotations

import math
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import ROOT
from ..runs import fresh_dir, run_ngspice, setup_spice, spiceinit
from ..spec import limit
from .biquad import Control, bench_options
from .powerup import check_setting, powerup_nodes

DECK = ROOT / "benches" / "biquad_startup.spice"
CURRENTS = ("von", "vop")  # the output hold sources: their currents are IOUTN's and IOUTP's DC


def spec() -> dict:
    return limit("biquad.startup")


@dataclass(frozen=True)
class Trace:
    """One waveform of the run against its settled value."""

    name: str  # a node (ngspice's name) or a current source ("von", "vop")
    kind: str  # "v" (a line or gate, V) or "i" (an output current, A)
    op: float  # the .op value (nan: missing)
    y: np.ndarray  # the transient, one value per time point (empty: missing)

    def band(self) -> float:
        """Half-width of the settled band: line_tol_v, or current_rel_tol x |op|."""
        s = spec()
        return s["line_tol_v"] if self.kind == "v" else s["current_rel_tol"] * abs(self.op)


@dataclass(frozen=True)
class StartupResult:
    corner: str
    temp_c: float
    ramp_s: float
    t_stop_s: float  # the run's intended end
    expected: tuple[str, ...]  # every node and current the gate asks for
    t: np.ndarray  # s, the transient's time points
    vdd: np.ndarray  # V, VDD at those points
    traces: dict[str, Trace]

    @property
    def t_ready_s(self) -> float:
        """When VDD first reaches vdd_ready_v (interpolated; nan: never)."""
        return crossing(self.t, self.vdd, spec()["vdd_ready_v"])

    def settle_s(self, name: str) -> float:
        """How long after t_ready the trace enters its band for good (0: already in it; inf: not
        in it at the end; nan: missing)."""
        tr = self.traces.get(name)
        if tr is None or len(tr.y) != len(self.t) or len(self.t) < 2 or not math.isfinite(tr.op):
            return math.nan
        if not np.all(np.isfinite(tr.y)):
            return math.nan
        out = np.nonzero(np.abs(tr.y - tr.op) > tr.band())[0]
        if len(out) == 0:
            return 0.0
        k = out[-1]
        if k == len(self.t) - 1:
            return math.inf
        return max(0.0, float(self.t[k + 1]) - self.t_ready_s)

    @property
    def slowest(self) -> tuple[str, float]:
        """(name, settle_s) of the trace that settles last (a missing one first)."""
        def key(n):
            s = self.settle_s(n)
            return math.inf if math.isnan(s) else s
        if not self.expected:
            raise ValueError("no trace to rank")
        n = max(self.expected, key=key)
        return n, self.settle_s(n)


def crossing(t: np.ndarray, y: np.ndarray, level: float) -> float:
    """The first time y reaches level, linearly interpolated (nan: never)."""
    above = np.nonzero(np.asarray(y) >= level)[0]
    if len(above) == 0:
        return math.nan
    k = above[0]
    if k == 0:
        return float(t[0])
    return float(t[k - 1] + (level - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1]))


def startup_gate(res: StartupResult) -> list[str]:
    """Every trace settled by the deadline and still in its band at the end, a run that reached its
    end: [] passes."""
    s = spec()
    errs = []
    if not res.expected:
        errs.append("run: no node or current to check")
    if len(res.t) < 2 or len(res.vdd) != len(res.t):
        errs.append("run: no transient written")
        return errs
    if not res.t[-1] >= res.t_stop_s * (1 - 1e-9):
        errs.append(f"run: the transient ended at {res.t[-1]:g} s, before t_stop {res.t_stop_s:g} s")
    t_ready = res.t_ready_s
    if not math.isfinite(t_ready):
        errs.append(f"run: VDD never reached {s['vdd_ready_v']:g} V")
        return errs
    if res.t_stop_s < t_ready + s["deadline_s"]:
        errs.append(f"run: t_stop {res.t_stop_s:g} s ends before the deadline {t_ready + s['deadline_s']:g} s")
    for n in res.expected:
        tr = res.traces.get(n)
        st = res.settle_s(n)
        if tr is None or math.isnan(st) or (tr.kind == "i" and tr.op == 0):
            errs.append(f"{n}: missing, truncated or non-numeric in the bench's output")
            continue
        unit, scale = ("mV", 1e3) if tr.kind == "v" else ("uA", 1e6)
        if math.isinf(st):
            errs.append(f"{n}: {tr.y[-1] * scale:.4f} {unit} at the end, not within {tr.band() * scale:.4g} {unit} "
                        f"of its op {tr.op * scale:.4f} {unit}")
        elif st > s["deadline_s"]:
            errs.append(f"{n}: within {tr.band() * scale:.4g} {unit} of its op only {st * 1e6:.2f} us after VDD "
                        f"reached {s['vdd_ready_v']:g} V (deadline {s['deadline_s'] * 1e6:g} us)")
    return errs


def check_ramp(ramp_s: float) -> None:
    """A ramp within 0.1 us..10 ms whose run (hold_s past the ramp's end) lasts past the deadline after
    VDD reaches vdd_ready_v; raises with the range otherwise."""
    s = spec()
    if not (isinstance(ramp_s, (int, float)) and 1e-7 <= ramp_s <= 1e-2):
        raise ValueError(f"ramp_s={ramp_s!r}: legal range is 0.1 us..10 ms")
    if not s["hold_s"] > s["deadline_s"] + ramp_s * (1 - s["vdd_ready_v"] / limit("pvt.vdd_v")):
        raise ValueError(f"ramp_s={ramp_s!r}: hold_s ({s['hold_s']:g} s) must run past the deadline after VDD "
                         f"reaches vdd_ready_v")


def max_step(ramp_s: float) -> float:
    """The run's largest time step: tmax_s, or ramp_s / ramp_steps_min when that is less (a short ramp
    resolved by at least ramp_steps_min steps)."""
    s = spec()
    return min(s["tmax_s"], ramp_s / s["ramp_steps_min"])


def run_startup(netlist: str, corner: str, temp_c: float, i_ref: float, c: Control, ramp_s: float, run_dir: Path,
                extra: str = "") -> StartupResult:
    """The .op and the start-up transient of one setting and ramp. extra: lines added after the
    netlist (crafted faults in tests)."""
    s = spec()
    vdd = limit("pvt.vdd_v")
    check_setting(corner, temp_c, i_ref, c)
    check_ramp(ramp_s)
    nodes = powerup_nodes(netlist)
    iinn, iinp = c.drive(i_ref)
    run = fresh_dir(run_dir)
    t_stop = ramp_s + s["hold_s"]
    tmax = max_step(ramp_s)
    pars = {"vdd": vdd, "iref": i_ref, "vcn": c.vcn, "vcp": c.vcp, "vcqn": c.vcqn, "vcqp": c.vcqp, "von": c.von,
            "vop": c.vop, "iinn": iinn, "iinp": iinp, "tramp": ramp_s}
    (run / "setup.spice").write_text(setup_spice(corner, temp_c, pars) + bench_options())
    (run / "biquad.spice").write_text(netlist + "\n" + extra + "\n")
    waves = ["v(vdd)", *(f"v({n})" for n in nodes), *(f"i({v})" for v in CURRENTS)]
    (run / "startup.spice").write_text("\n".join([
        ".control", f"set nodes = ( {' '.join(nodes)} )", f"set waves = ( {' '.join(waves)} )",
        f"let tstop = {t_stop:.10g}", f"let tmax = {tmax:.10g}", ".endc", ""]))
    spiceinit(run)
    shutil.copy(DECK, run / DECK.name)
    run_ngspice(DECK.name, run)
    return read_output(run, corner, temp_c, ramp_s, t_stop, nodes)


def read_output(run: Path, corner: str, temp_c: float, ramp_s: float, t_stop: float, nodes: list[str]) -> StartupResult:
    """The bench's op values and waves; a missing value or column reads as missing (the gate fails it)."""
    txt = run / "startup.txt"
    if not txt.exists():
        raise RuntimeError(f"the bench wrote no {txt}")
    ops: dict[tuple[str, str], float] = {}
    for ln in txt.read_text().splitlines():
        t = ln.split()
        if len(t) == 4 and t[0] in ("op", "iop") and t[2] == "=":
            try:
                ops[(t[0], t[1])] = float(t[3])
            except ValueError:
                ops[(t[0], t[1])] = math.nan
    wave = run / "startup_wave.txt"
    ncol = 2 + len(nodes) + len(CURRENTS)
    try:
        data = np.loadtxt(wave, ndmin=2) if wave.exists() else np.zeros((0, ncol))
    except ValueError:
        data = np.zeros((0, ncol))
    if data.shape[1:] != (ncol,):
        data = np.zeros((0, ncol))
    t, vdd = data[:, 0], data[:, 1]
    traces = {}
    for k, n in enumerate(nodes):
        traces[n] = Trace(n, "v", ops.get(("op", n), math.nan), data[:, 2 + k])
    for k, v in enumerate(CURRENTS):
        traces[v] = Trace(v, "i", ops.get(("iop", v), math.nan), data[:, 2 + len(nodes) + k])
    return StartupResult(corner, temp_c, ramp_s, t_stop, tuple(nodes) + CURRENTS, t, vdd, traces)
