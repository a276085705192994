"""The DR bench's judged parts on crafted inputs, without the kit (heliq/benches/dr.py): the band's
ends (log-log, linear at a zero) and inner points, what the integral refuses, each device's share of
the noise and the largest first, the noise's own checks (band, ngspice's integrals just past
noise_cross_rel_tol on each side), ngspice's Fourier table and its THD against the harmonics', and
the bisection for 1 % THD: its bracket ends (THD within the limit at the bottom, past it at the top,
or it raises), the step at exactly the limit, the largest amplitude within it."""
import math

import numpy as np
import pytest

from heliq.benches import dr
from heliq.benches.dr import (Noise, Spectrum, Thd, _at, band_errors, band_integral, bisect_amplitude, cross_errors,
                              device_noise, dft, fourier_thd, read_fourier, thd_errors)
from heliq.spec import limit

D = limit("biquad.dr")
LO, HI = D["noise_f_lo_hz"], D["noise_f_hi_hz"]
GRID = np.array([LO * 10 ** (k / 20) for k in range(99)])  # the bench's grid, past the band


def _noise(total=1e-7, band=1e-7, sweep=1.1e-7, ng_sweep=1.1e-7, by_device=None, f_lo=LO, f_hi=HI):
    f = np.array([1e3, 1e6, 1e8])
    return Noise(total, by_device or {}, f, np.array([1e-11, 2e-11, 4e-11]), {}, f_lo, f_hi, sweep, ng_sweep, band)


# ---------------------------------------------------------------- the band integral

def test_band_ends_interpolate_log_log_and_linear_at_a_zero():
    assert _at(math.sqrt(10), np.array([1.0, 10.0]), np.array([1.0, 100.0])) == pytest.approx(10.0, rel=1e-12)
    assert _at(5.5, np.array([1.0, 10.0]), np.array([0.0, 100.0])) == pytest.approx(50.0, rel=1e-12)
    assert _at(5.5, np.array([1.0, 10.0]), np.array([100.0, 0.0])) == pytest.approx(50.0, rel=1e-12)


def test_band_integral_counts_the_points_inside():
    """f^2 on the bench's grid: within 1 % only with the inner points (the ends alone are 30 x off)."""
    p, a, b = band_integral(GRID, GRID ** 2, LO, HI)
    assert (a, b) == (LO, HI) and p == pytest.approx((HI ** 3 - LO ** 3) / 3, rel=1e-2)
    p, _, _ = band_integral(GRID, 1 / GRID ** 2, 2e3, 5e4)  # a falling density, both ends off the grid
    assert p == pytest.approx(1 / 2e3 - 1 / 5e4, rel=1e-2)


def test_band_integral_clips_to_the_data():
    p, a, b = band_integral([1e4, 1e5, 1e6], [1.0, 1.0, 1.0], LO, HI)
    assert (a, b, p) == (1e4, 1e6, pytest.approx(1e6 - 1e4))
    with pytest.raises(ValueError, match="miss the band"):
        band_integral([1e8, 2e8], [1.0, 1.0], LO, HI)


@pytest.mark.parametrize("f, s2", [
    ([1e3, 1e5, 1e4, 1e8], [1, 1, 1, 1]), ([1e3, 1e4, 1e4, 1e8], [1, 1, 1, 1]), ([1e3, 1e4, 1e5, 1e8], [1, -1e-30, 1, 1]),
    ([1e3, 1e4, 1e5, 1e8], [1, math.nan, 1, 1]), ([1e3, 1e4, 1e5, 1e8], [1, math.inf, 1, 1]),
    ([1e3, math.nan, 1e5, 1e8], [1, 1, 1, 1]), ([1e3, 1e4, 1e5, math.inf], [1, 1, 1, 1]), ([1e3, 1e4, 1e5], [1, 1, 1, 1]),
    ([1e3], [1]),
], ids=["one_step_down", "one_repeat", "one_negative", "one_nan_density", "one_inf_density", "one_nan_frequency",
        "one_inf_frequency", "lengths_differ", "one_point"])
def test_band_integral_refuses(f, s2):
    with pytest.raises(ValueError, match="need increasing"):
        band_integral(f, s2, LO, HI)


def test_band_errors_no_number_fails():
    assert len(band_errors(math.nan, math.nan)) == 2


