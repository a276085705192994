"""Runner of benches/biquad_points.spice and benches/biquad_step.spice: op points, AC responses
(f0 and Q by a rational fit), margins, power, and the transient step check.

The reference current follows the bias law of spec/limits.toml [biquad.bias]: PTAT,
Iref = iref_a x step x T / 300 K, step one of the listed bias steps.
"""
from __future__ import annotations

import functools
import math
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import ROOT
from ..runs import fresh_dir, read_measures, run_ngspice, setup_spice, spiceinit
from ..cell import not_saturated_of
from ..sizing.oppoint import transistors
from ..cells.bias import NOT_SATURATED as BIAS_NOT_SATURATED
from ..spec import limit
from .fit import Fit, fit_step, rational_fit

DECK = ROOT / "benches" / "biquad_points.spice"
STEP_DECK = ROOT / "benches" / "biquad_step.spice"
BENCH_TOP = "X1 vdd 0 iinn iinp ion iop vcn vcp vcqn vcqp ibias biquad"  # as the decks instance it
# devices with no saturation margin by design: the triode degeneration (gm35, the bias load lines); a
# cell names its own (pseudo-resistors, triodes) in its .subckt header (cell.NOT_SATURATED_TAG)
TRIODE = ("xmpr", "xmnr", "xmrn2", "xmrp2") + BIAS_NOT_SATURATED
MOSCAP = "xc"  # instance-name prefix of MOS capacitors (Vds = 0 by design)
GAIN_AT_HZ = 1e6
DRIVE_REL_TOL = limit("biquad.interface.drive_rel_tol")  # the re-set driver DC against the output DC it copies


def driver_dc(i_ref: float) -> tuple[float, float]:
    """The interface's nominal DC (spec [biquad.interface]) as (into IINN, into IINP): a driving
    identical stage's MP5 sources about drive_ratio x Iref into IINN, its MN5 sinks as much from IINP.
    The benches model that driver with two named DC sources; the points bench starts here and re-sets
    them to what the stage itself gives (its own output DC), which is what an identical driver gives."""
    i = limit("biquad.interface.drive_ratio") * i_ref
    return i, -i


def iref(step: float, temp_c: float) -> float:
    """Reference current into IBIAS by the bias law (A)."""
    steps = limit("biquad.bias.steps")
    if step not in steps:
        raise ValueError(f"step={step!r}: legal bias steps are {steps}")
    return limit("biquad.bias.iref_a") * step * (temp_c + 273.15) / 300.0


@dataclass(frozen=True)
class Control:
    """One setting of the biquad's pins: controls, bias step, output hold voltages."""

    vcn: float
    vcp: float
    von: float = 0.45  # V, IOUTN held here (first guess when the bench re-holds: a next stage's IINN)
    vop: float = 1.3  # V, IOUTP (a next stage's IINP)
    vcqn: float = 0.0  # V, the n-half's Q-enhancement control (its amplifier on N1; 0: least gain)
    vcqp: float = 0.0  # V, the p-half's (its amplifier on N3)
    iinn: float | None = None  # A, DC into IINN from the driver model (None: the nominal, driver_dc)
    iinp: float | None = None  # A, DC into IINP (negative: the driver sinks it)

    def drive(self, i_ref: float) -> tuple[float, float]:
        """The driver model's DC (into IINN, into IINP): this point's, or the nominal one."""
        dn, dp = driver_dc(i_ref)
        return (dn if self.iinn is None else self.iinn, dp if self.iinp is None else self.iinp)


class Response:
    """The figures of a simulated transfer `h` over `freq` with its devices' `margins`: f0 and Q by
    a second-order rational fit (spec [biquad.bench] fit_*), |h| at 1 MHz, the least margin. A
    setting of the points bench and a stage inside the chain report them alike."""

    @functools.cached_property
    def fit(self) -> Fit:
        return biquad_fit(self.freq, self.h)

    @property
    def f0_hz(self) -> float:
        return self.fit.f0_hz

    @property
    def q(self) -> float:
        return self.fit.q

    @property
    def gain_db(self) -> float:
        """|Iout/Iin| at 1 MHz."""
        return _gain_db(self.freq, self.h)

    @property
    def min_margin(self) -> tuple[str, float]:
        k = min(self.margins, key=self.margins.get)
        return k, self.margins[k]


