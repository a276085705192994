"""Interdigitated pair (primitives.pair, cells.pair_cell) and the tapped transistor (cells.mos_cell):
parameters, geometry, and the LVS faults of issue 9 (swapped fingers match, a dummy on a signal net fails)."""

import gdstk
import pytest

from conftest import fresh_build_dir, needs_kit
from damage import remove_cuts
from heliq import ROOT
from heliq.cells.mos_cell import MosCellParams, mos_cell
from heliq.cells.pair_cell import pair_cell
from heliq.geom import Rect
from heliq.primitives.mos import L_RANGE, MosParams
from heliq.primitives.pair import PairParams
from heliq.primitives.row import SEG_MAX, TAP_GAP
from heliq.tech import Layer, Polarity, rule

P, N = Polarity.P, Polarity.N


@pytest.fixture(scope="module")
def pair_dir():
    return fresh_build_dir("test_pair")


@pytest.mark.parametrize("kw, msg", [
    (dict(nf=3), "legal range is even integers 2..100"),
    (dict(nf=0), "legal range is even integers 2..100"),
    (dict(nf=102), "legal range is even integers 2..100"),
    (dict(pattern="AABB"), "legal values are"),
    (dict(n_dummy=0), "legal range is integers 1..4"),
    (dict(n_dummy=5), "legal range is integers 1..4"),
    (dict(w_finger=0.4), "legal range is 0.42..100"),
    (dict(l=0.152), "off the 0.005 um grid"),
    (dict(bus_h=0.505), "off the 0.01 um grid"),
    (dict(l=9.0, n_dummy=1), "one unit and the dummies exceed a segment"),
])
def test_pair_rejects(kw, msg):
    base = dict(polarity=N, w_finger=2.0, l=0.5, nf=4)
    base.update(kw)
    with pytest.raises(ValueError, match=msg):
        PairParams(**base)


def test_pair_longest_gate_is_legal():
    """The message's legal maximum is drawable: one unit and the dummies just fit a segment."""
    with pytest.raises(ValueError) as e:
        PairParams(N, 2.0, 9.0, 4, n_dummy=1)
    assert f"legal range is {L_RANGE[0]}.." in str(e.value)  # from the least gate length
    l_max = float(str(e.value).rsplit("..", 1)[1].split()[0])
    p = PairParams(N, 2.0, l_max, 4, n_dummy=1)
    assert p.units_per_segment == 1
    assert len(p.segments[0].gates) * p.pitch + 0.29 <= SEG_MAX