# ---------------------------------------------------------------- the noise and its shares

def test_device_noise_sums_each_devices_primitives():
    """A device's primitive totals summed in power over the band; its noise sources' vectors, and what is
    no device, not counted; either order of the vectors."""
    f = np.array([1e2, 1e6, 1e8])
    comps = {"m.x1.xa.xm1.msky130_fd_pr__nfet_01v8": np.full(3, 3e-12),
             "m.x1.xa.xm1.msky130_fd_pr__nfet_01v8.id": np.full(3, 1e-9),
             "r.x1.xb.xr1.rbody": np.full(3, 4e-12), "r.x1.xb.xr1.rhead": np.full(3, 3e-12), "rtop": np.full(3, 1e-9)}
    for cs in (comps, dict(reversed(list(comps.items())))):
        got = device_noise(f, cs, LO, HI)
        assert got.keys() == {"xa.xm1", "xb.xr1"}
        assert got["xa.xm1"] == pytest.approx(3e-12 * math.sqrt(HI - LO), rel=1e-9)
        assert got["xb.xr1"] == pytest.approx(5e-12 * math.sqrt(HI - LO), rel=1e-9)


def test_noise_top_largest_first_in_either_order():
    by = {"xa.m1": 1e-9, "xb.m1": 3e-9, "xc.m1": 2e-9}
    for b in (by, dict(reversed(list(by.items())))):
        nz = _noise(by_device=b)
        assert nz.top(2) == [("xb.m1", 3e-9), ("xc.m1", 2e-9)]
        assert [k for k, _ in nz.top()] == ["xb.m1", "xc.m1", "xa.m1"]


@pytest.mark.parametrize("kw", [{"total": 0.0}, {"total": -1e-7}, {"total": math.nan}, {"f_lo": 75e6},
                                {"f_lo": 0.0}], ids=["zero", "negative", "nan", "empty_band", "band_from_0"])
def test_noise_refuses_no_noise_or_no_band(kw):
    with pytest.raises(ValueError):
        _noise(**kw)


def test_density_at_over_the_sweep_only():
    nz = _noise()
    assert nz.density_at(1e3) == pytest.approx(1e-11) and nz.density_at(1e8) == pytest.approx(4e-11)
    assert nz.density_at(1e4) == pytest.approx(1e-11 * 2 ** (1 / 3), rel=1e-9)  # log-log inside
    for f in (999.0, 1.0001e8):
        with pytest.raises(ValueError, match="legal range is the sweep"):
            nz.density_at(f)


@pytest.mark.parametrize("band, sweep, want", [
    (1.0199, 1.0, []), (1.0201, 1.0, ["band"]), (0.9801, 1.0, []), (0.9799, 1.0, ["band"]),
    (1.0, 1.0199, []), (1.0, 1.0201, ["sweep"]), (1.0, 0.9801, []), (1.0, 0.9799, ["sweep"]),
    (1.03, 0.97, ["band", "sweep"]), (math.nan, 1.0, ["band"]),
])
def test_cross_errors_each_span_each_side(band, sweep, want):
    """The trapezoid against ngspice's integral, noise_cross_rel_tol (2 %) just past and just inside on
    each side, for the band and the sweep apart."""
    assert D["noise_cross_rel_tol"] == 0.02
    nz = _noise(total=1e-7 * band, band=1e-7, sweep=2e-7 * sweep, ng_sweep=2e-7) if not math.isnan(band) else \
        _noise(band=math.nan)
    assert [e.split(":")[0] for e in cross_errors(nz)] == want


# ---------------------------------------------------------------- ngspice's Fourier table

FOUR = """Fourier analysis for v(nout):
  No. Harmonics: 4, THD: 2.23607 %, Gridsize: 200, Interpolation Degree: 1

Harmonic Frequency   Magnitude   Phase       Norm. Mag   Norm. Phase
-------- ---------   ---------   -----       ---------   -----------
 0       0           -9.1756e-07 0           0           0
 1       1e+07       1e-04       176.835     1           0
 2       2e+07       2e-06       -80.909     0.02        -257.74
 3       3e+07       1e-06       -112.52     0.01        -289.35
"""


