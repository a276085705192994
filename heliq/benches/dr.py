"""Dynamic range of the biquad at one setting: output noise by `.noise` (benches/biquad_noise.spice),
the input amplitude for 1 % THD by `.tran` + `fourier` (benches/biquad_thd.spice), found by
bisection with a fixed iteration count, and DR = 20 log10(I_out,rms at 1 % THD / I_noise,rms).
"""
from __future__ import annotations

import math
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import ROOT
from ..runs import fresh_dir, read_ascii_raw, read_measures, run_tool, setup_spice, spiceinit
from ..spec import limit
from .biquad import Control, driver_dc

NOISE_DECK = ROOT / "benches" / "biquad_noise.spice"
THD_DECK = ROOT / "benches" / "biquad_thd.spice"


def _inputs(run: Path, netlist: str, corner: str, temp_c: float, i_ref: float, c: Control, extra: dict,
            csparams: dict) -> None:
    pars = {"vdd": limit("pvt.vdd_v"), "iref": i_ref, "vcn": c.vcn, "vcp": c.vcp, "vcq": c.vcq, "von": c.von,
            "vop": c.vop, "iinn": driver_dc(i_ref)[0], "iinp": driver_dc(i_ref)[1], **extra}
    text = setup_spice(corner, temp_c, pars) + "".join(f".csparam {k}={v:.10g}\n" for k, v in csparams.items())
    (run / "setup.spice").write_text(text)
    (run / "biquad.spice").write_text(netlist)
    spiceinit(run)


@dataclass(frozen=True)
class Noise:
    total_a: float  # output noise current, A rms, over the band
    by_device: dict[str, float] = field(repr=False)  # device -> A rms share over the band
    freq: np.ndarray = field(repr=False)
    density: np.ndarray = field(repr=False)  # A/sqrt(Hz)
    components: dict[str, np.ndarray] = field(repr=False)  # "device.source" -> density

    def top(self, n: int = 5) -> list[tuple[str, float]]:
        return sorted(self.by_device.items(), key=lambda kv: -kv[1])[:n]


def run_noise(netlist: str, corner: str, temp_c: float, i_ref: float, c: Control, run_dir: Path) -> Noise:
    run = fresh_dir(run_dir)
    d = limit("biquad.dr")
    _inputs(run, netlist, corner, temp_c, i_ref, c, {},
            {"nstart": d["noise_f_lo_hz"], "nstop": d["noise_f_hi_hz"], "npd": d["noise_points_per_decade"]})
    shutil.copy(NOISE_DECK, run / NOISE_DECK.name)
    run_tool(["ngspice", "-b", NOISE_DECK.name], run, "ngspice.log")
    total = read_measures(run / "noise_meas.txt", ("onoise_total",))["onoise_total"]
    raw = read_ascii_raw(run / "noise1.raw")
    f = np.asarray(raw["frequency"])
    dens = np.asarray(raw["onoise_spectrum"])
    comps, devs = {}, {}
    for k, v in raw.items():
        if not k.startswith("onoise.") or k == "onoise_spectrum":
            continue
        name = k[len("onoise."):]
        comps[name] = np.asarray(v)
        # a device's total is the vector named by the instance alone (no noise-source suffix)
        if name.endswith("_01v8"):
            devs[name.replace("m.x1.", "").rsplit(".", 1)[0]] = math.sqrt(float(np.trapezoid(np.asarray(v) ** 2, f)))
    return Noise(total, devs, f, dens, comps)


@dataclass(frozen=True)
class Thd:
    amp_a: float  # input amplitude, A peak (in all)
    thd: float  # fraction
    h1_a: float  # output fundamental, A peak
    harmonics: tuple[float, ...]  # output harmonic amplitudes 2..n, A peak


def read_fourier(path: Path) -> tuple[float, list[float]]:
    """ngspice's Fourier table: (the THD it prints, fraction; magnitudes of harmonics 0..n)."""
    if not Path(path).exists():
        raise RuntimeError(f"the THD bench wrote no {path}")
    thd, mags = None, {}
    for ln in Path(path).read_text().splitlines():
        if "THD:" in ln:
            thd = float(ln.split("THD:")[1].split("%")[0]) / 100
        t = ln.split()
        if len(t) == 6 and t[0].isdigit():
            mags[int(t[0])] = float(t[2])
    if thd is None or 1 not in mags:
        raise RuntimeError(f"{path}: no Fourier table")
    return thd, [mags[k] for k in sorted(mags)]


def run_thd(netlist: str, corner: str, temp_c: float, i_ref: float, c: Control, amp_a: float, run_dir: Path) -> Thd:
    run = fresh_dir(run_dir)
    d = limit("biquad.dr")
    ft = d["tone_hz"]
    settle = d["thd_settle_periods"]
    _inputs(run, netlist, corner, temp_c, i_ref, c, {"amp": amp_a, "ftone": ft},
            {"tstep": 1 / ft / d["thd_points_per_period"], "tstart": settle / ft, "tstop": (settle + 2) / ft,
             "ftone": ft})
    shutil.copy(THD_DECK, run / THD_DECK.name)
    run_tool(["ngspice", "-b", THD_DECK.name], run, "ngspice.log")
    thd_ng, mags = read_fourier(run / "four.txt")
    h = mags[1:]
    thd = math.sqrt(sum(x * x for x in h[1:])) / h[0]
    if abs(thd - thd_ng) > 0.05 * thd_ng + 1e-6:
        raise RuntimeError(f"{run}: THD from the harmonics {thd:.5f} differs from ngspice's {thd_ng:.5f}")
    return Thd(amp_a, thd, h[0], tuple(h[1:]))


@dataclass(frozen=True)
class DynamicRange:
    dr_db: float
    noise: Noise = field(repr=False)
    thd: Thd  # at the amplitude found
    steps: tuple[tuple[float, float], ...]  # (amplitude, THD) of every bisection step

    @property
    def iout_rms_a(self) -> float:
        return self.thd.h1_a / math.sqrt(2)


def dynamic_range(netlist: str, corner: str, temp_c: float, i_ref: float, c: Control, run_dir: Path) -> DynamicRange:
    """Bisection (on log amplitude, a fixed count) for the largest input with THD <= the limit."""
    d = limit("biquad.dr")
    run_dir = Path(run_dir)
    noise = run_noise(netlist, corner, temp_c, i_ref, c, run_dir / "noise")
    lo, hi = math.log(d["amp_lo_a"]), math.log(d["amp_hi_a"])
    steps, best = [], None
    t_lo = run_thd(netlist, corner, temp_c, i_ref, c, math.exp(lo), run_dir / "thd_lo")
    if t_lo.thd > d["thd_max"]:
        raise RuntimeError(f"THD {t_lo.thd:.4f} already at the smallest amplitude {d['amp_lo_a']:g} A")
    best = t_lo
    for k in range(d["bisection_steps"]):
        mid = (lo + hi) / 2
        t = run_thd(netlist, corner, temp_c, i_ref, c, math.exp(mid), run_dir / f"thd_{k:02d}")
        steps.append((t.amp_a, t.thd))
        if t.thd <= d["thd_max"]:
            lo, best = mid, t
        else:
            hi = mid
    dr = 20 * math.log10(best.h1_a / math.sqrt(2) / noise.total_a)
    return DynamicRange(dr, noise, best, tuple(steps))
