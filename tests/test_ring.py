"""Guard-ring primitive, its cell and the ring-continuity check (issue 9, item 2).

Every test writes under build/test_ring/ only."""
import itertools
import math

import gdstk
import pytest

from conftest import fresh_build_dir, needs_kit
from damage import cut_across, remove_cuts, remove_rects, replace_rect
from heliq.cells.guarded import RingCellParams, ring_cell
from heliq.cells.mos_cell import MosCellParams
from heliq.primitives.mos import MosParams
from heliq.geom import Rect, Shapes
from heliq.primitives.ring import W_MIN, GuardRingParams, draw_ring, nwell_enc, ring_around, space_min
from heliq.tech import Layer, Polarity, rule

P, N = Polarity.P, Polarity.N
KINDS = ("p", "n", "pn")


@pytest.fixture(scope="session")
def ring_dir():
    return fresh_build_dir("test_ring")


# ---- parameters -------------------------------------------------------------------------------

@pytest.mark.parametrize("args, msg", [
    ((P, 0.40, 0.505), "legal range is 0.41..5 um"),
    ((P, 5.01, 0.505), "legal range is 0.41..5 um"),
    ((P, "0.5", 0.505), "legal range is 0.41..5 um"),
    ((P, True, 0.505), "legal range is 0.41..5 um"),
    ((P, 0.415, 0.505), "off the 0.01 um grid"),
    (("p", 0.41, 0.505), "legal values are Polarity.P, Polarity.N"),
    ((P, 0.41, 0.5), "legal range is 0.505..50 um"),
    ((N, 0.41, 0.55), "legal range is 0.555..50 um"),
    ((N, 0.6, 0.515), "legal range is 0.52..50 um"),
    ((P, 0.41, 50.005), "legal range is 0.505..50 um"),
    ((P, 0.41, 0.5075), "off the 0.005 um grid"),
])
def test_ring_params_raise_with_legal_range(args, msg):
    with pytest.raises(ValueError, match=msg.replace(".", r"\.")):
        GuardRingParams(*args)


def test_ring_params_limits_come_from_rules():
    assert W_MIN == pytest.approx(rule(Layer.LICON, "width") + 2 * rule(Layer.TAP, "enc1", Layer.LICON))
    # P: nsd.2 from the ring's psdm to a p-tap's psdm at the box's edge sets it (0.125 + 0.38)
    assert space_min(P, W_MIN) == pytest.approx(rule(Layer.NSDM, "enc", Layer.TAP) + rule(Layer.NSDM, "space"))
    # N: the well ring is nwell.1 wide, and keeps difftap.9 from n+ diffusion in the box
    assert nwell_enc(W_MIN) == pytest.approx((rule(Layer.NWELL, "width") - W_MIN) / 2)
    assert nwell_enc(1.0) == pytest.approx(rule(Layer.NWELL, "enc", Layer.TAP))
    assert space_min(N, W_MIN) == pytest.approx(nwell_enc(W_MIN) + rule(Layer.NWELL, "space", Layer.DIFF))
    GuardRingParams(P, W_MIN, space_min(P, W_MIN))  # exactly at the limits is legal
    GuardRingParams(N, 5.0, 50.0)


@pytest.mark.parametrize("kw, msg", [
    ({"kind": "np"}, "legal values are ('p', 'n', 'pn')"),
    ({"kind": "n", "device": MosCellParams(MosParams(P, 1.0, 0.5, 2)), "n_space": 1.48},
     "legal range is 1.485..50 um (nwell.2a"),
    ({"width": 0.4}, "legal range is 0.41..5 um"),
    ({"kind": "pn", "n_space": 0.5}, "legal range is 0.555..50 um"),
])
def test_ring_cell_params_raise(kw, msg):
    """Each illegal value raises with its legal range (a pfet's own n-well sets the n ring's least space)."""
    with pytest.raises(ValueError, match=msg.replace(".", r"\.").replace("(", r"\(").replace(")", r"\)")):
        RingCellParams(**kw)


