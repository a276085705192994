"""The dynamic range at the Q set by sizing at every DR corner (views/biquad/dr.json, `make dr`): the
gate at its edges (each corner alone just short, a missing or garbled figure, a corner twice), the
committed view against its JSON, each row adding up and built from its bench (harmonics, the largest
noise first), the flow's corners and settings, the view's verdicts, the corners those of the spec,
every shortfall a row of UNMET.md, and the tt/27 C row reproduced by a fresh run."""
import json
import math

import numpy as np
import pytest

from conftest import needs_kit
from heliq import ROOT
from heliq.benches.drflow import VIEWS, dr_corners, dr_corners_gate, row_of, setting, write_dr_views
from heliq.benches.dr import dynamic_range
from heliq.benches.biquad import control_of
from heliq.cells.biquad import biquad
from heliq.spec import limit

DR = json.loads((VIEWS / "dr.json").read_text())
CASES = ROOT / "tests" / "cases" / "dr_corners"


@pytest.mark.parametrize("case", sorted(CASES.glob("*.json")), ids=lambda p: p.stem)
def test_dr_corners_gate_at_its_edges(case):
    c = json.loads(case.read_text())
    assert sorted({g[1] for g in dr_corners_gate(c["rows"])}) == sorted(c["expect_fail"]), c["what"]


def test_dr_corners_are_the_spec():
    """tt/27 C, both extremes and sf/-40 C (the least power), as spec/README.md reads the DR row."""
    assert dr_corners() == [("tt", 27.0), ("ff", 125.0), ("ss", -40.0), ("sf", -40.0)]
    assert [(r["corner"], r["temp_c"]) for r in DR["rows"]] == dr_corners()


def test_dr_view_follows_its_json(tmp_path):
    write_dr_views(DR, tmp_path)
    assert (tmp_path / "dr.md").read_text() == (VIEWS / "dr.md").read_text(), "run `make dr`"


def test_dr_rows_add_up():
    """Each row: DR is 20 log10 of its own output at 1 % THD over its noise; THD at the limit; the band
    exactly the spec's; the two readings of the output (fourier, DFT) within 0.3 dB; the setting the
    tuning search's 50 MHz point of that corner; power is the point's."""
    tuning = json.loads((VIEWS / "tuning.json").read_text())
    d = limit("biquad.dr")
    for r in DR["rows"]:
        assert r["dr_db"] == pytest.approx(20 * math.log10(r["iout_rms_a"] / r["noise_a"]), abs=1e-6)
        assert r["iout_rms_a"] == pytest.approx(r["h1_a"] / math.sqrt(2), rel=1e-9)
        assert r["thd"] <= d["thd_max"]
        assert r["noise_band_hz"] == [d["noise_f_lo_hz"], d["noise_f_hi_hz"]]
        assert abs(20 * math.log10(r["dft_iout_rms_a"] / r["iout_rms_a"])) <= d["thd_dft_tol_db"]
        p = setting(tuning, r["corner"], r["temp_c"])
        assert (r["v"], r["i"], r["power_w"]) == (p["v"], p["i"], p["power_w"])
        assert r["hd2"] ** 2 + r["hd3"] ** 2 <= r["thd"] ** 2 * (1 + 1e-9)


def test_every_dr_corner_shortfall_is_in_unmet():
    unmet = (ROOT / "UNMET.md").read_text()
    for where, figure, _l, measured in dr_corners_gate(DR["rows"]):
        assert f"| {figure} ({where}" in unmet and measured in unmet, (where, figure, measured)


@needs_kit
def test_dr_tt27_reproduced(test_dir):
    """The tt/27 C row re-simulated from its setting (noise, bisection for 1 % THD): the same DR within
    0.1 dB, the same noise within 1 %."""
    r = next(x for x in DR["rows"] if (x["corner"], x["temp_c"]) == ("tt", 27.0))
    d = dynamic_range(biquad().netlist, "tt", 27.0, r["i"]["IBIAS"], control_of(r), test_dir / "drflow" / "tt27")
    assert d.dr_db == pytest.approx(r["dr_db"], abs=0.1)
    assert d.noise.total_a == pytest.approx(r["noise_a"], rel=0.01)


# ---------------------------------------------------------------- the gate, the row, the flow and the view on crafted inputs

LIM = limit("biquad.dr_min_db")


def _rows(**dr_at):
    return [{"corner": c, "temp_c": t, "dr_db": dr_at.get(f"{c}{t:g}", LIM + 1.0)} for c, t in dr_corners()]


@pytest.mark.parametrize("where", [f"{c}{t:g}" for c, t in dr_corners()])
@pytest.mark.parametrize("delta, short", [(0.0, False), (-0.01, True), (-1e-9, True)],
                         ids=["at_the_limit", "0.01dB_short", "just_short"])
def test_dr_corners_gate_one_corner_short(where, delta, short):
    """One corner at the limit or just short of it, every other corner 1 dB above: that corner alone."""
    got = dr_corners_gate(_rows(**{where: LIM + delta}))
    c, t = next((c, t) for c, t in dr_corners() if f"{c}{t:g}" == where)
    assert [g[0] for g in got] == ([f"{c}/{t:g} C"] if short else [])


