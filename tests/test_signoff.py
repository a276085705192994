"""Sign-off gates on the good layout, counts and figures against spec/limits.toml."""

from conftest import needs_kit
from heliq.signoff.drc import klayout_drc, magic_drc, npc_check
from heliq.signoff.lvs import lvs
from heliq.signoff.pex import gm_stage_pex
from heliq.spec import limit

pytestmark = needs_kit


def test_klayout_drc_clean(good, test_dir):
    r = klayout_drc(good[0], "gm_stage", test_dir / "good_drc_klayout")
    assert r.total <= limit("signoff.klayout_drc_max"), r.by_rule


def test_magic_drc_clean(good, test_dir):
    r = magic_drc(good[0], "gm_stage", test_dir / "good_drc_magic")
    assert r.total <= limit("signoff.magic_drc_max"), r.by_rule


def test_npc_check_clean(good, test_dir):
    r = npc_check(good[0], "gm_stage", test_dir / "good_npc")
    assert r.total <= limit("signoff.npc_check_max"), r.by_rule


def test_lvs_match(good, test_dir):
    r = lvs(good[0], "gm_stage", good[1], test_dir / "good_lvs")
    assert r.match, r
    assert r.devices_layout == {"sky130_fd_pr__pfet_01v8": 2, "sky130_fd_pr__nfet_01v8": 2,
                                "sky130_fd_pr__cap_mim_m3_1": 1}
    assert r.nets_layout == r.nets_schematic == 9
    assert set(r.pins_layout) == {"VDD", "VSS", "GP", "GN", "VCP", "VCN", "OUT"}
    # Magic writes one device per finger: 6 + 6 + 4 + 4 fingers and the MIM
    ext = test_dir / "good_lvs" / "extract" / "gm_stage.lvs.spice"
    assert sum(1 for ln in ext.read_text().splitlines() if ln.startswith("X")) == 21


def test_pex_within_limits(good, test_dir):
    r = gm_stage_pex(good[0], good[1], test_dir / "good_pex")
    assert limit("gm_stage.pex.gm_min_s") <= r.gm_sch <= limit("gm_stage.pex.gm_max_s")
    assert limit("gm_stage.pex.pole_min_hz") <= r.fp_sch <= limit("gm_stage.pex.pole_max_hz")
    assert abs(r.gm_delta) <= limit("gm_stage.pex.gm_delta_max"), r
    assert abs(r.fp_delta) <= limit("gm_stage.pex.pole_delta_max"), r
    # extraction only adds: less Gm (series R), more C (lower pole)
    assert r.gm_ext < r.gm_sch and r.fp_ext < r.fp_sch