@pytest.mark.parametrize("nf, l, n_dummy", [(40, 1.0, 2), (42, 1.0, 2), (38, 0.5, 1), (100, 0.15, 4), (26, 3.0, 1)])
def test_pair_segments_fewest_even_and_within_seg_max(nf, l, n_dummy):
    """Units (two fingers of A or B, nf of them in all) split as evenly as can be, the longer segments
    first, as few as fit SEG_MAX with both ends' dummies, none lost or doubled: the netlist's areas
    count what is drawn."""
    p = PairParams(N, 2.0, l, nf, "ABBA", n_dummy)
    units = [s.gates.count("G") // 2 for s in p.segments]
    assert sum(units) == nf and max(units) - min(units) <= 1 and units == sorted(units, reverse=True)
    assert len(units) == -(-nf // p.units_per_segment)
    assert all(len(s.gates) * p.pitch + 0.29 <= SEG_MAX + 1e-9 for s in p.segments)
    # one more unit beside both ends' dummies would not fit a segment
    assert (p.units_per_segment + 1) * 2 * p.pitch + 2 * n_dummy * p.pitch + 0.29 > SEG_MAX
    assert "".join(c for s in p.segments for c in s.strips if c.startswith("D")) == "".join(f"D{u}" for u in p.order)


def test_mos_l_range_from_latchup():
    """A gate longer than L_RANGE would leave its middle beyond LU.2 less the margin from both columns."""
    assert L_RANGE[1] == pytest.approx(SEG_MAX - 2 * 0.29)
    with pytest.raises(ValueError, match=f"legal range is 0.15..{L_RANGE[1]:g} um"):
        MosParams(N, 1.0, round(L_RANGE[1] + 0.005, 3), 1)


@pytest.mark.parametrize("pattern, order", [("ABAB", "ABABABAB"), ("ABBA", "ABBAABBA")])
def test_pair_order_and_netlist(pattern, order):
    p = PairParams(N, 2.0, 0.5, 8, pattern, 2)
    assert p.order == order
    seg = p.segments
    gates = [g for s in seg for g in s.gates]
    assert gates[:2] == ["DUM", "DUM"] and gates[-2:] == ["DUM", "DUM"] and gates.count("G") == 16
    strips = [x for s in seg for x in s.strips]
    assert strips.count("DA") == strips.count("DB") == 4
    c = pair_cell(p, "pr")
    lines = [ln for ln in c.netlist.splitlines() if ln.startswith("X")]
    assert lines[0].startswith("XMA DA G S S sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=8")
    assert lines[1].startswith("XMB DB G S S sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=8")
    assert lines[2].startswith("XMDUM S S S S sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=4")


def test_pair_drain_areas_equal():
    """A and B see the same drain area whatever the pattern (matching)."""
    for pat in ("ABAB", "ABBA"):
        p = PairParams(P, 3.0, 0.15, 12, pat, 1)
        assert p.sd_geometry("A")["ad"] == pytest.approx(p.sd_geometry("B")["ad"])


def test_long_pair_is_cut_into_segments():
    p = PairParams(N, 5.0, 1.0, 40, "ABBA", 2)
    assert len(p.segments) >= 2
    pitch = p.pitch
    assert all(len(s.gates) * pitch + 0.29 <= SEG_MAX + 1e-9 for s in p.segments)
    assert sum(s.gates.count("G") for s in p.segments) == 80


def test_mos_segments_and_tap_columns():
    """A 60-finger device at L = 1 um is cut into three segments, four tap columns."""
    p = MosParams(P, 10.0, 1.0, 60)
    assert [len(s.gates) for s in p.segments] == [20, 20, 20]
    c = mos_cell(MosCellParams(p), "m60")
    assert len(c.shapes.on(Layer.TAP)) == 4 and len(c.shapes.on(Layer.DIFF)) == 3
    # every tap column is as tall as the fingers, TAP_GAP from its diffusion
    diffs = sorted(c.shapes.on(Layer.DIFF), key=lambda r: r.x0)
    taps = sorted(c.shapes.on(Layer.TAP), key=lambda r: r.x0)
    assert all(t.h == d.h for t, d in zip(taps, diffs))
    assert all(round(d.x0 - t.x1, 4) == TAP_GAP for t, d in zip(taps, diffs))


def _write(c, d):
    gds = c.write_gds(d / f"{c.name}.gds")
    sp = d / f"{c.name}.spice"
    sp.write_text(c.netlist)
    return gds, sp


@needs_kit
def test_swapped_fingers_still_match(pair_dir):
    """Layout ABBA against the schematic of ABAB: same devices and sizes, so LVS matches."""
    from heliq.signoff.lvs import lvs

    lay = pair_cell(PairParams(N, 2.0, 0.5, 8, "ABBA", 2), "pr")
    sch = pair_cell(PairParams(N, 2.0, 0.5, 8, "ABAB", 2), "pr")
    gds, _ = _write(lay, pair_dir / "swap")
    sp = pair_dir / "swap" / "pr_abab.spice"
    sp.write_text(sch.netlist)
    r = lvs(gds, "pr", sp, pair_dir / "swap_lvs")
    assert r.match, r
    assert r.devices_layout == r.devices_schematic


@needs_kit
def test_dummy_on_a_signal_net_fails_lvs(pair_dir):
    """The left dummies' gate strap cut from the source and tied to G instead: LVS fails (good copy matches)."""
    from heliq.signoff.lvs import lvs

    c = pair_cell(PairParams(N, 2.0, 0.5, 4, "ABAB", 2), "pr")
    gds, sp = _write(c, pair_dir / "dummy")
    assert lvs(gds, "pr", sp, pair_dir / "dummy_good_lvs").match
    tie, li, pad = c.anchors["dummy_tie0"], c.anchors["dummy_li0"], c.anchors["gate_pad"]
    dst = pair_dir / "dummy" / "pr_dmg.gds"
    assert remove_cuts(gds, dst, Layer.MCON, tie) == 1
    lib = gdstk.read_gds(str(dst))
    (top,) = lib.top_level()
    # left of the tap column: an mcon on an li run from the dummy strap, and met1 up to the gate pad
    x1 = round(pad.x1 - 0.635, 4)
    x0 = round(x1 - 0.23, 4)
    mc = Rect(x0 + 0.03, li.y0, x0 + 0.2, li.y1)
    for layer, r in ((Layer.LI, Rect(mc.x0, li.y0, li.x0 + 0.1, li.y1)), (Layer.MCON, mc),
                     (Layer.MET1, Rect(x0, mc.y0 - 0.06, x1, pad.y1)), (Layer.MET1, Rect(x0, pad.y0, pad.x0 + 0.1, pad.y1))):
        top.add(gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1), layer=layer.gds[0], datatype=layer.gds[1]))
    lib.write_gds(str(dst))
    r = lvs(dst, "pr", sp, pair_dir / "dummy_bad_lvs")
    assert not r.match
    assert r.bad_elements or r.property_errors or r.devices_layout != r.devices_schematic or r.bad_nets, r
