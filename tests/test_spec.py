"""The spec, fixed once by Milestone 1: spec/limits.toml holds spec/README.md's table, every revised
figure stays within a factor of 2 (6 dB) of the brief's, and a crafted revision past that fails."""
import pytest

from heliq import ROOT
from heliq.benches.tuning import corners
from heliq.spec import RATIO_MAX, limit, ratio_errors, revisions, toml_errors

CASES = ROOT / "tests" / "cases" / "spec_revision"


def test_limits_toml_holds_the_table():
    revs = revisions()
    assert len(revs) >= 15
    assert toml_errors(revs) == []


def test_every_revision_within_its_bound():
    assert ratio_errors(revisions()) == []


def test_customer_rows_all_present():
    keys = {r.key for r in revisions()}
    for k in ("biquad.f0_min_hz", "biquad.f0_max_hz", "biquad.q_min", "biquad.q_max", "biquad.dr_min_db",
              "biquad.gain_min_db", "biquad.gain_max_db", "biquad.mc_gain_spread_3sigma_db", "biquad.power_max_w",
              "cascade.ripple_db", "cascade.ripple_tol_db", "cascade.fc_hz", "cascade.fc_tol"):
        assert k in keys, k


@pytest.mark.parametrize("case", sorted(CASES.glob("*.md")), ids=lambda p: p.stem)
def test_crafted_revisions(case):
    errs = ratio_errors(revisions(case.read_text()))
    assert bool(errs) == case.stem.startswith("fail_"), errs


def test_every_corner_is_the_spec_pvt():
    """The corners the benches sweep are the README's 'every corner': 15 PVT at 1.8 V."""
    text = (ROOT / "spec" / "README.md").read_text()
    assert "tt, ss, ff, sf, fs × −40, 27, 125 °C at VDD = 1.8 V" in text
    assert limit("pvt.corners") == ["tt", "ss", "ff", "sf", "fs"]
    assert limit("pvt.temps_c") == [-40.0, 27.0, 125.0] and limit("pvt.vdd_v") == 1.8
    assert len(corners()) == 15
    assert RATIO_MAX == 2.0


def test_readme_holds_every_limit_both_ways():
    """spec/README.md and spec/limits.toml hold the same keys and values: a limit changed in one
    without the other fails here."""
    from heliq.spec import readme_errors

    assert readme_errors() == []


@pytest.mark.parametrize("key, new", [("gm_stage.pex.c_delta_max", "0.25"), ("pvt.temps_c", "[-40.0, 27.0]"),
                                      ("gm_stage.bench.corner", '"ff"')])
def test_readme_edit_alone_is_caught(key, new):
    from heliq.spec import README, readme_errors

    text = README.read_text()
    lines = []
    for ln in text.splitlines():
        t = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(t) == 3 and t[0] == key:
            ln = f"| {key} | `{new}` | {t[2]} |"
        lines.append(ln)
    edited = "\n".join(lines)
    assert edited != text
    assert any(e.startswith(key) for e in readme_errors(edited))


def test_bench_conditions_are_the_spec():
    """The benches read their corners, temperatures and the post-layout bench's corner from the spec."""
    from heliq.sizing.devices import conditions

    assert {(c.corner, c.temp_c) for c in conditions()} == set(corners())
    assert limit("gm_stage.bench.corner") in limit("pvt.corners")
    assert limit("gm_stage.bench.temp_c") in limit("pvt.temps_c")