def test_inner_box_too_small_for_an_n_well_hole_raises():
    p = GuardRingParams.tight(N)
    least = rule(Layer.NWELL, "space") - 2 * (p.space - nwell_enc(p.width))  # 0.59 um
    draw_ring(p, Rect(0, 0, least, least))
    with pytest.raises(ValueError, match="nwell.2a"):
        draw_ring(p, Rect(0, 0, least - 0.01, 5))


def test_off_grid_inner_box_raises():
    with pytest.raises(ValueError, match="off the 0.005 um grid"):
        draw_ring(GuardRingParams.tight(P), Rect(0, 0, 1.0025, 1.0))
    with pytest.raises(ValueError, match="must be a Rect"):
        draw_ring(GuardRingParams.tight(P), (0, 0, 1, 1))


# ---- geometry -------------------------------------------------------------------------------------

def _area(rects):
    polys = [gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in rects]
    return sum(p.area() for p in gdstk.boolean(polys, [], "or"))


def _dist(a: Rect, b: Rect) -> float:
    dx = max(0.0, b.x0 - a.x1, a.x0 - b.x1)
    dy = max(0.0, b.y0 - a.y1, a.y0 - b.y1)
    return math.hypot(dx, dy)


def _inside(r: Rect, outers, enc: float) -> bool:
    return any(o.grown(-enc).contains(r) for o in outers)


@pytest.mark.parametrize("pol", [P, N])
@pytest.mark.parametrize("width", [W_MIN, 0.6, 1.23])
def test_ring_geometry(pol, width):
    p = GuardRingParams(pol, width, round(space_min(pol, width) + 0.105, 3))
    inner = Rect(1.0, 2.0, 7.5, 5.25)
    lay = draw_ring(p, inner)
    ti, to = lay.tap_inner, lay.tap_outer
    for a, b in ((ti.x0, inner.x0), (inner.x1, ti.x1), (ti.y0, inner.y0), (inner.y1, ti.y1)):
        assert round(b - a, 4) == p.space
    for a, b in ((to.x0, ti.x0), (ti.x1, to.x1), (to.y0, ti.y0), (ti.y1, to.y1)):
        assert round(b - a, 4) == width
    sh = lay.shapes
    # closed: the four sides cover exactly the frame, and every corner square lies in two of them
    assert _area(sh.on(Layer.TAP)) == pytest.approx(to.w * to.h - ti.w * ti.h, abs=1e-6)
    for c in (Rect(to.x0, to.y0, ti.x0, ti.y0), Rect(ti.x1, ti.y1, to.x1, to.y1),
              Rect(to.x0, ti.y1, ti.x0, to.y1), Rect(ti.x1, to.y0, to.x1, ti.y0)):
        assert sum(s.contains(c) for s in lay.tap) == 2
    assert sh.on(Layer.LI) == sh.on(Layer.MET1) == sh.on(Layer.TAP) == list(lay.met1)
    ei = rule(Layer.NSDM, "enc", Layer.TAP)
    io, ii = to.grown(ei), ti.grown(-ei)
    assert _area(sh.on(p.implant)) == pytest.approx(io.w * io.h - ii.w * ii.h, abs=1e-6)
    if pol is N:
        e = nwell_enc(width)
        nw = to.grown(e)
        assert _area(sh.on(Layer.NWELL)) == pytest.approx(nw.w * nw.h - ti.grown(-e).w * ti.grown(-e).h, abs=1e-6)
        assert width + 2 * e >= rule(Layer.NWELL, "width") - 1e-9
        assert lay.outer == nw
    else:
        assert not sh.on(Layer.NWELL) and not sh.on(Layer.NSDM)
    # contacts: inside their layer with the enclosure, at their spacing, on every side
    lic, mc = sh.on(Layer.LICON), sh.on(Layer.MCON)
    assert all(_inside(c, lay.tap, rule(Layer.TAP, "enc1", Layer.LICON)) for c in lic)
    assert all(_inside(c, lay.met1, rule(Layer.MET1, "enc1", Layer.MCON)) for c in mc)
    for cuts, sp in ((lic, rule(Layer.LICON, "space")), (mc, rule(Layer.MCON, "space"))):
        assert min(_dist(a, b) for a, b in itertools.combinations(cuts, 2)) >= sp - 1e-9
        for side in lay.tap:
            assert sum(side.contains(c) for c in cuts) >= 10
        assert all(c.w == c.h == 0.17 for c in cuts)


