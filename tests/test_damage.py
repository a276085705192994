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
        lines = [ln for ln in case.read_text().splitlines() if not ln.startswith("* Deliberate test bug")]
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


def test_latchup_catches_removed_tap_column(test_dir):
    """MN3 drawn as one segment near the longest allowed (21 fingers of 1 um): its right tap column
    removed leaves the far end beyond 15 um of any p-tap. The own check and Magic's full DRC fail."""
    from damage import remove_in_region
    from heliq.cells.gm_stage import GmStageParams, gm_stage
    from heliq.primitives.mos import MosParams
    from heliq.signoff.drc import latchup_check
    from heliq.tech import Polarity

    c = gm_stage(GmStageParams(mn3=MosParams(Polarity.N, 10.0, 1.0, 21), mnr=MosParams(Polarity.N, 10.0, 0.5, 4)))
    assert len(c.params.mn3.segments) == 1
    good_gds = c.write_gds(test_dir / "one_segment" / "gm_stage.gds")
    r = latchup_check(good_gds, "gm_stage", test_dir / "one_segment_latchup")
    assert r.total == 0 and r.farthest_n_um <= rule(Layer.DIFF, "latchup", Layer.TAP)
    dst = test_dir / "dmg_notap.gds"
    assert remove_in_region(good_gds, dst, Layer.TAP, c.anchors["mn3_tap_right"]) == 1
    r = latchup_check(dst, "gm_stage", test_dir / "dmg_notap_latchup")
    assert r.total >= 1 and r.farthest_n_um > rule(Layer.DIFF, "latchup", Layer.TAP)
    m = magic_drc(dst, "gm_stage", test_dir / "dmg_notap_magic")
    assert any("LU" in k for k in m.by_rule), m.by_rule


def test_long_fingers_now_within_latchup(test_dir):
    """The issue's failing set, 12 um fingers on MN3 and MP3 (taps were under the rails only): with
    the drawer's tap columns both kinds of diffusion are now within 15 um (own check and Magic)."""
    from heliq.cells.gm_stage import GmStageParams, gm_stage
    from heliq.primitives.mos import MosParams
    from heliq.signoff.drc import latchup_check
    from heliq.tech import Polarity

    c = gm_stage(GmStageParams(mn3=MosParams(Polarity.N, 12.0, 0.5, 4), mp3=MosParams(Polarity.P, 12.0, 0.5, 6)))
    gds = c.write_gds(test_dir / "long_fingers" / "gm_stage.gds")
    r = latchup_check(gds, "gm_stage", test_dir / "long_fingers_latchup")
    assert r.total == 0 and max(r.farthest_n_um, r.farthest_p_um) <= rule(Layer.DIFF, "latchup", Layer.TAP)
    m = magic_drc(gds, "gm_stage", test_dir / "long_fingers_magic")
    assert not any("LU" in k for k in m.by_rule), m.by_rule


@pytest.mark.parametrize("far, fails", [(14.85, False), (15.05, True)])
def test_latchup_gate_at_its_edge(test_dir, far, fails):
    """A 1 um n-diffusion whose far edge lies `far` um from the contact of the one p-tap (a tap counts
    where it is contacted, as in Magic's LU rule): the own check reads that distance (to 0.01 um) and
    fails 0.05 um past LU.2 (15 um); 0.15 um inside both pass. Magic's grow steps (17 x 0.84 + 0.635)
    reach only 14.915 um, so it flags 14.93 already: the drawer keeps LU_MARGIN = 1 um below the rule."""
    import gdstk

    from heliq.signoff.drc import latchup_check

    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = lib.new_cell("lu_edge")
    for layer, (x0, x1) in ((Layer.DIFF, (0, 1)), (Layer.NSDM, (-0.125, 1.125)), (Layer.TAP, (far - 0.415, far + 0.585)),
                            (Layer.PSDM, (far - 0.54, far + 0.71)), (Layer.LICON, (far, far + 0.17)),
                            (Layer.LI, (far - 0.08, far + 0.25))):
        y0, y1 = (0.415, 0.585) if layer in (Layer.LICON, Layer.LI) else (0, 1)
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer.gds[0], datatype=layer.gds[1]))
    gds = test_dir / f"lu_edge_{far}" / "lu_edge.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(gds))
    r = latchup_check(gds, "lu_edge", test_dir / f"lu_edge_{far}_check")
    assert r.farthest_n_um == pytest.approx(far, abs=0.01)
    assert (r.total >= 1) is fails
    m = magic_drc(gds, "lu_edge", test_dir / f"lu_edge_{far}_magic")
    assert any("LU" in k for k in m.by_rule) is fails, m.by_rule
