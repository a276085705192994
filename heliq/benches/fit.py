"""f0 and Q of a simulated response: a rational fit of the AC response (the project's figure) and a
fit of the transient step response (the independent check).

rational_fit: Sanathanan-Koerner iterations for H(s) = N(s)/D(s), D(0) = 1, on data mirrored to
negative frequencies (H(-jw) = conj H(jw)), so the coefficients are real and the poles come in
conjugate pairs. The dominant pair is the lowest-frequency pair of poles that no zero cancels.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize


@dataclass(frozen=True)
class Fit:
    poles: tuple[complex, ...]  # rad/s
    zeros: tuple[complex, ...]
    f0_hz: float  # of the dominant pair
    q: float
    residual: float  # max |fit - data| / max |data| over the fitted band
    rhp: bool  # any pole with a positive real part that weighs in the response (not a fit doublet)
    modes: tuple[complex, ...] = ()  # the poles that weigh in the response (rad/s)

    @property
    def dominant(self) -> tuple[complex, complex]:
        w0 = 2 * math.pi * self.f0_hz
        return tuple(sorted(self.poles, key=lambda p: abs(abs(p) - w0))[:2])


def _solve(x, h, nb, na, weight):
    """One linearised least-squares step: N(x) - h*(D(x) - 1) = h, weighted."""
    cols = [x ** i for i in range(nb + 1)] + [-h * x ** i for i in range(1, na + 1)]
    a = np.stack(cols, axis=1) * weight[:, None]
    rhs = h * weight
    am = np.concatenate([a.real, a.imag])
    bm = np.concatenate([rhs.real, rhs.imag])
    scale = np.linalg.norm(am, axis=0)
    sol, *_ = np.linalg.lstsq(am / scale, bm, rcond=None)
    sol = sol / scale
    return sol[: nb + 1], np.concatenate([[1.0], sol[nb + 1:]])


def rational_fit(freq_hz, h, f_lo: float = 1e6, f_hi: float = 1e9, na: int = 8, nb: int = 7,
                 iterations: int = 30) -> Fit:
    """Fit the response between f_lo and f_hi; f0 and Q of the dominant pole pair."""
    freq_hz, h = np.asarray(freq_hz, float), np.asarray(h, complex)
    sel = (freq_hz >= f_lo) & (freq_hz <= f_hi)
    if sel.sum() < 2 * (na + nb + 1):
        raise ValueError(f"{sel.sum()} points between {f_lo:g} and {f_hi:g} Hz: too few for orders {nb}/{na}")
    w = 2 * math.pi * freq_hz[sel]
    wn = math.sqrt(w[0] * w[-1])
    # mirrored data: H(-jw) = conj(H(jw))
    x = np.concatenate([1j * w, -1j * w]) / wn
    hh = np.concatenate([h[sel], np.conj(h[sel])])
    weight = np.ones(len(x))
    for _ in range(iterations):
        b, a = _solve(x, hh, nb, na, weight)
        d = np.polyval(a[::-1], x)
        weight = 1.0 / np.maximum(np.abs(d), 1e-12)
    px = np.roots(a[::-1])
    zeros = np.roots(b[::-1]) * wn if np.any(b[1:]) else np.array([])
    fit_h = np.polyval(b[::-1], x) / np.polyval(a[::-1], x)
    residual = float(np.max(np.abs(fit_h - hh)) / np.max(np.abs(hh)))
    # residues (normalised frequency), for the weight of each pole in the response
    da = np.polyder(a[::-1])
    res = np.polyval(b[::-1], px) / np.polyval(da, px) * wn
    poles = px * wn
    f0, q = dominant_pair(poles, res)
    live = [p for p, r in zip(poles, res) if _weight(p, r) > WEAK * max(_weight(pp, rr) for pp, rr in zip(poles, res))]
    return Fit(tuple(complex(p) for p in poles), tuple(complex(z) for z in zeros), f0, q, residual,
               any(p.real > 0 for p in live), tuple(complex(p) for p in live))


WEAK = 0.02  # a pole whose term peaks below 2 % of the strongest is a doublet of the fit, not a mode


def _weight(p: complex, r: complex) -> float:
    """Peak magnitude of one pole's term r/(s - p) on the jw axis: |r| / |Re p| (|r|/|p| if real)."""
    return abs(r) / max(abs(p.real), 1e-12 * abs(p)) if abs(p.imag) > 1e-9 * abs(p) else abs(r) / abs(p)


