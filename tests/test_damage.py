"""Each gate fails on a damaged copy of the good GDS."""
import pytest

from conftest import needs_kit
from damage import add_plate, add_poly_pair, keep_one_cut, remove_cuts, remove_layer, rename_label, widen_left
from heliq import ROOT
from heliq.geom import Rect
from heliq.signoff.drc import klayout_drc, magic_drc, npc_check, via_redundancy
from heliq.signoff.lvs import lvs
from heliq.signoff.pex import gm_stage_pex
from heliq.tech import Layer, rule

pytestmark = needs_kit


@pytest.fixture(scope="module")
def spacing_fault(good, cell, test_dir):
    """MN3's first drain strip widened towards the source strip beside it, to 0.07 um (m1.2 is 0.14)."""
    d0, s0 = cell.anchors["mn3_d0"], cell.anchors["mn3_s0"]
    gap = round(d0.x0 - s0.x1, 4)
    assert gap >= rule(Layer.MET1, "space")
    dst = test_dir / "dmg_spacing.gds"
    widen_left(good[0], dst, Layer.MET1, d0, round(gap - 0.07, 4))
    return dst


def test_klayout_drc_catches_spacing(spacing_fault, test_dir):
    r = klayout_drc(spacing_fault, "gm_stage", test_dir / "dmg_spacing_klayout")
    assert r.total >= 1 and any(k.startswith("m1.2") for k in r.by_rule), r.by_rule


def test_magic_drc_catches_spacing(spacing_fault, test_dir):
    r = magic_drc(spacing_fault, "gm_stage", test_dir / "dmg_spacing_magic")
    assert r.total >= 1 and any("(met1.2)" in k for k in r.by_rule), r.by_rule


def test_npc_check_catches_missing_npc(good, test_dir):
    dst = test_dir / "dmg_npc.gds"
    assert remove_layer(good[0], dst, Layer.NPC) > 0
    r = npc_check(dst, "gm_stage", test_dir / "dmg_npc_check")
    assert r.by_rule.get("npc.own.1", 0) >= 4  # one per device at least


def test_lvs_catches_missing_contact(good, cell, test_dir):
    """The mcon under MN3's gate pad removed: GN no longer reaches the gates."""
    dst = test_dir / "dmg_mcon.gds"
    assert remove_cuts(good[0], dst, Layer.MCON, cell.anchors["mn3_pad"]) == 1
    r = lvs(dst, "gm_stage", good[1], test_dir / "dmg_mcon_lvs")
    assert not r.match


def test_lvs_catches_missing_via(good, cell, test_dir):
    """The via2 cuts of the top-plate landing removed: C_fixed no longer reaches OUT."""
    dst = test_dir / "dmg_via2.gds"
    assert remove_cuts(good[0], dst, Layer.VIA2, cell.anchors["island"]) >= 1
    r = lvs(dst, "gm_stage", good[1], test_dir / "dmg_via2_lvs")
    assert not r.match


def test_lvs_catches_renamed_pin(good, test_dir):
    dst = test_dir / "dmg_pin.gds"
    assert rename_label(good[0], dst, "OUT", "OUTX") == 2
    r = lvs(dst, "gm_stage", good[1], test_dir / "dmg_pin_lvs")
    assert not r.match
    assert "OUT" in r.unmatched_pins


def test_pex_catches_heavy_route_on_out(good, cell, test_dir):
    """A 40 x 40 um met1 plate on OUT: LVS still matches, the pole-shift gate fails."""
    bus = cell.anchors["out_bus"]
    bb = cell.bbox
    plate = Rect(bb.x1 + 2.0, bus.y0 - 20.0, bb.x1 + 42.0, bus.y0 + 20.0)
    strap = Rect(cell.anchors["island"].x0, bus.y0, plate.x0 + 0.5, bus.y1)
    dst = test_dir / "dmg_plate.gds"
    add_plate(good[0], dst, Layer.MET1, plate, strap)
    assert lvs(dst, "gm_stage", good[1], test_dir / "dmg_plate_lvs").match
    r = gm_stage_pex(dst, good[1], test_dir / "dmg_plate_pex")
    assert not r.ok
    assert [f.split()[0] for f in r.failures] == ["c"], r.failures


CASES = ROOT / "tests" / "cases" / "lvs"


