"""Runner of benches/biquad_chain.spice (two biquads in a straight chain, spec [biquad.interface])
and the chain gate: a biquad driven by an identical biquad keeps its figures.

Stage 1 is fed by the driver model (biquad.driver_dc: the DC a driving identical stage gives) and
drives stage 2 through 0 V sense sources; stage 2's outputs are held at the DC voltages of its own
inputs (what a third stage presents). Stage 1's transfer is the current INTO stage 2 over the input:
its sign is opposite to the single-stage bench's (current into IOUTN / IOUTP), the magnitude, f0 and
Q are the same figures. Stage 2's transfer is the single-stage bench's, with stage 1 as its source.
"""
from __future__ import annotations

import shutil
from collections.abc import Mapping
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import ROOT
from ..runs import check_corner, finite_number, fresh_dir, run_ngspice, setup_spice, spiceinit
from ..spec import limit
from .biquad import Control, Point, Response, bench_options, saturated_devices

DECK = ROOT / "benches" / "biquad_chain.spice"
STAGES = ("x1", "x2")  # instance names of stage 1 and stage 2 in the deck
OP_FIELDS = ("vcn", "vcp", "vcqn", "vcqp", "p1", "p2", "v1n", "v1p", "v2n", "v2p", "isn", "isp", "jon", "jop", "hon", "hop",
             "jn", "jp")


@dataclass(frozen=True)
class Stage(Response):
    """One stage inside the chain: its power, input DC voltages, margins and transfer."""

    power_w: float  # VDD x the current of the stage's own VDD source (its reference current included)
    v_iinn: float  # V, DC at the stage's IINN
    v_iinp: float
    margins: dict[str, float]  # device path (x1.... / x2....) -> Vds - Vdsat (V)
    freq: np.ndarray = field(repr=False)
    h: np.ndarray = field(repr=False)
    hn: np.ndarray = field(repr=False)
    hp: np.ndarray = field(repr=False)


@dataclass(frozen=True)
class ChainResult:
    corner: str
    temp_c: float
    control: Control
    iref_a: float
    drive_n: float  # A, the driver model's DC into stage 1's IINN
    drive_p: float  # A, into stage 1's IINP
    link_n: float  # A, DC into stage 2's IINN (from stage 1's IOUTN)
    link_p: float  # A, DC into stage 2's IINP (from stage 1's IOUTP)
    out_n: float  # A, DC into stage 2's IOUTN (from its hold)
    out_p: float
    hold_n: float  # V, where stage 2's IOUTN was held at the end
    hold_p: float
    devices: tuple[str, ...]  # every saturated device of both stages (paths)
    stages: tuple[Stage, Stage]

    @property
    def where(self) -> str:
        return f"{self.corner}/{self.temp_c:g} C"


def _check_inputs(corner: str, temp_c: float, control: Control, i_ref: float, drive) -> None:
    check_corner(corner, temp_c)
    vmax = limit("pvt.vdd_v")
    if not all(0 <= v <= vmax for v in (control.vcn, control.vcp, control.vcqn, control.vcqp, control.von, control.vop)):
        raise ValueError(f"control {control}: legal range is 0..{vmax} V for every voltage")
    if not 0 < i_ref < 1e-3:
        raise ValueError(f"iref={i_ref!r} A: legal range is 0..1 mA")
    if not (len(drive) == 2 and all(-1e-3 < x < 1e-3 for x in drive)):
        raise ValueError(f"drive={drive!r}: legal is two currents (into IINN, into IINP) within +-1 mA")


def chain_params(i_ref: float, control: Control, drive: tuple[float, float]) -> dict[str, float]:
    """The deck's parameters: VDD, the reference, the DC into stage 1's IINN and IINP (drive, in that
    order), the control pins and stage 2's output holds (the control's VON / VOP)."""
    iinn, iinp = drive
    return {"vdd": limit("pvt.vdd_v"), "iref": i_ref, "iinn": iinn, "iinp": iinp, "vcn": control.vcn,
            "vcp": control.vcp, "vcqn": control.vcqn, "vcqp": control.vcqp, "vnset": control.von, "vpset": control.vop}


def run_chain(netlist: str, corner: str, temp_c: float, i_ref: float, control: Control, run_dir: Path,
              drive: tuple[float, float] | None = None) -> ChainResult:
    """Two stages of `netlist`'s biquad in a straight chain, at one setting, one ngspice run.
    drive: the DC into stage 1's (IINN, IINP); None is the control's driver model (the stage's own
    output DC as the points bench found it, else the nominal driver_dc); a crafted interface fault
    passes another."""
    drive = control.drive(i_ref) if drive is None else tuple(drive)
    _check_inputs(corner, temp_c, control, i_ref, drive)
    run = fresh_dir(run_dir)
    ac = limit("biquad.bench")
    (run / "setup.spice").write_text(
        setup_spice(corner, temp_c, chain_params(i_ref, control, drive)) + bench_options() + f".csparam fstart={ac['f_start_hz']:g}\n.csparam fstop={ac['f_stop_hz']:g}\n"
        f".csparam npd={ac['points_per_decade']:d}\n")
    (run / "biquad.spice").write_text(netlist)
    spiceinit(run)
    one = saturated_devices(netlist)  # paths under the single-stage bench's X1
    devs = [f"{s}.{d.split('.', 1)[1]}" for s in STAGES for d in one]
    (run / "chain.spice").write_text("\n".join([".control", f"let nhold = {limit('biquad.interface.hold_solves'):d}",
                                                f"set devs = ( {' '.join(devs)} )", ".endc", ""]))
    shutil.copy(DECK, run / DECK.name)
    run_ngspice(DECK.name, run)
    return _read(run, corner, temp_c, i_ref, control, devs)