@pytest.mark.parametrize("bad", [None, "53", True, math.nan, math.inf], ids=["none", "text", "bool", "nan", "inf"])
def test_dr_corners_gate_no_number_is_not_measured(bad):
    assert dr_corners_gate(_rows(**{"ss-40": bad})) == [
        ("ss/-40 C", "DR at VCQ = 0", f">= {LIM:g} dB", "not measured")]


def test_dr_corners_gate_a_corner_twice_fails():
    """A corner with two rows (one short, one met, in either order) is a shortfall: neither is taken."""
    rows = _rows()
    for extra in ({"corner": "ff", "temp_c": 125.0, "dr_db": LIM - 3}, {"corner": "ff", "temp_c": 125.0, "dr_db": LIM + 3}):
        for rs in (rows + [extra], [extra] + rows):
            assert dr_corners_gate(rs) == [("ff/125 C", "DR at VCQ = 0", f">= {LIM:g} dB", "2 rows")]


def _dynamic_range():
    from heliq.benches.dr import DynamicRange, Noise, Spectrum, Thd

    by = {"xa.m1": 1e-9, "xf.m1": 6e-9, "xb.m1": 2e-9, "xe.m1": 5e-9, "xc.m1": 3e-9, "xd.m1": 4e-9}
    f = np.array([1e3, 1e8])
    nz = Noise(2e-8, by, f, np.ones(2), {}, 1e3, 75e6, 2e-8, 2e-8, 2e-8)
    hs = (3e-7, 1e-7, 5e-8)
    s = Spectrum(1e-4, hs, 0.0, 7e-5, 2)
    return DynamicRange(53.0, nz, Thd(2e-4, 0.0032, 1e-4, hs, s), ((4e-5, 0.002), (1e-4, 0.02)))


def test_row_of_reports_each_harmonic_and_the_largest_noise_first():
    """HD2 and HD3 each their own harmonic over the fundamental (unequal), the five largest noise devices
    largest first from a breakdown in no order, the bisection's steps as run."""
    p = {"v": {"VCN": 0.6}, "i": {"IBIAS": 2e-5}, "iout_v": {}, "f0_hz": 5e7, "q": 0.7, "power_w": 1e-3}
    r = row_of(p, _dynamic_range(), "ff", 125.0)
    assert (r["hd2"], r["hd3"]) == (pytest.approx(3e-3), pytest.approx(1e-3)) and r["harmonics_a"] == [3e-7, 1e-7, 5e-8]
    assert [k for k, _ in r["noise_top"]] == ["xf.m1", "xe.m1", "xd.m1", "xc.m1", "xb.m1"]
    assert (r["corner"], r["temp_c"], r["dr_db"], r["noise_a"], r["amp_a"]) == ("ff", 125.0, 53.0, 2e-8, 2e-4)
    assert r["iout_rms_a"] == pytest.approx(1e-4 / math.sqrt(2)) and r["bisection"] == [[4e-5, 0.002], [1e-4, 0.02]]
    assert r["noise_band_hz"] == [1e3, 75e6]


def test_flow_runs_each_corner_at_its_own_setting(monkeypatch, tmp_path):
    """flow on a stand-in for the DR bench: each spec corner at its own 50 MHz setting of tuning.json, in
    its own run folder; the rows in the spec's order give the committed dr.json's view."""
    import shutil

    from heliq.benches import drflow

    shutil.copy(VIEWS / "tuning.json", tmp_path / "tuning.json")
    tuning = json.loads((VIEWS / "tuning.json").read_text())
    committed = {(r["corner"], r["temp_c"]): r for r in DR["rows"]}
    calls = []

    def fake(net, p, corner, temp_c, run_dir):
        calls.append((corner, temp_c, run_dir))
        assert p == setting(tuning, corner, temp_c)
        return committed[(corner, temp_c)]

    monkeypatch.setattr(drflow, "dr_row", fake)
    assert drflow.flow(views=tmp_path, runs=tmp_path / "runs") == []
    assert sorted(calls) == sorted((c, t, tmp_path / "runs" / f"{c}_{t:g}C") for c, t in dr_corners())
    assert json.loads((tmp_path / "dr.json").read_text())["rows"] == DR["rows"]
    assert (tmp_path / "dr.md").read_text() == (VIEWS / "dr.md").read_text()


def test_setting_of_a_corner_missing_raises():
    tuning = json.loads((VIEWS / "tuning.json").read_text())
    with pytest.raises(ValueError, match="holds no 50 MHz setting at tt/28 C"):
        setting(tuning, "tt", 28.0)


def test_dr_view_marks_each_row_against_the_limit():
    from heliq.views.dr_md import _dev, dr_md

    rows = [dict(DR["rows"][0], dr_db=LIM), dict(DR["rows"][1], dr_db=LIM - 1e-3)]
    text = dr_md({"rows": rows}, dr_corners_gate(rows))
    assert f"| {LIM:.2f} | met |" in text and f"| {LIM:.2f} | **not met** |" in text
    assert "| ff/125 C | DR at VCQ = 0 |" in text and "| ss/-40 C | DR at VCQ = 0 |" in text and "Met." not in text
    assert [_dev(p) for p in ("xrm.xmns", "x1.xqn.xm2", "xbias.xsub.xmp1", "xm1", "xzz.xm3")] == [
        "rm_stage MNS", "qamp_n M2", "bias MP1", "xm1", "xzz M3"]