def dominant_pair(poles, residues) -> tuple[float, float]:
    """f0 and Q of the pole pair that weighs most in the response: the complex pair whose term
    peaks highest, unless real poles outweigh every complex pair (then the two heaviest reals)."""
    items = [(complex(p), _weight(complex(p), complex(r))) for p, r in zip(poles, residues)]
    cplx = [(p, wt) for p, wt in items if p.imag > 1e-9 * abs(p)]
    real = sorted([(p.real, wt) for p, wt in items if abs(p.imag) <= 1e-9 * abs(p)], key=lambda x: -x[1])
    best_c = max(cplx, key=lambda x: x[1]) if cplx else None
    if best_c is not None and (len(real) < 2 or best_c[1] >= real[1][1]):
        p = best_c[0]
        w0 = abs(p)
        return w0 / (2 * math.pi), w0 / (-2 * p.real) if p.real != 0 else math.inf
    if len(real) < 2:
        raise ValueError(f"no pole pair in the fit: poles {poles}")
    p1, p2 = real[0][0], real[1][0]
    w0 = math.sqrt(abs(p1 * p2))
    return w0 / (2 * math.pi), w0 / -(p1 + p2) if p1 + p2 != 0 else math.inf


def phase90(freq_hz, h) -> float:
    """Frequency where the phase has turned by 90 degrees from its low-frequency value (interpolated)."""
    freq_hz, h = np.asarray(freq_hz, float), np.asarray(h, complex)
    ph = np.unwrap(np.angle(h / h[0]))
    k = np.nonzero(np.abs(ph) >= math.pi / 2)[0]
    if not len(k) or k[0] == 0:
        raise ValueError("the phase never turns by 90 degrees in the data")
    i = k[0]
    a, b = abs(ph[i - 1]), abs(ph[i])
    return float(math.exp(np.interp(math.pi / 2, [a, b], [math.log(freq_hz[i - 1]), math.log(freq_hz[i])])))


def step_model(t, f0, q, y_inf, t0):
    """Unit-step response of y_inf * w0^2 / (s^2 + w0/Q s + w0^2), starting at t0."""
    w0 = 2 * math.pi * f0
    disc = complex(w0 * w0 / (4 * q * q) - w0 * w0)
    r = np.sqrt(disc)
    p1, p2 = -w0 / (2 * q) + r, -w0 / (2 * q) - r
    tt = np.maximum(np.asarray(t, float) - t0, 0.0)
    if abs(p1 - p2) < 1e-9 * w0:
        y = 1 - np.exp(p1.real * tt) * (1 - p1.real * tt)
    else:
        y = 1 - (p2 * np.exp(p1 * tt) - p1 * np.exp(p2 * tt)) / (p2 - p1)
    return y_inf * np.real(y)


def fit_step(t, y, f_guess: float, q_guess: float = 0.8) -> tuple[float, float, float, float]:
    """(f0, Q, final value, delay) of a second-order step fitted to y(t) (y starts at 0)."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    y_inf = float(np.mean(y[-max(3, len(y) // 20):]))

    def res(v):
        return step_model(t, v[0] * f_guess, v[1], v[2] * y_inf, v[3] * 1e-9) - y

    sol = optimize.least_squares(res, [1.0, q_guess, 1.0, 0.1], bounds=([0.2, 0.2, 0.5, 0.0], [5.0, 20.0, 2.0, 5.0]),
                                 x_scale=[0.1, 0.1, 0.01, 0.1])
    f, q, g, d = sol.x
    return float(f * f_guess), float(q), float(g * y_inf), float(d * 1e-9)