@dataclass(frozen=True)
class Point(Response):
    """One control setting simulated: op values, margins, the AC response and its fits."""

    corner: str
    temp_c: float
    vcn: float
    vcp: float
    vcqn: float
    vcqp: float
    iref_a: float
    power_w: float
    v_iinn: float  # V, DC at IINN
    v_iinp: float
    i_ioutn: float  # A, DC into IOUTN
    i_ioutp: float
    i_iinn: float  # A, DC into IINN from the driver model
    i_iinp: float
    v_ioutn: float  # V, where IOUTN was held
    v_ioutp: float
    margins: dict[str, float]  # saturated device path -> Vds - Vdsat (V)
    freq: np.ndarray = field(repr=False)
    h: np.ndarray = field(repr=False)  # output current per ampere of input
    hn: np.ndarray = field(repr=False)  # n-half: IOUTN current per ampere into IINN (2 x its share)
    hp: np.ndarray = field(repr=False)  # p-half: IOUTP current per ampere into IINP

    @functools.cached_property
    def fit_full(self) -> Fit:
        """High-order rational fit: every pole that weighs in the response (stability)."""
        b = limit("biquad.bench")
        return rational_fit(self.freq, self.h, b["full_f_lo_hz"], b["full_f_hi_hz"], b["full_den_order"],
                            b["full_num_order"])

    def half_fit(self, half: str) -> Fit:
        return biquad_fit(self.freq, self.hn if half == "n" else self.hp)

    def half_gain_db(self, half: str) -> float:
        return _gain_db(self.freq, self.hn if half == "n" else self.hp)

    def half_drive_error(self, half: str) -> float:
        """How far the driver model's DC into the half's input is from the half's output DC that it
        copies, relative (0: the chain's fixed point; the points bench re-sets it
        biquad.interface.hold_solves times). n: IINN against IOUTN, p: IINP against IOUTP."""
        into, out = (self.i_iinn, self.i_ioutn) if half == "n" else (self.i_iinp, self.i_ioutp)
        return abs(into + out) / max(abs(into), 1e-12)

    @property
    def drive_error(self) -> float:
        return max(self.half_drive_error(h) for h in "np")



def _gain_db(freq, h) -> float:
    return 20 * math.log10(float(np.interp(math.log(GAIN_AT_HZ), np.log(freq), np.abs(h))))


def biquad_fit(freq, h) -> Fit:
    b = limit("biquad.bench")
    return rational_fit(freq, h, b["fit_f_lo_hz"], b["fit_f_hi_hz"], 2, 0)


def saturated_devices(netlist: str) -> list[str]:
    """ngspice names of every transistor the bench instance holds, but the triode ones."""
    fets = transistors(netlist + "\n" + BENCH_TOP + "\n")
    leaf = lambda p: p.split(".")[-1]  # noqa: E731
    triode = set(TRIODE) | not_saturated_of(netlist)
    # diode-connected devices (gate on drain) are saturated by construction; with no current (an
    # amplifier off) BSIM4's vdsat exceeds their Vds by a few mV, which means nothing
    return [f"{path}.m{model}" for path, model, nodes in fets
            if leaf(path) not in triode and not leaf(path).startswith(MOSCAP) and nodes[0] != nodes[1]]


def bench_options() -> str:
    """The simulator options every biquad bench shares (spec biquad.bench.reltol)."""
    return f".options reltol={limit('biquad.bench.reltol'):g}\n"


def _write_inputs(run: Path, netlist: str, corner: str, temp_c: float, i_ref: float, extra: str = "") -> None:
    if not 0 < i_ref < 1e-3:
        raise ValueError(f"iref={i_ref!r} A: legal range is 0..1 mA")
    text = setup_spice(corner, temp_c, {"vdd": limit("pvt.vdd_v"), "iref": i_ref}) + bench_options()
    ac = limit("biquad.bench")
    text += (f".csparam fstart={ac['f_start_hz']:g}\n.csparam fstop={ac['f_stop_hz']:g}\n"
             f".csparam npd={ac['points_per_decade']:d}\n") + extra
    (run / "setup.spice").write_text(text)
    (run / "biquad.spice").write_text(netlist)
    spiceinit(run)


def run_points(netlist: str, corner: str, temp_c: float, i_ref: float, points: list[Control], run_dir: Path,
               hold: bool = True) -> list[Point]:
    """Simulate every control point in one ngspice run (one corner, temperature, reference current).
    hold: re-hold the outputs at the DC voltages of IINN / IINP (two re-solves); else keep the
    points' von / vop."""
    if not points:
        raise ValueError("no control points")
    vmax = limit("pvt.vdd_v")
    for c in points:
        if not all(0 <= v <= vmax for v in (c.vcn, c.vcp, c.von, c.vop, c.vcqn, c.vcqp)):
            raise ValueError(f"control point {c}: legal range is 0..{vmax} V for every voltage")
    run = fresh_dir(run_dir)
    _write_inputs(run, netlist, corner, temp_c, i_ref,
                  f".param vnset={points[0].von:.6f} vpset={points[0].vop:.6f}\n")
    devs = saturated_devices(netlist)
    n = len(points)  # vectors one longer: ngspice makes a one-element vector a scalar that cannot be indexed
    lines = [".control", f"let npt = {n}", f"let nhold = {limit('biquad.interface.hold_solves') if hold else 0}"]
    drives = [c.drive(i_ref) for c in points]
    for vec, vals in (("vcn_l", [c.vcn for c in points]), ("vcp_l", [c.vcp for c in points]),
                      ("vcqn_l", [c.vcqn for c in points]), ("vcqp_l", [c.vcqp for c in points]), ("von_l", [c.von for c in points]),
                      ("vop_l", [c.vop for c in points]), ("jn_l", [d[0] for d in drives]),
                      ("jp_l", [d[1] for d in drives])):
        lines.append(f"let {vec} = vector({n + 1})")
        lines += [f"let {vec}[{k}] = {v:.9g}" for k, v in enumerate(vals)]
    lines += [f"set devs = ( {' '.join(devs)} )", ".endc", ""]
    (run / "points.spice").write_text("\n".join(lines))
    shutil.copy(DECK, run / DECK.name)
    run_ngspice(DECK.name, run)
    return _read(run, corner, temp_c, i_ref, points, devs)


