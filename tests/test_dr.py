"""The dynamic-range benches made right and checked: the noise integral over exactly the band (its
ends interpolated onto noise_f_lo_hz / noise_f_hi_hz), the noise density against a composition of
devices simulated alone, and the 1 % THD amplitude by the project's DFT against ngspice's fourier.
Crafted cases (tests/cases/noise_band, thd_dft, thd_dft_gate, noise_check_gate) fail each gate just
past its limit on each side."""
import json
import math

import numpy as np
import pytest

from conftest import needs_kit
from heliq import ROOT
from heliq.benches.biquad import Control, control_of
from heliq.benches.dr import (Spectrum, Thd, band_errors, band_integral, cross_errors, db_apart, device_of, dft,
                              read_wrdata, run_noise, run_thd, sweep_end, thd_errors)
from heliq.benches.noise_check import composition_errors, leaves, run_noise_check
from heliq.cells.biquad import biquad
from heliq.spec import limit

CASES = ROOT / "tests" / "cases"
DRJ = json.loads((ROOT / "views" / "biquad" / "dr.json").read_text())
TT_ROW = next(r for r in DRJ["rows"] if (r["corner"], r["temp_c"]) == ("tt", 27.0))
D = limit("biquad.dr")


def _setting():
    """tt/27 C at VCQ = 0, the 50 MHz setting: the control of the current design's DR row (dr.json)."""
    return TT_ROW["i"]["IBIAS"], control_of(TT_ROW)


# ---------------------------------------------------------------- the band, without the kit

def test_sweep_runs_one_point_past_the_band():
    lo, hi, npd = D["noise_f_lo_hz"], D["noise_f_hi_hz"], D["noise_points_per_decade"]
    last, stop = sweep_end(lo, hi, npd)
    assert hi < last < stop < last * 10 ** (1 / npd)
    assert last / 10 ** (1 / npd) <= hi  # the point before is inside the band: no point skipped
    k = round(npd * math.log10(last / lo))
    assert last == pytest.approx(lo * 10 ** (k / npd), rel=1e-12)
    assert sweep_end(1e3, 1e7, 20)[0] == pytest.approx(1e7 * 10 ** 0.05)  # a top on the grid: still one past


def test_band_integral_exact_on_known_densities():
    lo, hi = D["noise_f_lo_hz"], D["noise_f_hi_hz"]
    f = np.array([lo * 10 ** (k / 20) for k in range(99)])  # the bench's grid, past the band
    p, a, b = band_integral(f, np.full(f.shape, 4e-22), lo, hi)  # flat
    assert (a, b) == (lo, hi) and p == pytest.approx(4e-22 * (hi - lo), rel=1e-12)
    p, a, b = band_integral(f, 1e-30 * f, lo, hi)  # a power law: the log-log ends are exact, the trapezoid too
    assert p == pytest.approx(1e-30 * (hi ** 2 - lo ** 2) / 2, rel=1e-12)
    p, _, _ = band_integral(f, 1e-20 / f, lo, hi)  # 1/f: the trapezoid's error at 20 points a decade
    assert p == pytest.approx(1e-20 * math.log(hi / lo), rel=2e-3)


@pytest.mark.parametrize("case", sorted((CASES / "noise_band").glob("*.json")), ids=lambda p: p.stem)
def test_noise_band_gate(case):
    c = json.loads(case.read_text())
    f, dens = np.array(c["freq"]), np.array(c["density"])
    _, lo, hi = band_integral(f, dens ** 2, D["noise_f_lo_hz"], D["noise_f_hi_hz"])
    errs = band_errors(lo, hi)
    got = sorted({"top" for e in errs if "ends at" in e} | {"bottom" for e in errs if "starts at" in e})
    assert got == sorted(c["expect_fail"]), c["what"]


def test_device_of_noise_vectors():
    comps = {"m.x1.xrm.xmns.msky130_fd_pr__nfet_01v8": 0, "m.x1.xrm.xmns.msky130_fd_pr__nfet_01v8.id": 0,
             "r.x1.xb.xr1.rbody": 0, "r.x1.xb.xr1.rhead": 0}
    assert [device_of(k, comps) for k in comps] == ["xrm.xmns", None, "xb.xr1", "xb.xr1"]


def test_leaves_are_the_project_transistors():
    """The noise check's walk of the netlist finds every transistor the op-point reader finds, with
    the same hierarchical nets."""
    from heliq.benches.biquad import BENCH_TOP
    from heliq.sizing.oppoint import transistors

    net = biquad().netlist
    lv = leaves(net)
    fets = transistors(net + "\n" + BENCH_TOP + "\n")
    assert fets and {p: n for p, _m, n in fets} == {p: lf.nodes for p, lf in lv.items() if "fet" in lf.model}


# ---------------------------------------------------------------- the DFT, without the kit

def test_dft_of_a_crafted_sine():
    t, y = read_wrdata(CASES / "thd_dft" / "sine.txt")  # 1e-4 A peak, 15 uA DC, 10 MHz, 2 periods
    s = dft(t, y, D["tone_hz"], D["thd_dft_periods"], 9)
    assert s.h1_a == pytest.approx(1e-4, rel=1e-6) and s.dc_a == pytest.approx(1.5e-5, rel=1e-5)
    assert s.rms_a == pytest.approx(1e-4 / math.sqrt(2), rel=1e-3)
    assert s.h1_rms_a == pytest.approx(1e-4 / math.sqrt(2), rel=1e-3)
    assert s.thd < 1e-6