def test_read_fourier_table(tmp_path):
    p = tmp_path / "four.txt"
    p.write_text(FOUR)
    thd, mags = read_fourier(p)
    assert thd == pytest.approx(0.0223607) and mags == [-9.1756e-07, 1e-04, 2e-06, 1e-06]
    assert fourier_thd(thd, mags) == (pytest.approx(math.sqrt(5e-4)), 1e-4, (2e-6, 1e-6))


@pytest.mark.parametrize("text", [FOUR.replace(" 2       2e+07       2e-06       -80.909     0.02        -257.74\n", ""),
                                  FOUR.replace("THD: 2.23607 %, ", ""), FOUR.split("Harmonic")[0]],
                         ids=["harmonic_missing", "no_thd", "no_table"])
def test_read_fourier_refuses(tmp_path, text):
    p = tmp_path / "four.txt"
    p.write_text(text)
    with pytest.raises(RuntimeError):
        read_fourier(p)
    with pytest.raises(RuntimeError, match="wrote no"):
        read_fourier(tmp_path / "none.txt")


THD = math.sqrt(5e-4)


@pytest.mark.parametrize("ng, ok", [((THD - 1e-6) / 1.05 * (1 + 1e-6), True), ((THD - 1e-6) / 1.05 * (1 - 1e-6), False),
                                    ((THD + 1e-6) / 0.95 * (1 - 1e-6), True), ((THD + 1e-6) / 0.95 * (1 + 1e-6), False),
                                    (math.nan, False)],
                         ids=["below_just_inside", "below_just_past", "above_just_inside", "above_just_past", "nan"])
def test_fourier_thd_against_ngspices(ng, ok):
    """The THD of the harmonics against the one ngspice prints: 5 % (+ 1e-6) on each side."""
    mags = [0.0, 1e-4, 2e-6, 1e-6]
    if ok:
        assert fourier_thd(ng, mags)[0] == pytest.approx(THD)
    else:
        with pytest.raises(RuntimeError, match="differs from ngspice"):
            fourier_thd(ng, mags)
    for bad in ([0.0, 0.0, 2e-6, 1e-6], [0.0, 1e-4]):
        with pytest.raises(RuntimeError, match="need DC"):
            fourier_thd(THD, bad)


def test_thd_gate_no_number_fails():
    s = Spectrum(1e-4, (1e-6, 0.0), 0.0, 7e-5, 2)
    assert [e.split(":")[0] for e in thd_errors(Thd(1e-5, math.nan, 1e-4, s.harmonics, s))] == ["THD"]
    assert [e.split(":")[0] for e in thd_errors(Thd(1e-5, s.thd, math.nan, s.harmonics, s))] == ["fundamental"]


def test_dft_refuses_one_sample_off_the_grid():
    t = np.arange(401) / (D["tone_hz"] * 200)
    y = np.sin(2 * np.pi * D["tone_hz"] * t)
    dft(t, y, D["tone_hz"], 2, 9)
    t[200] += 1e-3 / (D["tone_hz"] * 200)
    with pytest.raises(ValueError, match="not uniform"):
        dft(t, y, D["tone_hz"], 2, 9)


# ---------------------------------------------------------------- the bisection for 1 % THD

A_LO, A_HI, N, TMAX = D["amp_lo_a"], D["amp_hi_a"], D["bisection_steps"], D["thd_max"]
MID0 = math.sqrt(A_LO * A_HI)  # the first step


def _runner(thd_of, calls):
    def thd_at(amp, tag):
        calls.append((tag, amp))
        s = Spectrum(0.5 * amp, (0.0,), 0.0, 0.35 * amp, 2)
        return Thd(amp, thd_of(amp), 0.5 * amp, (0.0,), s)
    return thd_at


@pytest.mark.parametrize("a1", [3e-6, MID0 * 1.01, MID0 / 1.01, 1.9e-3])
def test_bisection_finds_the_largest_amplitude_within_the_limit(a1):
    """THD = 1 % x (amp / a1)^2: the amplitude found is the last within it, a1 less one step at most;
    the bottom runs first, the first step is the bracket's middle (log), the top is not run."""
    calls = []
    best, steps = bisect_amplitude(_runner(lambda a: TMAX * (a / a1) ** 2, calls), A_LO, A_HI, N, TMAX)
    assert calls[0] == ("thd_lo", A_LO) and calls[1] == ("thd_00", pytest.approx(MID0, rel=1e-12))
    assert len(steps) == N and [c[0] for c in calls] == ["thd_lo"] + [f"thd_{k:02d}" for k in range(N)]
    assert best.thd <= TMAX and best.amp_a <= a1 < best.amp_a * (A_HI / A_LO) ** (1 / 2 ** N) * (1 + 1e-9)
    assert best.amp_a == max(a for a, t in steps if t <= TMAX)


