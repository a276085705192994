"""Dynamic range of the biquad at one setting: output noise by `.noise` (benches/biquad_noise.spice),
the input amplitude for 1 % THD by `.tran` + `fourier` (benches/biquad_thd.spice), found by
bisection with a fixed iteration count, and DR = 20 log10(I_out,rms at 1 % THD / I_noise,rms).

The noise is integrated here, over exactly [noise_f_lo_hz, noise_f_hi_hz]: the sweep runs one grid
point past the band (a `dec` sweep never lands on its stop) and the trapezoid's ends are interpolated
(log-log) onto the band edges. ngspice's own `onoise_total` only cross-checks it over the same spans:
the whole sweep, and the band (the sweep's total less a second run's over the tail past the band).
Every THD run is analysed twice: ngspice's `fourier` and the project's DFT of the written waveform (a
whole number of periods on the uniform tstep grid); the two must agree within thd_dft_tol_db. The
bisection's bracket must hold the 1 % point: THD within it at amp_lo_a, past it at the top.
"""
from __future__ import annotations

import math
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import ROOT
from ..runs import fresh_dir, read_ascii_raw, read_measures, run_ngspice, setup_spice, spiceinit
from ..spec import limit
from .resnoise import with_body_noise
from .biquad import Control, bench_options

NOISE_DECK = ROOT / "benches" / "biquad_noise.spice"
THD_DECK = ROOT / "benches" / "biquad_thd.spice"


def bench_pars(i_ref: float, c: Control, extra: dict | None = None) -> dict:
    """The bench's .param values at one setting: supply, reference, controls, output holds and the
    driver model's DC into each input (IINN its first, IINP its second), plus the run's own."""
    iinn, iinp = c.drive(i_ref)
    return {"vdd": limit("pvt.vdd_v"), "iref": i_ref, "vcn": c.vcn, "vcp": c.vcp, "vcqn": c.vcqn, "vcqp": c.vcqp,
            "von": c.von, "vop": c.vop, "iinn": iinn, "iinp": iinp, **(extra or {})}


def _inputs(run: Path, netlist: str, corner: str, temp_c: float, i_ref: float, c: Control, extra: dict,
            csparams: dict) -> None:
    text = setup_spice(corner, temp_c, bench_pars(i_ref, c, extra)) + bench_options() + "".join(f".csparam {k}={v:.10g}\n" for k, v in csparams.items())
    (run / "setup.spice").write_text(text)
    (run / "biquad.spice").write_text(netlist)
    spiceinit(run)


# ---------------------------------------------------------------- the noise band

def sweep_end(f_lo: float, f_hi: float, npd: int) -> tuple[float, float]:
    """(last point, stop) of a `dec npd f_lo stop` sweep whose last grid point is the first strictly
    past f_hi; the stop sits half a step beyond that point, so rounding cannot drop it."""
    if not 0 < f_lo < f_hi or npd < 1:
        raise ValueError(f"band {f_lo!r}..{f_hi!r} Hz, {npd!r} points a decade: need 0 < f_lo < f_hi, npd >= 1")
    k = math.floor(npd * math.log10(f_hi / f_lo) + 1e-9) + 1
    return f_lo * 10 ** (k / npd), f_lo * 10 ** ((k + 0.5) / npd)


def _at(x: float, f: np.ndarray, y: np.ndarray) -> float:
    """y at x, interpolated log-log between the bracketing points (linearly where a value is 0)."""
    j = int(np.clip(np.searchsorted(f, x) - 1, 0, len(f) - 2))
    (f0, f1), (y0, y1) = f[j:j + 2], y[j:j + 2]
    if y0 > 0 and y1 > 0:
        return float(math.exp(math.log(y0) + (math.log(y1) - math.log(y0)) * math.log(x / f0) / math.log(f1 / f0)))
    return float(y0 + (y1 - y0) * (x - f0) / (f1 - f0))