@pytest.mark.parametrize("name", ["sine_hd2_1pc", "sine_hd3_1pc"])
def test_dft_of_a_crafted_sine_with_one_percent_harmonic(name):
    t, y = read_wrdata(CASES / "thd_dft" / f"{name}.txt")
    s = dft(t, y, D["tone_hz"], D["thd_dft_periods"], 9)
    assert s.thd == pytest.approx(0.01, rel=1e-4) and s.h1_a == pytest.approx(1e-4, rel=1e-6)
    assert s.rms_a == pytest.approx(1e-4 / math.sqrt(2) * math.sqrt(1 + 1e-4), rel=1e-5)  # Parseval
    assert dft(t, y, D["tone_hz"], 1, 9).thd == pytest.approx(0.01, rel=1e-4)  # one period: the same


@pytest.mark.parametrize("name", ["bad_jitter", "bad_fraction"])
def test_dft_refuses_what_is_no_whole_number_of_periods(name):
    t, y = read_wrdata(CASES / "thd_dft" / f"{name}.txt")
    with pytest.raises(ValueError):
        dft(t, y, D["tone_hz"], D["thd_dft_periods"], 9)


@pytest.mark.parametrize("case", sorted((CASES / "thd_dft_gate").glob("*.json")), ids=lambda p: p.stem)
def test_thd_dft_gate(case):
    c = json.loads(case.read_text())
    s = Spectrum(c["dft_h1_a"], tuple(c["dft_harmonics_a"]), 0.0, c["dft_h1_a"] / math.sqrt(2), 2)
    t = Thd(1e-4, s.thd * c["fourier_thd_ratio"], s.h1_a * c["fourier_h1_ratio"], s.harmonics, s)
    errs = thd_errors(t)
    assert sorted({e.split(":")[0] for e in errs}) == sorted(c["expect_fail"]), c["what"]


@pytest.mark.parametrize("case", sorted((CASES / "noise_check_gate").glob("*.json")), ids=lambda p: p.stem)
def test_noise_check_gate(case):
    c = json.loads(case.read_text())
    errs = composition_errors(c["freqs_hz"], c["composed"], c["bench"])
    assert len(errs) == len(c["expect_fail_at"]), c["what"]
    assert all(e.startswith(f"{c['freqs_hz'][k]:g} Hz") for e, k in zip(errs, c["expect_fail_at"]))


# ---------------------------------------------------------------- on the kit, tt/27 C, VCQ = 0

@pytest.fixture(scope="module")
def noise(test_dir):
    i_ref, c = _setting()
    return run_noise(biquad().netlist, "tt", 27.0, i_ref, c, test_dir / "dr" / "noise")


@needs_kit
def test_noise_integral_reaches_the_band_top(noise):
    lo, hi = D["noise_f_lo_hz"], D["noise_f_hi_hz"]
    assert noise.f_lo_hz == lo and noise.f_hi_hz == hi and band_errors(noise.f_lo_hz, noise.f_hi_hz) == []
    assert noise.freq[0] <= lo and noise.freq[-1] > hi
    assert cross_errors(noise) == []  # ngspice's own integral over the same band (sweep less its tail)
    # stopping at the last sweep point inside the band (what `dec ... 75meg` did) loses noise
    short = math.sqrt(band_integral(noise.freq, noise.density ** 2, lo, noise.freq[noise.freq <= hi][-1])[0])
    assert short < noise.total_a * (1 - 1e-3)
    # the per-device shares are integrated over the same band: their powers add up to the total's
    assert sum(v ** 2 for v in noise.by_device.values()) == pytest.approx(noise.total_a ** 2, rel=1e-3)


@needs_kit
def test_noise_density_against_devices_alone(noise, test_dir):
    """At each check frequency the bench's density against sqrt(sum |Z_k|^2 S_k) of the devices
    carrying >= noise_check_cover of its power, each simulated alone and its transfer by injection."""
    i_ref, c = _setting()
    ch = run_noise_check(biquad().netlist, "tt", 27.0, i_ref, c, test_dir / "dr" / "check", noise)
    assert ch.errors() == [], ch.errors()
    # coverage of what ngspice itemises (it does not itemise the kit's poly resistors), and of the total
    assert min(ch.cover_itemised) >= D["noise_check_cover"] >= 0.8
    assert min(ch.cover) >= 0.75
    for k in (2.0, math.sqrt(2), 1 / math.sqrt(2)):  # a density doubled, a power doubled or halved: caught
        assert len(composition_errors(ch.freqs, ch.composed, [k * b for b in ch.bench])) == len(ch.freqs), k


@needs_kit
def test_thd_dft_against_fourier(test_dir):
    """At the design's 1 % THD amplitude (views/biquad/dr.json, tt/27 C, VCQ = 0): the DFT of the
    written waveform against ngspice's fourier (run_thd raises past thd_dft_tol_db), and the
    waveform's rms against the spectrum's (Parseval: rms/peak of the fundamental is 1/sqrt 2)."""
    i_ref, c = _setting()
    amp = TT_ROW["amp_a"]
    t = run_thd(biquad().netlist, "tt", 27.0, i_ref, c, amp, test_dir / "dr" / "thd")
    assert thd_errors(t) == []
    assert db_apart(t.h1_a, t.dft.h1_a) <= D["thd_dft_tol_db"] and db_apart(t.thd, t.dft.thd) <= D["thd_dft_tol_db"]
    s = t.dft
    assert s.rms_a == pytest.approx(math.sqrt(s.h1_a ** 2 + sum(h * h for h in s.harmonics)) / math.sqrt(2), rel=1e-3)