def test_bisection_step_at_exactly_the_limit_is_within():
    best, _ = bisect_amplitude(_runner(lambda a: TMAX if a <= MID0 * (1 + 1e-12) else 2 * TMAX, []), A_LO, A_HI, N, TMAX)
    assert best.amp_a == pytest.approx(MID0, rel=1e-12)


@pytest.mark.parametrize("k, ok", [(1.0, True), (1.0 + 1e-9, False)], ids=["at_the_limit", "just_past"])
def test_bisection_bottom_within_the_limit(k, ok):
    thd_at = _runner(lambda a: k * TMAX if a == A_LO else 2 * TMAX, [])
    if ok:
        assert bisect_amplitude(thd_at, A_LO, A_HI, N, TMAX)[0].amp_a == A_LO
    else:
        with pytest.raises(RuntimeError, match="already at the smallest amplitude"):
            bisect_amplitude(thd_at, A_LO, A_HI, N, TMAX)


@pytest.mark.parametrize("top, ok", [(1.0 + 1e-9, True), (1.0, False), (0.5, False)],
                         ids=["top_just_past", "top_at_the_limit", "top_within"])
def test_bisection_top_must_pass_the_limit(top, ok):
    """Every step within the limit: the top is run; a top at or below it raises (the 1 % point is not in
    the bracket), a top just past it passes with the last step as the amplitude."""
    calls = []
    thd_at = _runner(lambda a: top * TMAX if a == A_HI else 0.5 * TMAX, calls)
    if ok:
        best, steps = bisect_amplitude(thd_at, A_LO, A_HI, N, TMAX)
        assert calls[-1] == ("thd_hi", A_HI) and best.amp_a == steps[-1][0] == max(a for a, _ in steps)
    else:
        with pytest.raises(RuntimeError, match="does not hold"):
            bisect_amplitude(thd_at, A_LO, A_HI, N, TMAX)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -1e-3])
def test_bisection_thd_no_number_raises(bad):
    with pytest.raises(RuntimeError, match="no reading"):
        bisect_amplitude(_runner(lambda a: bad if a > A_LO else 0.0, []), A_LO, A_HI, N, TMAX)


@pytest.mark.parametrize("lo, hi, n, tmax", [(0.0, 1e-3, 12, 0.01), (1e-3, 1e-6, 12, 0.01), (1e-6, 1e-3, 0, 0.01),
                                            (1e-6, 1e-3, 12, 0.0)])
def test_bisection_refuses_a_bad_bracket(lo, hi, n, tmax):
    with pytest.raises(ValueError, match="need 0 < amp_lo < amp_hi"):
        bisect_amplitude(_runner(lambda a: 0.0, []), lo, hi, n, tmax)


def test_dynamic_range_is_the_found_output_over_the_noise(monkeypatch, tmp_path):
    """dynamic_range on stand-ins for the two benches: the spec's bracket, each THD run in its own
    folder, DR = 20 log10 of the found output's rms over the noise."""
    calls = []
    run = _runner(lambda a: TMAX * (a / 2.3e-4) ** 2, calls)
    monkeypatch.setattr(dr, "run_noise", lambda *a: _noise(total=2e-8))
    monkeypatch.setattr(dr, "run_thd", lambda net, c, t, i, ctl, amp, where: run(amp, where))
    d = dr.dynamic_range("net", "tt", 27.0, 2e-5, None, tmp_path)
    assert calls[0] == (tmp_path / "thd_lo", A_LO) and calls[-1][0] == tmp_path / f"thd_{N - 1:02d}"
    assert d.dr_db == pytest.approx(20 * math.log10(d.thd.h1_a / math.sqrt(2) / 2e-8), rel=1e-12)
    assert d.thd.amp_a <= 2.3e-4 and len(d.steps) == N