def band_integral(f, s2, f_lo: float, f_hi: float) -> tuple[float, float, float]:
    """Trapezoid integral of a power density s2 over [f_lo, f_hi] clipped to the data: the points
    inside, plus both ends interpolated onto the edges. Returns (integral, lo, hi): the band
    actually integrated, which falls short of the one asked when the data do."""
    f, s2 = np.asarray(f, float), np.asarray(s2, float)
    if (f.ndim != 1 or f.shape != s2.shape or len(f) < 2 or not np.all(np.diff(f) > 0)
            or not np.all(np.isfinite(s2) & (s2 >= 0)) or not np.all(np.isfinite(f))):
        raise ValueError("band_integral: need increasing finite frequencies, a finite density >= 0, same length >= 2")
    lo, hi = max(f_lo, float(f[0])), min(f_hi, float(f[-1]))
    if not lo < hi:
        raise ValueError(f"the data ({f[0]:g}..{f[-1]:g} Hz) miss the band {f_lo:g}..{f_hi:g} Hz")
    inner = (f > lo) & (f < hi)
    x = np.concatenate([[lo], f[inner], [hi]])
    y = np.concatenate([[_at(lo, f, s2)], s2[inner], [_at(hi, f, s2)]])
    return float(np.trapezoid(y, x)), lo, hi


def band_errors(f_lo: float, f_hi: float) -> list[str]:
    """The band integrated against the spec's: its bottom above noise_f_lo_hz or its top below
    noise_f_hi_hz fails."""
    d = limit("biquad.dr")
    errs = []
    if not f_lo <= d["noise_f_lo_hz"] * (1 + 1e-9):
        errs.append(f"noise band starts at {f_lo:.6g} Hz, above noise_f_lo_hz = {d['noise_f_lo_hz']:g}")
    if not f_hi >= d["noise_f_hi_hz"] * (1 - 1e-9):
        errs.append(f"noise band ends at {f_hi:.6g} Hz, below noise_f_hi_hz = {d['noise_f_hi_hz']:g}")
    return errs


@dataclass(frozen=True)
class Noise:
    total_a: float  # output noise current, A rms, over the band [f_lo_hz, f_hi_hz]
    by_device: dict[str, float] = field(repr=False)  # device -> A rms share over the band
    freq: np.ndarray = field(repr=False)  # the sweep (runs past the band)
    density: np.ndarray = field(repr=False)  # A/sqrt(Hz)
    components: dict[str, np.ndarray] = field(repr=False)  # "device.source" -> density
    f_lo_hz: float  # the band actually integrated
    f_hi_hz: float
    sweep_a: float  # the same trapezoid over the whole sweep, A rms
    onoise_sweep_a: float  # ngspice's onoise_total over the whole sweep, A rms
    onoise_band_a: float  # ngspice's over exactly the band: the sweep's less the tail past f_hi

    def __post_init__(self):
        if not 0 < self.f_lo_hz < self.f_hi_hz:
            raise ValueError(f"noise band {self.f_lo_hz!r}..{self.f_hi_hz!r} Hz: need 0 < f_lo < f_hi")
        if not self.total_a > 0:
            raise ValueError(f"noise total {self.total_a!r} A: must be > 0")

    def top(self, n: int = 5) -> list[tuple[str, float]]:
        return sorted(self.by_device.items(), key=lambda kv: -kv[1])[:n]

    def density_at(self, f_hz: float, key: str | None = None) -> float:
        """The total density (or a component's), A/sqrt(Hz), at f_hz (log-log between sweep points)."""
        y = self.density if key is None else self.components[key]
        if not self.freq[0] <= f_hz <= self.freq[-1]:
            raise ValueError(f"f={f_hz!r} Hz: legal range is the sweep {self.freq[0]:g}..{self.freq[-1]:g} Hz")
        return math.sqrt(_at(f_hz, self.freq, np.asarray(y) ** 2))


def device_of(key: str, components) -> str | None:
    """The kit device of a noise-summary vector that is a primitive element's total (not one of its
    noise sources): 'm.x1.xrm.xmns.msky130_fd_pr__nfet_01v8' -> 'xrm.xmns' (the bench's instance
    x1 and the primitive inside the kit subcircuit dropped); a source's vector -> None."""
    t = key.split(".")
    if len(t) < 4 or t[1] != "x1" or key.rsplit(".", 1)[0] in components:
        return None
    return ".".join(t[2:-1])


def device_noise(f, comps: dict, f_lo: float, f_hi: float) -> dict[str, float]:
    """Each kit device's output noise, A rms over [f_lo, f_hi]: the band integrals of its primitives'
    total densities (device_of) summed in power; a device's noise sources are not counted again."""
    power: dict[str, float] = {}
    for name, v in comps.items():
        dev = device_of(name, comps)
        if dev is not None:
            power[dev] = power.get(dev, 0.0) + band_integral(f, np.asarray(v, float) ** 2, f_lo, f_hi)[0]
    return {k: math.sqrt(p_) for k, p_ in power.items()}


