"""The dynamic range at the Q set by sizing at every DR corner (views/biquad/dr.json, `make dr`): the
gate at its edges, the committed view against its JSON, each row adding up, the corners those of the
spec, every shortfall a row of UNMET.md, and the tt/27 C row reproduced by a fresh run."""
import json
import math

import pytest

from conftest import needs_kit
from heliq import ROOT
from heliq.benches.drflow import VIEWS, dr_corners, dr_corners_gate, setting, write_dr_views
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