def _read(run: Path, corner, temp_c, i_ref, control, devs) -> ChainResult:
    op = run / "op.txt"
    if not op.exists():
        raise RuntimeError(f"the bench wrote no {op}")
    vals, margins = None, {}
    for ln in op.read_text().splitlines():
        t = ln.split()
        if t and t[0] == "op":
            vals = dict(zip(OP_FIELDS, (float(x) for x in t[1:])))
            if len(t) != len(OP_FIELDS) + 1:
                raise RuntimeError(f"{op}: op line has {len(t) - 1} values, expected {len(OP_FIELDS)}")
        elif t and t[0] == "m" and len(t) == 3:
            margins[t[1].rsplit(".", 1)[0]] = float(t[2])
    if vals is None:
        raise RuntimeError(f"{op}: no op line")
    want = {d.rsplit(".", 1)[0] for d in devs}
    if set(margins) != want:
        raise RuntimeError(f"{op}: margins of {sorted(want - set(margins))} missing")
    if abs(vals["vcn"] - control.vcn) > 2e-5 or abs(vals["vcp"] - control.vcp) > 2e-5:  # 6 printed digits
        raise RuntimeError(f"{op}: ran at ({vals['vcn']}, {vals['vcp']}), asked ({control.vcn}, {control.vcp})")
    stages = []
    for k, s in enumerate(STAGES, start=1):
        f = run / f"ac_{k}.txt"
        data = np.loadtxt(f, ndmin=2) if f.exists() else np.zeros((0, 0))
        if data.shape[1:] != (7,) or len(data) < 20:
            raise RuntimeError(f"{f}: expected columns frequency, re im of h, hn, hp")
        h, hn, hp = (data[:, i] + 1j * data[:, i + 1] for i in (1, 3, 5))
        stages.append(Stage(vals[f"p{k}"], vals[f"v{k}n"], vals[f"v{k}p"],
                            {d: v for d, v in margins.items() if d.startswith(s + ".")}, data[:, 0], h, hn, hp))
    return ChainResult(corner, temp_c, control, i_ref, vals["jn"], vals["jp"], vals["isn"], vals["isp"], vals["jon"],
                       vals["jop"], vals["hon"], vals["hop"], tuple(sorted(want)), tuple(stages))


# --- the gate ---------------------------------------------------------------------------

FIGURES = ("f0_hz", "q", "gain_db")


def _figs(x) -> dict:
    """f0, Q, gain of a stage or single-stage point; a figure that cannot be had is None."""
    out = {}
    for k in FIGURES:
        try:
            out[k] = float(getattr(x, k))
        except (ValueError, FloatingPointError):
            out[k] = None
    return out


def chain_figures(r: ChainResult) -> dict:
    """What the gate reads: the margins and device list of both stages, f0 / Q / gain / power of each."""
    st = []
    for s in r.stages:
        st.append({**_figs(s), "power_w": s.power_w})
    return {"where": r.where, "devices": list(r.devices), "margins": {**r.stages[0].margins, **r.stages[1].margins},
            "stage1": st[0], "stage2": st[1]}


def single_figures(p: Point) -> dict:
    return _figs(p)


def _num(d: Mapping | None, k: str) -> float | None:
    v = None if d is None else d.get(k)
    return float(v) if finite_number(v) else None


def chain_gate(result: ChainResult | Mapping, single: Point | Mapping) -> list[tuple[str, str, str, str]]:
    """Every shortfall as (where, figure, limit, measured); empty when the chain keeps the figures:
    every saturated device of both stages at margin >= biquad.margin_min_v, and stage 2's f0, Q
    and gain equal to the single-stage figures (same setting) within [biquad.interface] f0_rel_tol,
    q_rel_tol, gain_tol_db. A missing figure is a shortfall."""
    c = chain_figures(result) if isinstance(result, ChainResult) else result
    s = single_figures(single) if isinstance(single, Point) else single
    t = limit("biquad.interface")
    mmin = limit("biquad.margin_min_v")
    where = c.get("where", "?")
    out = []
    devices, margins = list(c.get("devices") or []), c.get("margins") or {}
    for st in STAGES:
        if not any(d.startswith(st + ".") for d in devices):
            out.append((where, f"devices of {st}", "listed", "none"))
    for d in devices:
        m = _num(margins, d)
        if m is None:
            out.append((where, f"margin {d}", f">= {mmin * 1e3:g} mV", "missing"))
        elif not m >= mmin:
            out.append((where, f"margin {d}", f">= {mmin * 1e3:g} mV", f"{m * 1e3:.1f} mV"))
    at = f"{where}, stage 2"
    s2 = c.get("stage2")
    checks = (("f0_hz", "f0", "f0_rel_tol"), ("q", "Q", "q_rel_tol"))
    for k, name, tol in checks:
        a, b = _num(s2, k), _num(s, k)
        if a is None or b is None or b == 0:
            out.append((at, name, f"single-stage +-{t[tol] * 100:g} %", f"missing ({a}, single {b})"))
        elif not abs(a / b - 1) <= t[tol]:
            out.append((at, name, f"single-stage +-{t[tol] * 100:g} %", f"{(a / b - 1) * 100:+.3f} %"))
    a, b = _num(s2, "gain_db"), _num(s, "gain_db")
    if a is None or b is None:
        out.append((at, "gain", f"single-stage +-{t['gain_tol_db']:g} dB", f"missing ({a}, single {b})"))
    elif not abs(a - b) <= t["gain_tol_db"]:
        out.append((at, "gain", f"single-stage +-{t['gain_tol_db']:g} dB", f"{a - b:+.4f} dB"))
    return out