def test_double_ring_spacings():
    c = ring_cell(RingCellParams(kind="pn"))
    a = c.anchors
    assert a["p_tap_outer"].grown(RingCellParams().n_space) == a["n_tap_inner"]
    psdm = c.shapes.bbox({Layer.PSDM})
    nsdm_hole = a["n_tap_inner"].grown(-rule(Layer.NSDM, "enc", Layer.TAP))
    nwell_hole = a["n_tap_inner"].grown(-nwell_enc(W_MIN))
    assert nsdm_hole.contains(psdm) and psdm != nsdm_hole  # the implants do not touch
    assert nwell_hole.contains(a["p_tap_outer"].grown(rule(Layer.TAP, "space", Layer.NWELL)))
    assert [p.name for p in c.pins] == ["D", "G", "VDD", "VSS"]
    assert ".subckt ring_cell D G VDD VSS" in c.netlist
    assert [ln for ln in c.netlist.splitlines() if ln.startswith("X")] == ["XM D G VSS VSS " + ln.split(" ", 5)[5]
                                                                          for ln in c.netlist.splitlines()
                                                                          if ln.startswith("XM")]


def test_ring_around_content():
    inside = Shapes()
    inside.add(Layer.DIFF, Rect(0, 0, 2.0, 1.0))
    out, lay = ring_around(inside, GuardRingParams.tight(P))
    assert lay.inner == Rect(0, 0, 2.0, 1.0) and out.on(Layer.DIFF) == [Rect(0, 0, 2.0, 1.0)]
    well = Shapes()
    well.add(Layer.NWELL, Rect(0, 0, 3.0, 3.0))
    with pytest.raises(ValueError, match="nwell.2a needs 1.27 um"):
        ring_around(well, GuardRingParams.tight(N))
    need = round(nwell_enc(W_MIN) + rule(Layer.NWELL, "space"), 3)
    ring_around(well, GuardRingParams(N, W_MIN, need))


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_ring_around_judges_the_content_well_nearest_the_ring(side):
    """One content n-well at one edge of a 10 um box, far from the other three: the nearest side decides
    nwell.2a (just inside passes, one grid step closer raises), on each side."""
    well = {"left": Rect(0, 4, 2, 6), "right": Rect(8, 4, 10, 6), "bottom": Rect(4, 0, 6, 2), "top": Rect(4, 8, 6, 10)}
    inside = Shapes()
    inside.add(Layer.DIFF, Rect(0, 0, 10, 10))
    inside.add(Layer.NWELL, well[side])
    need = round(nwell_enc(W_MIN) + rule(Layer.NWELL, "space"), 3)
    ring_around(inside, GuardRingParams(N, W_MIN, need))
    with pytest.raises(ValueError, match="nwell.2a needs 1.27 um"):
        ring_around(inside, GuardRingParams(N, W_MIN, round(need - 0.005, 3)))


PFET = MosCellParams(MosParams(P, 1.0, 0.5, 2))


@pytest.mark.parametrize("p_space, n_space, ok", [
    (0.505, 0.57, True), (0.505, 0.565, False),  # the n ring's own space at its least and one step below
    (0.505, 1.0, True),  # the p ring tight, the n ring far: the n ring's space alone is judged
    (1.0, 0.555, True),  # the p ring far: the n ring may sit at its own least
])
def test_pn_ring_round_a_pfet_judges_the_outer_ring_space(p_space, n_space, ok):
    """nwell.2a from the pfet's well to the n ring's well: p_space + width + n_space against 1.27 um plus
    the ring's well enclosure, judged on the outer (n) ring's space."""
    if ok:
        RingCellParams("pn", PFET, p_space=p_space, n_space=n_space)
    else:
        with pytest.raises(ValueError, match="n_space=0.565 um round a pfet: legal range is 0.57..50 um"):
            RingCellParams("pn", PFET, p_space=p_space, n_space=n_space)


