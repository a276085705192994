"""Runners and gates of benches/biquad_tau.spice and benches/biquad_drift.spice (issue 24).

- Line time constants (the start-up time by a second method): at the op point each bias line's
  impedance to an injected AC current, tau = 1 / (2 pi f3) at its -3 dB frequency. The slowest
  line's tau sets every trace's tail in the start-up transient: the transient's own tail (the time
  its slowest trace takes from line_tol x tail_decades_above down to line_tol, over ln of that
  ratio) must match the largest tau within tau_rel_tol (a factor of 2 cannot pass).
- Drift under signal: the 1 % THD tone of the DR bench on for drift_tau_count x the slowest tau;
  every line and gate's mean over the last drift_avg_periods tone periods within drift_tol_v of its
  no-signal (.op) value.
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
from .startup import StartupResult

TAU_DECK = ROOT / "benches" / "biquad_tau.spice"
DRIFT_DECK = ROOT / "benches" / "biquad_drift.spice"
LINES = ("nbf", "pbf", "nl", "pl", "vbn1", "vbp1")  # the bias cell's filtered lines (biquad-level nets)


def spec() -> dict:
    return limit("biquad.startup")


def _prepare(netlist: str, corner: str, temp_c: float, i_ref: float, c: Control, run_dir: Path, deck: Path,
             control: list[str], extra: dict | None = None) -> Path:
    """A fresh run folder with setup.spice (the setting's pins and `extra` as .params), biquad.spice,
    <deck stem without 'biquad_'>.spice (the control lines) and the deck; ngspice run in it."""
    check_setting(corner, temp_c, i_ref, c)
    iinn, iinp = c.drive(i_ref)
    pins = {"vdd": limit("pvt.vdd_v"), "iref": i_ref, "vcn": c.vcn, "vcp": c.vcp, "vcqn": c.vcqn, "vcqp": c.vcqp,
            "von": c.von, "vop": c.vop, "iinn": iinn, "iinp": iinp, **(extra or {})}
    run = fresh_dir(run_dir)
    (run / "setup.spice").write_text(setup_spice(corner, temp_c, pins) + bench_options())
    (run / "biquad.spice").write_text(netlist + "\n")
    (run / f"{deck.stem.removeprefix('biquad_')}.spice").write_text("\n".join(control) + "\n")
    spiceinit(run)
    shutil.copy(deck, run / deck.name)
    run_ngspice(deck.name, run)
    return run


def _kv(path: Path, tag: str) -> dict[str, float]:
    """'<tag> <name> = <value>' lines; a value not numeric reads as nan."""
    out = {}
    for ln in path.read_text().splitlines():
        t = ln.split()
        if len(t) == 4 and t[0] == tag and t[2] == "=":
            try:
                out[t[1]] = float(t[3])
            except ValueError:
                out[t[1]] = math.nan
    return out


def t_last(path: Path) -> float:
    """The 'tlast = <t>' line of a bench's output (nan: none or not numeric)."""
    for ln in path.read_text().splitlines():
        t = ln.split()
        if len(t) == 3 and t[0] == "tlast" and t[1] == "=":
            try:
                return float(t[2])
            except ValueError:
                return math.nan
    return math.nan


# ------------------------------------------------------------------ line time constants

def run_tau(netlist: str, corner: str, temp_c: float, i_ref: float, c: Control, run_dir: Path,
            lines: tuple[str, ...] = LINES) -> dict[str, float]:
    """Each line's time constant (s) at the op point; raises on a line with no measure."""
    s = spec()
    nets = [f"x1.{n}" if "." not in n else n for n in lines]
    run = _prepare(netlist, corner, temp_c, i_ref, c, run_dir, TAU_DECK,
                   [f"IJ{k} 0 {n} dc 0 ac 0" for k, n in enumerate(nets, 1)]
                   + [".control", f"set ks = ( {' '.join(str(k) for k in range(1, len(nets) + 1))} )",
                      f"set lines = ( {' '.join(nets)} )", f"let fstart = {s['tau_f_start_hz']:g}",
                      f"let fstop = {s['tau_f_stop_hz']:g}", f"let npd = {s['tau_points_per_decade']}", ".endc"])
    return read_tau(run / "tau.txt", lines, nets)


def read_tau(path: Path, lines: tuple[str, ...], nets: list[str]) -> dict[str, float]:
    """Each line's time constant from the bench's f3 lines; a missing file, line or value raises."""
    if not path.exists():
        raise RuntimeError(f"the bench wrote no {path}")
    f3 = _kv(path, "f3")
    out = {}
    for n, net in zip(lines, nets):
        f = f3.get(net, math.nan)
        if not (math.isfinite(f) and f > 0):
            raise RuntimeError(f"{path}: no -3 dB frequency for {net}")
        out[n] = 1 / (2 * math.pi * f)
    return out


def tail_tau(res: StartupResult, name: str) -> float:
    """The transient's own time constant of one trace's tail: the time from its last exit of
    tail_decades_above x its band to its settling into the band, over ln(tail_decades_above)
    (nan: the trace never left the wider band, or never settled)."""
    s = spec()
    k_wide = s["tail_ratio"]
    tr = res.traces.get(name)
    if tr is None or len(tr.y) != len(res.t) or not math.isfinite(tr.op):
        return math.nan
    err = np.abs(tr.y - tr.op)
    band = tr.band()
    out_wide, out = np.nonzero(err > k_wide * band)[0], np.nonzero(err > band)[0]
    if len(out_wide) == 0 or len(out) == 0 or out[-1] == len(res.t) - 1:
        return math.nan
    t_wide, t_in = float(res.t[out_wide[-1] + 1]), float(res.t[out[-1] + 1])
    return (t_in - t_wide) / math.log(k_wide)


def tau_errors(taus: dict[str, float], res: StartupResult) -> list[str]:
    """The slowest trace's tail against the largest line time constant (tau_rel_tol)."""
    if not taus:
        return ["no line time constant"]
    name, _ = res.slowest
    got, want = tail_tau(res, name), max(taus.values())
    tol = spec()["tau_rel_tol"]
    if not (math.isfinite(got) and abs(got / want - 1) <= tol):
        return [f"{name}: its tail's time constant {got * 1e6:.3f} us against the slowest line's "
                f"{want * 1e6:.3f} us ({max(taus, key=taus.get)}), window 1 +- {tol}"]
    return []


# ------------------------------------------------------------------ drift under signal

@dataclass(frozen=True)
class Drift:
    corner: str
    temp_c: float
    amp_a: float  # A peak, the tone into the input (half into each pin)
    t_stop_s: float
    t_end_s: float  # where the transient ended
    expected: tuple[str, ...]
    op: dict  # node -> V without signal
    avg: dict  # node -> V, mean over the last window with the tone on

    def shift(self, n: str) -> float:
        return self.avg.get(n, math.nan) - self.op.get(n, math.nan)

    @property
    def worst(self) -> tuple[str, float]:
        """(node, shift) farthest from its no-signal value (a missing one first)."""
        def key(n):
            d = self.shift(n)
            return math.inf if math.isnan(d) else abs(d)
        n = max(self.expected, key=key)
        return n, self.shift(n)


def drift_gate(d: Drift) -> list[str]:
    tol = spec()["drift_tol_v"]
    errs = []
    if not d.expected:
        errs.append("run: no node to check")
    if not (math.isfinite(d.t_end_s) and d.t_end_s >= d.t_stop_s * (1 - 1e-4)):  # tlast has 6 digits
        errs.append(f"run: the transient ended at {d.t_end_s:g} s, before t_stop {d.t_stop_s:g} s")
    for n in d.expected:
        x = d.shift(n)
        if math.isnan(x):
            errs.append(f"{n}: missing or non-numeric in the bench's output")
        elif abs(x) > tol:
            errs.append(f"{n}: {x * 1e3:+.3f} mV under the tone (at most {tol * 1e3:g} mV)")
    return errs


def drift_window(amp_a: float, t_stop: float) -> float:
    """The averaging window of a drift run (drift_avg_periods tone periods, s); raises unless the tone
    is within 0..1 mA and the run lasts more than twice the window."""
    if not (isinstance(amp_a, float) and 0 < amp_a < 1e-3):
        raise ValueError(f"amp_a={amp_a!r} A: legal range is 0..1 mA")
    t_avg = spec()["drift_avg_periods"] / limit("biquad.dr.tone_hz")
    if not t_stop > 2 * t_avg:
        raise ValueError(f"t_stop={t_stop!r} s: must exceed twice the averaging window {t_avg:g} s")
    return t_avg


def run_drift(netlist: str, corner: str, temp_c: float, i_ref: float, c: Control, amp_a: float, t_stop: float,
              run_dir: Path) -> Drift:
    """The tone on for t_stop from the op point; each node's mean over the last window."""
    s = spec()
    ft = limit("biquad.dr.tone_hz")
    t_avg = drift_window(amp_a, t_stop)
    nodes = powerup_nodes(netlist)
    run = _prepare(netlist, corner, temp_c, i_ref, c, run_dir, DRIFT_DECK,
                   [".control", f"set nodes = ( {' '.join(nodes)} )", f"let tstop = {t_stop:.10g}",
                    f"let tmax = {1 / ft / s['drift_points_per_period']:.10g}", f"let tavg0 = {t_stop - t_avg:.10g}",
                    ".endc"], {"amp": amp_a, "ftone": ft})
    if not (run / "drift.txt").exists():
        raise RuntimeError(f"{run}: the bench wrote no drift.txt")
    return Drift(corner, temp_c, amp_a, t_stop, t_last(run / "drift.txt"), tuple(nodes), _kv(run / "drift.txt", "op"),
                 _kv(run / "drift.txt", "avg"))