def read_noise(run: Path, f_lo: float, f_hi: float) -> Noise:
    """The noise bench's raw file and measure, integrated over [f_lo, f_hi]."""
    ms = read_measures(run / "noise_meas.txt", ("onoise_total", "onoise_tail"))
    ng, tail = ms["onoise_total"], ms["onoise_tail"]
    if not 0 <= tail < ng:
        raise RuntimeError(f"{run}: ngspice's tail {tail:g} A against its sweep total {ng:g} A")
    raw = read_ascii_raw(run / "noise1.raw")
    f = np.asarray(raw["frequency"])
    dens = np.asarray(raw["onoise_spectrum"])
    p, lo, hi = band_integral(f, dens ** 2, f_lo, f_hi)
    comps = {k[len("onoise."):]: np.asarray(v) for k, v in raw.items() if k.startswith("onoise.")}
    devs = device_noise(f, comps, f_lo, f_hi)
    sweep = math.sqrt(float(np.trapezoid(dens ** 2, f)))
    return Noise(math.sqrt(p), devs, f, dens, comps, lo, hi, sweep, ng, math.sqrt(ng ** 2 - tail ** 2))


def cross_errors(nz: Noise) -> list[str]:
    """The project's integrals against ngspice's over the same spans (the band; the whole sweep)."""
    tol = limit("biquad.dr.noise_cross_rel_tol")
    return [f"{what}: the trapezoid's {a:.5g} A against ngspice's {b:.5g} A, more than {tol:.0%} apart"
            for what, a, b in (("band", nz.total_a, nz.onoise_band_a), ("sweep", nz.sweep_a, nz.onoise_sweep_a))
            if not abs(a / b - 1) <= tol]


def run_noise(netlist: str, corner: str, temp_c: float, i_ref: float, c: Control, run_dir: Path) -> Noise:
    run = fresh_dir(run_dir)
    d = limit("biquad.dr")
    f_lo, f_hi, npd = d["noise_f_lo_hz"], d["noise_f_hi_hz"], d["noise_points_per_decade"]
    f_last, stop = sweep_end(f_lo, f_hi, npd)
    # the res_xhigh_po bodies' thermal noise, which the kit model lacks, is added in this copy (resnoise)
    _inputs(run, with_body_noise(netlist), corner, temp_c, i_ref, c, {},
            {"nstart": f_lo, "nstop": stop, "npd": npd, "ftail0": f_hi, "ftail1": f_last,
             "ntail": d["noise_tail_points"]})
    shutil.copy(NOISE_DECK, run / NOISE_DECK.name)
    run_ngspice(NOISE_DECK.name, run)
    nz = read_noise(run, f_lo, f_hi)
    errs = band_errors(nz.f_lo_hz, nz.f_hi_hz)
    errs += cross_errors(nz)
    if errs:
        raise RuntimeError(f"{run}: " + "; ".join(errs))
    return nz


# ---------------------------------------------------------------- distortion

@dataclass(frozen=True)
class Spectrum:
    """The project's DFT of a waveform over a whole number of periods of the tone."""

    h1_a: float  # fundamental, A peak
    harmonics: tuple[float, ...]  # harmonics 2..n, A peak
    dc_a: float
    rms_a: float  # rms of the waveform less its mean (time domain: every harmonic and the rest)
    periods: int

    @property
    def thd(self) -> float:
        return math.sqrt(sum(x * x for x in self.harmonics)) / self.h1_a

    @property
    def h1_rms_a(self) -> float:
        return self.h1_a / math.sqrt(2)


