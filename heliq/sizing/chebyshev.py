"""Chebyshev type I lowpass cascades as second-order sections (f0, Q), from scipy's analog poles.

No coefficient is written as a literal: the poles come from `scipy.signal.cheby1(..., analog=True)` and the
-3 dB point from the magnitude of that same prototype.
"""
from __future__ import annotations

import math

import numpy as np
from scipy import optimize, signal

FC_KINDS = ("edge", "-3dB")
DROP_DB = 3.0  # the "-3 dB point" is 3.0 dB under the passband peak


def _check(order: int, ripple_db: float) -> None:
    if not isinstance(order, int) or isinstance(order, bool) or order < 2 or order > 12 or order % 2:
        raise ValueError(f"order={order!r}: legal values are even integers 2..12 (second-order sections only)")
    if not isinstance(ripple_db, (int, float)) or not 0.01 <= ripple_db <= 3.0:
        raise ValueError(f"ripple_db={ripple_db!r}: legal range is 0.01..3 dB")


def _prototype(order: int, ripple_db: float):
    """Zeros, poles and gain of the prototype whose ripple band edge is 1 rad/s."""
    return signal.cheby1(order, ripple_db, 1.0, btype="low", analog=True, output="zpk")


def _mag_db(zpk, w: float | np.ndarray):
    _, h = signal.freqs_zpk(*zpk, worN=np.atleast_1d(np.asarray(w, dtype=float)))
    return 20.0 * np.log10(np.abs(h))


def minus3db_ratio(order: int, ripple_db: float) -> float:
    """Frequency 3.0 dB under the passband peak, over the ripple band edge (> 1)."""
    _check(order, ripple_db)
    zpk = _prototype(order, ripple_db)
    grid = np.linspace(0.0, 1.0, 4001)
    k = int(np.argmax(_mag_db(zpk, grid)))
    lo, hi = grid[max(k - 1, 0)], grid[min(k + 1, len(grid) - 1)]
    if hi > lo:
        peak = -optimize.minimize_scalar(lambda w: -_mag_db(zpk, w)[0], bounds=(lo, hi), method="bounded",
                                         options={"xatol": 1e-12}).fun
    else:
        peak = float(_mag_db(zpk, grid[k])[0])
    target = peak - DROP_DB
    if _mag_db(zpk, 1.0)[0] <= target:  # ripple_db = DROP_DB: the band edge is the -3 dB point itself
        return 1.0
    return float(optimize.brentq(lambda w: _mag_db(zpk, w)[0] - target, 1.0, 10.0, xtol=1e-13))


def sections(order: int, ripple_db: float, fc_hz: float, fc_is: str = "edge") -> list[tuple[float, float]]:
    """Second-order sections [(f0_hz, Q), ...], highest Q first.

    fc_is = "edge": fc_hz is the ripple band edge; "-3dB": fc_hz is the point 3.0 dB under the
    passband peak (the edge is then fc_hz / minus3db_ratio)."""
    _check(order, ripple_db)
    if fc_is not in FC_KINDS:
        raise ValueError(f"fc_is={fc_is!r}: legal values are {FC_KINDS}")
    if not isinstance(fc_hz, (int, float)) or not math.isfinite(fc_hz) or fc_hz <= 0:
        raise ValueError(f"fc_hz={fc_hz!r}: must be a finite number > 0")
    edge = fc_hz if fc_is == "edge" else fc_hz / minus3db_ratio(order, ripple_db)
    _, poles, _ = _prototype(order, ripple_db)
    upper = [p for p in poles if p.imag > 0]
    if len(upper) != order // 2:
        raise RuntimeError(f"cheby1 returned {len(poles)} poles, {len(upper)} in the upper half plane")
    out = []
    for p in upper:
        if p.real >= 0:
            raise RuntimeError(f"cheby1 returned a pole {p} not in the left half plane")
        w = abs(p)
        out.append((float(w * edge), float(w / (-2.0 * p.real))))
    return sorted(out, key=lambda s: -s[1])