# ---- sign-off on counts ---------------------------------------------------------------------------

def _write(c, d):
    gds = c.write_gds(d / f"{c.name}.gds")
    sp = d / f"{c.name}.spice"
    sp.write_text(c.netlist)
    return gds, sp


@pytest.fixture(scope="module")
def good(ring_dir):
    """One good cell of each kind at the least width and spacing, and one of each polarity 0.6 um wide."""
    out = {}
    for k in KINDS:
        c = ring_cell(RingCellParams(kind=k), f"ring_{k}")
        out[k] = (c, *_write(c, ring_dir / "good"))
    for k in ("p", "n"):
        c = ring_cell(RingCellParams(kind=k, width=0.6), f"ring_{k}_w")
        out[f"{k}_w"] = (c, *_write(c, ring_dir / "good"))
    return out


def _check(gds, c, pol, run_dir, min_width=W_MIN):
    from heliq.signoff.ring import ring_check
    return ring_check(gds, c.name, run_dir, pol, c.anchors["inner"], min_width)


@needs_kit
@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("step", ["klayout", "magic", "npc"])
def test_good_ring_drc_clean(good, ring_dir, kind, step):
    from heliq.signoff.drc import klayout_drc, magic_drc, npc_check
    c, gds, _ = good[kind]
    f = {"klayout": klayout_drc, "magic": magic_drc, "npc": npc_check}[step]
    r = f(gds, c.name, ring_dir / f"good_{kind}_{step}")
    assert r.total == 0, r.by_rule


@needs_kit
@pytest.mark.parametrize("kind", [*KINDS, "p_w", "n_w"])
def test_good_ring_passes_ring_check(good, ring_dir, kind):
    c, gds, _ = good[kind]
    for pol in c.params.rings:
        r = _check(gds, c, pol.polarity, ring_dir / f"good_{kind}_ring_{pol.polarity.value}")
        assert r.total == 0 and r.closed_loops == 1 and r.metal_closed, r
        assert r.min_width_um == pytest.approx(c.params.width)


@needs_kit
@pytest.mark.parametrize("kind", KINDS)
def test_good_ring_lvs_match(good, ring_dir, kind):
    """The transistor inside and the rings' ports: devices, sizes and pins match (pn keeps VDD and VSS apart)."""
    from heliq.signoff.lvs import lvs
    c, gds, sp = good[kind]
    r = lvs(gds, c.name, sp, ring_dir / f"good_{kind}_lvs")
    assert r.match, r
    assert set(r.pins_layout) == set(c.params.ports)


# ---- damaged copies must fail the ring check --------------------------------------------------

@needs_kit
@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_check_catches_a_gap(good, ring_dir, kind):
    """A 1 um section of the left side cut across every layer."""
    c, gds, _ = good[kind]
    inner = c.anchors["inner"]
    y = round(round(inner.cy / 0.005) * 0.005, 4)
    dst = ring_dir / f"dmg_gap_{kind}.gds"
    assert cut_across(gds, dst, Rect(c.bbox.x0 - 1.0, y - 0.5, inner.x0, y + 0.5)) >= 5
    r = _check(dst, c, Polarity(kind), ring_dir / f"dmg_gap_{kind}")
    assert r.closed_loops == 0 and not r.metal_closed and r.total >= 2, r