def _read(run, corner, temp_c, i_ref, points, devs) -> list[Point]:
    op = run / "op.txt"
    if not op.exists():
        raise RuntimeError(f"the bench wrote no {op}")
    pts: dict[int, list[float]] = {}
    margins: dict[int, dict[str, float]] = {}
    for ln in op.read_text().splitlines():
        t = ln.split()
        if t and t[0] == "pt":
            pts[int(float(t[1]))] = [float(x) for x in t[2:]]
        elif t and t[0] == "m":
            margins.setdefault(int(float(t[1])), {})[t[2].rsplit(".", 1)[0]] = float(t[3])
    want = {d.rsplit(".", 1)[0] for d in devs}
    out = []
    for k, c in enumerate(points):
        if k not in pts or len(pts[k]) != 11:
            raise RuntimeError(f"{op}: point {k} missing or incomplete")
        got = margins.get(k, {})
        if set(got) != want:
            raise RuntimeError(f"{op}: point {k}: margins of {sorted(want - set(got))} missing")
        a, b, p, vn, vp, ion, iop, von, vop, jn, jp = pts[k]
        if abs(a - c.vcn) > 2e-5 or abs(b - c.vcp) > 2e-5:  # ngspice prints 6 digits
            raise RuntimeError(f"{op}: point {k} ran at ({a}, {b}), asked ({c.vcn}, {c.vcp})")
        f = run / f"ac_{k}.txt"
        data = np.loadtxt(f, ndmin=2) if f.exists() else np.zeros((0, 0))
        if data.shape[1:] != (7,) or len(data) < 20:
            raise RuntimeError(f"{f}: expected columns frequency, re im of h, hn, hp")
        h, hn, hp = (data[:, i] + 1j * data[:, i + 1] for i in (1, 3, 5))
        out.append(Point(corner, temp_c, c.vcn, c.vcp, c.vcqn, c.vcqp, i_ref, p, vn, vp, ion, iop, jn, jp, von, vop, got, data[:, 0],
                         h, hn, hp))
    return out


@dataclass(frozen=True)
class StepResult:
    f0_hz: float
    q: float
    final: float  # A per A of input step
    delay_s: float
    t: np.ndarray = field(repr=False)
    y: np.ndarray = field(repr=False)


def run_step(netlist: str, corner: str, temp_c: float, i_ref: float, c: Control, run_dir: Path,
             f_guess: float = 50e6, hold: bool = True) -> StepResult:
    """Transient response to a small input current step at one setting; f0 and Q from its fit."""
    run = fresh_dir(run_dir)
    b = limit("biquad.bench")
    extra = (f".param vcn={c.vcn:.6f} vcp={c.vcp:.6f} vcqn={c.vcqn:.6f} vcqp={c.vcqp:.6f} von={c.von:.6f} vop={c.vop:.6f} iinn={c.drive(i_ref)[0]:.9g} iinp={c.drive(i_ref)[1]:.9g} istep={b['step_a']:g} "
             f"t0={b['step_t0_s']:g}\n.csparam tstep={b['step_dt_s']:g}\n.csparam tstop={b['step_t_stop_s']:g}\n"
             f".csparam t0={b['step_t0_s']:g}\n.csparam nhold={2 if hold else 0}\n")
    _write_inputs(run, netlist, corner, temp_c, i_ref, extra)
    shutil.copy(STEP_DECK, run / STEP_DECK.name)
    run_ngspice(STEP_DECK.name, run)
    data = np.loadtxt(run / "step.txt", ndmin=2)
    t0 = read_measures(run / "step_meas.txt", ("t_step",))["t_step"]
    t, y = data[:, 0], data[:, 1]
    sel = t >= t0
    t, y = t[sel] - t0, (y[sel] - y[sel][0]) / b["step_a"]
    f0, q, final, delay = fit_step(t, y, f_guess)
    return StepResult(f0, q, final, delay, t, y)


def control_of(row: dict) -> Control:
    """The setting a committed row holds (operating_points.json, tuning.json, q_tuning.json): pins
    "v", output holds "iout_v", and the driver model's DC in "i" (IINN / IINP) where it is written."""
    i = row.get("i", {})
    return Control(row["v"]["VCN"], row["v"]["VCP"], row["iout_v"]["IOUTN"], row["iout_v"]["IOUTP"], row["v"]["VCQN"], row["v"]["VCQP"],
                   i.get("IINN"), i.get("IINP"))