@pytest.mark.parametrize("case", sorted(CASES.glob("*.spice")), ids=lambda p: p.stem)
def test_lvs_catches_crafted_schematic(good, test_dir, case):
    """A property mismatch (W 12 vs 10 um, L 0.6 vs 0.5 um on MN3) or an extra dummy tied to OUT
    in the schematic: the layout no longer matches it."""
    r = lvs(good[0], "gm_stage", case, test_dir / f"case_lvs_{case.stem}")
    assert not r.match
    if case.stem.startswith("mn3_"):
        assert r.property_errors >= 1
    else:
        assert r.devices_layout != r.devices_schematic


def test_lvs_case_files_differ_from_the_netlist_as_named():
    """The crafted schematics stay one change away from today's committed netlist."""
    ref = (ROOT / "views" / "gm_stage" / "gm_stage.spice").read_text().splitlines()
    for case in CASES.glob("*.spice"):
        lines = [ln for ln in case.read_text().splitlines() if not ln.startswith("* Test case")]
        extra = [ln for ln in lines if ln not in ref]
        missing = [ln for ln in ref if ln not in lines]
        assert len(extra) == 1 and len(missing) <= 1, (case.name, extra, missing)


def test_via_redundancy_catches_single_cut(good, cell, test_dir):
    """The via1 cuts of the top-plate landing cut down to one: the own check fails (LVS still matches)."""
    dst = test_dir / "dmg_onecut.gds"
    assert keep_one_cut(good[0], dst, Layer.VIA1, cell.anchors["island"]) >= 1
    r = via_redundancy(dst, "gm_stage", test_dir / "dmg_onecut_vias")
    assert r.by_rule.get("via.own.1", 0) >= 1


@pytest.mark.parametrize("spacing, fails", [(round(rule(Layer.POLY, "space") - 0.005, 4), True),
                                            (rule(Layer.POLY, "space"), False)])
def test_poly_spacing(good, cell, test_dir, spacing, fails):
    """The customer's planted fault: two poly bars one grid step closer than poly.2 fail KLayout and
    Magic DRC; at exactly poly.2 both pass (the gate is not over-strict)."""
    bb = cell.bbox
    dst = test_dir / f"dmg_poly_{spacing}.gds"
    add_poly_pair(good[0], dst, bb.x0 + 2.0, bb.y1 + 2.0, spacing)
    k = klayout_drc(dst, "gm_stage", test_dir / f"dmg_poly_{spacing}_klayout")
    m = magic_drc(dst, "gm_stage", test_dir / f"dmg_poly_{spacing}_magic")
    if fails:
        assert any(r.startswith("poly.2") for r in k.by_rule), k.by_rule
        assert any("poly.2" in r for r in m.by_rule), m.by_rule
    else:
        assert k.total == 0 and m.total == 0, (k.by_rule, m.by_rule)


def test_latchup_catches_removed_tap_row(good, cell, test_dir):
    """The substrate tap row under VSS removed: the own check finds n-diffusion with no p-tap and
    Magic's full DRC flags latch-up."""
    from damage import remove_in_region
    from heliq.signoff.drc import latchup_check

    dst = test_dir / "dmg_notap.gds"
    assert remove_in_region(good[0], dst, Layer.TAP, cell.anchors["vss_rail"]) >= 1
    r = latchup_check(dst, "gm_stage", test_dir / "dmg_notap_latchup")
    assert r.total >= 1 and r.farthest_n_um is None
    m = magic_drc(dst, "gm_stage", test_dir / "dmg_notap_magic")
    assert any("LU" in k for k in m.by_rule), m.by_rule


def test_latchup_catches_long_fingers(test_dir):
    """12 um fingers on MN3 and MP3 (taps under the rails only): beyond 15 um, own check and Magic."""
    from heliq.cells.gm_stage import GmStageParams, gm_stage
    from heliq.primitives.mos import MosParams
    from heliq.signoff.drc import latchup_check
    from heliq.tech import Polarity

    c = gm_stage(GmStageParams(mn3=MosParams(Polarity.N, 12.0, 0.5, 4), mp3=MosParams(Polarity.P, 12.0, 0.5, 6)))
    gds = c.write_gds(test_dir / "long_fingers" / "gm_stage.gds")
    r = latchup_check(gds, "gm_stage", test_dir / "long_fingers_latchup")
    assert r.total >= 1 and max(r.farthest_n_um, r.farthest_p_um) > rule(Layer.DIFF, "latchup", Layer.TAP)
    m = magic_drc(gds, "gm_stage", test_dir / "long_fingers_magic")
    assert any("LU" in k for k in m.by_rule), m.by_rule