def read_wrdata(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """time and value columns of a one-vector `wrdata` file of a real (transient) plot."""
    if not Path(path).exists():
        raise RuntimeError(f"the THD bench wrote no {path}")
    d = np.loadtxt(path, ndmin=2)
    if d.shape[1] != 2 or len(d) < 8:
        raise RuntimeError(f"{path}: expected two columns (time, value) and at least 8 rows")
    return d[:, 0], d[:, 1]


def dft(t, y, f_tone: float, periods: int, n_harm: int) -> Spectrum:
    """Harmonics 1..n_harm of y over its last `periods` tone periods. The samples must be on a
    uniform grid with a whole number of samples per period (the THD bench's interpolated output)."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if periods < 1 or n_harm < 2:
        raise ValueError(f"periods={periods!r}, n_harm={n_harm!r}: need periods >= 1, n_harm >= 2")
    dt = np.diff(t)
    if len(t) < 2 or not np.all(np.abs(dt / dt.mean() - 1) <= 1e-6):
        raise ValueError("dft: the time grid is not uniform")
    spp = 1 / (f_tone * dt.mean())
    if abs(spp - round(spp)) > 1e-6 * spp:
        raise ValueError(f"dft: {spp:.6f} samples a period, not a whole number")
    n = int(round(spp)) * periods
    if n > len(y) or n_harm * periods >= n // 2:
        raise ValueError(f"dft: {len(y)} samples hold no {periods} periods with {n_harm} harmonics below Nyquist")
    x = y[-n:]
    c = np.fft.rfft(x) / n
    mags = 2 * np.abs(c[periods:periods * (n_harm + 1):periods])
    return Spectrum(float(mags[0]), tuple(float(m) for m in mags[1:]), float(abs(c[0])),
                    float(np.sqrt(np.mean((x - x.mean()) ** 2))), periods)


def db_apart(a: float, b: float) -> float:
    """|20 log10(a / b)|; a zero against a non-zero is infinitely apart."""
    if a == b:
        return 0.0
    if a <= 0 or b <= 0:
        return math.inf
    return abs(20 * math.log10(a / b))


@dataclass(frozen=True)
class Thd:
    amp_a: float  # input amplitude, A peak (in all)
    thd: float  # fraction (ngspice's fourier table)
    h1_a: float  # output fundamental, A peak
    harmonics: tuple[float, ...]  # output harmonic amplitudes 2..n, A peak
    dft: Spectrum = field(repr=False)  # the project's DFT of the same run (over thd_dft_periods)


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
    if sorted(mags) != list(range(len(mags))):
        raise RuntimeError(f"{path}: the Fourier table's harmonics {sorted(mags)} are not 0..{len(mags) - 1}")
    return thd, [mags[k] for k in range(len(mags))]


def fourier_thd(thd_ng: float, mags: list[float]) -> tuple[float, float, tuple[float, ...]]:
    """(THD, fundamental, harmonics 2..n) from ngspice's table (magnitudes of harmonics 0..n): the THD
    recomputed from the harmonics must lie within 5 % (+ 1e-6) of the one ngspice prints."""
    if len(mags) < 3 or not mags[1] > 0:
        raise RuntimeError(f"Fourier table {mags}: need DC, a fundamental > 0 and at least one harmonic")
    h1, hs = mags[1], tuple(mags[2:])
    thd = math.sqrt(sum(x * x for x in hs)) / h1
    if not abs(thd - thd_ng) <= 0.05 * thd_ng + 1e-6:
        raise RuntimeError(f"THD from the harmonics {thd:.5f} differs from ngspice's {thd_ng:.5f}")
    return thd, h1, hs


def thd_errors(t: Thd) -> list[str]:
    """fourier against the DFT: fundamental and THD each within thd_dft_tol_db; THD only where either
    reading is above thd_dft_floor x thd_max (below it both are the solver's residue: at 1 uA the
    THD is ~3e-6 and the two differ by 0.3 dB of nothing)."""
    d = limit("biquad.dr")
    tol = d["thd_dft_tol_db"]
    errs = []
    if not db_apart(t.h1_a, t.dft.h1_a) <= tol:
        errs.append(f"fundamental: fourier {t.h1_a:.6g} A, DFT {t.dft.h1_a:.6g} A (> {tol} dB apart)")
    if not (math.isfinite(t.thd) and math.isfinite(t.dft.thd)):
        errs.append(f"THD: fourier {t.thd!r}, DFT {t.dft.thd!r}: no number")
    elif max(t.thd, t.dft.thd) > d["thd_dft_floor"] * d["thd_max"] and not db_apart(t.thd, t.dft.thd) <= tol:
        errs.append(f"THD: fourier {t.thd:.6g}, DFT {t.dft.thd:.6g} (> {tol} dB apart)")
    return errs


def run_thd(netlist: str, corner: str, temp_c: float, i_ref: float, c: Control, amp_a: float, run_dir: Path) -> Thd:
    run = fresh_dir(run_dir)
    d = limit("biquad.dr")
    ft = d["tone_hz"]
    settle, kept = d["thd_settle_periods"], d["thd_dft_periods"]
    _inputs(run, netlist, corner, temp_c, i_ref, c, {"amp": amp_a, "ftone": ft},
            {"tstep": 1 / ft / d["thd_points_per_period"], "tstart": settle / ft, "tstop": (settle + kept) / ft,
             "ftone": ft})
    shutil.copy(THD_DECK, run / THD_DECK.name)
    run_ngspice(THD_DECK.name, run)
    try:
        thd, h1, hs = fourier_thd(*read_fourier(run / "four.txt"))
    except RuntimeError as e:  # the run folder named
        raise RuntimeError(f"{run}: {e}") from None
    t, y = read_wrdata(run / "tran_out.txt")
    out = Thd(amp_a, thd, h1, hs, dft(t, y, ft, kept, len(hs) + 1))
    errs = thd_errors(out)
    if errs:
        raise RuntimeError(f"{run}: the DFT disagrees with fourier: " + "; ".join(errs))
    return out


@dataclass(frozen=True)
class DynamicRange:
    dr_db: float
    noise: Noise = field(repr=False)
    thd: Thd  # at the amplitude found
    steps: tuple[tuple[float, float], ...]  # (amplitude, THD) of every bisection step

    @property
    def iout_rms_a(self) -> float:
        return self.thd.h1_a / math.sqrt(2)

    @property
    def dft_iout_rms_a(self) -> float:
        """The same figure from the project's DFT."""
        return self.thd.dft.h1_rms_a


def bisect_amplitude(thd_at, amp_lo: float, amp_hi: float, n_steps: int,
                     thd_max: float) -> tuple[Thd, tuple[tuple[float, float], ...]]:
    """The largest input amplitude with THD <= thd_max: bisection on log amplitude over [amp_lo, amp_hi],
    a fixed count of n_steps; thd_at(amp, tag) -> Thd runs one amplitude (tag: its run's name).
    The bracket must hold the limit: THD at amp_lo at or below thd_max, and above it at the top (a
    step above it, or else a run at amp_hi itself); a bracket that does not, or a THD that is no
    number, raises. Returns (the Thd of the largest amplitude within the limit, (amplitude, THD) of
    every step)."""
    if not 0 < amp_lo < amp_hi or n_steps < 1 or not thd_max > 0:
        raise ValueError(f"bracket {amp_lo!r}..{amp_hi!r} A, {n_steps!r} steps, THD limit {thd_max!r}: need 0 < amp_lo "
                         "< amp_hi, n_steps >= 1, thd_max > 0")

    def run(amp: float, tag: str) -> Thd:
        t = thd_at(amp, tag)
        if not math.isfinite(t.thd) or t.thd < 0:
            raise RuntimeError(f"THD {t.thd!r} at {amp:g} A is no reading")
        return t

    lo, hi = math.log(amp_lo), math.log(amp_hi)
    best = run(amp_lo, "thd_lo")
    if not best.thd <= thd_max:
        raise RuntimeError(f"THD {best.thd:.4f} already at the smallest amplitude {amp_lo:g} A")
    steps, top_above = [], False
    for k in range(n_steps):
        mid = (lo + hi) / 2
        t = run(math.exp(mid), f"thd_{k:02d}")
        steps.append((t.amp_a, t.thd))
        if t.thd <= thd_max:
            lo, best = mid, t
        else:
            hi, top_above = mid, True
    if not top_above:  # every step within the limit: the top itself must be past it (one more run)
        t_hi = run(amp_hi, "thd_hi")
        if not t_hi.thd > thd_max:
            raise RuntimeError(f"THD {t_hi.thd:.4f} at the largest amplitude {amp_hi:g} A is within the limit "
                               f"{thd_max:g}: the bracket does not hold the {thd_max:.0%} THD point")
    return best, tuple(steps)


def dynamic_range(netlist: str, corner: str, temp_c: float, i_ref: float, c: Control, run_dir: Path) -> DynamicRange:
    """Bisection (on log amplitude, a fixed count) for the largest input with THD <= the limit."""
    d = limit("biquad.dr")
    run_dir = Path(run_dir)
    noise = run_noise(netlist, corner, temp_c, i_ref, c, run_dir / "noise")
    best, steps = bisect_amplitude(lambda amp, tag: run_thd(netlist, corner, temp_c, i_ref, c, amp, run_dir / tag),
                                   d["amp_lo_a"], d["amp_hi_a"], d["bisection_steps"], d["thd_max"])
    dr = 20 * math.log10(best.h1_a / math.sqrt(2) / noise.total_a)
    return DynamicRange(dr, noise, best, steps)