@needs_kit
@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_check_catches_a_removed_ring(good, ring_dir, kind):
    """The customer's planted fault: the guard ring's tap removed. Extraction cannot see it (LVS still
    matches: the metal and the pins are all there, the transistor keeps its own taps); the ring check fails."""
    from heliq.signoff.lvs import lvs
    c, gds, sp = good[kind]
    dst = ring_dir / f"dmg_notap_{kind}.gds"
    sides = [c.anchors[f"{kind}_tap_{s}"] for s in ("bottom", "top", "left", "right")]
    assert remove_rects(gds, dst, Layer.TAP, sides) == 4
    r = _check(dst, c, Polarity(kind), ring_dir / f"dmg_notap_{kind}")
    assert r.closed_loops == 0 and r.min_width_um is None and r.total >= 1, r
    if kind == "p":  # an n ring's well would float without its tap: there LVS sees it too
        assert lvs(dst, c.name, sp, ring_dir / f"dmg_notap_{kind}_lvs").match


@needs_kit
@pytest.mark.parametrize("kind", ["p", "n"])
@pytest.mark.parametrize("under", [0.0, 0.01])
def test_ring_check_width_at_its_edge(good, ring_dir, kind, under):
    """The left tap side of a 0.6 um ring narrowed to the minimum (passes) and 0.01 um below it (fails)."""
    c, gds, _ = good[f"{kind}_w"]
    old = c.anchors[f"{kind}_tap_left"]
    w = round(W_MIN - under, 4)
    dst = ring_dir / f"dmg_narrow_{kind}_{under:g}.gds"
    replace_rect(gds, dst, Layer.TAP, old, Rect(old.x0, old.y0, old.x0 + w, old.y1))
    r = _check(dst, c, Polarity(kind), ring_dir / f"dmg_narrow_{kind}_{under:g}")
    assert r.min_width_um == pytest.approx(w) and r.closed_loops == 1
    if under:
        assert r.width_violations >= 1 and r.total == r.width_violations, r
    else:
        assert r.total == 0, r


@needs_kit
@pytest.mark.parametrize("missing", [2, 3])
def test_ring_check_contact_gap_at_its_edge(good, ring_dir, missing):
    """Licons removed in a row from the bottom side: two leave every point within CONTACT_GAP, three do not."""
    c, gds, _ = good["p"]
    side = c.anchors["p_tap_bottom"]
    row = sorted((r for r in c.shapes.on(Layer.LICON) if side.contains(r)), key=lambda r: r.x0)
    mid = len(row) // 2
    gone = row[mid: mid + missing]
    region = Rect(gone[0].x0, gone[0].y0, gone[-1].x1, gone[-1].y1)
    dst = ring_dir / f"dmg_licon_{missing}.gds"
    assert remove_cuts(gds, dst, Layer.LICON, region) == missing
    r = _check(dst, c, P, ring_dir / f"dmg_licon_{missing}")
    assert r.closed_loops == 1 and r.contact_gaps == (missing == 3) and r.total == r.contact_gaps, r


# ---- the runner's own failures ----------------------------------------------------------------------

def test_ring_check_raises_on_a_missing_cell_before_any_run_folder(good, ring_dir):
    from heliq.signoff.ring import ring_check
    c, gds, _ = good["p"]
    run = ring_dir / "no_cell"
    with pytest.raises(ValueError, match="not in"):
        ring_check(gds, "no_such_cell", run, P, c.anchors["inner"], W_MIN)
    assert not run.exists()


def test_ring_check_raises_when_the_tool_writes_no_json(good, ring_dir, monkeypatch):
    import heliq.signoff.ring as ring_mod
    fake = ring_dir / "fake_root" / "ring_check.py"
    fake.parent.mkdir(parents=True, exist_ok=True)
    fake.write_text('# finishes (its done file) but writes no JSON\nwith open(done, "w") as f:\n    f.write("done\\n")\n')
    monkeypatch.setattr(ring_mod, "RING_SCRIPT", fake)
    c, gds, _ = good["p"]
    with pytest.raises(RuntimeError, match="wrote no result"):
        ring_mod.ring_check(gds, c.name, ring_dir / "no_json", P, c.anchors["inner"], W_MIN)
